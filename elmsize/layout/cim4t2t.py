import math
from dataclasses import dataclass, field

from .devices import ACTIV_ENCLOSURE, CONTACT, TAB, column_lengths, strip
from .draw import Drawing, snap

# kit rules used by the floor plan
ACTIV_SPACE = 0.21
NWELL_TO_NACTIV = 0.31
NWELL_ENCLOSURE = 0.31
NWELL_TIE_ENCLOSURE = 0.24
PSD_TIE = 0.03
PSD_ENCLOSURE = 0.18
PSD_GATE = 0.30
PSD_TO_NTIE = 0.03
POLY_SPACE = 0.18
POLY_TO_ACTIV = 0.07
M1 = 0.16
M1_SPACE = 0.18
MX = 0.20
MX_SPACE = 0.21
VIA = 0.19
VIA_ENDCAP = 0.05
ENDCAP = 0.18

# the kit's lv PMOS model loses most of its off current on fingers much wider than this, which would make hold
# look worse and bitline_low better than the device is
PMOS_FINGER_MAX = 10.0

# floor-plan choices
TRACKS = 8
BUS_MIN_PITCH = 0.455
WIDTH_STEP = TRACKS * 0.005
TIE = 0.30
NTIE_LONG = 0.41
N_BOTTOM = 0.65
POLY_PAD = 0.30
GATE_PAD_BELOW = 0.24
GATE_PAD_REACH = 0.43
STRAP = 0.29
# via landing pads meet the 0.144 um2 least area of Metal2 to Metal4
PAD_SHORT = 0.29
PAD_LONG = 0.50
LINE_PITCH = 0.46
IN_LINE_Y = 0.30
EDGE_HALF_SPACE = 0.105
# Metal1 over a single contact or via meets the 0.09 um2 least area
TIE_PAD = 0.45
TIE_PAD_HEIGHT = 0.21
BL_PAD = 0.32
# the substrate tie on the bottom edge is the only thing past the pitch
OVERHANG = PSD_TIE + TIE / 2
# the access devices keep their contacts 0.09 um inside the active, so that
# their Metal1 stays clear of the word line
ACCESS_CONTACT_MARGIN = 0.09


class LayoutError(ValueError):
    pass


@dataclass
class Plan:
    width: float
    height: float
    fingers: int
    tie: str
    bus_x: list = field(default_factory=list)
    strap_y: float = 0.0
    overhang: float = OVERHANG
    # x of the vertical Metal2 lines that the strip and the precharge row continue
    vdd_x: float = 0.0
    vss_x: float = 0.0
    bl_x: float = 0.0
    blb_x: float = 0.0
    # Metal3 VDD line, and the Q and QB Metal1 runs in the well gap (Q ends at q_x1, QB begins at qb_x0)
    vdd_y: float = 0.0
    run_y: float = 0.0
    q_x1: float = 0.0
    qb_x0: float = 0.0

    @property
    def pitch(self):
        return snap(self.width / TRACKS)

    @property
    def box(self):
        return (0.0, -self.overhang, self.width, self.height)

    @property
    def area(self):
        return round(self.width * (self.height + self.overhang), 4)


def _ceil_to(value, step):
    return round(math.ceil(round(value / step, 6)) * step, 4)


def access_sequence(drain, source, gate, fingers):
    if fingers == 1:
        return [source, gate, drain]
    return [drain, gate, source, gate, drain]


def bus_layers(count=TRACKS):
    return ["Metal4" if position % 2 == 0 else "Metal5" for position in range(count)]


def track_x(width, count=TRACKS):
    # positions keep exactly one pitch apart, so that a landing pad clears both neighbours
    pitch = snap(width / count)
    first = snap(pitch / 2)
    return [round(first + index * pitch, 4) for index in range(count)]


def q_gate_contact(gate, n_bottom):
    return gate.x1 - GATE_PAD_REACH + POLY_PAD / 2, n_bottom - GATE_PAD_BELOW


class _Layout:
    """device placement for one finger count and tie place; draws into a Drawing"""

    def __init__(self, sizes, fingers, tie, resolve="raise"):
        self.sizes = sizes
        self.fingers = fingers
        self.tie = tie
        self.resolve = resolve
        self.raised = 0.0
        self.shifted = 0.0
        for _ in range(4):
            self.d = Drawing(None)
            self._place()
            needed = self._pad_clash()
            if needed is None:
                return
            if resolve == "raise":
                self.raised = snap(self.raised + needed[0])
            else:
                if needed[1] is None:
                    raise LayoutError("the QB poly contact meets an MP1 gate, which moving MP2 cannot clear")
                self.shifted = snap(self.shifted + needed[1])
        raise LayoutError("the QB poly contact keeps meeting the access gates")

    def _pad_clash(self):
        # the QB poly contact over MN2's drain against the end caps of the word-line gates
        pad_x, pad_top = self.mn2.column("QB").x, self.n_top + 0.07 + POLY_PAD
        worst = 0.0
        shift = 0.0
        for strip_ in (self.mp1, self.mp2):
            for gate in strip_.gates:
                if gate.x1 + POLY_SPACE <= pad_x - POLY_PAD / 2 + 1e-9 or gate.x0 - POLY_SPACE >= pad_x + POLY_PAD / 2 - 1e-9:
                    continue
                rise = pad_top + POLY_SPACE - (gate.y0 - ENDCAP)
                if rise <= 1e-9:
                    continue
                worst = max(worst, rise)
                if strip_ is self.mp1:
                    shift = None
                elif shift is not None:
                    shift = max(shift, pad_x + POLY_PAD / 2 + POLY_SPACE - gate.x0)
        if worst <= 1e-9:
            return None
        return worst, shift

    # rows
    def _place(self):
        s = self.sizes
        mn1, mn2, mnm = s["mn1"], s["mn2"], s["mnm"]
        mp1, mp2, mpm = s["mp1"], s["mp2"], s["mpm"]
        finger = snap(mp1.w / self.fingers), snap(mp2.w / self.fingers)

        self.n_bottom = N_BOTTOM
        self.n_top = self.n_bottom + max(TAB, mn1.w, mn2.w, mnm.w)
        self.n_centre = (self.n_bottom + self.n_top) / 2
        self.p_bottom = snap(self.n_top + NWELL_TO_NACTIV + NWELL_ENCLOSURE + self.raised)
        row = max(finger[0], finger[1], mpm.w, TAB)
        self.p_top = snap(self.p_bottom + _ceil_to(row, 0.005))

        # pmos row: multiplier pass device at the bottom of the row, then the access devices
        d = self.d
        x = NWELL_ENCLOSURE
        self.mpm = strip(d, ["PL", "QB", "IN"], x, self.p_bottom + max(mpm.w, TAB) / 2, mpm.w, mpm.l)
        centre = (self.p_bottom + self.p_top) / 2
        # access drains contacted at the bottom and sources at the top, to keep the BL-to-Q coupling of
        # their Metal1 low; they carry only leakage, read and write currents of a few hundred uA
        self.mp1 = strip(d, access_sequence("Q", "BL", "WL", self.fingers), self.mpm.x1 + ACTIV_SPACE,
                         centre, finger[0], mp1.l, margin=ACCESS_CONTACT_MARGIN, ends={"Q": "low", "BL": "high"})
        self.mp2 = strip(d, access_sequence("QB", "BLB", "WL", self.fingers), self.mp1.x1 + ACTIV_SPACE + self.shifted,
                         centre, finger[1], mp2.l, margin=ACCESS_CONTACT_MARGIN, ends={"QB": "low", "BLB": "high"})
        right = self.mp2.x1 + NWELL_ENCLOSURE

        # word line above the access devices, clear of their Metal1
        reach = max(max(column.y1 for column in strip_.columns) for strip_ in (self.mp1, self.mp2))
        reach = max(reach, centre + PAD_SHORT / 2)
        self.y_wl = snap(max(self.p_top + POLY_TO_ACTIV + POLY_PAD / 2, reach + M1_SPACE + M1 / 2))
        self.height = snap(max(self.y_wl + POLY_PAD / 2 + POLY_SPACE / 2, self.p_top + NWELL_ENCLOSURE))
        tie_limit = self.y_wl - M1 / 2 - M1_SPACE - TIE_PAD_HEIGHT / 2

        # nwell tie above the pass device, or at the end of the row
        if self.tie == "above":
            channel_top = self.mpm.y0 + max(mpm.w, TAB) / 2 + mpm.w / 2
            y0 = max(self.mpm.y1 + ACTIV_SPACE, self.mpm.y1 + PSD_ENCLOSURE + PSD_TO_NTIE,
                     channel_top + PSD_GATE + PSD_TO_NTIE)
            self.tie_box = (snap((self.mpm.x0 + self.mpm.x1) / 2 - NTIE_LONG / 2), snap(y0),
                            snap((self.mpm.x0 + self.mpm.x1) / 2 + NTIE_LONG / 2), snap(y0 + TIE))
            if self.tie_box[3] - TIE / 2 > tie_limit + 1e-9:
                raise LayoutError("the PMOS row is too short for the tie above MPM")
        else:
            x0 = self.mp2.x1 + max(ACTIV_SPACE, PSD_ENCLOSURE + PSD_TO_NTIE)
            cy = min(centre, tie_limit)
            self.tie_box = (snap(x0), snap(cy - NTIE_LONG / 2), snap(x0 + TIE), snap(cy + NTIE_LONG / 2))
            right = self.tie_box[2] + NWELL_TIE_ENCLOSURE

        # nmos row: the pull-down shares the pass device's gate line, then MN1 and MN2
        g_mpm = self.mpm.gate("QB")
        self.mnm = strip(d, ["PL", "QB", "VSS"], g_mpm.x0 - column_lengths(mnm.w)[1], self.n_centre, mnm.w, mnm.l)
        self.mn1 = strip(d, ["VSS", "QB", "Q"], self.mnm.x1 + ACTIV_SPACE, self.n_centre, mn1.w, mn1.l)
        q_right = self.mp1.columns[-1].x
        first = ACTIV_ENCLOSURE + CONTACT / 2
        x_mn2 = max(self.mn1.x1 + ACTIV_SPACE, q_right + M1 + M1_SPACE - first)
        self.mn2 = strip(d, ["QB", "Q", "VSS"], x_mn2, self.n_centre, mn2.w, mn2.l, extra={0: 0.16})
        right = max(right, self.mn2.x1 + EDGE_HALF_SPACE)

        # metal lines across the cell
        self.y_strap = snap(self.n_top + NWELL_TO_NACTIV)
        # the input line runs along the bottom edge, far from the strap, because
        # it swings under a product line that only the pull-down holds
        self.y_in = IN_LINE_Y
        self.y_vdd = snap((self.tie_box[1] + self.tie_box[3]) / 2)
        if self.y_vdd < self.y_strap + LINE_PITCH - 1e-9:
            raise LayoutError("VDD line too close to the strap")
        self.x_pl = snap((self.mpm.column("PL").x + self.mnm.column("PL").x) / 2)
        self.x_in = self.mpm.column("IN").x
        self.x_tie = snap((self.tie_box[0] + self.tie_box[2]) / 2)
        if self.x_in - self.x_pl < PAD_SHORT / 2 + MX / 2 + MX_SPACE - 1e-9:
            raise LayoutError("the PL and IN via pads of MPM are too close")

        width = _ceil_to(max(right, TRACKS * BUS_MIN_PITCH), WIDTH_STEP)
        while True:
            straps = self._straps(width)
            if straps:
                break
            width = round(width + WIDTH_STEP, 4)
        self.width = width
        self.x_vdd, self.x_vss = straps

    def _straps(self, width):
        # metal2 straps go where no bitline or via pad of the cell is
        blocked = [(self.x_pl, PAD_SHORT / 2), (self.x_in, MX / 2),
                   (self.mp1.column("BL").x, MX / 2), (self.mp2.column("BLB").x, MX / 2)]
        if self.tie == "above":
            blocked.append((self.x_tie, PAD_SHORT / 2))

        def free(x, taken):
            if x < MX / 2 + EDGE_HALF_SPACE - 1e-9 or x > width - MX / 2 - EDGE_HALF_SPACE + 1e-9:
                return False
            return all(abs(x - centre) >= half + MX / 2 + MX_SPACE - 1e-9 for centre, half in taken)

        if self.tie == "end":
            if not free(self.x_tie, blocked):
                return None
            x_vdd = self.x_tie
        else:
            x_vdd = self._widest(width, blocked, free)
            if x_vdd is None:
                return None
        x_vss = self._widest(width, blocked + [(x_vdd, MX / 2)], free)
        if x_vss is None:
            return None
        return x_vdd, x_vss

    @staticmethod
    def _widest(width, taken, free):
        steps = int(round(width / 0.005))
        runs, start = [], None
        for index in range(steps + 1):
            x = round(index * 0.005, 4)
            if free(x, taken):
                start = x if start is None else start
            elif start is not None:
                runs.append((start, round(x - 0.005, 4)))
                start = None
        if start is not None:
            runs.append((start, round(steps * 0.005, 4)))
        if not runs:
            return None
        low, high = max(runs, key=lambda run: (run[1] - run[0], -run[0]))
        return snap((low + high) / 2)


def _choices(sizes):
    if sizes["mpm"].w > PMOS_FINGER_MAX + 1e-9:
        raise LayoutError(f"{sizes.path}: the multiplier's pass device MPM is drawn as one finger, and "
                          f"{sizes['mpm'].w:g} um is wider than {PMOS_FINGER_MAX} um")
    layouts, reasons = [], []
    for fingers in (1, 2):
        widest = max(sizes["mp1"].w, sizes["mp2"].w) / fingers
        if widest > PMOS_FINGER_MAX + 1e-9:
            reasons.append(f"{fingers} finger(s): a {widest:g} um PMOS finger is wider than {PMOS_FINGER_MAX} um")
            continue
        for tie in ("above", "end"):
            for resolve in ("raise", "shift"):
                try:
                    layouts.append(_Layout(sizes, fingers, tie, resolve))
                except LayoutError as error:
                    reasons.append(f"{fingers} finger(s), tie {tie}, {resolve}: {error}")
    if not layouts:
        raise LayoutError(f"{sizes.path}: no floor plan fits ({'; '.join(reasons)})")
    return layouts


def _best(sizes):
    return min(_choices(sizes), key=lambda lay: (round(lay.width * (lay.height + OVERHANG), 4), lay.fingers))


def _plan_of(lay):
    q_xs = [lay.mn1.column("Q").x] + [column.x for column in lay.mp1.columns if column.net == "Q"]
    return Plan(lay.width, lay.height, lay.fingers, lay.tie, track_x(lay.width), lay.y_strap,
                vdd_x=lay.x_vdd, vss_x=lay.x_vss, bl_x=snap(lay.mp1.column("BL").x),
                blb_x=snap(lay.mp2.column("BLB").x), vdd_y=lay.y_vdd, run_y=snap(lay.p_bottom - 0.26),
                q_x1=snap(max(q_xs) + M1 / 2), qb_x0=snap(lay.mn2.column("QB").x - M1 / 2))


def plan(sizes):
    return _plan_of(_best(sizes))


def area_um2(sizes):
    return plan(sizes).area


def draw(sizes, kit, name="cim4t2t", dummy=False):
    """the bitcell; with dummy, the array's dummy: the same devices and wells, its WL and IN lines stopped short of
    both side edges so that it joins no row line it abuts, and WL tied to VDD, IN and PL to VSS"""
    lay = _best(sizes)
    d = Drawing(kit)
    d.shapes = lay.d.shapes
    width, height = lay.width, lay.height

    _poly(d, lay)
    _metal1(d, lay, width, dummy)
    _wells(d, lay, width, height)
    _upper(d, lay, width, height, dummy)
    if dummy:
        _ties(d, lay, width)
    d.rect("prBoundary", 0, 0, width, height)
    return d.cell(name), _plan_of(lay)


def _strap_span(lay, width):
    """x extent of the PL strap: under every track position and the cell's own PL via"""
    xs = track_x(width)
    return min(xs[0], lay.x_pl) - VIA / 2 - 0.005, xs[-1] + VIA / 2 + 0.005


def _ties(d, lay, width):
    # word line up to the VDD strap; input line and strap down to the VSS strap
    strap_x0, strap_x1 = _strap_span(lay, width)
    if not strap_x0 + VIA / 2 <= lay.x_vss <= strap_x1 - VIA / 2:
        raise LayoutError(f"the VSS strap at x = {lay.x_vss} um misses the PL strap of the dummy")
    if not MX_SPACE + VIA / 2 + VIA_ENDCAP <= lay.x_vss <= width - MX_SPACE - VIA / 2 - VIA_ENDCAP:
        raise LayoutError(f"the VSS strap at x = {lay.x_vss} um misses the dummy's IN line")
    if lay.tie != "end" and not M1_SPACE + PAD_SHORT / 2 <= lay.x_vdd <= width - M1_SPACE - PAD_SHORT / 2:
        raise LayoutError(f"the VDD strap at x = {lay.x_vdd} um misses the dummy's WL line")
    if lay.tie == "end":
        # the strap's Via1 on the tie sits under the word line, too close for a second one: join them in Metal1
        d.rect("Metal1", lay.x_tie - M1 / 2, (lay.tie_box[1] + lay.tie_box[3]) / 2, lay.x_tie + M1 / 2, lay.y_wl)
    else:
        d.centred("Metal1", lay.x_vdd, lay.y_wl, PAD_SHORT, VIA + 0.02)
        d.centred("Via1", lay.x_vdd, lay.y_wl, VIA, VIA)
    d.centred("Via2", lay.x_vss, lay.y_in, VIA, VIA)
    d.centred("Via2", lay.x_vss, lay.y_strap, VIA, VIA)


def _poly(d, lay):
    # shared QB gate of MPM and MNM
    g_mpm = lay.mpm.gate("QB")
    g_mnm = lay.mnm.gate("QB")
    d.rect("GatPoly", g_mnm.x0, g_mnm.y1, min(g_mnm.x1, g_mpm.x1), g_mpm.y0)

    # QB run above the nmos strips to a contact over MN2's drain
    pad_x = lay.mn2.column("QB").x
    run_y0, run_y1 = lay.n_top + 0.07, lay.n_top + 0.20
    d.rect("GatPoly", g_mnm.x0, run_y0, pad_x, run_y1)
    g_mn1 = lay.mn1.gate("QB")
    d.rect("GatPoly", g_mn1.x0, g_mn1.y1, g_mn1.x1, run_y1)
    d.centred("GatPoly", pad_x, lay.n_top + 0.07 + POLY_PAD / 2, POLY_PAD, POLY_PAD)
    d.centred("Cont", pad_x, lay.n_top + 0.07 + POLY_PAD / 2, CONTACT, CONTACT)

    # MN2's gate contact below the strips
    g_q = lay.mn2.gate("Q")
    pad_x, pad_y = q_gate_contact(g_q, lay.n_bottom)
    d.rect("GatPoly", g_q.x0, pad_y, g_q.x1, g_q.y0)
    d.rect("GatPoly", g_q.x1 - GATE_PAD_REACH, pad_y - POLY_PAD / 2, g_q.x1, pad_y + POLY_PAD / 2)
    d.centred("Cont", pad_x, pad_y, CONTACT, CONTACT)

    # word-line contacts above the access devices
    y = lay.y_wl
    for gate in lay.mp1.gates + lay.mp2.gates:
        d.rect("GatPoly", gate.x0, gate.y1, gate.x1, y)
        d.centred("GatPoly", gate.x, y, POLY_PAD, POLY_PAD)
        d.centred("Cont", gate.x, y, CONTACT, CONTACT)


def _metal1(d, lay, width, dummy=False):
    # substrate tie and VSS rail centred on the bottom edge, shared with the mirrored row below
    d.rect("Activ", EDGE_HALF_SPACE, -TIE / 2, width - EDGE_HALF_SPACE, TIE / 2)
    d.rect("pSD", 0, -TIE / 2 - PSD_TIE, width, TIE / 2 + PSD_TIE)
    d.rect("Metal1", 0, -TIE / 2, width, TIE / 2)
    for x in _tie_contacts(width):
        d.centred("Cont", x, 0.0, CONTACT, CONTACT)

    # product line from the pass device to the pull-down
    pl_top = lay.mpm.column("PL")
    pl_bottom = lay.mnm.column("PL")
    d.rect("Metal1", lay.x_pl - 0.11, pl_bottom.y0, lay.x_pl + 0.11, pl_top.y1)

    # sources to VSS
    for column in (lay.mnm.column("VSS"), lay.mn1.column("VSS"), lay.mn2.column("VSS")):
        d.rect("Metal1", column.x - M1 / 2, 0.0, column.x + M1 / 2, column.y1)

    # Q: MN1 drain, MN2 gate (below the strips), access drains
    y_h = lay.p_bottom - 0.26
    q_n = lay.mn1.column("Q")
    q_p = [column for column in lay.mp1.columns if column.net == "Q"]
    d.rect("Metal1", q_n.x - M1 / 2, lay.n_bottom - 0.32, q_n.x + M1 / 2, y_h + M1 / 2)
    xs = [q_n.x] + [column.x for column in q_p]
    d.rect("Metal1", min(xs) - M1 / 2, y_h - M1 / 2, max(xs) + M1 / 2, y_h + M1 / 2)
    for column in q_p:
        d.rect("Metal1", column.x - M1 / 2, y_h - M1 / 2, column.x + M1 / 2, column.y0 + 0.01)
    g_q = lay.mn2.gate("Q")
    gq_x, gq_y = q_gate_contact(g_q, lay.n_bottom)
    d.rect("Metal1", q_n.x - M1 / 2, gq_y - M1 / 2, gq_x + M1 / 2 + 0.05, gq_y + M1 / 2)

    # QB: MN2 drain, poly contact of the QB gates, access drains
    qb_n = lay.mn2.column("QB")
    qb_p = [column for column in lay.mp2.columns if column.net == "QB"]
    d.rect("Metal1", qb_n.x - M1 / 2, qb_n.y0, qb_n.x + M1 / 2, y_h + M1 / 2)
    d.rect("Metal1", qb_n.x - M1 / 2, y_h - M1 / 2, max(column.x for column in qb_p) + M1 / 2, y_h + M1 / 2)
    for column in qb_p:
        d.rect("Metal1", column.x - M1 / 2, y_h - M1 / 2, column.x + M1 / 2, column.y0 + 0.01)

    # word line
    y_wl = lay.y_wl
    if dummy:
        d.hline("Metal1", M1_SPACE, width - M1_SPACE, y_wl, M1)
        return
    d.hline("Metal1", 0.0, width, y_wl, M1)
    d.label("Metal1", "WL", width / 2, y_wl)
    d.label("Metal1", "VSS", width / 2, 0.0)
    d.label("Metal1", "PL", lay.x_pl, (pl_bottom.y0 + pl_top.y1) / 2)


def _tie_contacts(width):
    pitch = 0.34
    usable = width - 2 * (EDGE_HALF_SPACE + 0.07)
    count = int((usable - CONTACT) // pitch) + 1
    first = (width - (count - 1) * pitch) / 2
    return [first + index * pitch for index in range(count)]


def _wells(d, lay, width, height):
    nwell_y0 = lay.n_top + NWELL_TO_NACTIV
    d.rect("NWell", 0, nwell_y0, width, height)

    # p implant over the pmos row, opened around the nwell tie
    x0, y0, x1, y1 = lay.tie_box
    bottom = lay.p_bottom - PSD_GATE
    if lay.tie == "end":
        d.rect("pSD", 0, bottom, x0 - PSD_TO_NTIE, height)
    else:
        d.rect("pSD", 0, bottom, width, y0 - PSD_TO_NTIE)
        d.rect("pSD", 0, bottom, x0 - PSD_TO_NTIE, height)
        d.rect("pSD", x1 + PSD_TO_NTIE, bottom, width, height)

    # nwell tie
    d.rect("Activ", x0, y0, x1, y1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    d.centred("Cont", cx, cy, CONTACT, CONTACT)
    d.centred("Metal1", cx, cy, TIE_PAD, TIE_PAD_HEIGHT)


def _upper(d, lay, width, height, dummy=False):
    # VDD: tie up to the Metal3 line, Metal2 strap down the cell
    cx = lay.x_tie
    d.centred("Via1", cx, lay.y_vdd, VIA, VIA)
    if lay.tie == "above":
        d.centred("Metal2", cx, lay.y_vdd, PAD_SHORT, PAD_LONG)
    d.centred("Via2", cx, lay.y_vdd, VIA, VIA)
    d.hline("Metal3", 0.0, width, lay.y_vdd, MX)
    if not dummy:
        d.label("Metal3", "VDD", width / 2, lay.y_vdd)
    d.vline("Metal2", lay.x_vdd, 0.0, height, MX)
    if lay.tie == "above":
        d.centred("Via2", lay.x_vdd, lay.y_vdd, VIA, VIA)

    # VSS strap from the bottom rail
    d.centred("Via1", lay.x_vss, 0.0, VIA, VIA)
    d.vline("Metal2", lay.x_vss, -VIA / 2 - VIA_ENDCAP, height, MX)

    # input line down to the pass device source
    col_in = lay.mpm.column("IN")
    d.rect("Metal1", lay.x_in - 0.105, lay.y_strap - 0.145, lay.x_in + 0.105, col_in.y1)
    d.centred("Via1", lay.x_in, lay.y_strap, VIA, VIA)
    d.rect("Metal2", lay.x_in - MX / 2, lay.y_in - 0.145, lay.x_in + MX / 2, lay.y_strap + 0.145)
    d.centred("Via2", lay.x_in, lay.y_in, VIA, VIA)
    if dummy:
        d.hline("Metal3", MX_SPACE, width - MX_SPACE, lay.y_in, MX)
    else:
        d.hline("Metal3", 0.0, width, lay.y_in, MX)
        d.label("Metal3", "IN", width / 2, lay.y_in)

    # bitlines on Metal2 over the shared source
    for strip_, net in ((lay.mp1, "BL"), (lay.mp2, "BLB")):
        column = strip_.column(net)
        y = (column.y0 + column.y1) / 2
        d.rect("Metal1", column.x - BL_PAD / 2, y - PAD_SHORT / 2, column.x + BL_PAD / 2, y + PAD_SHORT / 2)
        d.centred("Via1", column.x, y, VIA, VIA)
        d.vline("Metal2", column.x, 0.0, height, MX)
        if not dummy:
            d.label("Metal2", net, column.x, height / 2)

    # product line up to the strap under the bus
    d.centred("Via1", lay.x_pl, lay.y_strap, VIA, VIA)
    d.centred("Metal2", lay.x_pl, lay.y_strap, PAD_SHORT, PAD_LONG)
    d.centred("Via2", lay.x_pl, lay.y_strap, VIA, VIA)
    d.hline("Metal3", *_strap_span(lay, width), lay.y_strap, STRAP)
