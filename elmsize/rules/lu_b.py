import math
import sys

import klayout.db as db

from . import RuleError, Verdict, box_text, file_arguments, judge_all, load_kit, micron, read, region, to_dbu

# The disc that grows the ties has its vertices on the circle, rounded toward the centre, so that a distance is
# never found shorter than it is. Along the axes it is exact; elsewhere it reads long by at most 1 - cos(pi/SIDES)
# of itself and 2 nm of rounding (under 4 nm at 20 um).
SIDES = 256


def areas(layout, top, kit):
    """The N+ areas and substrate ties of LU.b, flat over the whole hierarchy.

    An N+ area is drawn Activ that is neither under pSD nor in NWell. A substrate tie is drawn Activ under pSD and
    outside NWell that carries at least one Cont. Filler shapes are not devices and are not read.
    """
    activ = region(layout, top, kit.layer("Activ"))
    psd = region(layout, top, kit.layer("pSD"))
    nwell = region(layout, top, kit.layer("NWell"))
    cont = region(layout, top, kit.layer("Cont"))
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).overlapping(cont)
    return nplus, ties


def disc(radius):
    points = []
    for step in range(SIDES):
        angle = 2 * math.pi * step / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, radius):
    """The ties grown by the disc (their Minkowski sum with it)."""
    # a box needs no general Minkowski sum, which takes many times longer: with a vertex of the disc on each axis,
    # the disc at its four corners and the box stretched by the radius along each axis cover exactly the same area
    shape = disc(radius)
    result = db.Region()
    for tie in ties.each():
        if not tie.is_box():
            result.insert(tie.minkowski_sum(shape, False))
            continue
        box = tie.bbox()
        for x in (box.left, box.right):
            for y in (box.bottom, box.top):
                result.insert(shape.moved(x, y))
        result.insert(box.enlarged(radius, 0))
        result.insert(box.enlarged(0, radius))
    return result


def uncovered(nplus, ties, radius):
    """The parts of the N+ areas farther than radius (dbu) from every tie."""
    if radius <= 0:
        return nplus.dup()
    return nplus - grown(ties, radius)


def farthest(nplus, ties, limit):
    """The least radius (dbu) at which the grown ties cover all N+, with what the radius 1 dbu less leaves."""
    # bracket with the limit first, so that the distance found and the verdict at the limit always agree
    low, high = 0, limit
    if not uncovered(nplus, ties, limit).is_empty():
        bounds = (nplus + ties).bbox()
        low = limit
        high = math.ceil(math.hypot(bounds.width(), bounds.height()) / math.cos(math.pi / SIDES)) + 4
        if not uncovered(nplus, ties, high).is_empty():
            raise RuleError(f"the ties grown by {high} dbu, past the layout's diagonal, leave N+ uncovered")

    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(nplus, ties, high - 1)


def corner(polygon):
    box = polygon.bbox()
    return box.left, box.bottom, box.right, box.top


def judge(path):
    kit = load_kit()
    layout, top = read(path)
    limit = to_dbu(layout, kit.rule("LU.b"), "LU.b")
    nplus, ties = areas(layout, top, kit)

    print(f"{path}: LU.b on {top.name}")
    print(f"  {nplus.count()} N+ areas outside a well, {ties.count()} substrate ties, limit {micron(layout, limit)} um")
    if nplus.is_empty():
        print("  no N+ area outside a well: pass")
        return Verdict(True, "no N+ area outside a well")

    if ties.is_empty():
        print("  no substrate tie: every N+ area violates")
        violating = list(nplus.each())
        figures = "no substrate tie"
    else:
        distance, rest = farthest(nplus, ties, limit)
        piece = min(rest.each(), key=corner)
        area = min(nplus.overlapping(db.Region(piece)).each(), key=corner)
        spot = piece.bbox().center()
        print(f"  farthest distance {micron(layout, distance)} um, near ({micron(layout, spot.x)}, "
              f"{micron(layout, spot.y)}) um in the N+ area at {box_text(layout, area.bbox())}")
        violating = list(nplus.overlapping(uncovered(nplus, ties, limit)).each())
        figures = f"farthest {micron(layout, distance)} um"

    print(f"  {len(violating)} violating areas")
    for polygon in sorted(violating, key=corner):
        print(f"  violation: N+ area at {box_text(layout, polygon.bbox())} lies beyond {micron(layout, limit)} um "
              f"of every substrate tie")
    passed = not violating
    print("  pass" if passed else "  fail")
    return Verdict(passed, f"{figures}, {len(violating)} violating")


def main(argv=None):
    paths = file_arguments(argv, "LU.b: every part of an N+ area outside a well lies within reach of a substrate tie")
    return judge_all(paths, judge, "LU.b")


if __name__ == "__main__":
    sys.exit(main())
