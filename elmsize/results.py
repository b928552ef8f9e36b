import argparse
import csv
import io
import json
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import tomlfile

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("build") / "signoff" / "cim"
COLUMNS = ("row", "where", "value", "unit", "netlist")
STATUSES = ("pass", "fail", "error")
HEADER = ("Row", "Limit", "Worst", "Where", "Values", "MC least", "MC mean", "MC std. dev.", "Status")


class ResultsError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    source: Path
    key: str
    min: float = None
    max: float = None
    unit: str = ""
    samples: int = 0
    stretch: bool = False

    @property
    def limit(self):
        bounds = [f"at {word} {_number(bar)}{_unit(self.unit)}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(bounds) or "none"

    def margin(self, value):
        # with no bound the greatest is taken as worst
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=-value)


@dataclass
class Result:
    row: Row
    values: list = field(default_factory=list)
    status: str = ""

    @property
    def worst(self):
        return min(self.values, key=lambda pair: self.row.margin(pair[0])) if self.values else None

    @property
    def spread(self):
        numbers = [value for value, _ in self.values]
        if not self.row.samples or not numbers:
            return None
        # sample standard deviation, n - 1
        deviation = statistics.stdev(numbers) if len(numbers) > 1 else None
        return min(numbers), statistics.fmean(numbers), deviation


def load_rows(config, root=ROOT):
    rows = []
    for path, index, entry in _spec_entries(Path(config), Path(root), ()):
        rows.append(_row(path, index, entry))
    seen = {}
    for row in rows:
        if row.name in seen:
            raise ResultsError(f"{row.source}: {row.key} repeats the name {row.name!r} of {seen[row.name].source}: {seen[row.name].key}")
        seen[row.name] = row
    return rows


def _expand(text, variables):
    for name, value in sorted(variables.items(), key=lambda item: -len(item[0])):
        text = text.replace(f"${{{name}}}", str(value)).replace(f"${name}", str(value))
    return text


def _spec_entries(path, root, parents, variables=None):
    if path.resolve() in parents:
        raise ResultsError(f"{path}: includes itself")
    data = tomlfile.read(path, ResultsError)

    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise ResultsError(f"{path}: include must be a path or a list of paths")
    entries = data.get("spec", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ResultsError(f"{path}: spec must be an array of tables, written [[spec]]")

    # like signoff, include paths are taken from the project root and may name entries of [vars]
    if variables is None:
        variables = data.get("vars", {}) if isinstance(data.get("vars", {}), dict) else {}
    found = []
    for name in included:
        found += _spec_entries(root / _expand(name, variables), root, (*parents, path.resolve()), variables)
    return found + [(path, index, entry) for index, entry in enumerate(entries)]


def _row(path, index, entry):
    key = f"spec[{index}]"
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise ResultsError(f"{path}: {key} has no name")
    key = f"{key} {name!r}"

    bounds = {}
    for bound in ("min", "max"):
        value = entry.get(bound)
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
            raise ResultsError(f"{path}: {key}: {bound} must be a number, not {value!r}")
        bounds[bound] = None if value is None else float(value)
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise ResultsError(f"{path}: {key}: stretch must be true or false")
    if bounds["min"] is None and bounds["max"] is None and not stretch:
        raise ResultsError(f"{path}: {key} has neither max nor min and is not a stretch row")
    unit = entry.get("unit", "")
    if not isinstance(unit, str):
        raise ResultsError(f"{path}: {key}: unit must be a string")
    samples = entry.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise ResultsError(f"{path}: {key}: samples must be a whole number")
    return Row(name, path, key, bounds["min"], bounds["max"], unit, samples, stretch)


def read_values(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from None


def read_report(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ResultsError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: not valid JSON (line {error.lineno}: {error.msg})") from None


def cell_results(rows, values_text, report, values_name="values.csv", report_name="report.json"):
    results = {row.name: Result(row) for row in rows}

    reader = csv.DictReader(io.StringIO(values_text, newline=""))
    if reader.fieldnames is None:
        raise ResultsError(f"{values_name}, line 1: no header")
    for column in COLUMNS:
        if column not in reader.fieldnames:
            raise ResultsError(f"{values_name}, line 1: no column {column!r}")

    for line in reader:
        number = reader.line_num
        if None in line:
            raise ResultsError(f"{values_name}, line {number}: more fields than columns")
        for column in COLUMNS:
            if line[column] is None:
                raise ResultsError(f"{values_name}, line {number}: no field for column {column!r}")
        result = results.get(line["row"])
        if result is None:
            raise ResultsError(f"{values_name}, line {number}: {line['row']!r} names no [[spec]] row")
        try:
            value = float(line["value"])
        except ValueError:
            raise ResultsError(f"{values_name}, line {number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{values_name}, line {number}: value {line['value']!r} is not a finite number")
        if line["unit"] != result.row.unit:
            raise ResultsError(f"{values_name}, line {number}: unit {line['unit']!r}, but the row {result.row.name} is in {result.row.unit!r}")
        result.values.append((value, line["where"]))

    statuses = _statuses(report, report_name)
    for result in results.values():
        if result.row.stretch:
            result.status = "stretch"
        elif result.row.name in statuses:
            result.status = statuses[result.row.name]
        else:
            raise ResultsError(f"{report_name}: checks.spec.items has no item {result.row.name!r}")
    return [result for result in results.values() if not result.row.name.startswith("array_")]


def _statuses(report, report_name):
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ResultsError(f"{report_name}: no key checks.spec.items") from None
    if not isinstance(items, list):
        raise ResultsError(f"{report_name}: checks.spec.items is not a list")

    statuses = {}
    for index, item in enumerate(items):
        key = f"checks.spec.items[{index}]"
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ResultsError(f"{report_name}: {key} has no name")
        if item.get("status") not in STATUSES:
            raise ResultsError(f"{report_name}: {key}.status is {item.get('status')!r}, not one of {', '.join(STATUSES)}")
        if statuses.get(item["name"], item["status"]) != item["status"]:
            raise ResultsError(f"{report_name}: {key} gives {item['name']!r} a second, different status")
        statuses[item["name"]] = item["status"]
    return statuses


def table(rows, values_text, report, values_name="values.csv", report_name="report.json"):
    lines = [".. list-table:: Cell results", "   :header-rows: 1", ""]
    lines += _table_row(HEADER)
    for result in cell_results(rows, values_text, report, values_name, report_name):
        lines += _table_row(_cells(result))
    return "\n".join(lines) + "\n"


def _cells(result):
    row, unit = result.row, _unit(result.row.unit)
    name = f"``{row.name}``"
    if not result.values:
        return name, row.limit, "not measured", "", "0", "", "", "", result.status

    value, where = result.worst
    worst = f"{_number(value)}{unit}" + (", greatest" if row.limit == "none" else "")
    spread = ["", "", ""]
    if result.spread:
        least, mean, deviation = result.spread
        spread = [f"{_number(least)}{unit}", f"{mean:.5g}{unit}", "" if deviation is None else f"{deviation:.5g}{unit}"]
    return name, row.limit, worst, _escape(where), str(len(result.values)), *spread, result.status


def _table_row(cells):
    first, *others = cells
    return [f"   * - {first}".rstrip()] + [f"     - {cell}".rstrip() for cell in others]


def _number(value):
    return f"{value:.7g}"


def _unit(unit):
    return f" {unit}" if unit else ""


def _escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def emit(text, out=None):
    """write text to out, or to standard output without one"""
    if out:
        Path(out).write_text(text)
    else:
        sys.stdout.write(text)


def document(table_text, label, generator="elmsize results"):
    label = " ".join(str(label).split())
    if not label:
        raise ResultsError("the run label is empty")
    return f".. generated by {generator} from the signoff run {label}; do not edit by hand\n\n{table_text}"


def run_arguments(parser):
    """the options that name a signoff run and the file to write"""
    parser.add_argument("--config", default=str(ROOT / "signoff" / "cim.toml"))
    parser.add_argument("--values", default=str(ROOT / RUN / "spec" / "values.csv"))
    parser.add_argument("--report", default=str(ROOT / RUN / "report.json"))
    parser.add_argument("--label", required=True, help="the signoff run, e.g. its verdict line and date")
    parser.add_argument("--out", help="reStructuredText file to write (default: standard output)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elmsize results", description="cell results table from a signoff run")
    run_arguments(parser)
    args = parser.parse_args(argv)

    try:
        rows = load_rows(args.config)
        text = table(rows, read_values(args.values), read_report(args.report), args.values, args.report)
        emit(document(text, args.label), args.out)
    except ResultsError as error:
        print(f"elmsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
