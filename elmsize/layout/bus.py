import math
from pathlib import Path

import gdstk
import klayout.db as db

from ..kit import load
from .cim4t2t import MX, bus_layers

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
BUS_LAYERS = ("Metal4", "Metal5")
GDS_HEADER = b"\x00\x06\x00\x02"


class BusError(ValueError):
    pass


def track_layers(count):
    return bus_layers(count)


def _check_rows(rows):
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise BusError(f"rows must be a positive whole number, not {rows!r}")


def column(cell, plan, rows=8):
    _check_rows(rows)
    top = gdstk.Cell(f"{cell.name}_column{rows}")
    for row in range(rows):
        top.add(gdstk.Reference(cell, (0, row * plan.height)))
    return top


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise BusError(f"{path}: layout file is missing")
    with path.open("rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise BusError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BusError(f"{path}: GDS cannot be read ({error})") from None
    return layout


def _top(layout, name, path):
    top = layout.cell(name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise BusError(f"{path}: no cell {name!r}; top cells are {names}")
    return top


def _extract(layout, top, kit):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in METALS + VIAS:
        layer = kit.layer(name)
        regions[name] = extractor.make_layer(layout.layer(layer.number, layer.datatype), name)
    for name in METALS:
        extractor.connect(regions[name])
    for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
        extractor.connect(regions[lower], regions[via])
        extractor.connect(regions[via], regions[upper])
    extractor.extract_netlist()
    return extractor, regions


def _product_lines(layout, top, plan, rows, kit, path):
    found = {}
    text_layer = layout.layer(*kit.layer("Metal1").text)
    for shape in top.shapes(text_layer).each():
        if not shape.is_text() or shape.text_string != "PL":
            continue
        text = shape.dtext
        # a label on a row boundary would be ambiguous, so the tolerance only absorbs rounding
        row = math.floor(text.y / plan.height + 1e-6)
        if not 0 <= row < rows:
            raise BusError(f"{path}: PL label at ({text.x:.3f}, {text.y:.3f}) lies outside the {rows} rows")
        if row in found:
            raise BusError(f"{path}: row {row} has more than one PL label")
        found[row] = db.DPoint(text.x, text.y)
    missing = [str(row) for row in range(rows) if row not in found]
    if missing:
        raise BusError(f"{path}: no PL label on Metal1 in row {', '.join(missing)}")
    return found


def bottom_map(gds_path, top_name, plan, rows, kit=None):
    _check_rows(rows)
    kit = kit or load("ihp-sg13g2")
    layout = _read(gds_path)
    top = _top(layout, top_name, gds_path)

    # flat extraction so that every net lives in the top circuit
    top.flatten(True)
    extractor, regions = _extract(layout, top, kit)

    # product line nets by row
    rows_of_net = {}
    for row, point in _product_lines(layout, top, plan, rows, kit, gds_path).items():
        net = extractor.probe_net(regions["Metal1"], point)
        if net is None:
            raise BusError(f"{gds_path}: PL label of row {row} sits on no Metal1")
        rows_of_net.setdefault(net.cluster_id, set()).add(row)

    # bus positions at the bottom edge; a probe on a shape's edge counts as touching it
    found = {}
    for position, x in enumerate(plan.bus_x):
        nets = [extractor.probe_net(regions[name], db.DPoint(x, 0.0)) for name in BUS_LAYERS]
        nets = [net for net in nets if net is not None]
        if not nets:
            raise BusError(f"{gds_path}: bus position {position} at x = {x:.3f} touches no metal at the bottom edge")
        joined = sorted(set().union(*(rows_of_net.get(net.cluster_id, set()) for net in nets)))
        if len(joined) > 1:
            raise BusError(f"{gds_path}: bus position {position} joins the PL of rows {', '.join(map(str, joined))}")
        found[position] = joined[0] if joined else None
    return found


def layer_alternation(plan, layers=None, width=MX):
    layers = track_layers(len(plan.bus_x)) if layers is None else list(layers)
    if len(layers) != len(plan.bus_x):
        raise BusError(f"{len(layers)} layers given for {len(plan.bus_x)} bus positions")
    faults = []
    order = sorted(range(len(plan.bus_x)), key=lambda position: plan.bus_x[position])
    for left, right in zip(order, order[1:]):
        gap = plan.bus_x[right] - plan.bus_x[left]
        low, high = sorted((left, right))
        if layers[left] == layers[right]:
            faults.append(f"positions {low} and {high} are neighbours on {layers[left]}")
        if gap < width - 1e-9:
            faults.append(f"positions {low} and {high} are {gap:.3f} um apart, under the {width} um track width")
    return faults
