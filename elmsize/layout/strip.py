from dataclasses import dataclass

import gdstk
import klayout.db as db

from . import bus
from .cim4t2t import MX, PAD_LONG, PAD_SHORT, TRACKS, VIA, VIA_ENDCAP, LayoutError, bus_layers
from .devices import CONTACT, TAB, vertical_strip
from .draw import Drawing, count_fit, snap

# Metal2 and Metal3 under a stacked Via1 and Via2 meet the 0.144 um2 least area
STACK_PAD = 0.72
LINE_MIN = 0.72
# the restorers in row order from the top, restorer 7 nearest the column; every track runs the column's
# full height, so the order only decides which product line runs furthest into the strip (PL_0)
ORDER = tuple(reversed(range(TRACKS)))


def feeding_track(restorer):
    """the bus position whose product line restorer k takes in"""
    return restorer


@dataclass(frozen=True)
class Row:
    restorer: int
    top: float
    flip: bool

    def y(self, local):
        """strip y of a height in the row's own frame, where the VSS rail is at 0 and the VDD rail on top"""
        return snap(self.top - local) if self.flip else snap(self.top - self.height + local)

    height: float = 0.0


@dataclass(frozen=True)
class StripPlan:
    width: float
    gap: float
    row_height: float
    rows: tuple
    inverter_x: float
    keeper_x: float
    reset_x0: float
    prst_x: float
    drop_x: float
    y_upper: float
    y_lower: float
    y_gate: float
    vdd_x: float
    vss_x: float
    bus_x: tuple
    cell_vdd_x: float
    cell_vss_x: float
    vdd_jog_y: float
    vss_jog_y: float
    # the inverter's A and Y pins where the Metal2 jogs land, in the row frame
    a_x: float
    a_y: float
    y_x: float

    @property
    def bottom(self):
        return -snap(self.gap + len(self.rows) * self.row_height)

    @property
    def height(self):
        return -self.bottom

    def lines(self, flip):
        """row-frame heights of the input and the output Metal3 line"""
        return (self.y_lower, self.y_upper) if flip else (self.y_upper, self.y_lower)

    def row_of(self, restorer):
        return next(row for row in self.rows if row.restorer == restorer)


def edge_clearance(kit, tie_half=0.15):
    """least distance from the column's end edge to an NWell beyond it: the edge carries either a substrate
    tie (a core row) or an NWell that ends on it (a mirrored dummy row)"""
    return snap(max(tie_half + kit.rule("NW.f"), kit.rule("NW.b")))


def name_of(cell):
    return f"{cell}_strip"


def ports():
    return ([f"PL_{k}" for k in range(TRACKS)] + [f"PN_{k}" for k in range(TRACKS)] + ["PRST", "VDD", "VSS"])


def _inverter(kit):
    return kit.cell(kit.restorer_cell)


def plan(sizes, kit, cell_plan):
    """Positions of the strip under a column of cell_plan; a sizing or a cell the floor plan cannot take
    raises LayoutError with the room that is missing."""
    inverter = _inverter(kit)
    for pin in ("A", "Y", "VDD", "VSS"):
        if pin not in inverter.pins:
            raise LayoutError(f"kit cell {kit.restorer_cell} has no Metal1 pin {pin}")
    width = cell_plan.width
    row_height = inverter.height
    rail = -inverter.pins["VSS"][1]
    tie_half = 0.15

    # The top row's NWell keeps NW.f from the substrate tie on the core column's edge and NW.b from the NWell
    # that a mirrored dummy row brings to the same edge in the array, so one strip serves both.
    nwell_reach = snap(inverter.nwell[3] - row_height)
    gap = snap(edge_clearance(kit) + nwell_reach)

    inverter_x = snap(-inverter.nwell[0])
    nwell_right = inverter_x + inverter.nwell[2]
    device_left = nwell_right + kit.rule("NW.d")
    device_right = width - kit.rule("NW.d")

    keeper, reset = sizes["mnk"], sizes["mnr"]
    keeper_tab = max(keeper.w, TAB)
    active_bottom = tie_half + kit.rule("Act.b")

    # the input line and the drains' Metal1 keep the wide-metal space from the VDD rail
    y_in = snap(row_height - rail - kit.rule("M1.e") - (VIA + 2 * kit.rule("V1.c")) / 2)
    y_out = snap(y_in - PAD_LONG - kit.rule("Mn.b"))

    # keeper: drain contacts at most at the input line
    end = (0.07 + CONTACT + 0.14) if keeper.w < TAB - 1e-9 else (0.07 + CONTACT + 0.11)
    keeper_top = active_bottom + 2 * end + keeper.l
    if keeper_top - 0.07 - CONTACT / 2 > y_in + 1e-9:
        free = y_in + 0.07 + CONTACT / 2 - active_bottom - 2 * end
        raise LayoutError(f"{sizes.path}: keeper MNK length {keeper.l} um does not fit the "
                          f"{row_height} um restorer row; at most {free:.3f} um")
    gate_low, gate_high = active_bottom + end, active_bottom + end + keeper.l
    pad_half = CONTACT / 2 + kit.rule("Cnt.d")
    if gate_high - gate_low < 2 * pad_half - 1e-9:
        raise LayoutError(f"{sizes.path}: keeper MNK length {keeper.l} um is shorter than its "
                          f"{2 * pad_half:.2f} um gate contact pad")
    y_gate = snap(min(max(y_out, gate_low + pad_half), gate_high - pad_half))

    pin_a = inverter.pins["A"]
    pin_y = inverter.pins["Y"]
    a_x = snap(inverter_x + (pin_a[0] + pin_a[2]) / 2)
    y_x = snap(inverter_x + (pin_y[0] + pin_y[2]) / 2)
    if not pin_y[1] + VIA / 2 + VIA_ENDCAP <= y_out <= pin_y[3] - VIA / 2 - VIA_ENDCAP:
        raise LayoutError(f"kit cell {kit.restorer_cell}: its Y pin does not reach the output line at {y_out} um")

    # reset device right of the keeper: its gate's end cap keeps Gat.b from the keeper's gate, and its gate
    # contact pad clears the reset's own Metal1 rows
    endcap = kit.rule("Gat.c")
    reset_tab = max(reset.w, TAB)
    keeper_x = snap(device_left + keeper_tab / 2)
    reset_x = snap(max(keeper_x + keeper.w / 2 + endcap + kit.rule("Gat.b") + endcap + reset.w / 2,
                       keeper_x + keeper_tab / 2 + kit.rule("Act.b") + reset_tab / 2,
                       keeper_x + keeper_tab / 2 + kit.rule("Gat.d") + endcap + reset.w / 2))
    reset_x0 = snap(reset_x - reset_tab / 2)
    count = max(1, count_fit(reset_tab, CONTACT, kit.rule("Cnt.b"), kit.rule("Cnt.c")))
    row_right = reset_x + (count - 1) * (CONTACT + kit.rule("Cnt.b")) / 2 + CONTACT / 2 + 0.05
    prst_x = snap(max(reset_x + reset_tab / 2 + kit.rule("Cnt.e") + CONTACT / 2,
                      row_right + kit.rule("M1.b") + (VIA + 2 * kit.rule("V1.c")) / 2))
    edge = MX / 2 + 0.105
    if reset_x0 + reset_tab > device_right + 1e-9 or prst_x > width - edge + 1e-9:
        need = snap(prst_x + edge)
        raise LayoutError(f"the {width} um column is too narrow for a restorer beside the kit inverter; "
                          f"the keeper, the reset device and the reset strap need {need} um")
    drop_x = keeper_x

    space = MX + kit.rule("Mn.b")
    straps = _straps(width, edge, space, [a_x, y_x, drop_x, prst_x], cell_plan.vdd_x, cell_plan.vss_x)
    if straps is None:
        raise LayoutError(f"the {width} um column has no room in Metal2 for the strip's VDD and VSS straps beside "
                          f"the restorer's lines at x = {a_x}, {y_x}, {drop_x} and {prst_x} um")
    (vdd_x, vss_x), order = straps
    # the jogs from the cell's straps run across the gap above the first row, clear of the bitlines' ends
    high = -snap(kit.rule("Mn.b") + MX / 2 + 0.05)
    low = snap(high - space)
    levels = {order[0]: high, order[1]: low}

    rows = []
    for index, restorer in enumerate(ORDER):
        top = snap(-gap - index * row_height)
        rows.append(Row(restorer, top, flip=index % 2 == 1, height=row_height))
    return StripPlan(width, gap, row_height, tuple(rows), inverter_x, keeper_x, reset_x0, prst_x, drop_x,
                     y_in, y_out, y_gate, vdd_x, vss_x, tuple(cell_plan.bus_x),
                     cell_plan.vdd_x, cell_plan.vss_x, levels["VDD"], levels["VSS"],
                     a_x, snap((pin_a[1] + pin_a[3]) / 2), y_x)


def _straps(width, edge, space, taken, vdd_x, vss_x):
    """Metal2 x of the strip's VDD and VSS straps, and which of the two jogs from the cell's straps runs
    higher: the cell's own x where it is free, else the free place that moves them least"""

    def free(x):
        return edge - 1e-9 <= x <= width - edge + 1e-9 and all(abs(x - other) >= space - 1e-9 for other in taken)

    def near(x, a, b):
        return a != b and min(a, b) - space + 1e-9 < x < max(a, b) + space - 1e-9

    steps = int(round(width / 0.005))
    places = [snap(index * 0.005) for index in range(steps + 1)]
    found = []
    for vdd in [x for x in places if free(x)]:
        for vss in [x for x in places if free(x)]:
            if abs(vdd - vss) < space - 1e-9:
                continue
            for order in (("VDD", "VSS"), ("VSS", "VDD")):
                # the higher jog must pass the other's upper line, and the lower jog the higher's new line
                if order[0] == "VDD":
                    clash = near(vss_x, vdd_x, vdd) or near(vdd, vss_x, vss)
                else:
                    clash = near(vdd_x, vss_x, vss) or near(vss, vdd_x, vdd)
                if not clash:
                    found.append((round(abs(vdd - vdd_x) + abs(vss - vss_x), 4), vdd, vss, order))
                    break
    if not found:
        return None
    _, vdd, vss, order = min(found)
    return (vdd, vss), order


def _row_shapes(d, kit, sizes, strip_plan, inverter, flip):
    """one restorer in the row frame: VSS rail at y = 0, VDD rail at the row height"""
    width, height = strip_plan.width, strip_plan.row_height
    rail = -inverter.pins["VSS"][1]
    tie_half = 0.15

    # rails across the column, and the substrate tie under the VSS rail
    d.rect("Metal1", 0, -rail, width, rail)
    d.rect("Metal1", 0, height - rail, width, height + rail)
    d.rect("Activ", 0.105, -tie_half, width - 0.105, tie_half)
    d.rect("pSD", 0, -tie_half - kit.rule("pSD.c1"), width, tie_half + kit.rule("pSD.c1"))
    # tie contacts right of the kit cell's own
    x = snap(strip_plan.inverter_x + _rail_contacts_right(kit, inverter, rail) + kit.rule("Cnt.b") + CONTACT / 2)
    while x + CONTACT / 2 + 0.07 <= width - 0.105 + 1e-9:
        d.centred("Cont", x, 0.0, CONTACT, CONTACT)
        x = snap(x + CONTACT + kit.rule("Cnt.b"))

    keeper, reset = sizes["mnk"], sizes["mnr"]
    active_bottom = tie_half + kit.rule("Act.b")
    mnk = vertical_strip(d, ["VSS", "PN", "PL"], strip_plan.keeper_x, active_bottom, keeper.w, keeper.l)
    reset_x = strip_plan.reset_x0 + max(reset.w, TAB) / 2
    mnr = vertical_strip(d, ["VSS", "PRST", "PL"], reset_x, active_bottom, reset.w, reset.l)

    # sources to the VSS rail
    for device in (mnk, mnr):
        source = device.column("VSS")
        d.rect("Metal1", source.y0, 0.0, source.y1, source.x + CONTACT / 2 + 0.05)

    # drains joined on the upper line; each riser is as wide as its drain's contact pad, so that a drain
    # row just below the line leaves no notch narrower than M1.b beside the riser
    y_in = strip_plan.y_upper
    line = VIA + 2 * kit.rule("V1.c")
    drain_k = mnk.column("PL")
    d.rect("Metal1", strip_plan.keeper_x - CONTACT / 2, drain_k.x - CONTACT / 2 - 0.05,
           strip_plan.keeper_x + CONTACT / 2, y_in)
    d.rect("Metal1", drain_k.y0, drain_k.x - CONTACT / 2, drain_k.y1, y_in)
    drain_r = mnr.column("PL")
    riser = drain_r.contacts[0]
    riser_right = min(drain_r.y1, riser + CONTACT / 2 + 0.05)
    d.rect("Metal1", drain_r.y0, drain_r.x - CONTACT / 2, riser_right, y_in)
    xs = [drain_k.y0, riser_right, strip_plan.drop_x - line / 2 - 0.05,
          strip_plan.drop_x + line / 2 + 0.05]
    d.rect("Metal1", min(xs), y_in - line / 2, max(xs), y_in + line / 2)

    # reset gate out to its contact pad and the PRST strap
    gate = mnr.gate("PRST")
    pad = CONTACT / 2 + kit.rule("Cnt.d")
    y_prst = (gate.x0 + gate.x1) / 2
    d.rect("GatPoly", gate.y1, gate.x0, strip_plan.prst_x, gate.x1)
    d.centred("GatPoly", strip_plan.prst_x, y_prst, 2 * pad, 2 * pad)
    d.centred("Cont", strip_plan.prst_x, y_prst, CONTACT, CONTACT)
    # a taller pad meets the 0.09 um2 least area of Metal1
    d.centred("Metal1", strip_plan.prst_x, y_prst, line, snap(kit.rule("M1.d") / line + 0.005))
    d.centred("Via1", strip_plan.prst_x, y_prst, VIA, VIA)

    # keeper gate contact on its left, joined to the inverter's output
    gate = mnk.gate("PN")
    y_gate = strip_plan.y_gate
    contact_x = snap(strip_plan.keeper_x - keeper.w / 2 - kit.rule("Cnt.e") - CONTACT / 2)
    d.rect("GatPoly", contact_x - pad, y_gate - pad, gate.y0, y_gate + pad)
    d.centred("Cont", contact_x, y_gate, CONTACT, CONTACT)
    pin_y = inverter.pins["Y"]
    y_x = snap(strip_plan.inverter_x + (pin_y[0] + pin_y[2]) / 2)
    d.rect("Metal1", y_x, y_gate - CONTACT / 2, contact_x + CONTACT / 2 + 0.05, y_gate + CONTACT / 2)

    # inverter input, output and the drains up to the Metal3 lines; in a mirrored row the input takes the
    # lower line, so that in the strip it stays above the output that leaves on the same bus position
    pin_a = inverter.pins["A"]
    a_x = snap(strip_plan.inverter_x + (pin_a[0] + pin_a[2]) / 2)
    a_y = snap((pin_a[1] + pin_a[3]) / 2)
    line_in, line_out = strip_plan.lines(flip)
    _jog(d, a_x, a_y, line_in)
    _jog(d, y_x, strip_plan.y_lower, line_out)
    _jog(d, strip_plan.drop_x, strip_plan.y_upper, line_in)

    # supply straps down the strip
    d.centred("Via1", strip_plan.vdd_x, height, VIA, VIA)
    d.centred("Via1", strip_plan.vss_x, 0.0, VIA, VIA)
    return a_x, y_x, y_prst


def _jog(d, x, y_via1, y_via2):
    """Via1 at y_via1 and Via2 at y_via2 joined by Metal2 of the least area"""
    d.centred("Via1", x, y_via1, VIA, VIA)
    d.centred("Via2", x, y_via2, VIA, VIA)
    low, high = min(y_via1, y_via2) - VIA / 2 - VIA_ENDCAP, max(y_via1, y_via2) + VIA / 2 + VIA_ENDCAP
    if high - low < STACK_PAD:
        grow = (STACK_PAD - (high - low)) / 2
        low, high = low - grow, high + grow
    d.rect("Metal2", x - MX / 2, low, x + MX / 2, high)


def _rail_contacts_right(kit, inverter, rail):
    contact = kit.layer("Cont")
    rights = [polygon.bounding_box()[1][0] for polygon in inverter.cell.polygons
              if (polygon.layer, polygon.datatype) == (contact.number, contact.datatype)
              and abs(sum(point[1] for point in polygon.bounding_box()) / 2) < rail]
    return max(rights) if rights else 0.0


def _line(d, layer, x0, x1, y):
    low, high = min(x0, x1) - VIA / 2 - VIA_ENDCAP, max(x0, x1) + VIA / 2 + VIA_ENDCAP
    if high - low < LINE_MIN:
        grow = (LINE_MIN - (high - low)) / 2
        low, high = low - grow, high + grow
    d.hline(layer, low, high, y, MX)


def _stack(d, layer, x, y):
    """Metal3 up to a bus position's layer"""
    d.centred("Via3", x, y, VIA, VIA)
    if layer == "Metal5":
        d.centred("Metal4", x, y, PAD_SHORT, PAD_LONG)
        d.centred("Via4", x, y, VIA, VIA)


def draw(sizes, kit, cell_plan, name):
    strip_plan = plan(sizes, kit, cell_plan)
    inverter = _inverter(kit)
    d = Drawing(kit)
    width = strip_plan.width
    layers = bus_layers()
    top = gdstk.Cell(name)
    endcap = VIA / 2 + VIA_ENDCAP

    row_drawings = {flip: Drawing(None) for flip in (False, True)}
    for flip, row_drawing in row_drawings.items():
        a_x, y_x, y_prst = _row_shapes(row_drawing, kit, sizes, strip_plan, inverter, flip)
    ends = {}
    for row in strip_plan.rows:
        for layer, boxes in row_drawings[row.flip].shapes.items():
            for x0, y0, x1, y1 in boxes:
                d.rect(layer, x0, row.y(y0), x1, row.y(y1))
        origin = (strip_plan.inverter_x, row.top if row.flip else row.top - row.height)
        top.add(gdstk.Reference(inverter.cell, origin, x_reflection=row.flip))

        # input from its track, output out on the restorer's own position
        y_in, y_out = (row.y(y) for y in strip_plan.lines(row.flip))
        track = feeding_track(row.restorer)
        x_in = strip_plan.bus_x[track]
        _line(d, "Metal3", min(x_in, a_x, strip_plan.drop_x), max(x_in, a_x, strip_plan.drop_x), y_in)
        _stack(d, layers[track], x_in, y_in)
        ends[track] = y_in
        x_out = strip_plan.bus_x[row.restorer]
        _line(d, "Metal3", x_out, y_x, y_out)
        _stack(d, layers[row.restorer], x_out, y_out)
        d.vline(layers[row.restorer], x_out, strip_plan.bottom, max(y_out + endcap, strip_plan.bottom + LINE_MIN), MX)
        text = kit.layer(layers[row.restorer]).text
        top.add(gdstk.Label(f"PN_{row.restorer}", (x_out, strip_plan.bottom + MX / 2),
                            layer=text[0], texttype=text[1]))

    # product tracks from the column's bus down to their restorers
    for position, x in enumerate(strip_plan.bus_x):
        d.vline(layers[position], x, ends[position] - endcap, 0.0, MX)
        text = kit.layer(layers[position]).text
        top.add(gdstk.Label(f"PL_{position}", (x, -MX / 2), layer=text[0], texttype=text[1]))

    # supply straps continue the cell's; the reset strap joins every reset gate and a Metal3 line at the
    # bottom rail carries PRST across to the next column
    first = strip_plan.rows[0]
    for x, cell_x, jog_y, low in ((strip_plan.vdd_x, strip_plan.cell_vdd_x, strip_plan.vdd_jog_y, strip_plan.bottom - endcap),
                                  (strip_plan.vss_x, strip_plan.cell_vss_x, strip_plan.vss_jog_y, strip_plan.bottom)):
        if x == cell_x:
            d.vline("Metal2", x, low, 0.0, MX)
            continue
        d.vline("Metal2", cell_x, jog_y - MX / 2, 0.0, MX)
        d.hline("Metal2", min(x, cell_x) - MX / 2, max(x, cell_x) + MX / 2, jog_y, MX)
        d.vline("Metal2", x, low, jog_y + MX / 2, MX)
    prst_top = max(row.y(y_prst) for row in strip_plan.rows)
    d.vline("Metal2", strip_plan.prst_x, strip_plan.bottom - endcap, prst_top + endcap, MX)
    d.centred("Via2", strip_plan.prst_x, strip_plan.bottom, VIA, VIA)
    d.hline("Metal3", 0.0, width, strip_plan.bottom, MX)
    d.label("Metal3", "PRST", width / 2, strip_plan.bottom)
    d.label("Metal1", "VDD", (strip_plan.vdd_x + width) / 2, first.top)
    d.label("Metal1", "VSS", (strip_plan.vss_x + width) / 2, first.y(0.0))
    d.rect("prBoundary", 0, strip_plan.bottom, width, 0.0)

    drawn = d.cell(name)
    for polygon in drawn.polygons:
        top.add(polygon)
    for label in drawn.labels:
        top.add(label)
    return top, strip_plan


def schematic(sizes, kit, cell):
    """the strip's netlist: restorer k takes product line k and drives PN_k; the inverter is the kit's own
    cell, which LVS reads from the kit's netlist"""
    name = name_of(cell)
    inverter = kit.restorer_cell
    reset, keeper = sizes["mnr"], sizes["mnk"]
    lines = [f"* {name}: eight product-line restorers (reset MNR, keeper MNK and the kit's {inverter})",
             "* generated by elmsize build (elmsize/layout/strip.py) from the sizes",
             f".subckt {name} {' '.join(ports())}"]
    for restorer in range(TRACKS):
        lines += [
            f"xinv_{restorer} PN_{restorer} PL_{restorer} VDD VSS {inverter}",
            f"xmnr_{restorer} PL_{restorer} PRST VSS VSS sg13_lv_nmos w={reset.w:g}u l={reset.l:g}u",
            f"xmnk_{restorer} PL_{restorer} PN_{restorer} VSS VSS sg13_lv_nmos w={keeper.w:g}u l={keeper.l:g}u",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def connections(gds_path, top_name, strip_plan, kit):
    """{restorer: (input position, output position)} read from the connectivity of a drawn strip: the bus
    position whose top end reaches the restorer's A pin, and the one whose bottom end its Y pin reaches"""
    layout = bus._read(gds_path)
    top = bus._top(layout, top_name, gds_path)
    top.flatten(True)
    extractor, regions = bus._extract(layout, top, kit)
    layers = bus_layers()

    def position_nets(y):
        nets = {}
        for position, x in enumerate(strip_plan.bus_x):
            net = extractor.probe_net(regions[layers[position]], db.DPoint(x, y))
            if net is None:
                raise LayoutError(f"{gds_path}: bus position {position} has no {layers[position]} at y = {y:.3f} um")
            nets[position] = net.cluster_id
        return nets

    tops = position_nets(-MX / 2)
    bottoms = position_nets(strip_plan.bottom + MX / 2)
    found = {}
    for row in strip_plan.rows:
        ends = []
        for x, y, nets in ((strip_plan.a_x, strip_plan.a_y, tops), (strip_plan.y_x, strip_plan.y_lower, bottoms)):
            net = extractor.probe_net(regions["Metal2"], db.DPoint(x, row.y(y)))
            if net is None:
                raise LayoutError(f"{gds_path}: restorer {row.restorer} has no Metal2 on its pin at x = {x} um")
            joined = [position for position, cluster in nets.items() if cluster == net.cluster_id]
            if len(joined) > 1:
                raise LayoutError(f"{gds_path}: restorer {row.restorer} reaches bus positions {joined}")
            ends.append(joined[0] if joined else None)
        found[row.restorer] = tuple(ends)
    return found
