import math
from dataclasses import dataclass

from .devices import CONTACT, TAB, column_lengths, strip, strip_length
from .draw import Drawing, snap

TRACKS = 8
TIE = 0.30
M1 = 0.16
MX = 0.20
VIA = 0.19
VIA_PAD = 0.29
ACTIV_SPACE = 0.21
NWELL_TO_NACTIV = 0.31
NWELL_ENCLOSURE = 0.31
NWELL_TIE_ENCLOSURE = 0.24
NWELL_TO_PTIE = 0.24
PSD_TIE = 0.03
PSD_GATE = 0.30
POLY_PAD = 0.30
STEP = 0.46
BUS_FOOT = 0.15
BUS_HEAD = 0.355
GATE_PAD_BELOW = 0.24
GATE_PAD_REACH = 0.43
ROW_FOR_TRACKS = 1.42
BUS_MIN_PITCH = 0.455
ACCESS_FINGERS = 2
WIDTH_STEP = 8 * 0.005


class LayoutError(ValueError):
    pass


@dataclass
class Plan:
    width: float
    height: float
    pitch: float
    bus_x: list
    bus_y: list


def _ceil_to(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 4)


def plan_x(sizes):
    mpm, mp1, mp2 = sizes["mpm"], sizes["mp1"], sizes["mp2"]
    x_mpm = TIE / 2 + ACTIV_SPACE
    len_mpm = strip_length(["PL", "QB", "IN"], mpm.w, mpm.l)
    x_mp1 = x_mpm + len_mpm + ACTIV_SPACE
    len_mp1 = strip_length(["BL", "WL", "Q", "WL", "BL"], mp1.w / ACCESS_FINGERS, mp1.l)
    x_mp2 = x_mp1 + len_mp1 + ACTIV_SPACE
    len_mp2 = strip_length(["BLB", "WL", "QB", "WL", "BLB"], mp2.w / ACCESS_FINGERS, mp2.l)
    right = x_mp2 + len_mp2 + ACTIV_SPACE + TIE / 2
    width = _ceil_to(max(right, TRACKS * BUS_MIN_PITCH), WIDTH_STEP)
    return width, x_mpm, x_mp1, x_mp2


def plan(sizes):
    width, *_ = plan_x(sizes)
    n_tab = max(TAB, sizes["mn1"].w, sizes["mn2"].w, sizes["mnm"].w)
    n_bottom = 0.65
    n_top = n_bottom + n_tab
    p_bottom = n_top + NWELL_TO_NACTIV + NWELL_ENCLOSURE
    top_margin = NWELL_ENCLOSURE + NWELL_TO_PTIE + TIE / 2
    bus_height = BUS_FOOT + STEP * (TRACKS - 1) + BUS_HEAD
    row = max(sizes["mp1"].w / ACCESS_FINGERS, sizes["mp2"].w / ACCESS_FINGERS, sizes["mpm"].w,
              ROW_FOR_TRACKS, bus_height - top_margin - p_bottom)
    row = _ceil_to(row, 0.005)
    p_top = p_bottom + row
    height = snap(p_top + top_margin)
    pitch = snap(width / TRACKS)
    return Plan(width, height, pitch, [], []), n_bottom, n_top, p_bottom, p_top


def bus_layers(count=TRACKS):
    return ["Metal4" if position % 2 == 0 else "Metal5" for position in range(count)]


def word_line_y(p_top):
    return p_top + 0.07 + POLY_PAD / 2


def q_gate_contact(gate, n_bottom):
    return gate.x1 - GATE_PAD_REACH + POLY_PAD / 2, n_bottom - GATE_PAD_BELOW


def area_um2(sizes):
    layout_plan = plan(sizes)[0]
    return round(layout_plan.width * layout_plan.height, 4)


def via_stack(d, x, y, lower, upper):
    layers = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    vias = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
    start, stop = layers.index(lower), layers.index(upper)
    for index in range(start, stop):
        d.centred(vias[layers[index]], x, y, VIA, VIA)


def draw(sizes, kit, name="cim4t2t"):
    d = Drawing(kit)
    width, x_mpm, x_mp1, x_mp2 = plan_x(sizes)
    layout_plan, n_bottom, n_top, p_bottom, p_top = plan(sizes)
    height = layout_plan.height
    mn1, mn2, mnm = sizes["mn1"], sizes["mn2"], sizes["mnm"]
    mp1, mp2, mpm = sizes["mp1"], sizes["mp2"], sizes["mpm"]
    n_tab = n_top - n_bottom
    n_centre = n_bottom + n_tab / 2

    # pmos row: multiplier pass device, then the two access devices
    mpm_strip = strip(d, ["PL", "QB", "IN"], x_mpm, p_bottom + max(mpm.w, TAB) / 2, mpm.w, mpm.l)
    row = p_top - p_bottom
    mp1_strip = strip(d, ["BL", "WL", "Q", "WL", "BL"], x_mp1, p_bottom + row / 2, mp1.w / ACCESS_FINGERS, mp1.l)
    mp2_strip = strip(d, ["BLB", "WL", "QB", "WL", "BLB"], x_mp2, p_bottom + row / 2, mp2.w / ACCESS_FINGERS, mp2.l)

    # nmos strips: multiplier pull-down, driver MN1, driver MN2
    g_mpm = mpm_strip.gate("QB")
    strip_mnm = strip(d, ["PL", "QB", "VSS"], g_mpm.x0 - column_lengths(mnm.w)[1], n_centre, mnm.w, mnm.l)
    strip_mn1 = strip(d, ["VSS", "QB", "Q"], strip_mnm.x1 + ACTIV_SPACE, n_centre, mn1.w, mn1.l)
    q_pad_x = mp1_strip.x1 + ACTIV_SPACE / 2 - 0.025
    xb = q_pad_x - (0.07 + CONTACT / 2)
    if strip_mn1.x1 + ACTIV_SPACE > xb + 1e-9:
        raise LayoutError(f"{sizes.path}: device.mnm and device.mn1 are too long for the floor plan "
                          f"({strip_mn1.x1 + ACTIV_SPACE:.3f} um needed, {xb:.3f} um free)")
    strip_b = strip(d, ["QB", "Q", "VSS"], xb, n_centre, mn2.w, mn2.l, extra={0: 0.16})
    nmos = {"mnm": strip_mnm, "mn1": strip_mn1, "mn2": strip_b}

    _poly(d, mpm_strip, mp1_strip, mp2_strip, nmos, n_top, n_bottom, p_top)
    _metal1(d, width, height, mpm_strip, mp1_strip, mp2_strip, nmos, n_bottom, p_bottom, p_top)
    _wells(d, width, height, n_top, p_bottom, p_top)
    _upper(d, layout_plan, width, height, mpm_strip, mp1_strip, mp2_strip, nmos["mnm"], p_bottom)
    d.rect("prBoundary", 0, 0, width, height)
    return d.cell(name), layout_plan


def _poly(d, mpm_strip, mp1_strip, mp2_strip, nmos, n_top, n_bottom, p_top):
    # shared QB gate of MPM and MNM
    g_mpm = mpm_strip.gate("QB")
    g_mnm = nmos["mnm"].gate("QB")
    d.rect("GatPoly", g_mnm.x0, g_mnm.y1, min(g_mnm.x1, g_mpm.x1), g_mpm.y0)

    # QB run above the nmos strips to a contact over MN2's drain
    pad_x = nmos["mn2"].column("QB").x
    run_y0, run_y1 = n_top + 0.07, n_top + 0.20
    d.rect("GatPoly", g_mnm.x0, run_y0, pad_x, run_y1)
    g_mn1 = nmos["mn1"].gate("QB")
    d.rect("GatPoly", g_mn1.x0, g_mn1.y1, g_mn1.x1, run_y1)
    d.centred("GatPoly", pad_x, n_top + 0.07 + POLY_PAD / 2, POLY_PAD, POLY_PAD)
    d.centred("Cont", pad_x, n_top + 0.07 + POLY_PAD / 2, CONTACT, CONTACT)

    # MN2's gate contact below the strips
    g_q = nmos["mn2"].gate("Q")
    pad_x, pad_y = q_gate_contact(g_q, n_bottom)
    d.rect("GatPoly", g_q.x0, pad_y, g_q.x1, g_q.y0)
    d.rect("GatPoly", g_q.x1 - GATE_PAD_REACH, pad_y - POLY_PAD / 2, g_q.x1, pad_y + POLY_PAD / 2)
    d.centred("Cont", pad_x, pad_y, CONTACT, CONTACT)

    # word-line contacts above the access devices
    y = word_line_y(p_top)
    for gate in mp1_strip.gates + mp2_strip.gates:
        d.rect("GatPoly", gate.x0, gate.y1, gate.x1, y)
        d.centred("GatPoly", gate.x, y, POLY_PAD, POLY_PAD)
        d.centred("Cont", gate.x, y, CONTACT, CONTACT)


def _metal1(d, width, height, mpm_strip, mp1_strip, mp2_strip, nmos, n_bottom, p_bottom, p_top):
    # supply rails with substrate ties on both edges
    for y in (0.0, height):
        d.centred("Activ", width / 2, y, width, TIE)
        d.centred("Metal1", width / 2, y, width, TIE)
        for x in _tie_contacts(width):
            d.centred("Cont", x, y, CONTACT, CONTACT)

    # product line from the pass device to the pull-down and the bus via
    pl_top = mpm_strip.column("PL")
    pl_bottom = nmos["mnm"].column("PL")
    x_pl = (pl_top.x + pl_bottom.x) / 2
    d.rect("Metal1", x_pl - 0.11, 0.355, x_pl + 0.11, pl_top.y1)

    # sources to VSS
    for column in (nmos["mnm"].column("VSS"), nmos["mn1"].column("VSS"), nmos["mn2"].column("VSS")):
        d.rect("Metal1", column.x - M1 / 2, 0.0, column.x + M1 / 2, column.y1)

    # Q: MN1 drain, access drain, MN2 gate (below the strips)
    q_n = nmos["mn1"].column("Q")
    q_p = mp1_strip.column("Q")
    y_h = p_bottom - 0.25
    d.rect("Metal1", q_n.x - M1 / 2, n_bottom - 0.32, q_n.x + M1 / 2, y_h + M1 / 2)
    d.rect("Metal1", min(q_n.x, q_p.x) - M1 / 2, y_h - M1 / 2, max(q_n.x, q_p.x) + M1 / 2, y_h + M1 / 2)
    d.rect("Metal1", q_p.x - M1 / 2, y_h - M1 / 2, q_p.x + M1 / 2, q_p.y0 + 0.01)
    g_q = nmos["mn2"].gate("Q")
    gq_x, gq_y = q_gate_contact(g_q, n_bottom)
    d.rect("Metal1", q_n.x - M1 / 2, gq_y - M1 / 2, gq_x + M1 / 2 + 0.05, gq_y + M1 / 2)

    # QB: MN2 drain, poly contact of the QB gates, access drain
    qb_n = nmos["mn2"].column("QB")
    qb_p = mp2_strip.column("QB")
    d.rect("Metal1", qb_n.x - M1 / 2, qb_n.y0, qb_n.x + M1 / 2, y_h + M1 / 2)
    d.rect("Metal1", qb_n.x - M1 / 2, y_h - M1 / 2, qb_p.x + M1 / 2, y_h + M1 / 2)
    d.rect("Metal1", qb_p.x - M1 / 2, y_h - M1 / 2, qb_p.x + M1 / 2, qb_p.y0 + 0.01)

    # word line
    y_wl = word_line_y(p_top)
    d.hline("Metal1", 0.0, width, y_wl, M1)
    d.label("Metal1", "WL", width / 2, y_wl)
    d.label("Metal1", "VSS", width / 2, 0.0)
    d.label("Metal1", "PL", x_pl, 0.9)


def _tie_contacts(width):
    pitch = 0.34
    count = int((width - 0.14) // pitch)
    first = (width - (count - 1) * pitch) / 2
    return [first + index * pitch for index in range(count)]


def _wells(d, width, height, n_top, p_bottom, p_top):
    nwell_y0 = n_top + NWELL_TO_NACTIV
    nwell_y1 = p_top + NWELL_ENCLOSURE
    d.rect("NWell", -TIE / 2 - NWELL_TIE_ENCLOSURE, nwell_y0, width + TIE / 2 + NWELL_TIE_ENCLOSURE, nwell_y1)
    d.rect("pSD", -PSD_TIE, -TIE / 2 - PSD_TIE, width + PSD_TIE, TIE / 2 + PSD_TIE)
    d.rect("pSD", TIE / 2 + PSD_TIE, p_bottom - PSD_GATE, width - TIE / 2 - PSD_TIE, height)
    d.rect("pSD", -PSD_TIE, height - TIE / 2 - PSD_TIE, width + PSD_TIE, height + TIE / 2 + PSD_TIE)


def _upper(d, layout_plan, width, height, mpm_strip, mp1_strip, mp2_strip, strip_mnm, p_bottom):
    y_in = p_bottom + 0.35
    y_vdd = y_in + 0.45
    y_bl = y_vdd + 0.43

    # well ties on the side edges
    for x in (0.0, width):
        d.centred("Activ", x, y_vdd, TIE, 0.50)
        d.centred("Metal1", x, y_vdd, TIE, 0.50)
        d.centred("Cont", x, y_vdd, CONTACT, CONTACT)
        via_stack(d, x, y_vdd, "Metal1", "Metal2")
    d.hline("Metal2", -0.145, width + 0.145, y_vdd, MX)
    d.label("Metal2", "VDD", width / 2, y_vdd)
    x_vdd = snap((mpm_strip.column("PL").x + mp1_strip.columns[1].x) / 2)
    via_stack(d, x_vdd, y_vdd, "Metal2", "Metal3")
    d.vline("Metal3", x_vdd, 0.0, height, MX)

    # input line to the pass device source
    col_in = mpm_strip.column("IN")
    d.rect("Metal1", col_in.x - 0.105, col_in.y0, col_in.x + 0.105, y_in + 0.145)
    via_stack(d, col_in.x, y_in, "Metal1", "Metal2")
    d.hline("Metal2", 0.0, width, y_in, MX)
    d.label("Metal2", "IN", width / 2, y_in)

    # bitlines on Metal3
    for strip_, net in ((mp1_strip, "BL"), (mp2_strip, "BLB")):
        left, right = strip_.columns[0], strip_.columns[-1]
        middle = strip_.columns[1]
        for column in (left, right):
            d.rect("Metal1", column.x - 0.105, min(column.y0, y_bl - 0.145), column.x + 0.105, max(column.y1, y_bl + 0.145))
            via_stack(d, column.x, y_bl, "Metal1", "Metal2")
        d.hline("Metal2", left.x - 0.145, right.x + 0.145, y_bl, MX + 0.04)
        via_stack(d, middle.x, y_bl, "Metal2", "Metal3")
        d.vline("Metal3", middle.x, 0.0, height, MX)
        d.label("Metal3", net, middle.x, height / 2)

    # VSS strap joining both rails
    x_vss = width - 0.30
    for y in (0.0, height):
        via_stack(d, x_vss, y, "Metal1", "Metal3")
        d.centred("Metal2", x_vss, y, MX + 0.1, VIA_PAD + 0.2)
    d.vline("Metal3", x_vss, -0.145, height + 0.145, MX)

    _bus(d, layout_plan, width, height, strip_mnm, mpm_strip)


def _bus(d, layout_plan, width, height, strip_mnm, mpm_strip):
    x_pl = (mpm_strip.column("PL").x + strip_mnm.column("PL").x) / 2
    pitch = layout_plan.pitch
    xs = [snap(x_pl + index * pitch) for index in range(TRACKS)]
    layer = bus_layers()
    y_pl = BUS_FOOT
    y0 = snap(y_pl + STEP)
    ys = [snap(y0 + index * STEP) for index in range(TRACKS - 1)]
    layout_plan.bus_x[:] = xs
    layout_plan.bus_y[:] = ys

    # own product line onto track 0
    d.rect("Metal1", x_pl - 0.11, 0.355, x_pl + 0.11, 0.645)
    d.centred("Via1", x_pl, 0.50, VIA, VIA)
    d.rect("Metal2", x_pl - MX / 2, y_pl - 0.145, x_pl + MX / 2, 0.50 + 0.145 + 0.11)
    d.centred("Via2", x_pl, y_pl, VIA, VIA)
    d.rect("Metal3", x_pl - MX / 2, y_pl - 0.145, x_pl + MX / 2, y_pl + 0.58)
    d.centred("Via3", x_pl, y_pl, VIA, VIA)
    d.rect("Metal4", x_pl - MX / 2, 0.0, x_pl + 0.40, y_pl + 0.145)

    # rotating bus: track j enters at the top and leaves at the bottom as track j + 1
    for index in range(TRACKS - 1):
        x, x_next, y = xs[index], xs[index + 1], ys[index]
        d.rect(layer[index], x - MX / 2, y - MX / 2, x + MX / 2, height)
        d.rect(layer[index], x - MX / 2, y - MX / 2, x_next + 0.145, y + MX / 2)
        d.centred("Via4", x_next, y, VIA, VIA)
        d.rect(layer[index + 1], x_next - MX / 2, 0.0, x_next + MX / 2, y + 0.145)
