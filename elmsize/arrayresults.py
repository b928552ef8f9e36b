import argparse
import csv
import io
import os
import sys
from pathlib import Path

from . import results
from .results import ResultsError, _escape, _number, _table_row, _unit

ROOT = results.ROOT
RUN = results.RUN
HEADER = ("Row", "Limit", "Where", "Worst", "Margin", "Values", "Status")
RUN_HEADER = ("Bench", "Where", "Seconds")


def load_benches(config, root=ROOT):
    """Every row of the config, and the array rows grouped by bench in the order of their first row."""
    rows = results.load_rows(config, root)
    benches = {}
    for row, (path, _, entry) in zip(rows, results._spec_entries(Path(config), Path(root), ())):
        figure = entry.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise ResultsError(f"{path}: {row.key} has no figure of the form bench.name")
        bench = figure.split(".", 1)[0]
        if bench.startswith("array_"):
            benches.setdefault(bench, []).append(row)
    return rows, benches


def array_results(rows, benches, values_text, report, values_name="values.csv", report_name="report.json"):
    # cell_results checks every line of the values and every status of the report, but it leaves the
    # array rows out of what it returns, so their values are read again here once it has passed
    results.cell_results(rows, values_text, report, values_name, report_name)
    statuses = results._statuses(report, report_name)

    found = {row.name: results.Result(row) for bench_rows in benches.values() for row in bench_rows}
    for line in csv.DictReader(io.StringIO(values_text, newline="")):
        if line["row"] in found:
            found[line["row"]].values.append((float(line["value"]), line["where"]))
    for result in found.values():
        result.status = "stretch" if result.row.stretch else statuses[result.row.name]
    return {bench: [found[row.name] for row in bench_rows] for bench, bench_rows in benches.items()}


def bench_table(bench, bench_results):
    lines = [f".. list-table:: {bench}", "   :header-rows: 1", ""]
    lines += _table_row(HEADER)
    for result in bench_results:
        for cells in _lines(result):
            lines += _table_row(cells)
    return "\n".join(lines) + "\n"


def _lines(result):
    row, unit = result.row, _unit(result.row.unit)
    first = [f"``{row.name}``", row.limit]
    if not result.values:
        return [[*first, "not measured", "", "", "0", result.status]]

    # worst value at each where, in the order first seen
    wheres = {}
    for value, where in result.values:
        wheres.setdefault(where, []).append(value)
    worst_where = result.worst[1]

    lines = []
    for where, values in wheres.items():
        value = min(values, key=row.margin)
        # a zero limit met exactly gives -0.0
        margin = row.margin(value) + 0.0
        if row.min is None and row.max is None:
            margin_text, status = "", "stretch"
        else:
            margin_text, status = f"{_number(margin)}{unit}", "met" if margin >= 0 else "not met"
        label = _escape(where) + (" (worst)" if where == worst_where else "")
        lines.append([*first, label, f"{_number(value)}{unit}", margin_text, str(len(values)), status])
        first = ["", ""]
    return lines


def run_times(benches, runs):
    times = []
    for bench in benches:
        folder = Path(runs) / bench
        wheres = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
        if not wheres:
            raise ResultsError(f"{folder}: no run folder of the bench {bench}")
        for where in wheres:
            stamps = []
            for name in ("run.sp", "run.log"):
                try:
                    stamps.append(os.stat(where / name).st_mtime)
                except OSError as error:
                    raise ResultsError(f"{where / name}: cannot be read ({error.strerror})") from None

            # refuse a log older than its deck, because it is left from an earlier run
            seconds = round(stamps[1] - stamps[0])
            if seconds < 0:
                raise ResultsError(f"{where / 'run.log'}: older than run.sp, left from an earlier run")
            times.append((bench, where.name, seconds))
    return times


def run_table(times):
    lines = [".. list-table:: Run times", "   :header-rows: 1", ""]
    lines += _table_row(RUN_HEADER)
    for bench, where, seconds in times:
        lines += _table_row((bench, _escape(where), str(seconds)))
    return "\n".join(lines) + "\n"


def tables(config, values_path, report_path, runs=None, root=ROOT):
    rows, benches = load_benches(config, root)
    found = array_results(rows, benches, results.read_values(values_path), results.read_report(report_path),
                          values_path, report_path)
    parts = [bench_table(bench, bench_results) for bench, bench_results in found.items()]
    if runs is not None:
        parts.append(run_table(run_times(benches, runs)))
    return "\n".join(parts)


def document(text, label):
    return results.document(text, label, "elmsize arrayresults")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="elmsize arrayresults", description="array results and run times from a signoff run")
    results.run_arguments(parser)
    parser.add_argument("--runs", default=str(ROOT / RUN / "spec"), help='the bench folders of the run, or "none"')
    args = parser.parse_args(argv)

    try:
        runs = None if args.runs == "none" else args.runs
        results.emit(document(tables(args.config, args.values, args.report, runs), args.label), args.out)
    except ResultsError as error:
        print(f"elmsize: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
