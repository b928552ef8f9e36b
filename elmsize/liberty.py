import bisect
import math
import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

COMMENT = re.compile(r"/\*.*?\*/", re.S)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
HEADER = re.compile(r"\b(\w+)\s*\(([^()]*)\)\s*\{")
BRACE = re.compile(r"[{}]")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class LibertyError(Exception):
    pass


@dataclass(frozen=True)
class Group:
    kind: str
    name: str
    body: str
    path: Path
    trail: tuple = ()

    @property
    def where(self):
        return f"{self.path}: {', '.join(self.trail)}" if self.trail else str(self.path)

    def children(self, kind):
        found = []
        position = 0
        while match := HEADER.search(self.body, position):
            end = _closing(self.body, match.end(), self._header(match))
            if match[1] == kind:
                name = match[2].strip().strip('"')
                trail = self.trail + (f"{kind} {name}".strip(),)
                found.append(Group(kind, name, self.body[match.end():end - 1], self.path, trail))
            position = end
        return found

    def _header(self, match):
        return f"{self.where}{', ' if self.trail else ': '}{match[1]} ({match[2].strip()})"

    def child(self, kind, name):
        for group in self.children(kind):
            if group.name == name:
                return group
        raise LibertyError(f"{self.where} has no {kind} {name}")

    @cached_property
    def own_text(self):
        parts, position = [], 0
        while match := HEADER.search(self.body, position):
            parts.append(self.body[position:match.start()])
            position = _closing(self.body, match.end(), self._header(match))
        parts.append(self.body[position:])
        return "".join(parts)

    def attribute(self, name):
        match = re.search(rf"(?<![\w.])({name})\s*:\s*([^;]*);", self.own_text)
        if not match:
            raise LibertyError(f"{self.where} has no {name}")
        return match[2].strip().strip('"')

    def number(self, name):
        text = self.attribute(name)
        if not NUMBER.fullmatch(text):
            raise LibertyError(f"{self.where}: {name} {text!r} is not a number")
        return float(text)


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    slew_derate: float

    def ramp(self, slew, edge):
        """Full-swing time of a linear ramp whose Liberty slew is slew, in the same unit."""
        lower, upper = {"rise": (self.slew_lower_rise, self.slew_upper_rise),
                        "fall": (self.slew_lower_fall, self.slew_upper_fall)}[edge]
        return slew * self.slew_derate * 100 / (upper - lower)


@dataclass(frozen=True)
class Table:
    where: str
    slews: tuple
    loads: tuple
    values: tuple

    def at(self, slew, load):
        i = _interval(self.slews, slew, "slew", "ns", "index_1", self.where)
        j = _interval(self.loads, load, "load", "pF", "index_2", self.where)
        u = (slew - self.slews[i]) / (self.slews[i + 1] - self.slews[i])
        v = (load - self.loads[j]) / (self.loads[j + 1] - self.loads[j])
        rows = self.values
        return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
                + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


class Library:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"{self.path}: Liberty file is missing")
        text = COMMENT.sub(" ", self.path.read_text(errors="replace"))
        text = CONTINUATION.sub(" ", text)
        libraries = Group("", "", text, self.path).children("library")
        if len(libraries) != 1:
            raise LibertyError(f"{self.path}: expected one library group, found {len(libraries)}")
        self.group = Group("library", libraries[0].name, libraries[0].body, self.path)

        # units
        if self.group.attribute("time_unit") != "1ns":
            raise LibertyError(f"{self.path}: time_unit is {self.group.attribute('time_unit')}, not 1ns")
        load_unit = re.search(r"\bcapacitive_load_unit\s*\(\s*([^)]*)\)", self.group.own_text)
        if not load_unit or re.sub(r"\s", "", load_unit[1]).lower() != "1,pf":
            raise LibertyError(f"{self.path}: capacitive_load_unit is not (1,pf)")

        self.thresholds = Thresholds(*(self.group.number(name) for name in THRESHOLDS))

    def table(self, cell, pin, kind, related=None):
        if kind not in KINDS:
            raise LibertyError(f"{self.path}: table kind {kind!r} is not one of {', '.join(KINDS)}")
        output = self.group.child("cell", cell).child("pin", pin)
        arcs = [timing for timing in output.children("timing")
                if related is None or related in timing.attribute("related_pin").split()]
        tables = [table for timing in arcs for table in timing.children(kind)]
        where = f"{output.where}, {kind}" + (f" from pin {related}" if related else "")
        if not tables:
            raise LibertyError(f"{where}: no such table")
        if len(tables) > 1:
            raise LibertyError(f"{where}: {len(tables)} timing groups hold this table, this reader takes one")
        table = tables[0]

        # variable order
        template = self.group.child("lu_table_template", table.name)
        variables = tuple(template.attribute(f"variable_{n}") for n in (1, 2))
        if variables != VARIABLES:
            raise LibertyError(f"{where}: template {table.name} has variables {', '.join(variables)}, "
                               f"not {', '.join(VARIABLES)}")

        slews = _index(table, "index_1", where)
        loads = _index(table, "index_2", where)
        values = re.search(r"\bvalues\s*\(([^()]*)\)\s*;", table.own_text)
        if not values:
            raise LibertyError(f"{where}: no values")
        rows = re.findall(r'"([^"]*)"', values[1])
        if len(rows) != len(slews):
            raise LibertyError(f"{where}: values has {len(rows)} rows, index_1 has {len(slews)} points")
        numbers = []
        for n, row in enumerate(rows, 1):
            numbers.append(_numbers(row, f"values row {n}", where))
            if len(numbers[-1]) != len(loads):
                raise LibertyError(f"{where}: values row {n} has {len(numbers[-1])} values, "
                                   f"index_2 has {len(loads)} points")
        return Table(where, slews, loads, tuple(numbers))


def read(path):
    return Library(path)


def _closing(text, start, where):
    depth = 1
    for brace in BRACE.finditer(text, start):
        depth += 1 if brace[0] == "{" else -1
        if depth == 0:
            return brace.end()
    raise LibertyError(f"{where} is never closed")


def _numbers(text, what, where):
    numbers = []
    for token in text.split(","):
        token = token.strip()
        if not NUMBER.fullmatch(token):
            raise LibertyError(f"{where}: {token!r} in {what} is not a number")
        numbers.append(float(token))
    return tuple(numbers)


def _index(table, name, where):
    match = re.search(rf"\b{name}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", table.own_text)
    if not match:
        raise LibertyError(f"{where}: no {name}")
    points = _numbers(match[1], name, where)
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise LibertyError(f"{where}: {name} must hold two or more rising points, not {match[1]}")
    return points


def _interval(points, value, what, unit, name, where):
    if not (math.isfinite(value) and points[0] <= value <= points[-1]):
        raise LibertyError(f"{where}: {what} {value} {unit} is outside {name} "
                           f"{points[0]} to {points[-1]} {unit}; no extrapolation")
    return min(bisect.bisect_right(points, value) - 1, len(points) - 2)
