import dataclasses
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import loads as loads_module, sizes as sizes_module, tomlfile
from . import evaluate, rows as rows_module

ROOT = Path(__file__).resolve().parent.parent.parent
SHIFT_SIGMA = 2.3
SHIFT_CORNER = "fs_1p32_85"
RETENTION_ROW = "hold_mc_hot"


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Parameter:
    name: str
    low: float
    high: float
    step: float
    sets: tuple

    def on_step(self, value):
        """The value rounded up to the next step above the minimum and clipped to the bounds."""
        steps = math.ceil((value - self.low) / self.step - 1e-9)
        return round(min(max(self.low + steps * self.step, self.low), self.high), 4)

    def grid(self):
        count = math.floor((self.high - self.low) / self.step + 1e-9)
        return tuple(round(self.low + k * self.step, 4) for k in range(count + 1))


@dataclass(frozen=True)
class Bounds:
    path: Path
    variant: str
    parameters: tuple
    hand: dict
    screen: dict
    out_of_reach: dict


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"{path}: {key} must be a number, not {value!r}")
    return float(value)


def load_bounds(path):
    path = Path(path)
    data = tomlfile.read(path, SearchError)
    for key in ("variant", "parameter", "hand"):
        if key not in data:
            raise SearchError(f"{path}: missing key {key!r}")
    unknown = set(data) - {"variant", "kit", "parameter", "hand", "screen", "out_of_reach"}
    if unknown:
        raise SearchError(f"{path}: unknown key {sorted(unknown)[0]!r}")
    variant = data["variant"]
    if variant not in sizes_module.DEVICES:
        raise SearchError(f"{path}: variant = {variant!r} is not one of {', '.join(sorted(sizes_module.DEVICES))}")
    devices = sizes_module.DEVICES[variant]
    parameters = []
    if not isinstance(data["parameter"], dict) or not data["parameter"]:
        raise SearchError(f"{path}: parameter must be a table of tables")
    for name, table in data["parameter"].items():
        where = f"parameter.{name}"
        if not isinstance(table, dict):
            raise SearchError(f"{path}: {where} must be a table")
        for key in ("min", "max", "step", "sets"):
            if key not in table:
                raise SearchError(f"{path}: missing key '{where}.{key}'")
        extra = set(table) - {"min", "max", "step", "sets"}
        if extra:
            raise SearchError(f"{path}: unknown key '{where}.{sorted(extra)[0]}'")
        low, high, step = (_number(path, f"{where}.{key}", table[key]) for key in ("min", "max", "step"))
        if not 0 < step <= high - low:
            raise SearchError(f"{path}: {where}: step {step} does not fit between {low} and {high}")
        if abs((high - low) / step - round((high - low) / step)) > 1e-6:
            raise SearchError(f"{path}: {where}: {high} - {low} is not a whole number of steps of {step}")
        sets = table["sets"]
        if not isinstance(sets, list) or not sets:
            raise SearchError(f"{path}: {where}.sets must be a list of device.w, device.l or read_offset_v")
        for target in sets:
            device, _, size = str(target).partition(".")
            if target != "read_offset_v" and (device not in devices or size not in ("w", "l")):
                raise SearchError(f"{path}: {where}.sets names {target!r}, which is not a size of {variant}")
        parameters.append(Parameter(name, low, high, step, tuple(sets)))
    targets = [target for parameter in parameters for target in parameter.sets]
    if len(set(targets)) != len(targets):
        raise SearchError(f"{path}: a size is set by two parameters")
    screen = data.get("screen", {})
    for bench, corners in screen.items():
        if not isinstance(corners, list) or not all(isinstance(corner, str) for corner in corners):
            raise SearchError(f"{path}: screen.{bench} must be a list of corner names")
    out = data.get("out_of_reach", {})
    for name, records in out.items():
        if not isinstance(records, list) or len(records) < 3:
            raise SearchError(f"{path}: out_of_reach.{name} must list three recorded attempts")
    return Bounds(path, variant, tuple(parameters), data["hand"], screen, out)


def snap(value, parameter):
    steps = round((value - parameter.low) / parameter.step)
    snapped = parameter.low + steps * parameter.step
    return round(min(max(snapped, parameter.low), parameter.high), 4)


def apply(start, bounds, values):
    """A Sizes from the start with each parameter's value set on the devices it names."""
    devices = dict(start.devices)
    offset = start.read_offset_v
    for parameter in bounds.parameters:
        if parameter.name not in values:
            continue
        value = snap(values[parameter.name], parameter)
        for target in parameter.sets:
            if target == "read_offset_v":
                offset = value
                continue
            device, _, size = target.partition(".")
            devices[device] = dataclasses.replace(devices[device], **{size: value})
    return dataclasses.replace(start, devices=devices, read_offset_v=offset)


def values_of(sizes, bounds):
    found = {}
    for parameter in bounds.parameters:
        target = parameter.sets[0]
        if target == "read_offset_v":
            found[parameter.name] = sizes.read_offset_v
        else:
            device, _, size = target.partition(".")
            found[parameter.name] = getattr(sizes.devices[device], size)
    return found


def screen_corners(bounds, start_record, rows):
    """Per bench: the bounds file's screen corners and the least-margin corner of each row in the start sizes'
    record, which a full run wrote."""
    corners = {bench: list(names) for bench, names in bounds.screen.items()}
    by_name = {row.name: row for row in rows}
    for name, entry in (start_record.get("rows") or {}).items():
        row = by_name.get(name)
        at = str(entry.get("at", "")) if isinstance(entry, dict) else ""
        if row is None or row.tier != 1 or row.samples or at not in row.corners:
            continue
        corners.setdefault(row.bench, [])
        if at not in corners[row.bench]:
            corners[row.bench].append(at)
    return corners


@dataclass
class Scored:
    number: int
    name: str
    sizes: object
    values: dict
    result: object
    judged: dict
    key: tuple


def score(number, name, sizes, values, result, rows, leave):
    if result.error:
        return Scored(number, name, sizes, values, result, {}, (math.inf, math.inf, math.inf))
    judged = rows_module.judge(rows, result.measured)
    return Scored(number, name, sizes, values, result, judged, rows_module.rank_key(rows, judged, result.area, leave))


def describe(key):
    failed, negative_margin, area = key
    if not math.isfinite(failed):
        return "not evaluated"
    if failed:
        return f"{failed} rows failed, worst margin {-negative_margin:+.3f}"
    return f"all rows met, area {area:.2f} um2"


class Search:
    def __init__(self, start, bounds, kit, loads_path, rows, leave, jobs, seed, extracted=True, out=sys.stdout,
                 root=ROOT, verbose=False):
        self.verbose = verbose
        self.start = start
        self.bounds = bounds
        self.kit = kit
        self.loads_path = loads_path
        self.rows = rows
        self.leave = leave
        self.jobs = jobs
        self.seed = seed
        self.extracted = extracted
        self.out = out
        self.root = root
        self.screened = []
        self.full = {}
        self.retention = None

    def say(self, text):
        print(text, file=self.out, flush=True)

    def detail(self, item):
        if not self.verbose:
            return
        sizes = " ".join(f"{name}={value:g}" for name, value in values_of(item.sizes, self.bounds).items())
        figures = " ".join(f"{name}={figure.value:.4g}" if figure.value is not None else f"{name}=failed"
                           for name, figure in item.judged.items())
        area = f"{item.result.area:.2f}" if item.result.area is not None else "none"
        self.say(f"  {item.name}: {sizes} area={area} | {figures or item.result.error}")

    def _candidates(self, batch):
        return [evaluate.Candidate(sizes, name, self.kit, self.loads_path, self.root, self.extracted)
                for _, name, sizes, _ in batch]

    def screen(self, batch, points, pool):
        results = evaluate.evaluate(self._candidates(batch), points, self.rows, pool)
        scored = []
        for number, name, sizes, values in batch:
            scored.append(score(number, name, sizes, values, results[name], self.rows, self.leave))
        self.screened += scored
        return scored

    def run_full(self, chosen, pool):
        points = evaluate.full_points(self.rows)
        batch = [(item.number, f"{item.name}_full", item.sizes, item.values) for item in chosen]
        results = evaluate.evaluate(self._candidates(batch), points, self.rows, pool)
        scored = []
        for item, (number, name, sizes, values) in zip(chosen, batch):
            entry = score(number, name, sizes, values, results[name], self.rows, self.leave)
            self.full[item.name] = entry
            scored.append(entry)
        return scored

    def optimise(self, trials, screen_points, full_count, fixed=()):
        """fixed: extra (name, values) candidates screened with the start before the sampler's trials."""
        import optuna

        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(seed=self.seed, multivariate=True, n_startup_trials=max(8, self.jobs))
        study = optuna.create_study(direction="minimize", sampler=sampler)
        distributions = {parameter.name: optuna.distributions.FloatDistribution(parameter.low, parameter.high,
                                                                                  step=parameter.step)
                         for parameter in self.bounds.parameters}
        begun = time.monotonic()
        with ThreadPoolExecutor(self.jobs) as pool:
            first = [(0, "start", self.start, values_of(self.start, self.bounds))]
            for index, (name, values) in enumerate(fixed, start=1):
                first.append((index, name, apply(self.start, self.bounds, values), values))
            for item in self.screen(first, screen_points, pool):
                self.say(f"screen {item.name}: {describe(item.key)}")
                self.detail(item)
                self._tell_fixed(study, distributions, item)
            done = 0
            while done < trials:
                size = min(self.jobs, trials - done)
                asked = [study.ask(distributions) for _ in range(size)]
                batch = []
                for trial in asked:
                    values = dict(trial.params)
                    batch.append((len(self.screened) + len(batch), f"t{trial.number:04d}",
                                  apply(self.start, self.bounds, values), values))
                for trial, item in zip(asked, self.screen(batch, screen_points, pool)):
                    study.tell(trial, rows_module.scalar(item.key))
                    self.detail(item)
                done += size
                best = self.ranked()[0]
                self.say(f"trials {done}/{trials} in {time.monotonic() - begun:.0f} s: best {best.name}, "
                         f"{describe(best.key)}")
            chosen = self.ranked()[:full_count]
            if chosen:
                self.say(f"full runs of {', '.join(item.name for item in chosen)} "
                         f"({len(evaluate.full_points(self.rows))} points each)")
                for entry in self.run_full(chosen, pool):
                    self.say(f"full {entry.name}: {describe(entry.key)}")
                    self.detail(entry)
        best = self.best()
        self.retention = self.retention_of(best)
        if self.retention:
            self.say(f"hold_mc_hot worst sample: {self.retention.text()}")
        return best

    def retention_of(self, item):
        """Retention of the worst hold_mc_hot sample of a fully run candidate, for the datasheet."""
        figure = item.judged.get(RETENTION_ROW)
        if not item.name.endswith("_full") or figure is None or "_sample_" not in figure.at:
            return None
        corner, _, seed = figure.at.partition("_sample_")
        candidate = evaluate.Candidate(item.sizes, item.name, self.kit, self.loads_path, self.root, self.extracted)
        candidate.netlist = candidate.folder / ("extracted" if self.extracted else "cells") / f"{candidate.cell}.spice"
        if candidate.loads is None:
            candidate.loads = loads_module.load(candidate.folder / "loads.toml")
        return evaluate.retention(candidate, corner, int(seed))

    def _tell_fixed(self, study, distributions, item):
        import optuna

        params = {name: snap(item.values[name], parameter)
                  for parameter in self.bounds.parameters for name in [parameter.name] if name in item.values}
        for parameter in self.bounds.parameters:
            params.setdefault(parameter.name, snap(values_of(item.sizes, self.bounds)[parameter.name], parameter))
        trial = optuna.trial.create_trial(params=params, distributions=distributions,
                                          value=rows_module.scalar(item.key))
        study.add_trial(trial)

    def ranked(self):
        return sorted(self.screened, key=lambda item: (item.key, item.number))

    def best(self):
        if self.full:
            best = sorted(self.full.values(), key=lambda item: (item.key, item.number))[0]
            if not math.isfinite(best.key[0]):
                raise SearchError(f"no full run could be evaluated: {best.name}: {best.result.error}")
            return best
        return self.ranked()[0]


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if isinstance(value, float) and not math.isfinite(value):
            return '"not measured"'
        return f"{value:.6g}" if isinstance(value, float) else str(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    text = str(value).replace("\\", "\\\\").replace('"', '\\"')
    return f'"{text}"'


def sizes_text(chosen, command, info, rows, leave):
    """The sizes file of the chosen sizing, with the search's record."""
    sizes = chosen.sizes
    lines = [
        "# written by elmsize size, the sizing search; rerun it to change these sizes",
        f'variant = "{sizes.variant}"',
        f'kit = "{sizes.kit}"',
        f"generated_by = {_toml_value(command)}",
        f"source = {_toml_value(info['source'])}",
        "",
        "[device]",
    ]
    for name, device in sizes.devices.items():
        lines.append(f"{name} = {{ w = {device.w:g}, l = {device.l:g} }}")
    lines += ["", "[operation]", f"read_offset_v = {sizes.read_offset_v:g}", "", "[search]"]
    for key in ("seed", "trials", "bounds", "netlist", "screen", "full_run", "seconds"):
        lines.append(f"{key} = {_toml_value(info[key])}")
    lines.append(f"area_um2 = {_toml_value(chosen.result.area)}")
    lines.append(f"verdict = {_toml_value(describe(chosen.key))}")
    if info.get("retention"):
        retention = info["retention"]
        lines += ["", "[search.retention]", f"sample = {_toml_value(retention.label)}",
                  f"window_us = {_toml_value(retention.window_us)}"]
        if retention.times_us:
            lines.append(f"time_us = {_toml_value(min(retention.times_us))}")
        else:
            lines.append(f"settled_mv = {_toml_value(max(retention.settled_mv))}")
    for row in rows:
        figure = chosen.judged.get(row.name)
        if figure is None:
            continue
        lines += ["", f"[search.rows.{row.name}]",
                  f"worst = {_toml_value(figure.value if figure.value is not None else math.nan)}",
                  f"at = {_toml_value(figure.at)}",
                  f'limit = "{row.describe()}"',
                  f"met = {_toml_value(rows_module.passes(row, figure.value))}"]
        if row.name in leave:
            lines.append(f"out_of_reach = {_toml_value(list(leave[row.name]))}")
    return "\n".join(lines) + "\n"


def attempt_figure(records, row, root=ROOT):
    """The best worst-figure of a row over the attempts' sizes files that record it; None if none does."""
    best = None
    for record in records:
        # a signoff record (NAME.md) sits beside the sizes file of its attempt (NAME.toml)
        path = (root / record).with_suffix(".toml")
        if not path.exists():
            continue
        entry = sizes_module.load(path).record.get("rows", {}).get(row.name, {})
        value = entry.get("worst") if isinstance(entry, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            continue
        if best is None or rows_module.margin(row, value) > rows_module.margin(row, best):
            best = value
    return best


def report(chosen, rows, leave, out=sys.stdout, root=ROOT):
    print(f"{'row':18} {'limit':10} {'worst':>12}  at", file=out)
    for row in rows:
        figure = chosen.judged.get(row.name)
        if figure is None:
            continue
        value = "failed" if figure.value is None else f"{figure.value:.4g}"
        state = "met" if rows_module.passes(row, figure.value) else "UNMET"
        line = f"{row.name:18} {row.describe():10} {value:>12}  {figure.at}  {state}"
        if row.name in leave:
            best = attempt_figure(leave[row.name], row, root)
            line += f"  (out of reach; best attempt {best if best is not None else 'not recorded'})"
        print(line, file=out)
    area = chosen.result.area
    print(f"{'area':18} {'tier 2':10} {area if area is not None else float('nan'):>12.3f}  drawn bounding box",
          file=out)


def load_candidates(path):
    """[(name, {parameter: value})] from a TOML file of [[candidate]] tables, each with a name."""
    path = Path(path)
    data = tomlfile.read(path, SearchError)
    tables = data.get("candidate")
    if not isinstance(tables, list) or not tables:
        raise SearchError(f"{path}: missing key 'candidate' (a list of [[candidate]] tables)")
    found = []
    for index, table in enumerate(tables):
        if "name" not in table or not isinstance(table["name"], str):
            raise SearchError(f"{path}: candidate {index + 1} has no name")
        values = {}
        for key, value in table.items():
            if key != "name":
                values[key] = _number(path, f"candidate.{table['name']}.{key}", value)
        found.append((table["name"], values))
    return found
