from dataclasses import dataclass, replace
from pathlib import Path

import gdstk

from . import build, fill, precharge, strip
from .cim4t2t import MX, TRACKS, VIA, bus_layers
from .cim4t2t import draw as draw_cell

ROWS = COLUMNS = TRACKS
# one ring of dummies: array positions 0 and ROWS + 1 are dummies in both directions
POSITIONS = ROWS + 2


def name_of(cell):
    return f"{cell}_array{ROWS}x{COLUMNS}"


def dummy_name(cell):
    return f"{cell}_dummy"


def ports():
    return ([f"WL_{row}" for row in range(ROWS)] + [f"IN_{row}" for row in range(ROWS)]
            + [f"BL_{column}" for column in range(COLUMNS)] + [f"BLB_{column}" for column in range(COLUMNS)]
            + [f"PN_{row}_{column}" for row in range(ROWS) for column in range(COLUMNS)]
            + ["PCH_N", "PRST", "VDD", "VSS"])


def is_dummy(i, j):
    return i in (0, POSITIONS - 1) or j in (0, POSITIONS - 1)


def mirrored(i):
    # core row r is array row r + 1, mirrored when r is odd as in the column; so the bottom dummy row turns its
    # NWell edge to the strip and the top dummy row its NWell edge to the precharge row
    return i % 2 == 0


def place(i, j, cell_plan):
    """origin and reflection of the bitcell position (i, j); core cell (r, c) is at (r + 1, c + 1)"""
    return build.place(i, j, cell_plan, mirrored(i))


def placed_point(point, i, j, cell_plan):
    return build.placed_point(point, i, j, cell_plan, mirrored(i))


@dataclass(frozen=True)
class ArrayPlan:
    cell_width: float
    cell_height: float
    strip_height: float
    precharge_height: float
    track_length: float
    fill_plan: fill.FillPlan = None

    @property
    def width(self):
        return POSITIONS * self.cell_width

    @property
    def top(self):
        return POSITIONS * self.cell_height + self.precharge_height

    @property
    def height(self):
        return self.top + self.strip_height

    @property
    def area(self):
        return round(self.width * self.height, 3)


def draw(cell, dummy, cell_plan, strip_cell, strip_plan, precharge_cell, precharge_plan, kit, name):
    top = gdstk.Cell(name)
    width, height = cell_plan.width, cell_plan.height

    # bitcells and the dummy ring
    for i in range(POSITIONS):
        for j in range(POSITIONS):
            origin, flip = place(i, j, cell_plan)
            top.add(gdstk.Reference(dummy if is_dummy(i, j) else cell, origin, x_reflection=flip))

    # the dummy columns' bitlines to VDD where they cross the cell's VDD line
    for i in range(POSITIONS):
        for j in (0, POSITIONS - 1):
            for x in (cell_plan.bl_x, cell_plan.blb_x):
                cx, cy = placed_point((x, cell_plan.vdd_y), i, j, cell_plan)
                build._box(top, kit, "Via2", cx, cy, VIA, VIA)

    # product bus of each core column from the strip over the bottom dummy row to the top of core row 7, and
    # core row r tapped onto track r; the tracks stop under the top dummy row, which no tap needs
    bus_top = (POSITIONS - 1) * height
    for column in range(COLUMNS):
        j = column + 1
        offset = j * width
        for position, (x, layer) in enumerate(zip(cell_plan.bus_x, bus_layers())):
            build._box(top, kit, layer, offset + x, bus_top / 2, MX, bus_top)
        for row in range(ROWS):
            y = placed_point((0.0, cell_plan.strap_y), row + 1, j, cell_plan)[1]
            build.tap(top, kit, row, y, cell_plan, offset)

        # restorer strip below, precharge row above
        top.add(gdstk.Reference(strip_cell, (offset, 0.0)))
        top.add(gdstk.Reference(precharge_cell, (offset, POSITIONS * height)))
        for label in strip_cell.labels:
            if label.text.startswith("PN_"):
                top.add(gdstk.Label(f"{label.text}_{column}", (label.origin[0] + offset, label.origin[1]),
                                    layer=label.layer, texttype=label.texttype))

    # row lines and supplies where core column 0 carries them, bitlines in their own column's bottom core row
    for label in cell.labels:
        if label.text in ("WL", "IN"):
            for row in range(ROWS):
                top.add(gdstk.Label(f"{label.text}_{row}", placed_point(label.origin, row + 1, 1, cell_plan),
                                    layer=label.layer, texttype=label.texttype))
        elif label.text in ("BL", "BLB"):
            for column in range(COLUMNS):
                top.add(gdstk.Label(f"{label.text}_{column}", placed_point(label.origin, 1, column + 1, cell_plan),
                                    layer=label.layer, texttype=label.texttype))
        elif label.text in ("VDD", "VSS"):
            top.add(gdstk.Label(label.text, placed_point(label.origin, 1, 1, cell_plan),
                                layer=label.layer, texttype=label.texttype))
    for sub, y0, names in ((strip_cell, 0.0, ("PRST",)), (precharge_cell, POSITIONS * height, ("PCH_N",))):
        for label in sub.labels:
            if label.text in names:
                top.add(gdstk.Label(label.text, (label.origin[0] + width, label.origin[1] + y0),
                                    layer=label.layer, texttype=label.texttype))
    # the longest product line runs from the top of core row 7 down to its restorer's input line in the strip
    lowest = min(row.y(strip_plan.lines(row.flip)[0]) for row in strip_plan.rows)
    return top, ArrayPlan(width, height, strip_plan.height, precharge_plan.height, round(bus_top - lowest, 3))


def schematic(cell):
    """the array's netlist from the same tiling: core cell (r, c) drives PL_r_c into restorer r of strip c, every
    dummy has WL at VDD and IN and PL at VSS, and the dummy columns' bitlines are VDD"""
    name = name_of(cell)
    lines = [f"* {name}: {ROWS} x {COLUMNS} {cell} cells in a ring of dummies, precharge rows and restorer strips",
             "* generated by elmsize build (elmsize/layout/array.py) from the tiling of the layout",
             f".subckt {name} {' '.join(ports())}"]
    for i in range(POSITIONS):
        for j in range(POSITIONS):
            if is_dummy(i, j):
                bitlines = ("VDD", "VDD") if j in (0, POSITIONS - 1) else (f"BL_{j - 1}", f"BLB_{j - 1}")
                nets = {"WL": "VDD", "BL": bitlines[0], "BLB": bitlines[1], "IN": "VSS", "PL": "VSS"}
                instance_name = f"xd_{i}_{j}"
            else:
                row, column = i - 1, j - 1
                nets = {"WL": f"WL_{row}", "BL": f"BL_{column}", "BLB": f"BLB_{column}", "IN": f"IN_{row}",
                        "PL": f"PL_{row}_{column}"}
                instance_name = f"x_{row}_{column}"
            lines.append(build.instance(instance_name, build.PORTS, {**nets, "VDD": "VDD", "VSS": "VSS"}, cell))
    for column in range(COLUMNS):
        nets = {port: f"{port}_{column}" if port.startswith(("PL_", "PN_")) else port for port in strip.ports()}
        lines.append(build.instance(f"xstrip_{column}", strip.ports(), nets, strip.name_of(cell)))
        nets = {"BL": f"BL_{column}", "BLB": f"BLB_{column}", "PCH_N": "PCH_N", "VDD": "VDD"}
        lines.append(build.instance(f"xpre_{column}", precharge.ports(), nets, precharge.name_of(cell)))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(sizes, kit, name, gds_folder, cells_folder):
    """the dummy master and the array of the cell, with the array's schematic"""
    gds_folder, cells_folder = Path(gds_folder), Path(cells_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    cells_folder.mkdir(parents=True, exist_ok=True)
    cell, cell_plan = draw_cell(sizes, kit, name)
    dummy, _ = draw_cell(sizes, kit, dummy_name(name), dummy=True)
    precharge_cell, precharge_plan = precharge.draw(sizes, kit, cell_plan, precharge.name_of(name))
    strip_cell, strip_plan = strip.draw(sizes, kit, cell_plan, strip.name_of(name))
    top, array_plan = draw(cell, dummy, cell_plan, strip_cell, strip_plan, precharge_cell, precharge_plan, kit,
                           name_of(name))
    array_plan = replace(array_plan, fill_plan=fill.draw(top, kit))
    library = build.library()
    library.add(top, *top.dependencies(True))
    library.write_gds(gds_folder / f"{top.name}.gds")
    (cells_folder / f"{top.name}.spice").write_text(schematic(name))
    return array_plan
