from pathlib import Path

import gdstk

from . import cim4t2t
from .cim4t2t import MX, PAD_LONG, PAD_SHORT, TRACKS, VIA, bus_layers

GENERATORS = {"cim4t2t": cim4t2t.draw}
TILE = 3
ROWS = TRACKS
BLOCK_COLUMNS = 2
# the cell's ports in the order of its schematic
PORTS = ("WL", "BL", "BLB", "IN", "PL", "VDD", "VSS")
# how a port of the cell in row r and column c is named in a tile: word and input
# lines run along a row, bitlines down a column, every product line is its own
# net, and the supplies are common
TILE_NETS = {
    "WL": "WL_{row}", "IN": "IN_{row}",
    "BL": "BL_{column}", "BLB": "BLB_{column}",
    "PL": "PL_{row}_{column}",
    "VDD": "VDD", "VSS": "VSS",
}
# in a column, row k's product line is track k
COLUMN_NETS = {
    "WL": "WL_{row}", "IN": "IN_{row}",
    "BL": "BL", "BLB": "BLB",
    "PL": "PL_{row}",
    "VDD": "VDD", "VSS": "VSS",
}


# in a block of columns, the bitlines and tracks of column c carry its number
BLOCK_NETS = {
    "WL": "WL_{row}", "IN": "IN_{row}",
    "BL": "BL_{column}", "BLB": "BLB_{column}",
    "PL": "PL_{row}_{column}",
    "VDD": "VDD", "VSS": "VSS",
}


def library():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def tile_name(name, count=TILE):
    return f"{name}_tile{count}x{count}"


def column_name(name, rows=ROWS):
    return f"{name}_column{rows}"


def block_name(name, rows=ROWS, columns=BLOCK_COLUMNS):
    return f"{name}_column{rows}x{columns}"


def block_net(port, row, column):
    return BLOCK_NETS[port].format(row=row, column=column)


def tile_net(port, row, column):
    return TILE_NETS[port].format(row=row, column=column)


def column_net(port, row):
    return COLUMN_NETS[port].format(row=row)


def _ports(net, rows, columns):
    names = []
    for port in PORTS:
        for row in range(rows):
            for column in range(columns):
                name = net(port, row, column)
                if name not in names:
                    names.append(name)
    return names


def tile_ports(count=TILE):
    return _ports(tile_net, count, count)


def column_ports(rows=ROWS):
    return _ports(lambda port, row, column: column_net(port, row), rows, 1)


def block_ports(rows=ROWS, columns=BLOCK_COLUMNS):
    return _ports(block_net, rows, columns)


def mirrored(row):
    # odd rows are mirrored in y, so that pairs of rows share the nwell edge or the tie edge
    return row % 2 == 1


def place(row, column, layout_plan, flip=None):
    """origin and reflection of the cell in row r and column c; flip overrides the rows' own mirroring"""
    x = column * layout_plan.width
    if mirrored(row) if flip is None else flip:
        return (x, (row + 1) * layout_plan.height), True
    return (x, row * layout_plan.height), False


def placed_point(point, row, column, layout_plan, flip=None):
    (x0, y0), flipped = place(row, column, layout_plan, flip)
    return x0 + point[0], y0 - point[1] if flipped else y0 + point[1]


def _array(cell, layout_plan, name, rows, columns, net):
    top = gdstk.Cell(name)
    labelled = set()
    for column in range(columns):
        for row in range(rows):
            origin, flip = place(row, column, layout_plan)
            top.add(gdstk.Reference(cell, origin, x_reflection=flip))
            for label in cell.labels:
                text = net(label.text, row, column)
                if text in labelled:
                    continue
                labelled.add(text)
                top.add(gdstk.Label(text, placed_point(label.origin, row, column, layout_plan),
                                    layer=label.layer, texttype=label.texttype))
    return top


def tile(cell, layout_plan, name, count=TILE):
    """count x count copies of cell by abutment, odd rows mirrored as in the
    array, with each port of the tile labelled in the top cell where the cell
    labels it"""
    return _array(cell, layout_plan, name, count, count, tile_net)


def strap_y(row, layout_plan):
    return placed_point((0.0, layout_plan.strap_y), row, 0, layout_plan)[1]


def _box(top, kit, layer, x, y, width, height):
    number = kit.layer(layer)
    top.add(gdstk.rectangle((x - width / 2, y - height / 2), (x + width / 2, y + height / 2),
                            layer=number.number, datatype=number.datatype))


def tap(top, kit, position, y, layout_plan, offset=0.0):
    """the via stack from a row's strap up to bus track position"""
    x = offset + layout_plan.bus_x[position]
    _box(top, kit, "Via3", x, y, VIA, VIA)
    if bus_layers()[position] == "Metal5":
        _box(top, kit, "Metal4", x, y, PAD_SHORT, PAD_LONG)
        _box(top, kit, "Via4", x, y, VIA, VIA)


def column(cell, layout_plan, name, kit, rows=ROWS, columns=1):
    """rows cells stacked as in the array, the straight bus over them and
    row k tapped onto track k; more than one column side by side as the
    array places them"""
    for count, most in ((rows, TRACKS), (columns, TRACKS)):
        if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= most:
            raise ValueError(f"a column holds 1 to {most} rows and a block 1 to {most} columns, not {count!r}")
    if columns == 1:
        net = lambda port, row, column: column_net(port, row)
    else:
        net = block_net
    top = _array(cell, layout_plan, name, rows, columns, net)
    height = rows * layout_plan.height
    for column_index in range(columns):
        offset = column_index * layout_plan.width
        for position, (x, layer) in enumerate(zip(layout_plan.bus_x, bus_layers())):
            _box(top, kit, layer, offset + x, height / 2, MX, height)
            if position < rows:
                text = kit.layer(layer).text
                top.add(gdstk.Label(net("PL", position, column_index), (offset + x, height - MX),
                                    layer=text[0], texttype=text[1]))
        for row in range(rows):
            tap(top, kit, row, strap_y(row, layout_plan), layout_plan, offset)
    return top


def instance(name, ports, nets, subckt):
    """an instance line that joins each port of subckt, in the subckt's own order, to nets[port]"""
    return f"{name} {' '.join(nets[port] for port in ports)} {subckt}"


def _schematic(title, note, name, ports, instances):
    lines = [f"* {title}", note, f".subckt {name} {' '.join(ports)}"]
    lines += instances
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def tile_schematic(name, count=TILE):
    """the tile's schematic, from the same tiling as tile(): one instance of
    the cell a position, joined by net name as abutment joins them"""
    instances = [f"x_{row}_{column} {' '.join(tile_net(port, row, column) for port in PORTS)} {name}"
                 for row in range(count) for column in range(count)]
    return _schematic(f"{tile_name(name, count)}: {count} x {count} {name} cells joined by abutment",
                      "* generated by elmsize build (elmsize/layout/build.py) from the tiling of the layout",
                      tile_name(name, count), tile_ports(count), instances)


def column_schematic(name, rows=ROWS):
    """the column's schematic: row k's product line is track k"""
    instances = [f"x_{row} {' '.join(column_net(port, row) for port in PORTS)} {name}" for row in range(rows)]
    return _schematic(f"{column_name(name, rows)}: {rows} {name} cells, row k tapped onto product track k",
                      "* generated by elmsize build (elmsize/layout/build.py) from the placement of the layout",
                      column_name(name, rows), column_ports(rows), instances)


def block_schematic(name, rows=ROWS, columns=BLOCK_COLUMNS):
    """the schematic of columns side by side: rows share WL and IN, row k of
    column c is track k of that column"""
    instances = [f"x_{row}_{column} {' '.join(block_net(port, row, column) for port in PORTS)} {name}"
                 for row in range(rows) for column in range(columns)]
    return _schematic(f"{block_name(name, rows, columns)}: {columns} columns of {rows} {name} cells side by side",
                      "* generated by elmsize build (elmsize/layout/build.py) from the placement of the layout",
                      block_name(name, rows, columns), block_ports(rows, columns), instances)


def write_cell(sizes, kit, name, folder):
    """The lone cell only, as the sizing search draws each candidate."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, layout_plan = GENERATORS[name](sizes, kit, name)
    written = library()
    written.add(cell)
    written.write_gds(folder / f"{name}.gds")
    return layout_plan


def write(sizes, kit, name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, layout_plan = GENERATORS[name](sizes, kit, name)
    tops = (None, tile(cell, layout_plan, tile_name(name)), column(cell, layout_plan, column_name(name), kit),
            column(cell, layout_plan, block_name(name), kit, columns=BLOCK_COLUMNS))
    for top in tops:
        written = library()
        written.add(cell)
        if top is not None:
            written.add(top)
        written.write_gds(folder / f"{(top or cell).name}.gds")
    return layout_plan
