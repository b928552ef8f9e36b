import json
import math
import re
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import loads
from .loads import LoadsError
from .sizing.cellloads import RESTORER_INPUT_FF

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

BITLINE = re.compile(r"(blb?)_(\d+)")
WORD_LINE = re.compile(r"wl_(\d+)")
INPUT_LINE = re.compile(r"in_(\d+)")
PRODUCT_LINE = re.compile(r"pl_(\d+)_(\d+)")
STORAGE = re.compile(r"(.+)[_/.](q|qb)")
SUPPLIES = ("vdd", "vss")


def net_of(node):
    return node.split("__", 1)[0].lower()


def cell_of(storage_net):
    found = STORAGE.fullmatch(storage_net)
    return found.group(1) if found else storage_net


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    parameters: dict
    line: int

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def is_mos(self):
        return self.model.lower() in (PMOS, NMOS) and len(self.nodes) == 4

    @property
    def is_pmos(self):
        return self.is_mos and self.model.lower() == PMOS


@dataclass(frozen=True)
class Element:
    name: str
    ends: tuple
    value: float
    line: int


@dataclass
class Extraction:
    path: Path
    name: str
    ports: tuple
    devices: list
    capacitors: list
    resistors: list
    spellings: dict = field(default_factory=dict, init=False, repr=False)
    touching: dict = field(default_factory=dict, init=False, repr=False)

    def __post_init__(self):
        for port in self.ports:
            self.spellings.setdefault(port.lower(), port)
        nodes = [node for device in self.devices for node in device.nodes]
        nodes += [node for element in self.capacitors + self.resistors for node in element.ends]
        for node in nodes:
            self.spellings.setdefault(net_of(node), node.split("__", 1)[0])
        for capacitor in self.capacitors:
            for net in dict.fromkeys(net_of(end) for end in capacitor.ends):
                self.touching.setdefault(net, []).append(capacitor)

    def nets(self):
        return set(self.spellings)

    def spelled(self, net):
        return self.spellings.get(net, net)

    def _other(self, capacitor, net):
        first, second = (net_of(end) for end in capacitor.ends)
        return second if first == net else first

    def wiring_ff(self, net, towards=None):
        """every capacitor with an end on the net, once, or only those whose other end passes towards"""
        return 1e15 * sum(capacitor.value for capacitor in self.touching.get(net, ())
                          if towards is None or towards(self._other(capacitor, net)))

    def coupling_ff(self, net):
        """capacitance from the net to each other net, with the net itself for capacitors inside it"""
        found = {}
        for capacitor in self.touching.get(net, ()):
            other = self._other(capacitor, net)
            found[other] = found.get(other, 0.0) + capacitor.value
        return {other: 1e15 * value for other, value in found.items()}


def _number(token):
    try:
        plain = float(token)
    except ValueError:
        plain = None
    if plain is not None and not math.isfinite(plain):
        return plain
    found = NUMBER.fullmatch(token)
    if not found:
        return None
    return float(found.group(1)) * SCALES.get((found.group(2) or "").lower(), 1.0)


def _statements(lines):
    """logical lines with the number of their first line, continuations joined"""
    statements = []
    for number, text in enumerate(lines, start=1):
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                statements.append((number, stripped))
            else:
                first, joined = statements[-1]
                statements[-1] = (first, f"{joined} {stripped[1:].strip()}")
            continue
        statements.append((number, stripped))
    return statements


def parse(path):
    """devices, wiring capacitors and resistors of a flat extracted netlist"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoadsError(f"{path}: cannot be read ({error.strerror})") from None

    name, ports, ended = None, (), False
    devices, capacitors, resistors = [], [], []
    for number, statement in _statements(text.splitlines()):
        tokens = statement.split()
        head = tokens[0].lower()
        where = f"{path}, line {number}"

        if head == ".subckt":
            if name is not None:
                raise LoadsError(f"{where}: a second .subckt, {' '.join(tokens[:2])}")
            if len(tokens) < 2:
                raise LoadsError(f"{where}: .subckt without a name")
            name, ports = tokens[1], tuple(tokens[2:])
            continue
        if head == ".ends":
            if name is None or ended:
                raise LoadsError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        if head == ".end":
            continue
        if name is None:
            raise LoadsError(f"{where}: no .subckt before {tokens[0]}")
        if ended:
            raise LoadsError(f"{where}: {tokens[0]} after .ends")

        if head[0] in "cr":
            if len(tokens) != 4:
                raise LoadsError(f"{where}: cannot read {statement!r}")
            value = _number(tokens[3])
            if value is None:
                raise LoadsError(f"{where}: cannot read the value {tokens[3]!r}")
            if not math.isfinite(value):
                raise LoadsError(f"{where}: {tokens[0]} has the non-finite value {tokens[3]}")
            if value < 0:
                raise LoadsError(f"{where}: {tokens[0]} has the negative value {tokens[3]}")
            element = Element(tokens[0], (tokens[1], tokens[2]), value, number)
            (capacitors if head[0] == "c" else resistors).append(element)
        elif head[0] == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            assigned = [token for token in tokens[1:] if "=" in token]
            if len(positional) < 2 or tokens[1:len(positional) + 1] != positional:
                raise LoadsError(f"{where}: cannot read {statement!r}")
            parameters = dict(token.split("=", 1) for token in assigned)
            devices.append(Device(tokens[0], positional[-1], tuple(positional[:-1]), parameters, number))
        else:
            raise LoadsError(f"{where}: cannot read {statement!r}")

    if name is None:
        raise LoadsError(f"{path}: no .subckt")
    if not ended:
        raise LoadsError(f"{path}: .subckt {name} has no .ends")
    return Extraction(path, name, ports, devices, capacitors, resistors)


def _resistance(extraction, net, targets, source=None):
    """largest effective resistance from the source node to a target node, or between two targets without a
    source; nodes are compared in lower case"""
    resistors = [resistor for resistor in extraction.resistors
                 if net_of(resistor.ends[0]) == net and net_of(resistor.ends[1]) == net]
    if not resistors:
        return 0.0

    # zero-ohm resistors join their nodes before the solve, so that no conductance is infinite
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for resistor in resistors:
        if resistor.value == 0:
            parent[root(resistor.ends[0].lower())] = root(resistor.ends[1].lower())
    branches = [(root(first.lower()), root(second.lower()), 1 / resistor.value)
                for resistor in resistors if resistor.value > 0
                for first, second in [resistor.ends]]
    targets = sorted({root(node.lower()) for node in targets})
    if not targets:
        return 0.0
    start = root(source.lower()) if source else targets[0]

    # nodes reached from the start
    neighbours = {}
    for first, second, _ in branches:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    for node in targets:
        if node not in reached:
            raise LoadsError(f"{extraction.path}: node {node} of {extraction.spelled(net)} has no resistor path "
                             f"to {start}")

    # reduced laplacian, the start node grounded
    others = sorted(reached - {start})
    if not others:
        return 0.0
    index = {node: number for number, node in enumerate(others)}
    laplacian = numpy.zeros((len(others), len(others)))
    for first, second, conductance in branches:
        if first not in reached:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                laplacian[index[node], index[node]] += conductance
                if other in index:
                    laplacian[index[node], index[other]] -= conductance
    inverse = numpy.linalg.inv(laplacian)

    def between(first, second):
        vector = numpy.zeros(len(others))
        for node, sign in ((first, 1.0), (second, -1.0)):
            if node in index:
                vector[index[node]] += sign
        return float(vector @ inverse @ vector)

    if source:
        return max((between(node, start) for node in targets), default=0.0)
    return max((between(first, second) for first in targets for second in targets if first < second), default=0.0)


def _terminals(extraction, net):
    return {node for device in extraction.devices for node in device.nodes if net_of(node) == net}


def _natural(net):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", net)]


def _family(extraction, pattern, label):
    # in a fixed order, so that ties between equal lines fall the same way on every run
    found = {}
    for net in sorted(extraction.nets(), key=_natural):
        match = pattern.fullmatch(net)
        if match:
            found[net] = match.groups()
    if not found:
        raise LoadsError(f"{extraction.path}: no {label} net")
    return found


def _checked(path, what, value):
    if not math.isfinite(value) or value < 0:
        raise LoadsError(f"{path}: {what} comes out at {value:.4g}, not a finite value of zero or more")
    return value


def _own(cell, net, label):
    if net not in cell.nets():
        raise LoadsError(f"{cell.path}: no {label} net in the lone cell")
    return cell.wiring_ff(net)


@dataclass(frozen=True)
class Derived:
    path: Path
    values: dict
    notes: dict
    cells: dict


def _bitlines(array, cell, ports_found, bitlines):
    pmos = [device for device in array.devices if device.is_pmos]
    per_cell = ports_found.bl_ff - _own(cell, "bl", "BL")
    lines, cells = {}, {}
    for net in sorted(bitlines, key=lambda net: (int(bitlines[net][1]), net)):
        storage = set()
        for device in pmos:
            ends = [net_of(device.drain), net_of(device.source)]
            if net not in ends:
                continue
            other = ends[1] if ends[0] == net else ends[0]
            if other == net or (other == "vdd" and net_of(device.gate) == "pch_n"):
                continue
            storage.add(other)
        count = len(storage)
        cells[array.spelled(net)] = count
        if count < 2:
            raise LoadsError(f"{array.path}: {array.spelled(net)} reaches {count} cell(s), a bitline needs 2 or more")
        own = _own(cell, bitlines[net][0], bitlines[net][0].upper())
        wiring = array.wiring_ff(net)
        value = _checked(array.path, f"bitline.c_ff of {array.spelled(net)}", wiring - own + (count - 1) * per_cell)
        lines[net] = (value, count, wiring, own)
    return lines, cells, per_cell


def _word_lines(array, cell, ports_found, rows, bitlines):
    own = _own(cell, "wl", "WL")
    per_cell = ports_found.wl_ff - own
    lines, cells = {}, {}
    for net in sorted(rows, key=lambda net: int(rows[net][0])):
        members = set()
        for device in array.devices:
            if device.is_mos and net_of(device.gate) == net:
                for end in (net_of(device.drain), net_of(device.source)):
                    if end not in bitlines and end not in SUPPLIES:
                        members.add(cell_of(end))
        count = len(members)
        cells[array.spelled(net)] = count
        if count < 2:
            raise LoadsError(f"{array.path}: {array.spelled(net)} gates {count} cell(s), a word line needs 2 or more")
        wiring = array.wiring_ff(net)
        value = _checked(array.path, f"wl_line.c_ff of {array.spelled(net)}", wiring - own + (count - 1) * per_cell)
        resistance = _checked(array.path, f"wl_line.r_ohm of {array.spelled(net)}",
                              _resistance(array, net, _terminals(array, net), array.spelled(net)))
        lines[net] = (value, resistance, count, wiring)
    return lines, cells, own, per_cell


def _input_lines(array, cell, ports_found, rows, tracks):
    own = _own(cell, "in", "IN")
    per_cell = ports_found.in_ff - own - _own(cell, "pl", "PL")
    lines, cells = {}, {}
    for net in sorted(rows, key=lambda net: int(rows[net][0])):
        members = {}
        for device in array.devices:
            if not device.is_pmos:
                continue
            ends = [net_of(device.drain), net_of(device.source)]
            if net not in ends:
                continue
            track = ends[1] if ends[0] == net else ends[0]
            if track not in tracks:
                raise LoadsError(f"{array.path}, line {device.line}: {device.name} on {array.spelled(net)} reaches "
                                 f"{array.spelled(track)}, not a product line")
            members[cell_of(net_of(device.gate))] = track
        count = len(members)
        cells[array.spelled(net)] = count
        if count < 2:
            raise LoadsError(f"{array.path}: {array.spelled(net)} drives {count} cell(s), an input line needs 2 or "
                             "more")

        # the bench's own cell is taken as the one with the least product-line wiring
        behind = sorted(array.wiring_ff(track) for track in members.values())[1:]
        wiring = array.wiring_ff(net)
        value = wiring - own + sum(per_cell + track + RESTORER_INPUT_FF for track in behind)
        value = _checked(array.path, f"in_line.c_ff of {array.spelled(net)}", value)
        resistance = _checked(array.path, f"in_line.r_ohm of {array.spelled(net)}",
                              _resistance(array, net, _terminals(array, net), array.spelled(net)))
        lines[net] = (value, resistance, count, wiring, sum(behind))
    return lines, cells, own, per_cell


def _row_notes(array, lines, net, resistive, count, wiring, own, cells):
    return [
        f"{array.spelled(net)}, the largest of {len(lines)} rows: {count} cells, {wiring:.2f} fF of wiring less the "
        f"cell's own {own:.2f} fF;",
        cells,
        f"r_ohm of {array.spelled(resistive)}, from its port to the farthest device terminal",
    ]


def _track_order(tracks):
    return {net: (int(column), int(row)) for net, (row, column) in tracks.items()}


def _most_wired(array, tracks):
    order = _track_order(tracks)
    return max(sorted(tracks, key=order.get), key=lambda net: _tie(array.wiring_ff(net)))


def _most_coupled(array, tracks):
    """the track whose neighbouring product lines hold the largest share of its wiring, the victim's worst"""
    order = _track_order(tracks)

    def share(net):
        coupled = sum(value for other, value in array.coupling_ff(net).items() if other in tracks and other != net)
        return coupled / array.wiring_ff(net) if array.wiring_ff(net) > 0 else 0.0

    return max(sorted(tracks, key=order.get), key=lambda net: _tie(share(net)))


def _track(array, cell, tracks, chosen, table, length_um=None):
    order = _track_order(tracks)
    couplings = array.coupling_ff(chosen)
    ground = array.wiring_ff(chosen, lambda other: other not in tracks)
    own = _own(cell, "pl", "PL")
    sides = {"left": {}, "right": {}}
    for other, value in couplings.items():
        if other in tracks and other != chosen:
            sides["left" if order[other] < order[chosen] else "right"][other] = value
    # the bench hangs one neighbour on each side and lets both rise in the victim case, so each carries half
    half = (sum(sides["left"].values()) + sum(sides["right"].values())) / 2
    name = array.spelled(chosen)
    values = {}
    if length_um is not None:
        values["length_um"] = _checked(array.path, f"{table}.length_um", length_um)
    values.update({
        "c_ground_ff": _checked(array.path, f"{table}.c_ground_ff of {name}", ground - own),
        "c_neighbour_ff": _checked(array.path, f"{table}.c_neighbour_ff of {name}", half),
        "r_ohm": _checked(array.path, f"{table}.r_ohm of {name}", _resistance(array, chosen, _terminals(array, chosen))),
    })
    return values, ground, own, sides


def _track_values(values):
    rounded = {key: round(value, 3) for key, value in values.items() if key != "r_ohm"}
    rounded["r_ohm"] = round(values["r_ohm"], 2)
    return rounded


def _track_notes(array, tracks, chosen, why, ground, own, sides, last):
    return [
        f"{array.spelled(chosen)}, {why} of {len(tracks)} tracks ({array.wiring_ff(chosen):.3f} fF): "
        f"{ground:.3f} fF to other nets less the cell's own {own:.3f} fF of PL wiring;",
        f"c_neighbour_ff half its coupling to the other product lines; left {sum(sides['left'].values()):.3f} fF "
        f"({_parts(array, sides['left'])});",
        f"right {sum(sides['right'].values()):.3f} fF ({_parts(array, sides['right'])});",
        last,
    ]


def _tie(value):
    # equal lines differ only in the last bits of their sums, so they tie, and the first in order wins
    return round(value, 6)


def _worst(lines, position=0):
    return max(lines, key=lambda net: _tie(lines[net][position]))


def _more(count):
    return f"{count - 1} more {'cell' if count == 2 else 'cells'}"


def _parts(array, parts):
    return ", ".join(f"{array.spelled(net)} {value:.3f}" for net, value in sorted(parts.items())) or "none"


def derive(array, cell, ports_found, length_um):
    """the loads tables of the array on one cell, from the extracted array, the extracted lone cell and its
    measured pins (cellloads.Ports)"""
    array = array if isinstance(array, Extraction) else parse(array)
    cell = cell if isinstance(cell, Extraction) else parse(cell)
    bitlines = _family(array, BITLINE, "BL_*")
    if not any(kind == "bl" for kind, _ in bitlines.values()):
        raise LoadsError(f"{array.path}: no BL_* net")
    word_lines = _family(array, WORD_LINE, "WL_*")
    input_lines = _family(array, INPUT_LINE, "IN_*")
    tracks = _family(array, PRODUCT_LINE, "PL_*")

    bitline, bitline_cells, bitline_per_cell = _bitlines(array, cell, ports_found, bitlines)
    word, word_cells, word_own, word_per_cell = _word_lines(array, cell, ports_found, word_lines, bitlines)
    inputs, input_cells, input_own, input_per_cell = _input_lines(array, cell, ports_found, input_lines, tracks)
    chosen = _most_wired(array, tracks)
    track, ground, track_own, sides = _track(array, cell, tracks, chosen, "product_track", length_um)
    victim = _most_coupled(array, tracks)
    victim_track, victim_ground, _, victim_sides = _track(array, cell, tracks, victim, "victim_track")

    values = {
        "product_track": _track_values(track),
        "victim_track": _track_values(victim_track),
        "bitline": {"c_ff": round(bitline[_worst(bitline)][0], 2)},
        "in_line": {"c_ff": round(inputs[_worst(inputs)][0], 2), "r_ohm": round(inputs[_worst(inputs, 1)][1], 2)},
        "wl_line": {"c_ff": round(word[_worst(word)][0], 2), "r_ohm": round(word[_worst(word, 1)][1], 2)},
    }

    net = _worst(bitline)
    _, count, wiring, own = bitline[net]
    bitline_notes = [
        f"{array.spelled(net)}, the largest of {len(bitline)} bitlines: {count} cells, {wiring:.2f} fF of wiring less "
        f"the cell's own {own:.2f} fF;",
        f"{_more(count)} at {bitline_per_cell:.2f} fF each, the BL pin {ports_found.bl_ff:.2f} fF less "
        "its wiring; precharge device not counted",
    ]
    net, resistive = _worst(inputs), _worst(inputs, 1)
    _, _, count, wiring, behind = inputs[net]
    input_notes = _row_notes(array, inputs, net, resistive, count, wiring, input_own,
                             f"{_more(count)} at {input_per_cell:.2f} fF each (the IN pin {ports_found.in_ff:.2f} fF "
                             f"less the cell's IN and PL wiring), their product lines {behind:.2f} fF and "
                             f"{RESTORER_INPUT_FF} fF of restorer input each;")
    net, resistive = _worst(word), _worst(word, 1)
    _, _, count, wiring = word[net]
    word_notes = _row_notes(array, word, net, resistive, count, wiring, word_own,
                            f"{_more(count)} at {word_per_cell:.2f} fF each, the WL pin {ports_found.wl_ff:.2f} fF "
                            "less its wiring;")
    track_notes = _track_notes(array, tracks, chosen, "the most wired", ground, track_own, sides,
                               "r_ohm between its farthest device terminals; length from the drawn array")
    victim_notes = _track_notes(array, tracks, victim, "the one whose neighbours hold the largest share",
                                victim_ground, track_own, victim_sides,
                                "for the victim case of the cim bench; r_ohm between its farthest device terminals")
    notes = {"product_track": track_notes, "victim_track": victim_notes, "bitline": bitline_notes, "in_line": input_notes, "wl_line": word_notes}
    cells = {"bitline": bitline_cells, "wl_line": word_cells, "in_line": input_cells}
    return Derived(array.path, values, notes, cells)


def loads_text(variant, derived, generator):
    lines = [
        f"# loads that the 8x8 array puts on one cim{variant}, for the cell benches: wiring from the extracted array",
        f"# {derived.path.name}, the other cells' devices from the pin capacitance of the extracted lone cell",
        f'variant = "{variant}"',
        'status = "extracted"',
        f"generated_by = {json.dumps(generator)}",
    ]
    for table, entries in derived.values.items():
        lines += ["", f"[{table}]"]
        for note in derived.notes[table]:
            lines += [f"# {part}" for part in textwrap.wrap(note, 112)]
        lines += [f"{key} = {value!r}" for key, value in entries.items()]
    text = "\n".join(lines) + "\n"
    loads.parse(text, derived.path)
    return text
