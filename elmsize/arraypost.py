import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

READ_SPLIT_V = 0.050
LEVEL_FRACTION = 0.1
ROWS = COLUMNS = 8
CHECKS = ("pattern", "cim")

PATTERN_FIELDS = {
    "initial": ("row", "bits"),
    "write": ("cycle", "row", "bits"),
    "read": ("cycle", "row", "column", "volts"),
}
CIM_FIELDS = {
    "rail": ("volts",),
    "stored": ("row", "bits"),
    "evaluation": ("evaluation", "inputs", "t_in", "t_sample"),
    "drift": ("t_start", "t_end"),
}
WHOLE = re.compile(r"[+-]?[0-9]+")


class ArrayPostError(Exception):
    pass


@dataclass
class PatternFigures:
    errors: int
    least_split_mv: float
    notes: list = field(default_factory=list)

    def lines(self):
        return [f"errors = {self.errors}", f"least_split_mv = {_number(self.least_split_mv)}"]


@dataclass
class CimFigures:
    errors: int
    level_errors: int
    delay_ps: dict
    qb_mv: tuple
    notes: list = field(default_factory=list)

    def lines(self):
        lines = [f"errors = {self.errors}", f"level_errors = {self.level_errors}"]
        lines += [f"delay_ps = {_number(value)}" for value in self.delay_ps.values()]
        return lines + [f"qb_mv = {_number(value)}" for value in self.qb_mv]


@dataclass
class Manifest:
    path: Path
    rail: float
    stored: np.ndarray
    inputs: np.ndarray
    windows: list
    drift: tuple


@dataclass
class Waves:
    path: Path
    time: np.ndarray
    vin: np.ndarray
    vpn: np.ndarray
    vqb: np.ndarray


def _number(value):
    return f"{value:.9g}"


def _entries(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ArrayPostError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ArrayPostError(f"{path}: not a text file") from None
    return [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]


def _records(path, layouts):
    records = []
    for number, (keyword, *texts) in _entries(path):
        where = f"{path}, line {number}"
        if keyword not in layouts:
            raise ArrayPostError(f"{where}: unknown keyword {keyword!r}")
        names = layouts[keyword]
        if len(texts) != len(names):
            raise ArrayPostError(f"{where}: {keyword} takes {len(names)} fields ({' '.join(names)}), not {len(texts)}")
        records.append((number, keyword, *(_field(where, name, text) for name, text in zip(names, texts))))
    return records


def _field(where, name, text):
    if name in ("row", "column"):
        return _whole(where, name, text, ROWS if name == "row" else COLUMNS)
    if name in ("cycle", "evaluation"):
        return _whole(where, name, text)
    if name in ("bits", "inputs"):
        return _bits(where, text, COLUMNS if name == "bits" else ROWS)
    return _real(where, name, text)


def _whole(where, name, text, limit=None):
    if not WHOLE.fullmatch(text):
        raise ArrayPostError(f"{where}: {name} {text!r} is not a whole number")
    value = int(text)
    if value < 0 or (limit is not None and value >= limit):
        bound = f"0 to {limit - 1}" if limit is not None else "0 or more"
        raise ArrayPostError(f"{where}: {name} {value} is out of range ({bound})")
    return value


def _bits(where, text, count):
    if len(text) != count or set(text) - {"0", "1"}:
        raise ArrayPostError(f"{where}: bits {text!r} are not exactly {count} characters of 0 and 1")
    return np.array([int(bit) for bit in text])


def _real(where, name, text):
    try:
        value = float(text)
    except ValueError:
        raise ArrayPostError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ArrayPostError(f"{where}: {name} {text!r} is not a finite number")
    return value


def _once(table, key, entry, path, what):
    if key in table:
        raise ArrayPostError(f"{path}, line {entry[0]}: second {what}, the first is on line {table[key][0]}")
    table[key] = entry


def _count(path, table, name):
    if not table:
        raise ArrayPostError(f"{path}: no {name} lines")
    count = max(table) + 1
    for index in range(count):
        if index not in table:
            raise ArrayPostError(f"{path}: no {name} {index}, but the {name}s run to {count - 1}")
    return count


def pattern_figures(folder):
    path = Path(folder) / "pattern.txt"
    initial, writes, reads = {}, {}, {}
    for number, keyword, *values in _records(path, PATTERN_FIELDS):
        if keyword == "initial":
            row, bits = values
            _once(initial, row, (number, bits), path, f"initial line for row {row}")
        elif keyword == "write":
            cycle, row, bits = values
            _once(writes, cycle, (number, row, bits), path, f"write in cycle {cycle}")
        else:
            cycle, row, column, volts = values
            reads.setdefault(cycle, {})
            _once(reads[cycle], column, (number, row, volts), path, f"read of column {column} in cycle {cycle}")

    # entry checks
    for row in range(ROWS):
        if row not in initial:
            raise ArrayPostError(f"{path}: no initial line for row {row}")
    # only the last cycle may be a read of its own, of the write before it
    count = _count(path, {**reads, **writes}, "cycle")
    for cycle in range(count):
        if cycle not in writes and (cycle < count - 1 or count == 1):
            raise ArrayPostError(f"{path}: cycle {cycle} has no write")
        _check_reads(path, cycle, reads.get(cycle, {}))

    # model memory
    memory = np.array([initial[row][1] for row in range(ROWS)])
    errors, splits, notes = 0, [], []
    for cycle in range(count):
        if cycle in writes:
            _, written, bits = writes[cycle]
            memory[written] = bits
        for column, (_, row, volts) in sorted(reads[cycle].items()):
            stored = int(memory[row, column])
            split = volts if stored else -volts
            splits.append(split)
            if split < READ_SPLIT_V:
                errors += 1
                undecided = " (undecided)" if abs(volts) < READ_SPLIT_V else ""
                notes.append(f"pattern: cycle {cycle} row {row} column {column} read {volts:.4g} V{undecided}, stored {stored}")
    return PatternFigures(errors, min(splits) * 1000, notes)


def _check_reads(path, cycle, reads):
    entries = sorted(reads.values())
    for number, row, _ in entries[1:]:
        if row != entries[0][1]:
            raise ArrayPostError(f"{path}, line {number}: cycle {cycle} reads row {row}, but line {entries[0][0]} reads row {entries[0][1]}")
    missing = [str(column) for column in range(COLUMNS) if column not in reads]
    if missing:
        raise ArrayPostError(f"{path}: cycle {cycle} has {len(reads)} reads, not {COLUMNS} (none of column {', '.join(missing)})")


def products(in_bits, w):
    return np.logical_not(np.logical_and(np.asarray(in_bits)[..., :, None], np.asarray(w))).astype(int)


def read_manifest(path):
    path = Path(path)
    rails, stored, evaluations, drifts = {}, {}, {}, {}
    for number, keyword, *values in _records(path, CIM_FIELDS):
        if keyword == "rail":
            _once(rails, 0, (number, *values), path, "rail line")
        elif keyword == "stored":
            _once(stored, values[0], (number, values[1]), path, f"stored line for row {values[0]}")
        elif keyword == "evaluation":
            _once(evaluations, values[0], (number, *values[1:]), path, f"evaluation {values[0]}")
        else:
            _once(drifts, 0, (number, *values), path, "drift line")

    if not rails:
        raise ArrayPostError(f"{path}: no rail line")
    number, rail = rails[0]
    if rail <= 0:
        raise ArrayPostError(f"{path}, line {number}: rail {rail:g} V is not positive")
    for row in range(ROWS):
        if row not in stored:
            raise ArrayPostError(f"{path}: no stored line for row {row}")

    # evaluation windows
    count = _count(path, evaluations, "evaluation")
    windows = []
    for index in range(count):
        number, _, start, sample = evaluations[index]
        if start >= sample:
            raise ArrayPostError(f"{path}, line {number}: evaluation {index} has t_in {start:g} s, not before t_sample {sample:g} s")
        if windows and start < windows[-1][2]:
            raise ArrayPostError(f"{path}, line {number}: evaluation {index} starts at {start:g} s, before evaluation {index - 1} is sampled at {windows[-1][2]:g} s")
        windows.append((number, start, sample))

    if not drifts:
        raise ArrayPostError(f"{path}: no drift line")
    number, begin, end = drifts[0]
    if begin >= end:
        raise ArrayPostError(f"{path}, line {number}: the drift window {begin:g} to {end:g} s is empty")
    inputs = np.array([evaluations[index][1] for index in range(count)])
    return Manifest(path, rail, np.array([stored[row][1] for row in range(ROWS)]), inputs, windows, (number, begin, end))


def read_waves(path):
    path = Path(path)
    entries = _entries(path)
    if not entries:
        raise ArrayPostError(f"{path}: empty")
    (header, names), *rows = entries
    if names[0] != "time":
        raise ArrayPostError(f"{path}, line {header}: the scale is {names[0]!r}, not time")

    # needed columns
    wanted = [f"vin_{row}" for row in range(ROWS)]
    wanted += [f"{kind}_{row}_{column}" for kind in ("vpn", "vqb") for row in range(ROWS) for column in range(COLUMNS)]
    columns = {}
    for index, name in enumerate(names):
        if name in columns and name in wanted:
            raise ArrayPostError(f"{path}, line {header}: column {name} appears twice")
        columns.setdefault(name, index)
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise ArrayPostError(f"{path}, line {header}: no column {', '.join(missing)}")

    # time points
    if len(rows) < 2:
        raise ArrayPostError(f"{path}: fewer than two time points")
    data = np.empty((len(rows), len(names)))
    for position, (number, fields) in enumerate(rows):
        where = f"{path}, line {number}"
        if len(fields) != len(names):
            raise ArrayPostError(f"{where}: {len(fields)} values, but the header names {len(names)} columns")
        try:
            data[position] = np.array(fields, dtype=float)
        except ValueError:
            for text in fields:
                _real(where, "value", text)
            raise ArrayPostError(f"{where}: a value is not a number") from None
        if not np.isfinite(data[position]).all():
            raise ArrayPostError(f"{where}: not every value is a finite number")
    time = data[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if len(steps):
        raise ArrayPostError(f"{path}, line {rows[steps[0] + 1][0]}: time {time[steps[0] + 1]:g} s does not increase")

    def pick(names):
        return data[:, [columns[name] for name in names]].T

    vin = pick(wanted[:ROWS])
    vpn = pick(wanted[ROWS:ROWS + ROWS * COLUMNS]).reshape(ROWS, COLUMNS, -1)
    vqb = pick(wanted[ROWS + ROWS * COLUMNS:]).reshape(ROWS, COLUMNS, -1)
    return Waves(path, time, vin, vpn, vqb)


def _sampled(time, waves, instant):
    flat = np.reshape(waves, (-1, len(time)))
    return np.array([np.interp(instant, time, wave) for wave in flat]).reshape(np.shape(waves)[:-1])


def _window(time, waves, start, end):
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    values = np.concatenate((_sampled(time, waves, start)[..., None], waves[..., inside], _sampled(time, waves, end)[..., None]), axis=-1)
    return times, values


def _crossing(time, wave, level, start, end, rising):
    times, values = _window(time, wave, start, end)
    high = values > level
    edges = np.flatnonzero(high[1:] & ~high[:-1] if rising else high[:-1] & ~high[1:])
    if not len(edges):
        return None
    index = edges[0]
    return times[index] + (level - values[index]) / (values[index + 1] - values[index]) * (times[index + 1] - times[index])


def cim_figures(folder):
    manifest = read_manifest(Path(folder) / "cim.txt")
    waves = read_waves(Path(folder) / "cim_waves.txt")
    rail, stored, time = manifest.rail, manifest.stored, waves.time
    half = rail / 2

    # times within the waveforms
    for number, *instants in [*manifest.windows, manifest.drift]:
        for instant in instants:
            if not time[0] <= instant <= time[-1]:
                raise ArrayPostError(f"{manifest.path}, line {number}: {instant:g} s lies outside {waves.path} ({time[0]:g} to {time[-1]:g} s)")

    # products at the sample time
    expected = products(manifest.inputs, stored)
    errors, level_errors, notes = 0, 0, []
    for index, (_, _, sample) in enumerate(manifest.windows):
        levels = _sampled(time, waves.vpn, sample)
        wrong = (levels > half) != expected[index].astype(bool)
        off = np.abs(levels - expected[index] * rail) > LEVEL_FRACTION * rail
        errors += int(wrong.sum())
        level_errors += int(off.sum())
        for row, column in zip(*np.nonzero(wrong | off)):
            where = f"cim: evaluation {index} row {row} column {column} output {levels[row, column]:.4g} V at {sample:g} s"
            bit = expected[index, row, column]
            if wrong[row, column]:
                notes.append(f"{where}, expected {bit}")
            else:
                notes.append(f"{where}, expected {bit} but more than {LEVEL_FRACTION:.0%} of the rail away")

    # product delays
    worst = {}
    for index, (_, start, sample) in enumerate(manifest.windows):
        for row in np.flatnonzero(manifest.inputs[index]):
            rise = _crossing(time, waves.vin[row], half, start, sample, rising=True)
            if rise is None:
                raise ArrayPostError(f"{waves.path}: vin_{row} does not rise through {half:g} V between {start:g} and {sample:g} s (evaluation {index})")
            for column in np.flatnonzero(stored[row]):
                fall = _crossing(time, waves.vpn[row, column], half, rise, sample, rising=False)
                # a stalled product is given the whole window, a lower bound that still fails its row
                delay = (sample if fall is None else fall) - rise
                key = (int(row), int(column))
                worst[key] = max(worst.get(key, delay), delay)
    delay_ps = {key: worst[key] * 1e12 for key in sorted(worst)}

    # qb drift
    number, begin, end = manifest.drift
    ones = stored.astype(bool)
    if ones.all() or not ones.any():
        raise ArrayPostError(f"{manifest.path}: every cell stores {int(ones.flat[0])}, so one qb_mv figure has no cell")
    _, qb = _window(time, waves.vqb, begin, end)
    qb_one = max(0.0, float(qb.max(axis=-1)[ones].max())) * 1000
    qb_zero = max(0.0, float((rail - qb.min(axis=-1))[~ones].max())) * 1000
    return CimFigures(errors, level_errors, delay_ps, (qb_one, qb_zero), notes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elmsize.arraypost", description="figures of the 8x8 array benches for signoff")
    parser.add_argument("check", choices=CHECKS)
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ArrayPostError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = pattern_figures(folder) if args.check == "pattern" else cim_figures(folder)
    except ArrayPostError as error:
        print(f"elmsize arraypost: {error}", file=sys.stderr)
        return 2
    for line in figures.lines() + figures.notes:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
