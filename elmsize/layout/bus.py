import re
from pathlib import Path

import gdstk
import klayout.db as db

from ..kit import load
from .cim4t2t import MX, bus_layers

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")
GDS_HEADER = b"\x00\x06\x00\x02"


class BusError(ValueError):
    pass


def _check_rows(rows):
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1:
        raise BusError(f"rows must be a positive whole number, not {rows!r}")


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


def _row_points(layout, top, rows, kit, path):
    # the column labels row k's product line PL_k on the cell's Metal1 and on track k
    found = {}
    text_layer = layout.layer(*kit.layer("Metal1").text)
    for shape in top.shapes(text_layer).each():
        if not shape.is_text() or not re.fullmatch(r"PL_\d+", shape.text_string):
            continue
        row = int(shape.text_string[3:])
        if not 0 <= row < rows:
            raise BusError(f"{path}: label {shape.text_string} names no row of {rows}")
        if row in found:
            raise BusError(f"{path}: row {row} has more than one PL label on Metal1")
        found[row] = db.DPoint(shape.dtext.x, shape.dtext.y)
    missing = [str(row) for row in range(rows) if row not in found]
    if missing:
        raise BusError(f"{path}: no PL label on Metal1 in row {', '.join(missing)}")
    return found


def track_map(gds_path, top_name, plan, rows, kit=None):
    """which row's product line each bus track carries, read from the
    connectivity of the drawn column"""
    _check_rows(rows)
    kit = kit or load("ihp-sg13g2")
    layout = _read(gds_path)
    top = _top(layout, top_name, gds_path)

    # flat extraction so that every net lives in the top circuit
    top.flatten(True)
    extractor, regions = _extract(layout, top, kit)

    rows_of_net = {}
    for row, point in _row_points(layout, top, rows, kit, gds_path).items():
        net = extractor.probe_net(regions["Metal1"], point)
        if net is None:
            raise BusError(f"{gds_path}: PL label of row {row} sits on no Metal1")
        rows_of_net.setdefault(net.cluster_id, set()).add(row)

    # each track probed at the top of the column, on its own layer
    found = {}
    y = rows * plan.height - MX / 2
    for position, (x, layer) in enumerate(zip(plan.bus_x, bus_layers(len(plan.bus_x)))):
        net = extractor.probe_net(regions[layer], db.DPoint(x, y))
        if net is None:
            raise BusError(f"{gds_path}: bus position {position} at x = {x:.3f} has no {layer} at the top of the column")
        joined = sorted(rows_of_net.get(net.cluster_id, set()))
        if len(joined) > 1:
            raise BusError(f"{gds_path}: bus position {position} joins the PL of rows {', '.join(map(str, joined))}")
        found[position] = joined[0] if joined else None
    return found


def layer_alternation(plan, layers=None, width=MX):
    layers = bus_layers(len(plan.bus_x)) if layers is None else list(layers)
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
