import math
from dataclasses import dataclass, field

import gdstk

from .cim4t2t import LayoutError
from .draw import GRID, snap

# the front-end fill repeats one 5 um cell: an Activ square with a GatPoly bar across it that reaches past both
# sides (GFil.j asks 0.18 um) and keeps 0.8 um from the next cell's bar (GFil.c)
FRONT_PITCH = 5.0
POLY_WIDTH = 4.2
POLY_HEIGHT = 1.4
# each layer takes, at every ring, the pattern whose density lands nearest the middle of its window, so that a small
# array is not pushed past a window's top by fill that a large one needs
ACTIV_SIDES = (3.8, 3.4, 3.0, 2.6, 2.2)
METAL_GAPS = (0.6, 1.0, 1.5, 2.2, 3.0)
TOP_GAPS = (3.0, 4.5, 6.0)

# the ring grows in steps of this until every layer's density is inside its window by the margin
RING_STEP = 0.5
RING_MAX = 60.0
MARGIN = 0.02

LOWER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TOP_METALS = ("TopMetal1", "TopMetal2")


def windows(kit):
    """the kit's global density window of each filled layer, as fractions"""
    result = {"Activ": (kit.rule("AFil.g"), kit.rule("AFil.g1")), "GatPoly": (kit.rule("GFil.g"), 1.0),
              "Metal1": (kit.rule("M1.j"), kit.rule("M1.k"))}
    for name in LOWER_METALS[1:]:
        result[name] = (kit.rule("Mn.j"), kit.rule("Mn.k"))
    result["TopMetal1"] = (kit.rule("TM1.c"), kit.rule("TM1.d"))
    result["TopMetal2"] = (kit.rule("TM2.c"), kit.rule("TM2.d"))
    return result


def clearance(kit):
    """how far Activ and GatPoly fill keeps from the array's outline"""
    rules = ("AFil.c", "AFil.d", "GFil.d", "GFil.e")
    return snap(max(kit.rule(name) for name in rules) + 0.1)


@dataclass
class FillPlan:
    ring: float
    outline: tuple
    tile: tuple
    before: dict = field(default_factory=dict)
    after: dict = field(default_factory=dict)
    shapes: dict = field(default_factory=dict)
    patterns: dict = field(default_factory=dict)

    @property
    def area(self):
        x0, y0, x1, y1 = self.tile
        return round((x1 - x0) * (y1 - y0), 3)


def drawn_areas(top, kit):
    """merged area of each filled layer's drawing over the whole hierarchy"""
    areas = {}
    for name in windows(kit):
        layer = kit.layer(name)
        polygons = top.get_polygons(layer=layer.number, datatype=layer.datatype)
        merged = gdstk.boolean(polygons, [], "or", precision=1e-4) if polygons else []
        areas[name] = sum(polygon.area() for polygon in merged)
    return areas


def _places(low, high, size, gap, align):
    """lower edges of as many units of size as fit between low and high at least gap apart: from one end,
    centred, or spread so that the first and the last meet both ends; on the grid, never closer than gap"""
    count = int(math.floor((high - low + gap) / (size + gap) + 1e-9))
    if count <= 0:
        return []
    step = size + gap
    if align == "spread" and count > 1:
        step = math.floor((high - low - size) / (count - 1) / GRID + 1e-9) * GRID
    used = (count - 1) * step + size
    first = {"low": low, "high": high - used, "centre": low + (high - low - used) / 2, "spread": low}[align]
    first = math.floor(first / GRID + 1e-9) * GRID
    return [snap(first + index * step) for index in range(count)]


def _free(low, high, blocked):
    """the parts of low..high that no blocked interval covers"""
    intervals, at = [], low
    for start, stop in sorted(blocked):
        if start > at:
            intervals.append((at, min(start, high)))
        at = max(at, stop)
        if at >= high:
            break
    if at < high:
        intervals.append((at, high))
    return [(a, b) for a, b in intervals if b > a]


def _pack(outer, keepouts, unit, gap, parts):
    """units in columns across outer, each column's free stretches packed from the outer edge where they reach
    it; parts are the boxes of one unit relative to its corner"""
    boxes = []
    for ux in _places(outer[0], outer[2], unit[0], gap[0], "spread"):
        blocked = [(box[1], box[3]) for box in keepouts if box[0] < ux + unit[0] and box[2] > ux]
        for low, high in _free(outer[1], outer[3], blocked):
            ends = (low == outer[1], high == outer[3])
            align = {(True, True): "spread", (True, False): "low", (False, True): "high"}.get(ends, "centre")
            for uy in _places(low, high, unit[1], gap[1], align):
                boxes += [(snap(ux + a), snap(uy + b), snap(ux + c), snap(uy + d)) for a, b, c, d in parts]
    return boxes


def _grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _front(kit, outline, outer, side):
    """Activ squares of side with a GatPoly bar across each, clear of the outline by the front-end rules"""
    keepout = [_grown(outline, clearance(kit))]
    unit = (POLY_WIDTH, side)
    gap = (FRONT_PITCH - POLY_WIDTH, FRONT_PITCH - side)
    reach = (POLY_WIDTH - side) / 2
    bar = (side - POLY_HEIGHT) / 2
    return {"Activ:filler": _pack(outer, keepout, unit, gap, [(reach, 0.0, reach + side, side)]),
            "GatPoly:filler": _pack(outer, keepout, unit, gap, [(0.0, bar, POLY_WIDTH, bar + POLY_HEIGHT)])}


def _squares(outline, outer, side, clearance, least_gap, gaps):
    keepout = [_grown(outline, clearance)]
    return [(f"{side:g} um squares {gap:g} um apart", _pack(outer, keepout, (side, side), (gap, gap),
                                                           [(0.0, 0.0, side, side)]))
            for gap in gaps if gap >= least_gap]


def options(kit, outline, ring):
    """for each layer that chooses its own pattern, the patterns it may take: (description, boxes by filler layer)"""
    outer = _grown(outline, ring)
    result = {"Activ": [(f"{side:g} um Activ squares with a {POLY_WIDTH:g} x {POLY_HEIGHT:g} um GatPoly bar across "
                         f"each, {FRONT_PITCH:g} um apart", _front(kit, outline, outer, side))
                        for side in ACTIV_SIDES]}
    metal = _squares(outline, outer, kit.rule("MFil.a2"), kit.rule("MFil.b"), kit.rule("MFil.b"), METAL_GAPS)
    for name in LOWER_METALS:
        result[name] = [(text, {f"{name}:filler": boxes}) for text, boxes in metal]
    for name, rules in zip(TOP_METALS, ("TM1Fil", "TM2Fil")):
        top = _squares(outline, outer, kit.rule(f"{rules}.a1"), kit.rule(f"{rules}.c"), kit.rule(f"{rules}.b"), TOP_GAPS)
        result[name] = [(text, {f"{name}:filler": boxes}) for text, boxes in top]
    return result


def shapes(kit, outline, ring, chosen=None):
    """the fill boxes of each filler layer in a ring of the given width around outline, each layer its own rule's
    distance clear of the outline; chosen names a pattern (its place in options) for some layers, and the
    others take their densest"""
    boxes = {}
    for name, choices in options(kit, outline, ring).items():
        boxes.update(choices[(chosen or {}).get(name, 0)][1])
    return boxes


def _extent(outline, boxes):
    x0, y0, x1, y1 = outline
    for layer_boxes in boxes.values():
        for bx0, by0, bx1, by1 in layer_boxes:
            x0, y0, x1, y1 = min(x0, bx0), min(y0, by0), max(x1, bx1), max(y1, by1)
    return (x0, y0, x1, y1)


def densities(areas, boxes, tile):
    area = (tile[2] - tile[0]) * (tile[3] - tile[1])
    result = {}
    for name, drawn in areas.items():
        filled = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes.get(f"{name}:filler", []))
        result[name] = (drawn + filled) / area
    return result


def _choose(kit, areas, outline, ring):
    """each layer's pattern nearest the middle of its window at this ring, and the layers that no pattern serves"""
    limits = windows(kit)
    outer = _grown(outline, ring)
    chosen, missed = {}, {}
    for name, choices in options(kit, outline, ring).items():
        inside = []
        for index, (_, boxes) in enumerate(choices):
            values = densities(areas, boxes, outer)
            values = {layer: values[layer] for layer in (layer.split(":")[0] for layer in boxes)}
            outside = {layer: value for layer, value in values.items()
                       if not limits[layer][0] + MARGIN <= value <= limits[layer][1] - MARGIN}
            if not outside:
                inside.append((abs(values[name] - sum(limits[name]) / 2), index))
            elif index == 0:
                missed.update(outside)
        if inside:
            chosen[name] = min(inside)[1]
            for layer in choices[0][1]:
                missed.pop(layer.split(":")[0], None)
    return chosen, missed


def fit(kit, areas, outline, ring):
    """the fill plan of this ring, or None and the layers that miss their windows"""
    limits = windows(kit)
    chosen, missed = _choose(kit, areas, outline, ring)
    if missed:
        return None, missed
    boxes = shapes(kit, outline, ring, chosen)
    tile = _extent(outline, boxes)
    after = densities(areas, boxes, tile)
    missed = {name: value for name, value in after.items()
              if not limits[name][0] + MARGIN <= value <= limits[name][1] - MARGIN}
    if missed:
        return None, missed
    described = {name: choices[chosen[name]][0] for name, choices in options(kit, outline, ring).items()}
    return FillPlan(ring, outline, tile, {}, after, boxes, described), {}


def plan(kit, areas, outline):
    """the narrowest ring at which every layer has a fill pattern that brings it inside its density window by
    MARGIN"""
    limits = windows(kit)
    before = densities(areas, {}, outline)
    served = {name: False for name in limits}
    fewest = None
    for step in range(1, int(round(RING_MAX / RING_STEP)) + 1):
        ring = snap(step * RING_STEP)
        fill_plan, missed = fit(kit, areas, outline, ring)
        if fill_plan is not None:
            fill_plan.before = before
            return fill_plan
        for name in limits:
            served[name] |= name not in missed
        if fewest is None or len(missed) < len(fewest[1]):
            fewest = (ring, missed)
    window = lambda name: f"window {100 * limits[name][0]:g} to {100 * limits[name][1]:g} % less the margin"
    never = [f"{name} ({window(name)})" for name, ok in served.items() if not ok]
    if never:
        reason = f"inside its window at no ring: {', '.join(never)}"
    else:
        ring, missed = fewest
        reason = f"at best ({ring:g} um) outside: " + ", ".join(f"{name} {100 * value:.1f} % ({window(name)})"
                                                              for name, value in sorted(missed.items()))
    raise LayoutError(f"no fill ring of {RING_STEP:g} to {RING_MAX:g} um brings every layer inside its density "
                      f"window with {100 * MARGIN:g} points of margin; {reason}")


def _box(bounding_box):
    (x0, y0), (x1, y1) = bounding_box
    return (x0, y0, x1, y1)


def draw(top, kit):
    """fill in a ring around the array drawn in top"""
    outline = _box(top.bounding_box())
    fill_plan = plan(kit, drawn_areas(top, kit), outline)
    for name, boxes in fill_plan.shapes.items():
        layer = kit.layer(name)
        for bx0, by0, bx1, by1 in boxes:
            top.add(gdstk.rectangle((bx0, by0), (bx1, by1), layer=layer.number, datatype=layer.datatype))
    return fill_plan
