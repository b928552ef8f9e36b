import argparse
import dataclasses
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import benches, kit as kit_module, netlist, sizes as sizes_module
from ..layout import cim4t2t as generator
from . import evaluate, rows as rows_module, search

ROOT = Path(__file__).resolve().parent.parent.parent
DEFAULT_SIZES = ROOT / "sizes" / "cim4t2t.toml"
WIDTHS = (0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0)
HOLD_CORNER = search.SHIFT_CORNER
BITLINE_CORNERS = ("ff_1p32_85", "ff_1p32_m40")
HOLD_POINTS = (evaluate.Point("hold", HOLD_CORNER), evaluate.Point("hold", HOLD_CORNER, None, search.SHIFT_SIGMA))
BITLINE_POINTS = tuple(evaluate.Point("bitline_low", corner) for corner in BITLINE_CORNERS)
ROW_NAMES = ("hold", "hold_mc_hot", "bitline_low")
TIMEOUT = 900

# the machine is shared with other work
MAX_JOBS = 3


class OptionsError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    standby_v: float = 0.0
    nwell_v: float = 0.0

    @property
    def tag(self):
        if self.standby_v:
            return f"wl{self.standby_v:g}"
        if self.nwell_v:
            return f"nwell{self.nwell_v:g}"
        return "table"

    def describe(self):
        if self.standby_v:
            return f"WL at VDD - {self.standby_v:g} V when not accessed"
        if self.nwell_v:
            return f"MP1 and MP2 NWell at VDD - {self.nwell_v:g} V"
        return "WL and NWell at VDD"


LEVELS = (
    Level(),
    Level(standby_v=0.1),
    Level(standby_v=0.2),
    Level(nwell_v=0.1),
    Level(nwell_v=0.2),
    Level(nwell_v=0.3),
)


class OptionCandidate(evaluate.Candidate):
    """A schematic candidate under one option level. Its area is the generator's bounding box, not drawn."""

    def __init__(self, sizes, name, kit, loads_path, level, root=ROOT):
        super().__init__(sizes, name, kit, loads_path, root, extracted=False)
        self.level = level
        self.folder = self.root / "build" / "options" / name

    def prepare(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        (self.folder / "cells").mkdir(parents=True)
        self.netlist = self.folder / "cells" / f"{self.cell}.spice"
        # the access devices in the layout's fingers: one 20 um finger leaks far less per um in the models
        self.netlist.write_text(netlist.render_cell(self.sizes, f"{self.cell}.spice.j2",
                                                    nwell_bias=self.level.nwell_v or None,
                                                    access_fingers=generator.plan(self.sizes).fingers))
        return generator.area_um2(self.sizes)

    def deck(self, point):
        corner = benches.Corner.parse(point.corner)
        text = benches.render(point.bench, self.sizes, self.loads, self.kit, str(self.netlist), corner,
                              seed=point.seed, standby_offset=self.level.standby_v)
        if point.shift_sigma:
            if point.bench != "hold":
                raise evaluate.EvaluateError(f"a driver shift is defined for the hold bench only, not {point.bench}")
            lines, self.shifts[point] = evaluate.shift_lines(self.netlist.read_text(), self.cell, self.kit,
                                                             point.shift_sigma)
            text = text.replace("\n.control\n", "\n.control\n" + "\n".join(lines) + "\n", 1)
        return text


@dataclass(frozen=True)
class Hold:
    nominal: float | None
    shifted: float | None
    area: float | None
    error: str = ""


@dataclass(frozen=True)
class Outcome:
    level: Level
    sweep: dict
    width: float | None
    bitline: dict
    bitline_error: str = ""


@dataclass(frozen=True)
class Inputs:
    sizes: object
    bounds: object
    access: object
    kit: object
    loads_path: Path
    rows: dict


def load_inputs(sizes_path, root=ROOT, config=None):
    start = sizes_module.load(sizes_path)
    if start.variant != "4t2t":
        raise OptionsError(f"{sizes_path}: the options study is defined for cim4t2t, not cim{start.variant}")
    bounds = search.load_bounds(root / "sizes" / f"cim{start.variant}.bounds.toml")
    access = next((parameter for parameter in bounds.parameters if set(parameter.sets) == {"mp1.w", "mp2.w"}), None)
    if access is None:
        raise OptionsError(f"{bounds.path}: no parameter sets mp1.w and mp2.w together")
    chosen_kit = kit_module.load(start.kit).check_installed()
    return Inputs(start, bounds, access, chosen_kit, root / "loads" / f"cim{start.variant}.toml",
                  study_rows(config, root))


def study_rows(config=None, root=ROOT):
    """The hold, hold_mc_hot and bitline_low rows of the configuration, limited to the study's corners."""
    loaded, _ = rows_module.load(config, root)
    by_name = {row.name: row for row in loaded}
    missing = [name for name in ROW_NAMES if name not in by_name]
    if missing:
        raise OptionsError(f"the configuration has no row {missing[0]}")
    return {
        "hold": dataclasses.replace(by_name["hold"], corners=(HOLD_CORNER,)),
        "hold_mc_hot": dataclasses.replace(by_name["hold_mc_hot"], corners=(HOLD_CORNER,)),
        "bitline_low": dataclasses.replace(by_name["bitline_low"], corners=BITLINE_CORNERS),
    }


def check_widths(widths, access):
    if not widths:
        raise OptionsError("no access widths to sweep")
    for width in widths:
        if abs(search.snap(width, access) - width) > 1e-9:
            raise OptionsError(f"access width {width:g} um is not on the bounds' step of {access.step:g} um "
                               f"from {access.low:g} to {access.high:g} um")


def sized(inputs, width):
    return search.apply(inputs.sizes, inputs.bounds, {inputs.access.name: width})


def least_width(passing):
    """The least width from which every wider width on the list passes; None when the widest fails."""
    chosen = None
    for width in sorted(passing, reverse=True):
        if not passing[width]:
            break
        chosen = width
    return chosen


def hold_passing(sweep, hold_row, shifted_row):
    return {width: not entry.error and rows_module.passes(hold_row, entry.nominal)
            and rows_module.passes(shifted_row, entry.shifted) for width, entry in sweep.items()}


def row_value(row, result):
    if result.error:
        return None
    figure = rows_module.judge([row], result.measured).get(row.name)
    return None if figure is None else figure.value


def value_at(row, result, label):
    """The worst figure of a row at one point label; None when any of its figures is missing."""
    if result.error:
        return None
    values = [value for value, where in result.measured.get(row.name, []) if where == label]
    if not values or any(value is None for value in values):
        return None
    return rows_module.worst(row, values)


def run_points(inputs, pairs, points, pool, suffix="", root=ROOT):
    """{(level, width): evaluate.Result} with the points of each bench of a candidate in one ngspice process."""
    candidates = {}
    for level, width in pairs:
        name = f"{level.tag}_w{width:g}{suffix}"
        candidates[(level, width)] = OptionCandidate(sized(inputs, width), name, inputs.kit, inputs.loads_path,
                                                     level, root)
    results = evaluate.evaluate(list(candidates.values()), list(points), list(inputs.rows.values()), pool, TIMEOUT)
    return {pair: results[candidate.name] for pair, candidate in candidates.items()}


def study(inputs, jobs=MAX_JOBS, widths=WIDTHS, levels=LEVELS, root=ROOT, out=sys.stderr):
    check_widths(widths, inputs.access)
    hold_row, shifted_row, bitline_row = (inputs.rows[name] for name in ROW_NAMES)
    pairs = [(level, width) for level in levels for width in widths]
    with ThreadPoolExecutor(jobs) as pool:
        print(f"hold at {HOLD_CORNER}, nominal and {search.SHIFT_SIGMA:g}-sigma: {len(pairs)} schematic candidates",
              file=out, flush=True)
        held = run_points(inputs, pairs, HOLD_POINTS, pool, root=root)
        sweeps = {}
        picks = {}
        for level in levels:
            sweep = {}
            for width in widths:
                result = held[(level, width)]
                sweep[width] = Hold(row_value(hold_row, result), row_value(shifted_row, result), result.area,
                                    result.error)
            sweeps[level] = sweep
            picks[level] = least_width(hold_passing(sweep, hold_row, shifted_row))
        chosen = [(level, picks[level]) for level in levels if picks[level] is not None]
        print(f"bitline_low at {', '.join(BITLINE_CORNERS)}: {len(chosen)} least widths", file=out, flush=True)
        lows = run_points(inputs, chosen, BITLINE_POINTS, pool, suffix="_bitline_low", root=root)
    outcomes = []
    for level in levels:
        result = lows.get((level, picks[level]))
        if result is None:
            outcomes.append(Outcome(level, sweeps[level], None, {}))
            continue
        bitline = {corner: value_at(bitline_row, result, corner) for corner in BITLINE_CORNERS}
        outcomes.append(Outcome(level, sweeps[level], picks[level], bitline, result.error))
    return outcomes


def failures(outcomes):
    """Runs that printed no figure, as text lines; the study fails when there is any."""
    found = []
    for outcome in outcomes:
        for width, entry in outcome.sweep.items():
            if entry.error or entry.nominal is None or entry.shifted is None:
                found.append(f"{outcome.level.tag} at {width:g} um: hold {entry.error or 'printed no figure'}")
        if outcome.width is not None and (outcome.bitline_error or None in outcome.bitline.values()):
            found.append(f"{outcome.level.tag} at {outcome.width:g} um: bitline_low "
                         f"{outcome.bitline_error or 'printed no figure'}")
    return found


def provenance(sizes_path, root=ROOT):
    path = Path(sizes_path).resolve()
    try:
        shown = path.relative_to(Path(root).resolve())
    except ValueError:
        shown = path
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain"], capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise OptionsError(f"cannot read the commit of {root}: {error}") from None
    return f"generated by `python -m elmsize.sizing.options` from {shown} at commit {head}" + (
        "+changes" if status.strip() else "")


def _millivolts(value):
    return "failed" if value is None else f"{value:.1f}"


def _list_table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def table(outcomes, rows, origin):
    hold_row, shifted_row, bitline_row = (rows[name] for name in ROW_NAMES)
    widest = max(max(outcome.sweep) for outcome in outcomes)
    body = []
    for outcome in outcomes:
        if outcome.width is None:
            entry = outcome.sweep[widest]
            body.append([outcome.level.describe(), "none on the list", "",
                         f"{_millivolts(entry.nominal)} at {widest:g} um",
                         f"{_millivolts(entry.shifted)} at {widest:g} um", "not run", "not run"])
            continue
        entry = outcome.sweep[outcome.width]
        lows = []
        for corner in BITLINE_CORNERS:
            value = outcome.bitline.get(corner)
            lows.append(_millivolts(value) + ("" if value is None or rows_module.passes(bitline_row, value)
                                              else f" (over {bitline_row.limit:g})"))
        area = "not drawable" if entry.area is None else f"{entry.area:.2f}"
        body.append([outcome.level.describe(), f"{outcome.width:g}", area, _millivolts(entry.nominal),
                     _millivolts(entry.shifted), *lows])
    header = ["Operating condition", "Least access width (um)", "Drawn area (um2)",
              f"Hold at {HOLD_CORNER} (mV)", f"Hold, {search.SHIFT_SIGMA:g}-sigma driver (mV)",
              *(f"bitline_low at {corner} (mV)" for corner in BITLINE_CORNERS)]
    lines = [f".. {origin}", "",
             f"Schematic runs, not extracted. A width is taken when it and every wider width on the list hold "
             f"at {HOLD_CORNER} within {hold_row.limit:g} mV nominal and within {shifted_row.limit:g} mV with "
             f"the high side's driver {search.SHIFT_SIGMA:g} sigma leakier. The other devices and the read "
             f"offset are those of the sizes file. bitline_low is run at the chosen width under the same "
             f"option, and a figure over its {bitline_row.limit:g} mV limit is marked. The options are studied "
             f"only, and the table's rows keep WL and NWell at VDD.", ""]
    lines += _list_table("Least access width (MP1 = MP2) under each standby option", header, body,
                         (24, 10, 10, 10, 10, 12, 12))
    sweep_header = ["Access width (um)", "Drawn area (um2)"] + [outcome.level.describe() for outcome in outcomes]
    sweep_body = []
    for width in sorted(outcomes[0].sweep):
        area = next((outcome.sweep[width].area for outcome in outcomes if outcome.sweep[width].area is not None), None)
        cells = [f"{width:g}", "not drawable" if area is None else f"{area:.2f}"]
        cells += [f"{_millivolts(outcome.sweep[width].nominal)} / {_millivolts(outcome.sweep[width].shifted)}"
                  for outcome in outcomes]
        sweep_body.append(cells)
    lines += ["", f"Hold at {HOLD_CORNER}, nominal / {search.SHIFT_SIGMA:g}-sigma driver, in mV.", ""]
    lines += _list_table("Hold sweep over the access width", sweep_header, sweep_body,
                         (10, 10) + (10,) * len(outcomes))
    return "\n".join(lines) + "\n"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m elmsize.sizing.options",
                                     description="least access width of cim4t2t for hold under the standby "
                                                 "word-line and NWell-bias options, on the schematic")
    parser.add_argument("--sizes", default=str(DEFAULT_SIZES))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, 1 to {MAX_JOBS}")
    parser.add_argument("--out", help="write the reStructuredText table here too")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    try:
        inputs = load_inputs(args.sizes)
        origin = provenance(args.sizes)
        outcomes = study(inputs, args.jobs)
    except (OptionsError, sizes_module.SizesError, search.SearchError, rows_module.RowsError, kit_module.KitError,
            benches.BenchError, evaluate.EvaluateError) as error:
        print(f"options: {error}", file=sys.stderr)
        return 1
    text = table(outcomes, inputs.rows, origin)
    print(text, end="")
    if args.out:
        write(args.out, text)
    print(f"options: {cpu_seconds():.0f} CPU-s", file=sys.stderr)
    failed = failures(outcomes)
    for line in failed:
        print(f"options: run failed, {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
