import os
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import benches, loads as loads_module, netlist, spice
from ..layout import build as layout_build
from ..layout import cim4t2t as generator
from ..layout import precharge, strip
from . import cellloads, rows as rows_module

ROOT = Path(__file__).resolve().parent.parent.parent
SEARCH_CONFIG = "signoff/search.toml"
MARK = "@@ point "
SAMPLE_SEEDS = range(1, 1000)


class EvaluateError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    seed: int | None = None
    shift_sigma: float = 0.0

    @property
    def label(self):
        if self.seed:
            return f"{self.corner}_sample_{self.seed}"
        if self.shift_sigma:
            return f"{self.corner}_driver_{self.shift_sigma:g}sigma"
        return self.corner


@dataclass
class Result:
    name: str
    area: float | None
    measured: dict = field(default_factory=dict)
    error: str = ""
    seconds: float = 0.0


def full_points(rows):
    """Every corner of every first-tier row, and every sample of its Monte Carlo."""
    points = []
    for row in rows:
        if row.tier != 1:
            continue
        for corner in row.corners:
            seeds = [SAMPLE_SEEDS[index] for index in range(row.samples)] if row.samples else [None]
            points += [Point(row.bench, corner, seed) for seed in seeds]
    return list(dict.fromkeys(points))


def screen_points(rows, corners_by_bench, shift_sigma, shift_corner):
    """The least-margin corners of each bench, and one hold run with the high side's drivers shifted."""
    points = []
    for row in rows:
        if row.tier == 1 and row.samples == 0:
            points += [Point(row.bench, corner) for corner in corners_by_bench.get(row.bench, ())]
    points.append(Point("hold", shift_corner, None, shift_sigma))
    return list(dict.fromkeys(points))


def rows_of(point, rows):
    """The rows that a point's figures count for. A shifted hold run stands for the hold Monte Carlo rows at
    its corner, which the screen does not run."""
    found = []
    for row in rows:
        if row.tier != 1 or row.bench != point.bench or point.corner not in row.corners:
            continue
        if point.shift_sigma:
            if row.samples:
                found.append(row)
        elif bool(row.samples) == bool(point.seed):
            found.append(row)
    return found


def groups(points):
    """Points that share one ngspice process: one bench, and for samples one corner."""
    grouped = {}
    for point in points:
        key = (point.bench, "samples" if point.seed else "corners", point.corner if point.seed else "")
        grouped.setdefault(key, []).append(point)
    return grouped


def storage_drivers(text, subckt):
    """{'q': [instances], 'qb': [instances]} of the NMOS drivers that pull each storage node down, read from a
    cell netlist (schematic or extraction), with each instance's w and l in um."""
    drivers = {"q": [], "qb": []}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x") or "sg13_lv_nmos" not in words:
            continue
        model = words.index("sg13_lv_nmos")
        if model < 5:
            continue
        drain, gate, source = (net.split("__")[0].lower() for net in words[1:4])
        size = {}
        for word in words[model + 1:]:
            key, _, value = word.partition("=")
            if key.lower() in ("w", "l"):
                size[key.lower()] = float(value.lower().rstrip("u"))
        if set(size) != {"w", "l"}:
            raise EvaluateError(f"{subckt}: instance {words[0]} has no w and l")
        for node, other in (("q", "qb"), ("qb", "q")):
            if gate == other and node in (drain, source):
                drivers[node].append((words[0].lower(), size["w"], size["l"]))
    if not drivers["q"] or not drivers["qb"]:
        raise EvaluateError(f"{subckt}: no NMOS driver found for {'q' if not drivers['q'] else 'qb'}")
    return drivers


def shift_lines(text, cell, kit, sigma):
    """ngspice lines that make the high node's drivers of each stored state leakier by sigma standard
    deviations of local threshold mismatch (stored 1 holds Q high, stored 0 holds QB high), and the shifts
    that the run must print back. An alter of a missing device only warns in ngspice, so the printed
    values are compared."""
    drivers = storage_drivers(text, cell)
    lines = []
    shifts = []
    for instance, node in ((f"x{cell}_one", "q"), (f"x{cell}_zero", "qb")):
        total_w = sum(w for _, w, _ in drivers[node])
        length = drivers[node][0][2]
        shift = -sigma * kit.threshold_sigma("nmos", total_w, length)
        for name, _, _ in drivers[node]:
            parameter = f"@n.{instance}.{name}.nsg13_lv_nmos[delvto]"
            lines += [f"alter {parameter}={shift:.6g}", f"let driver_shift_v = {parameter}", "print driver_shift_v"]
            shifts.append(float(f"{shift:.6g}"))
    return lines, shifts


class Candidate:
    """One sizing drawn, extracted and simulated in its own folder under build/search."""

    def __init__(self, sizes, name, kit, loads_path, root=ROOT, extracted=True):
        self.sizes = sizes
        self.name = name
        self.kit = kit
        # without a loads file the loads are derived from the candidate's own extraction and pitch
        self.loads = loads_module.load(loads_path) if loads_path else None
        self.root = Path(root)
        self.folder = self.root / "build" / "search" / name
        self.extracted = extracted
        self.cell = f"cim{sizes.variant}"
        self.netlist = None
        self.shifts = {}

    def prepare(self, timeout=600):
        """Draw and extract; returns the drawn area. A sizing that the generator cannot draw raises."""
        if self.folder.exists():
            shutil.rmtree(self.folder)
        (self.folder / "cells").mkdir(parents=True)
        schematic = self.folder / "cells" / f"{self.cell}.spice"
        schematic.write_text(netlist.render_cell(self.sizes, f"{self.cell}.spice.j2"))
        layout_plan = layout_build.write_cell(self.sizes, self.kit, self.cell, self.folder / "gds")
        # the column's strip and precharge row must fit the cell's pitch too
        strip.plan(self.sizes, self.kit, layout_plan)
        precharge.plan(self.sizes, self.kit, layout_plan)
        if not self.extracted:
            if self.loads is None:
                raise EvaluateError("a schematic candidate needs a loads file")
            self.netlist = schematic
            return layout_plan.area
        out = self.folder / "extracted"
        command = ["signoff", "extract", SEARCH_CONFIG, self.cell, "-D", f"run={self.name}", "-D",
                   f"cell={self.cell}", "--to", str(out)]
        if shutil.which("signoff") is None:
            raise EvaluateError("signoff is not on PATH; the search extracts every candidate with it")
        try:
            done = subprocess.run(command, cwd=self.root, capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise EvaluateError(f"signoff extract of {self.name} did not finish in {timeout} s") from None
        (self.folder / "extract.log").write_text(done.stdout + done.stderr)
        self.netlist = out / f"{self.cell}.spice"
        if done.returncode != 0 or not self.netlist.exists():
            raise EvaluateError(f"signoff extract of {self.name} failed; see {self.folder / 'extract.log'}")
        self.plan = layout_plan
        if self.loads is None:
            self.ports = cellloads.ports(self.netlist, self.cell, self.kit, self.folder / "ports")
            cellloads.write(self.sizes, layout_plan, self.ports, self.folder / "loads.toml",
                            f"elmsize size, candidate {self.name}")
            self.loads = loads_module.load(self.folder / "loads.toml")
        return layout_plan.area

    def deck(self, point):
        corner = benches.Corner.parse(point.corner)
        text = benches.render(point.bench, self.sizes, self.loads, self.kit, str(self.netlist), corner,
                              seed=point.seed)
        if point.shift_sigma:
            if point.bench != "hold":
                raise EvaluateError(f"a driver shift is defined for the hold bench only, not {point.bench}")
            lines, self.shifts[point] = shift_lines(self.netlist.read_text(), self.cell, self.kit, point.shift_sigma)
            text = text.replace("\n.control\n", "\n.control\n" + "\n".join(lines) + "\n", 1)
        return text

    def run_group(self, key, points, timeout=3600):
        """Every point of one group in one ngspice process; {point: values or None when the point failed}."""
        folder = self.folder / "_".join(part for part in key if part)
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        master = [f"* {self.name}: {key[0]} at {len(points)} points", ".control"]
        for index, point in enumerate(points):
            deck = folder / f"{index:03d}_{point.label}.sp"
            deck.write_text(self.deck(point))
            master += [f"echo {MARK}{index}", f"source {deck.name}", "remcirc", "destroy all"]
        master += [f"echo {MARK}end", ".endc", ".end"]
        (folder / "run.sp").write_text("\n".join(master) + "\n")
        (folder / ".spiceinit").write_text(spice.spiceinit(self.kit))
        environment = dict(os.environ, PDK_ROOT=str(self.kit.root.parent), PDK=self.kit.name,
                           OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
        if shutil.which("ngspice") is None:
            raise EvaluateError("ngspice is not on PATH")
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=timeout)
            log = done.stdout + done.stderr
        except subprocess.TimeoutExpired as expired:
            # points that finished before the time-out keep their figures; the rest fail
            log = expired.stdout or ""
            log = log.decode(errors="replace") if isinstance(log, bytes) else log
        (folder / "run.log").write_text(log)
        return split_values(log, points)

    def result_of(self, values, rows):
        measured = {}
        for point, printed in values.items():
            if point.shift_sigma and printed is not None and not same_shifts(printed, self.shifts.get(point)):
                printed = None
            for row in rows_of(point, rows):
                numbers = None if printed is None else printed.get(row.figure)
                entries = measured.setdefault(row.name, [])
                if numbers:
                    entries += [(number, point.label) for number in numbers]
                else:
                    entries.append((None, point.label))
        return measured


def same_shifts(printed, expected):
    found = printed.get("driver_shift_v", [])
    return bool(expected) and len(found) == len(expected) and all(
        abs(value - target) <= 1e-6 + 1e-4 * abs(target) for value, target in zip(found, expected))


def split_values(log, points):
    """Cut the log of a multi-point run at its markers and read each point's printed figures.

    A point whose section holds an error, a failed measure or no marker at all gets None."""
    sections = {}
    current = None
    for line in log.splitlines():
        if line.startswith(MARK):
            tag = line[len(MARK):].strip()
            current = int(tag) if tag.isdigit() else None
            if current is not None:
                sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)
    found = {}
    for index, point in enumerate(points):
        if index not in sections:
            found[point] = None
            continue
        try:
            found[point] = spice.values("\n".join(sections[index]))
        except spice.SpiceError:
            found[point] = None
    return found


def evaluate(candidates, points, rows, pool, timeout=3600):
    """Prepare each candidate, run its groups on the pool, and return {name: Result}."""
    results = {}
    prepared = {}
    starts = {}
    futures = {}
    for candidate in candidates:
        starts[candidate.name] = time.monotonic()
        futures[candidate.name] = pool.submit(candidate.prepare)
    jobs = []
    for candidate in candidates:
        try:
            area = futures[candidate.name].result()
        except Exception as error:
            results[candidate.name] = Result(candidate.name, None, error=str(error))
            continue
        prepared[candidate.name] = (candidate, area)
        for key, members in groups(points).items():
            jobs.append((candidate, pool.submit(candidate.run_group, key, members, timeout)))
    values = {}
    for candidate, job in jobs:
        try:
            values.setdefault(candidate.name, {}).update(job.result())
        except Exception as error:
            results[candidate.name] = Result(candidate.name, prepared[candidate.name][1], error=str(error))
    for name, (candidate, area) in prepared.items():
        if name in results:
            continue
        measured = candidate.result_of(values.get(name, {}), rows)
        results[name] = Result(name, area, measured, seconds=time.monotonic() - starts[name])
    return results


def judged(result, rows):
    if result.error:
        return {}
    return rows_module.judge(rows, result.measured)


RETENTION_WINDOW = 200e-6
RETENTION_DROP_V = 0.12


@dataclass(frozen=True)
class Retention:
    label: str
    times_us: tuple
    settled_mv: tuple
    window_us: float

    def text(self):
        if self.times_us:
            return (f"{min(self.times_us):.3g} us until the high node is {1000 * RETENTION_DROP_V:.0f} mV below VDD "
                    f"({self.label})")
        return (f"the high node settles {max(self.settled_mv):.3g} mV below VDD and never falls "
                f"{1000 * RETENTION_DROP_V:.0f} mV within {self.window_us:.0f} us ({self.label})")


def retention(candidate, corner, seed=None, window=RETENTION_WINDOW):
    """The hold bench of one corner or sample run long, with the time each high node takes to fall 120 mV."""
    point = Point("hold", corner, seed)
    deck = benches.render("hold", candidate.sizes, candidate.loads, candidate.kit, str(candidate.netlist),
                          benches.Corner.parse(corner), seed=seed, hold_window=window, retention=True)
    values = spice.run(deck, candidate.folder / f"retention_{point.label}", candidate.kit, expect=("move_mv",))
    times = tuple(values.get("retention_us", []))
    settled = tuple(values.get("settled_mv", []))
    if len(times) + len(settled) != 2:
        raise EvaluateError(f"retention run of {point.label} printed {len(times)} times and {len(settled)} "
                            "settled levels, not one for each stored state")
    return Retention(point.label, times, settled, window * 1e6)
