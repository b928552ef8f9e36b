import math
import sys
from dataclasses import dataclass

import klayout.db as db

from . import RuleError, Verdict, file_arguments, judge_all, load_kit, micron, read, region, to_dbu

LAYERS = {
    "Metal1": ("M1.e", "M1.f"),
    "Metal2": ("Mn.e", "Mn.f"),
    "Metal3": ("Mn.e", "Mn.f"),
    "Metal4": ("Mn.e", "Mn.f"),
    "Metal5": ("Mn.e", "Mn.f"),
    "TopMetal2": ("TM2.bR",),
}


@dataclass(frozen=True)
class Rule:
    """A space under which no metal may come to a line wider than width over a parallel run longer than run (dbu)."""
    name: str
    space: int
    width: int
    run: int


@dataclass(frozen=True)
class Finding:
    rule: str
    layer: str
    space: int
    run: int
    place: str


def rule(layout, kit, name):
    space = to_dbu(layout, kit.rule(name), name)
    width = to_dbu(layout, kit.rule(f"{name}_w"), f"{name}_w")
    run = to_dbu(layout, kit.rule(f"{name}_cr"), f"{name}_cr")
    if width % 2:
        raise RuleError(f"{name}_w is {width} database units, an odd number, so half of it cannot size the metal")
    return Rule(name, space, width, run)


def metal(layout, top, kit, name):
    """Drawn and filler shapes of one metal, merged: both are metal on the mask."""
    return (region(layout, top, kit.layer(name)) + region(layout, top, kit.layer(f"{name}:filler"))).merged()


def wide_parts(shapes, width):
    """The parts of the metal wider than width (dbu), exactly on the grid since width is even."""
    half = width // 2
    return shapes.sized(-half).sized(half)


def sliver(edge):
    """A sliver 2 dbu deep along an edge of the metal, on the metal's side."""
    # klayout keeps the inside of a polygon on the right of its edges, and its checks keep that orientation
    length = math.hypot(edge.dx(), edge.dy())
    shift = db.Vector(round(2 * edge.dy() / length), round(-2 * edge.dx() / length))
    return db.Polygon([edge.p1, edge.p2, edge.p2 + shift, edge.p1 + shift])


def place_text(layout, pair, direction, low, high):
    ends = []
    for edge in (pair.first, pair.second):
        start = edge.p1.x * direction[0] + edge.p1.y * direction[1]
        stop = edge.p2.x * direction[0] + edge.p2.y * direction[1]
        points = []
        for along in (low, high):
            share = (along - start) / (stop - start)
            points.append((edge.p1.x + share * edge.dx(), edge.p1.y + share * edge.dy()))
        ends.append("(" + "; ".join(f"{x * layout.dbu:.3f}, {y * layout.dbu:.3f}" for x, y in sorted(points)) + ")")
    return f"{ends[0]} / {ends[1]} um"


def beside_wide(layout, shapes, wide, limit, distance, layer):
    """Metal spaces under distance (dbu) beside a wide part over a parallel run longer than the rule's run."""
    if wide.is_empty():
        return []

    # A two-layer separation check of the metal against its own wide parts misses two wide lines facing each
    # other: each wide edge lies on a metal edge, which shields it. The space check of the metal alone shields
    # correctly, and each side of a pair found is then kept only where a wide part bounds it.
    pairs = list(metal_pairs(shapes, distance, limit.run))
    slivers = db.Region()
    for index, pair in enumerate(pairs):
        for edge in (pair.first, pair.second):
            slivers.insert(db.PolygonWithProperties(sliver(edge), {0: index}))
    pieces = slivers.and_(wide, db.Region.NoPropertyConstraint)

    # the longest wide piece of either side of each pair, along the pair
    longest = {}
    for piece in pieces.each():
        index = piece.properties()[0]
        edge = pairs[index].first
        length = math.hypot(edge.dx(), edge.dy())
        direction = (edge.dx() / length, edge.dy() / length)
        along = [point.x * direction[0] + point.y * direction[1] for point in piece.each_point_hull()]
        low, high = min(along), max(along)
        if high - low > longest.get(index, (0,))[0]:
            longest[index] = (high - low, direction, low, high)

    found = []
    for index, (run, direction, low, high) in sorted(longest.items()):
        if run <= limit.run:
            continue
        pair = pairs[index]
        found.append(Finding(limit.name, layer, pair.distance(), round(run),
                             place_text(layout, pair, direction, low, high)))
    return found


def metal_pairs(shapes, distance, run):
    # the projection is counted from run + 1 dbu, since klayout keeps a projection equal to min_projection
    return shapes.space_check(distance, False, db.Region.Projection, None, run + 1, None).each()


def worst(findings):
    return min(findings, key=lambda finding: (finding.space, -finding.run, finding.layer, finding.place))


def finding_text(layout, finding):
    return (f"space {micron(layout, finding.space)} um over a run of {micron(layout, finding.run)} um "
            f"({finding.rule} on {finding.layer}) at {finding.place}")


def judge(path):
    kit = load_kit()
    layout, top = read(path)
    print(f"{path}: wide-metal space on {top.name}")

    violations = []
    nearest = []
    for layer, names in LAYERS.items():
        shapes = metal(layout, top, kit, layer)
        for name in names:
            limit = rule(layout, kit, name)
            wide = wide_parts(shapes, limit.width)
            found = beside_wide(layout, shapes, wide, limit, limit.space, layer)
            line = (f"  {name} on {layer}: space {micron(layout, limit.space)} um beside a line wider than "
                    f"{micron(layout, limit.width)} um over a run longer than {micron(layout, limit.run)} um, "
                    f"{wide.count()} wide parts, {len(found)} violations")
            if not found:
                near = beside_wide(layout, shapes, wide, limit, 2 * limit.space, layer)
                if near:
                    nearest.append(worst(near))
                    line += f", nearest {micron(layout, nearest[-1].space)} um at {nearest[-1].place}"
            print(line)
            for finding in found:
                print(f"  violation: {finding_text(layout, finding)}")
            violations += found

    if violations:
        first = worst(violations)
        print(f"  {len(violations)} violations, worst {finding_text(layout, first)}")
        print("  fail")
        return Verdict(False, f"{len(violations)} violations, worst space {micron(layout, first.space)} um "
                              f"on {first.layer}")
    if not nearest:
        print("  0 violations, no wide part has metal within twice its space over its run")
        print("  pass")
        return Verdict(True, "0 violations")
    first = worst(nearest)
    print(f"  0 violations, nearest {finding_text(layout, first)}")
    print("  pass")
    return Verdict(True, f"0 violations, nearest space {micron(layout, first.space)} um on {first.layer}")


def main(argv=None):
    paths = file_arguments(argv, "wide-metal space: the space beside wide metal lines over a long parallel run")
    return judge_all(paths, judge, "wide metal")


if __name__ == "__main__":
    sys.exit(main())
