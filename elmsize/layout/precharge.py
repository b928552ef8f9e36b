import itertools
from dataclasses import dataclass

from .cim4t2t import MX, PMOS_FINGER_MAX, VIA, VIA_ENDCAP, LayoutError
from .devices import ACTIV_ENCLOSURE, CONTACT, column_lengths, strip
from .draw import Drawing, snap
from .strip import edge_clearance

TIE = 0.30
# Metal1 pad under the bitline's Via1
DRAIN_PAD = (0.21, 0.29)


@dataclass(frozen=True)
class PrechargePlan:
    width: float
    height: float
    line_y: float
    active_y0: float
    tie_y: float
    devices: tuple

    @property
    def box(self):
        return (0.0, 0.0, self.width, self.height)


def name_of(cell):
    return f"{cell}_precharge"


def ports():
    return ["BL", "BLB", "PCH_N", "VDD"]


def _sequences(bitline):
    # the drain column sits at the bitline's x, at the left or the right end of the diffusion
    return ((bitline, "PCH_N", "VDD"), ("VDD", "PCH_N", bitline))


def plan(sizes, kit, cell_plan):
    """The precharge row over a column of cell_plan: its bottom edge is the column's top edge, where the top
    row's substrate tie is centred."""
    device = sizes["mpc"]
    if device.w > PMOS_FINGER_MAX + 1e-9:
        raise LayoutError(f"{sizes.path}: the precharge PMOS mpc is drawn as one finger, and {device.w:g} um is "
                          f"wider than {PMOS_FINGER_MAX} um")
    width = cell_plan.width
    tie_half = TIE / 2
    contact, pad = CONTACT, CONTACT / 2 + kit.rule("Cnt.d")

    line_y = snap(tie_half + kit.rule("M1.b") + contact / 2)
    nwell_y0 = edge_clearance(kit, tie_half)
    active_y0 = snap(max(nwell_y0 + kit.rule("NW.c"), line_y + contact / 2 + kit.rule("Cnt.e"),
                         line_y + pad + kit.rule("Gat.d"),
                         tie_half + kit.rule("pSD.c1") + kit.rule("pSD.b") + kit.rule("pSD.i")))
    active_y1 = active_y0 + device.w
    tie_y = snap(active_y1 + kit.rule("pSD.i") + kit.rule("pSD.d1") + TIE / 2)
    height = snap(tie_y + TIE / 2 + kit.rule("NW.e"))

    low, high = kit.rule("NW.c"), width - kit.rule("NW.c")
    _, end, _ = column_lengths(device.w)
    length = 2 * end + device.l
    best = None
    for first, second in itertools.product(_sequences("BL"), _sequences("BLB")):
        spans = []
        for sequence, x in ((first, cell_plan.bl_x), (second, cell_plan.blb_x)):
            x0 = x - ACTIV_ENCLOSURE - contact / 2 if sequence[0] != "VDD" else x + ACTIV_ENCLOSURE + contact / 2 - length
            gate = x0 + end + device.l / 2
            spans.append((snap(x0), min(x0, gate - pad), max(x0 + length, gate + pad)))
        if any(x0 < low - 1e-9 or x0 + length > high + 1e-9 for x0, _, _ in spans):
            continue
        (_, left_a, right_a), (_, left_b, right_b) = sorted(spans)
        clearance = left_b - right_a
        if best is None or clearance > best[0]:
            best = (clearance, ((first, spans[0][0]), (second, spans[1][0])))
    if best is None or best[0] < kit.rule("Act.b") - 1e-9:
        found = f"{best[0]:.3f} um" if best else "no placement inside the NWell"
        raise LayoutError(f"{sizes.path}: the precharge devices on BL (x = {cell_plan.bl_x}) and BLB "
                          f"(x = {cell_plan.blb_x}) do not fit the {width} um column ({found})")
    return PrechargePlan(width, height, line_y, active_y0, tie_y, best[1])


def draw(sizes, kit, cell_plan, name):
    precharge = plan(sizes, kit, cell_plan)
    device = sizes["mpc"]
    d = Drawing(kit)
    width, height = precharge.width, precharge.height
    pad = CONTACT / 2 + kit.rule("Cnt.d")
    centre = precharge.active_y0 + device.w / 2
    endcap = VIA / 2 + VIA_ENDCAP

    # gate line and the two devices
    d.hline("Metal1", 0.0, width, precharge.line_y, CONTACT)
    d.label("Metal1", "PCH_N", width / 2, precharge.line_y)
    for sequence, x0 in precharge.devices:
        found = strip(d, list(sequence), x0, centre, device.w, device.l)
        gate = found.gate("PCH_N")
        d.rect("GatPoly", gate.x0, precharge.line_y, gate.x1, gate.y0)
        d.centred("GatPoly", gate.x, precharge.line_y, 2 * pad, 2 * pad)
        d.centred("Cont", gate.x, precharge.line_y, CONTACT, CONTACT)
        source = found.column("VDD")
        d.rect("Metal1", source.x - CONTACT / 2, source.y0, source.x + CONTACT / 2, precharge.tie_y)
        bitline = sequence[0] if sequence[0] != "VDD" else sequence[2]
        drain = found.column(bitline)
        d.centred("Metal1", drain.x, centre, *DRAIN_PAD)
        d.centred("Via1", drain.x, centre, VIA, VIA)
        d.vline("Metal2", drain.x, 0.0, centre + endcap, MX)
        d.label("Metal2", bitline, drain.x, (centre + endcap) / 2)

    # well, implant and the VDD rail over the well tie
    nwell_y0 = edge_clearance(kit, TIE / 2)
    d.rect("NWell", 0.0, nwell_y0, width, height)
    d.rect("pSD", 0.0, precharge.active_y0 - kit.rule("pSD.i"), width,
           precharge.active_y0 + device.w + kit.rule("pSD.i"))
    tie_x0, tie_x1 = kit.rule("NW.e"), width - kit.rule("NW.e")
    d.rect("Activ", tie_x0, precharge.tie_y - TIE / 2, tie_x1, precharge.tie_y + TIE / 2)
    d.hline("Metal1", 0.0, width, precharge.tie_y, TIE)
    pitch = CONTACT + kit.rule("Cnt.b")
    count = int((tie_x1 - tie_x0 - 2 * ACTIV_ENCLOSURE - CONTACT) // pitch) + 1
    first = (tie_x0 + tie_x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        d.centred("Cont", first + index * pitch, precharge.tie_y, CONTACT, CONTACT)
    d.label("Metal1", "VDD", width / 2, precharge.tie_y)

    # the cell's VDD strap comes up to the rail
    d.vline("Metal2", cell_plan.vdd_x, 0.0, precharge.tie_y + endcap, MX)
    d.centred("Via1", cell_plan.vdd_x, precharge.tie_y, VIA, VIA)
    d.rect("prBoundary", 0.0, 0.0, width, height)
    return d.cell(name), precharge


def schematic(sizes, cell):
    """the precharge row's netlist: one PMOS from VDD to each bitline, gates on PCH_N"""
    name = name_of(cell)
    device = sizes["mpc"]
    return "\n".join([
        f"* {name}: bitline precharge of one column, the size that the read bench states",
        "* generated by elmsize build (elmsize/layout/precharge.py) from the sizes",
        f".subckt {name} {' '.join(ports())}",
        f"xmpc_bl BL PCH_N VDD VDD sg13_lv_pmos w={device.w:g}u l={device.l:g}u",
        f"xmpc_blb BLB PCH_N VDD VDD sg13_lv_pmos w={device.w:g}u l={device.l:g}u",
        f".ends {name}",
    ]) + "\n"
