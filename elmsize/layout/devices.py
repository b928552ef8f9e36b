from dataclasses import dataclass

from .draw import Drawing, count_fit, snap, spread

CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_PITCH = CONTACT + CONTACT_SPACE
ACTIV_ENCLOSURE = 0.07
CONTACT_TO_GATE = 0.11
TAB_TO_GATE = 0.07
TAB = 0.30
ENDCAP = 0.18
M1_ENDCAP = 0.05
END_CONTACTS = 2


@dataclass
class Column:
    net: str
    x: float
    contacts: list
    y0: float
    y1: float


@dataclass
class Gate:
    net: str
    x0: float
    x1: float
    y0: float
    y1: float

    @property
    def x(self):
        return (self.x0 + self.x1) / 2


@dataclass
class Strip:
    columns: list
    gates: list
    x0: float
    x1: float
    y0: float
    y1: float

    def column(self, net, index=0):
        return [c for c in self.columns if c.net == net][index]

    def gate(self, net, index=0):
        return [g for g in self.gates if g.net == net][index]


def column_lengths(width):
    dogbone = width < TAB - 1e-9
    gap = ACTIV_ENCLOSURE + TAB_TO_GATE if dogbone else CONTACT_TO_GATE
    return dogbone, ACTIV_ENCLOSURE + CONTACT + gap, gap + CONTACT + gap


def vertical_strip(drawing, sequence, x_centre, y0, width, length):
    """strip() turned by 90 degrees: the diffusion runs up from y0 and the gates lie across it, with
    sequence read from the bottom. Returns the strip in the turned frame: a column's x is its contact
    row's y, its contacts are x positions, and a gate's x0 and x1 are its bottom and top."""
    turned = Drawing(None)
    found = strip(turned, sequence, y0, -x_centre, width, length)
    for layer, boxes in turned.shapes.items():
        for u0, v0, u1, v1 in boxes:
            drawing.rect(layer, -v1, u0, -v0, u1)
    columns = [Column(c.net, c.x, sorted(-y for y in c.contacts), -c.y1, -c.y0) for c in found.columns]
    gates = [Gate(g.net, g.x0, g.x1, -g.y1, -g.y0) for g in found.gates]
    return Strip(columns, gates, found.x0, found.x1, -found.y1, -found.y0)


def strip(drawing, sequence, x0, centre, width, length, extra=None, margin=ACTIV_ENCLOSURE, ends=None):
    # horizontal diffusion with vertical gates; sequence alternates diffusion and gate nets.
    # ends: {net: "low" or "high"} keeps that net's contacts in a short group at one end of the
    # finger instead of along it, so that its Metal1 does not run beside the next diffusion's
    if len(sequence) % 2 == 0 or len(sequence) < 3:
        raise ValueError(f"strip sequence {sequence} must alternate diffusion, gate, diffusion")
    dogbone, end, mid = column_lengths(width)
    extra = extra or {}
    tab = max(width, TAB)
    columns, gates = [], []
    x = x0
    nets = sequence[0::2]
    for index, net in enumerate(nets):
        first, last = index == 0, index == len(nets) - 1
        size = (end if first or last else mid) + extra.get(index, 0.0)
        left, right = x, x + size
        if first:
            cx = left + ACTIV_ENCLOSURE + CONTACT / 2
        elif last:
            cx = right - ACTIV_ENCLOSURE - CONTACT / 2
        else:
            cx = (left + right) / 2
        # contacts from a centre on the grid: a finger an odd number of grid steps wide has its centre between two
        count = max(1, count_fit(tab - 2 * abs(snap(centre) - centre), CONTACT, CONTACT_SPACE, margin))
        ys = spread(snap(centre), count, CONTACT_PITCH)
        end_of = (ends or {}).get(net)
        if end_of and count > END_CONTACTS:
            ys = ys[:END_CONTACTS] if end_of == "low" else ys[-END_CONTACTS:]
        for y in ys:
            drawing.centred("Cont", cx, y, CONTACT, CONTACT)
        tab_left = left if first else left + TAB_TO_GATE
        tab_right = right if last else right - TAB_TO_GATE
        if dogbone:
            drawing.rect("Activ", tab_left, centre - tab / 2, tab_right, centre + tab / 2)
        m1_y0 = ys[0] - CONTACT / 2 - M1_ENDCAP
        m1_y1 = ys[-1] + CONTACT / 2 + M1_ENDCAP
        drawing.rect("Metal1", cx - CONTACT / 2, m1_y0, cx + CONTACT / 2, m1_y1)
        columns.append(Column(net, cx, ys, m1_y0, m1_y1))
        x = right
        if not last:
            gate_net = sequence[2 * index + 1]
            drawing.rect("GatPoly", x, centre - width / 2 - ENDCAP, x + length, centre + width / 2 + ENDCAP)
            gates.append(Gate(gate_net, x, x + length, centre - width / 2, centre + width / 2))
            x += length
    drawing.rect("Activ", x0, centre - width / 2, x, centre + width / 2)
    return Strip(columns, gates, x0, x, centre - tab / 2, centre + tab / 2)
