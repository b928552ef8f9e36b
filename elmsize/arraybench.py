import os
from dataclasses import dataclass
from pathlib import Path

from . import benches, benchtimes
from .benches import BenchError
from .layout import array, precharge, strip

ARRAY_BENCHES = ("array_pattern", "array_rw", "array_cim", "array_hold")
ROWS = array.ROWS
COLUMNS = array.COLUMNS

# the input of every driver switches in EDGE_NS; times below are in ns
EDGE_NS = 0.05
START_NS = 0.5

# write then read: precharge off and the write drivers on, WL on, WL off, drivers off and precharge on for 1.2 ns,
# then the read: precharge released, WL at VWLR, the sense 5 ns after the WL driver's input has switched, and 1 ns
# of precharge before the next write; the restore leaves less than about 5 mV between BL and BLB
WRITE_WL_ON = 0.2
WRITE_WL_OFF = 1.2
WRITE_RELEASE = 1.5
WRITE_NS = 2.7
READ_WL_ON = 0.05
READ_RESTORE = 1.0
# forced time points after a read's WL edge in array_rw, over the WL pin's fall and the disturb's peak
DENSE_NS = 1.2
DENSE_STEP_NS = 0.025

# CIM: reset released, IN rises, outputs sampled, IN falls with the reset asserted again; the drift pulses release
# the reset as IN rises, and nothing is sampled in them
CIM_IN_RISE = 0.3
CIM_SAMPLE = 1.3
CIM_IN_FALL = 1.35
CIM_NS = 2.0
DRIFT_HIGH = 1.0
DRIFT_PULSES = 32

HOLD_US = 10.0
RUN_MARGIN_NS = 0.2

# the bench's periphery, outside the signed-off block: (type, width, length, fingers) of each driver's devices in
# um, no PMOS finger over 10 um; a word line has a pull-up, a pull-down to 0 V for writes and one to the VWLR rail
# for reads, which is wide because it pulls with little more than a threshold of gate drive
WL_DRIVER = {
    "up": ("pmos", 8.0, 0.13, 2),
    "write": ("nmos", 10.0, 0.13, 2),
    "read": ("nmos", 10.0, 0.13, 4),
}
DRIVERS = {
    "in": (("pmos", 10.0, 0.13, 2), ("nmos", 10.0, 0.13, 1)),
    "pch": (("pmos", 10.0, 0.13, 1), ("nmos", 5.0, 0.13, 1)),
    "prst": (("pmos", 10.0, 0.13, 1), ("nmos", 10.0, 0.13, 1)),
}
# the write driver of each bitline is the cell bench's
BITLINE_DRIVER = ("nmos", benches.DRIVER_W, 0.13, 1)
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}

# write-then-read pattern: the checkerboard is written first, then each row is written with its inverse and read in
# the next cycle, after the write of its neighbour, then a one walks across the corner words, each word read after
# the other corner word's write; a last read takes the last write
CHECKERBOARD = tuple("10101010" if row % 2 == 0 else "01010101" for row in range(ROWS))
INVERSE = tuple(word.translate(str.maketrans("01", "10")) for word in CHECKERBOARD)


def _walking(position):
    return "".join("1" if column == position else "0" for column in range(COLUMNS))


PATTERN_CYCLES = (
    tuple((row, INVERSE[row], (row - 1) % ROWS) for row in range(ROWS))
    + tuple((0 if position % 2 == 0 else ROWS - 1, _walking(position), ROWS - 1 if position % 2 == 0 else 0)
            for position in range(COLUMNS))
)

# short write and read: a corner and an inner row, each written with the inverse of its checkerboard word, so that
# both probed cells of a row change state in opposite directions, then each read
RW_ROWS = (0, 4)
RW_CELLS = ((0, 0), (0, COLUMNS - 1), (4, 3), (4, 4))

# CIM: W with a 0 on the diagonal, so both values in every row and column; the vectors give all ones, all zeros,
# both alternations, the victim rows 3 and 4 low between rising rows, and every row low while the rows two away
# rise, whose tracks couple most to it in the bus
CIM_STORED = tuple("".join("0" if column == row else "1" for column in range(COLUMNS)) for row in range(ROWS))
CIM_VECTORS = ("11111111", "00000000", "10101010", "01010101", "11101111", "11110111", "11001100", "00110011")


def word(bits, what):
    """a row's bits, column 0 first, as a tuple of 0 and 1"""
    if not isinstance(bits, str) or len(bits) != COLUMNS or set(bits) - {"0", "1"}:
        raise BenchError(f"{what}: {bits!r} is not {COLUMNS} bits of 0 and 1")
    return tuple(int(bit) for bit in bits)


def _row(row, what):
    if not isinstance(row, int) or not 0 <= row < ROWS:
        raise BenchError(f"{what}: row {row!r} is not one of 0 to {ROWS - 1}")
    return row


@dataclass
class Wave:
    """a driver input as the function it drives, 1 for WL selected, IN high, precharge on, reset asserted or
    bitline pulled low: (time in ns, level) steps"""
    initial: str
    steps: list
    marks: list = None

    def at(self, time, level):
        if self.steps and time < self.steps[-1][0] + EDGE_NS:
            raise BenchError(f"a step at {time:g} ns comes before the last one has ended ({self.steps[-1][0]:g} ns)")
        self.steps.append((round(time, 4), level))

    def pwl(self, inverted=False):
        def flip(level):
            return {"0": "{vdd}", "{vdd}": "0"}[level] if inverted else level

        level = self.initial
        if not any(new != level for _, new in self.steps):
            return flip(level)
        events = sorted([(time, 0, new) for time, new in self.steps] + [(time, 1, None) for time in self.marks or ()])
        points = [f"0 {flip(level)}"]
        for time, kind, new in events:
            if kind == 1:
                # a point on the level already reached, so that ngspice takes a time point here
                points.append(f"{time:g}n {flip(level)}")
            elif new != level:
                points.append(f"{time:g}n {flip(level)} {time + EDGE_NS:g}n {flip(new)}")
                level = new
        return "pwl(" + " ".join(points) + ")"


class Periphery:
    """driver inputs of one bench; dense_read marks time points after each read's WL edge, because with a long
    largest step ngspice steps over the low node's peak and reads the disturb about 15 % low"""

    def __init__(self, dense_read=False):
        self.dense_read = dense_read
        self.wl = {function: [Wave("0", []) for _ in range(ROWS)] for function in WL_DRIVER}
        self.inputs = [Wave("0", []) for _ in range(ROWS)]
        self.bitlines = {f"{name}_{column}": Wave("0", []) for column in range(COLUMNS) for name in ("bl", "blb")}
        self.precharge = Wave("1", [])
        self.reset = Wave("1", [])

    def lines(self):
        out = ["* word-line drivers: WL_r pulled to 0 V for a write and to the VWLR rail for a read, else to VDD",
               "vwlr_rail wlr 0 {vwlr}"]
        for row in range(ROWS):
            for function, (kind, width, length, fingers) in WL_DRIVER.items():
                gate = f"wl_{function}_{row}"
                source = {"up": "vdd", "write": "0", "read": "wlr"}[function]
                bulk = "vdd" if kind == "pmos" else "0"
                for finger in range(fingers):
                    out.append(f"xm{function}_wl_{row}_{finger} wl_{row} {gate} {source} {bulk} {MODELS[kind]} "
                               f"w={width:g}u l={length:g}u")
                # the pull-up's gate is high while the row is selected, so that it is off
                out.append(f"v{gate} {gate} 0 {_levels(self.wl[function][row])}")
        out.append("* IN drivers")
        for row in range(ROWS):
            out += _inverter(f"in_{row}", f"in_in_{row}", "0", DRIVERS["in"])
            out.append(f"vin_in_{row} in_in_{row} 0 {_levels(self.inputs[row], inverted=True)}")
        out.append("* precharge and reset drivers: PCH_N low while the precharge is on")
        out += _inverter("pch_n", "pch_in", "0", DRIVERS["pch"])
        out.append(f"vpch_in pch_in 0 {_levels(self.precharge)}")
        out += _inverter("prst", "prst_in", "0", DRIVERS["prst"])
        out.append(f"vprst_in prst_in 0 {_levels(self.reset, inverted=True)}")
        out.append("* the restorers' 5 fF loads")
        for row in range(ROWS):
            for column in range(COLUMNS):
                out.append(f"cload_{row}_{column} pn_{row}_{column} 0 5f")
        out.append("* write drivers, one NMOS on each bitline")
        kind, width, length, _ = BITLINE_DRIVER
        for name, wave in self.bitlines.items():
            out.append(f"xmwd_{name} {name} wd_{name} 0 0 {MODELS[kind]} w={width:g}u l={length:g}u")
            out.append(f"vwd_{name} wd_{name} 0 {_levels(wave)}")
        return out

    def write(self, start, row, bits):
        """precharge off and the drivers on, WL on to 0 V, WL off, drivers off and precharge on"""
        self.precharge.at(start, "0")
        for column, bit in enumerate(bits):
            # a 1 is written by pulling BLB low, a 0 by pulling BL low
            self.bitlines[f"{'blb' if bit else 'bl'}_{column}"].at(start, "1")
        for function in ("up", "write"):
            self.wl[function][row].at(start + WRITE_WL_ON, "1")
            self.wl[function][row].at(start + WRITE_WL_OFF, "0")
        for column in range(COLUMNS):
            for name in ("bl", "blb"):
                wave = self.bitlines[f"{name}_{column}"]
                if wave.steps and wave.steps[-1][1] == "1":
                    wave.at(start + WRITE_RELEASE, "0")
        self.precharge.at(start + WRITE_RELEASE, "1")
        return round(start + WRITE_NS, 4)

    def read(self, start, row):
        """precharge released, WL to VWLR; returns the sense time and the end of the bitlines' restore"""
        self.precharge.at(start, "0")
        sense = start + READ_WL_ON + EDGE_NS + benches.READ_SENSE_NS
        for function in ("up", "read"):
            self.wl[function][row].at(start + READ_WL_ON, "1")
            self.wl[function][row].at(sense + EDGE_NS, "0")
        if self.dense_read:
            wave = self.wl["read"][row]
            wave.marks = (wave.marks or []) + [round(start + READ_WL_ON + EDGE_NS + DENSE_STEP_NS * (index + 1), 4)
                                               for index in range(round(DENSE_NS / DENSE_STEP_NS))]
        self.precharge.at(sense + EDGE_NS, "1")
        return round(sense, 4), round(sense + EDGE_NS + READ_RESTORE, 4)


def _levels(wave, inverted=False):
    mapped = Wave({"0": "0", "1": "{vdd}"}[wave.initial], [])
    mapped.steps = [(time, {"0": "0", "1": "{vdd}"}[level]) for time, level in wave.steps]
    mapped.marks = wave.marks
    return mapped.pwl(inverted)


def _inverter(out, gate, low, devices):
    lines = []
    for kind, width, length, fingers in devices:
        source, bulk = ("vdd", "vdd") if kind == "pmos" else (low, "0")
        for finger in range(fingers):
            lines.append(f"xm{kind[0]}_{out}_{finger} {out} {gate} {source} {bulk} {MODELS[kind]} "
                         f"w={width:g}u l={length:g}u")
    return lines


def initial_state(core):
    """.ic of the storage nodes of the core cells, (row, column) -> bit; the dummies' inner nets carry no names in
    the extraction, so they start from the operating point"""
    levels = {0: "0", 1: "{vdd}"}
    nodes = [f"v(xarray.x_{row}_{column}.q)={levels[bit]} v(xarray.x_{row}_{column}.qb)={levels[1 - bit]}"
             for (row, column), bit in sorted(core.items())]
    return [".ic " + " ".join(nodes[index:index + 4]) for index in range(0, len(nodes), 4)]


def _state(words):
    return {(row, column): bit for row, bits in enumerate(words) for column, bit in enumerate(word(bits, "state"))}


def pattern_plan(initial=CHECKERBOARD, cycles=PATTERN_CYCLES):
    """the initial words written at the pins, row by row, then each cycle's write and read, and a last read of the
    last cycle's write"""
    if len(initial) != ROWS:
        raise BenchError(f"pattern: {len(initial)} initial words, not {ROWS}")
    periphery = Periphery()
    time = START_NS
    for row, bits in enumerate(initial):
        time = periphery.write(time, row, word(bits, f"pattern initial row {row}"))
    writes, reads = [], []
    for number, (row, bits, read_row) in enumerate(cycles):
        what = f"pattern cycle {number}"
        bits = word(bits, what)
        time = periphery.write(time, _row(row, what), bits)
        release = time
        sense, time = periphery.read(time, _row(read_row, what))
        writes.append((number, row, "".join(map(str, bits))))
        reads.append((number, read_row, release, sense))
    if cycles:
        release = time
        sense, time = periphery.read(time, cycles[-1][0])
        reads.append((len(cycles), cycles[-1][0], release, sense))
    return {"periphery": periphery, "state": {}, "initial": initial, "writes": writes, "reads": reads,
            "stop": time}


def rw_plan():
    periphery = Periphery(dense_read=True)
    time = START_NS
    writes, reads = [], []
    for row in RW_ROWS:
        start = time
        time = periphery.write(time, row, word(INVERSE[row], "rw"))
        writes.append((row, start + WRITE_WL_ON, start + WRITE_RELEASE, time))
    for row in RW_ROWS:
        start = time
        sense, time = periphery.read(time, row)
        reads.append((row, start, sense, time))
    expected = {(row, column): int(INVERSE[row][column]) for row, column in RW_CELLS}
    return {"periphery": periphery, "state": _state(CHECKERBOARD), "writes": writes, "reads": reads,
            "cells": RW_CELLS, "expected": expected, "stop": time}


def cim_plan(stored=CIM_STORED, vectors=CIM_VECTORS):
    periphery = Periphery()
    time = START_NS
    evaluations = []
    for number, bits in enumerate(vectors):
        bits = word(bits, f"cim vector {number}")
        periphery.reset.at(time, "0")
        for row, bit in enumerate(bits):
            if bit:
                periphery.inputs[row].at(time + CIM_IN_RISE, "1")
                periphery.inputs[row].at(time + CIM_IN_FALL, "0")
        periphery.reset.at(time + CIM_IN_FALL, "1")
        evaluations.append((number, "".join(map(str, bits)), round(time + CIM_IN_RISE, 4), round(time + CIM_SAMPLE, 4)))
        time = round(time + CIM_NS, 4)
    drift_start = START_NS
    for _ in range(DRIFT_PULSES):
        periphery.reset.at(time, "0")
        for row in range(ROWS):
            periphery.inputs[row].at(time, "1")
            periphery.inputs[row].at(time + DRIFT_HIGH, "0")
        periphery.reset.at(time + DRIFT_HIGH, "1")
        time = round(time + CIM_NS, 4)
    return {"periphery": periphery, "state": _state(stored), "stored": stored, "evaluations": evaluations,
            "drift": (drift_start, time), "stop": time}


def hold_plan():
    return {"periphery": Periphery(), "state": _state(CHECKERBOARD), "stop": HOLD_US * 1000.0}


PLANS = {"array_pattern": pattern_plan, "array_rw": rw_plan, "array_cim": cim_plan, "array_hold": hold_plan}


def netlists(cell, folder):
    """the schematics that a deck in folder includes for a run of its own: the cell, the strip, the precharge row
    and the array"""
    names = (cell, strip.name_of(cell), precharge.name_of(cell), array.name_of(cell))
    return [os.path.relpath(Path(folder) / ".." / ".." / "cells" / f"{name}.spice", folder) for name in names]


def render(bench, sizes, kit, includes, corner=None, seed=None, plan=None):
    """One array bench deck. Without a corner it is the sign-off deck: typical models, no temperature, no seed."""
    if bench not in ARRAY_BENCHES:
        raise BenchError(f"unknown array bench {bench!r}; array benches: {', '.join(ARRAY_BENCHES)}")
    plan = plan or PLANS[bench]()
    cell = f"cim{sizes.variant}"
    ports = [port.lower() if port != "VSS" else "0" for port in array.ports()]
    values = {
        "cell": cell,
        "array": array.name_of(cell),
        "ports": " ".join(ports),
        **benches.corner_values(kit, corner, seed),
        "includes": includes,
        "read_offset": sizes.read_offset_v,
        "periphery": plan["periphery"].lines(),
        "ic": initial_state(plan["state"]),
        "plan": plan,
        "rows": ROWS,
        "columns": COLUMNS,
        "hold_us": HOLD_US,
        "drift_pulses": DRIFT_PULSES,
        # the run goes on past the last measure, which ngspice cannot find at the run's very end
        "run_ns": plan["stop"] + RUN_MARGIN_NS,
    }
    deck = benches.environment().get_template(f"{bench}.sp.j2").render(**values)
    benchtimes.check_run(bench, deck, plan["stop"] * 1e-9)
    return deck


def write_all(sizes, kit, out):
    """the sign-off decks of the array benches, under out/benches/VARIANT"""
    folder = Path(out) / "benches" / sizes.variant
    folder.mkdir(parents=True, exist_ok=True)
    includes = netlists(f"cim{sizes.variant}", folder)
    written = []
    for bench in ARRAY_BENCHES:
        path = folder / f"{bench}.sp"
        path.write_text(render(bench, sizes, kit, includes))
        written.append(path)
    return written
