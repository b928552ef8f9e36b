import os
from pathlib import Path

import pytest

from elmsize import arrayresults, results

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "arrayresults"


@pytest.fixture(scope="module")
def loaded():
    return arrayresults.load_benches(CASES / "config.toml", root=ROOT)


def report():
    return results.read_report(CASES / "report.json")


def parsed(text):
    tables, lines = {}, None
    for line in text.splitlines():
        if line.startswith(".. list-table:: "):
            lines = tables.setdefault(line[16:], [])
        elif line.startswith("   * -"):
            lines.append([line[6:].strip()])
        elif line.startswith("     -"):
            lines[-1].append(line[6:].strip())

    # rows by name, each a list of its lines; a line without a name belongs to the row above
    found = {}
    for title, (header, *body) in tables.items():
        rows = found.setdefault(title, {})
        for cells in body:
            line = dict(zip(header, cells))
            if line[header[0]]:
                name = line[header[0]].strip("`")
            rows.setdefault(name, []).append(line)
    return found


def generated(loaded, reverse=False):
    header, *lines = (CASES / "values.csv").read_text().splitlines()
    if reverse:
        lines.reverse()
    rows, benches = loaded
    found = arrayresults.array_results(rows, benches, "\n".join([header, *lines]) + "\n", report())
    return parsed("\n".join(arrayresults.bench_table(bench, bench_results) for bench, bench_results in found.items()))


def by_where(lines):
    return {line["Where"]: line for line in lines}


def test_benches_and_rows_in_config_order(loaded):
    _, benches = loaded
    assert {bench: [row.name for row in rows] for bench, rows in benches.items()} == {
        "array_hold": ["array_hold", "array_hold_mc"],
        "array_rw": ["array_read_disturb", "array_read_split", "array_read_flip"],
    }


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_marked_whatever_the_order(loaded, reverse):
    tables = generated(loaded, reverse)
    hold = by_where(tables["array_hold"]["array_hold"])
    assert set(hold) == {"ss_1p08_m40 (worst)", "tt_1p20_27", "fs_1p32_85"}
    assert (hold["tt_1p20_27"]["Worst"], hold["tt_1p20_27"]["Values"]) == ("2.5 mV", "2")

    disturb = by_where(tables["array_rw"]["array_read_disturb"])
    assert disturb["ss_1p08_m40 (worst)"]["Worst"] == "0.21 V"
    samples = by_where(tables["array_hold"]["array_hold_mc"])
    assert (samples["fs_1p32_85 sample 2 (worst)"]["Worst"], samples["fs_1p32_85 sample 1"]["Worst"]) == ("4.5 mV", "4 mV")


def test_wheres_keep_the_order_of_the_values(loaded):
    lines = generated(loaded)["array_hold"]["array_hold"]
    assert [line["Where"] for line in lines] == ["ss_1p08_m40 (worst)", "tt_1p20_27", "fs_1p32_85"]
    assert [line["Row"] for line in lines] == ["``array_hold``", "", ""]
    assert [line["Limit"] for line in lines] == ["at most 120 mV", "", ""]


@pytest.mark.parametrize("bench, name, where, worst, margin, status", [
    ("array_hold", "array_hold", "ss_1p08_m40 (worst)", "120.001 mV", "-0.001 mV", "not met"),
    ("array_hold", "array_hold", "fs_1p32_85", "119.999 mV", "0.001 mV", "met"),
    ("array_rw", "array_read_split", "ss_1p08_m40 (worst)", "49.999 mV", "-0.001 mV", "not met"),
    ("array_rw", "array_read_split", "sf_1p08_85", "50.001 mV", "0.001 mV", "met"),
    ("array_rw", "array_read_split", "tt_1p20_27", "210 mV", "160 mV", "met"),
])
def test_margin_either_side_of_the_limit(loaded, bench, name, where, worst, margin, status):
    line = by_where(generated(loaded)[bench][name])[where]
    assert (line["Worst"], line["Margin"], line["Status"]) == (worst, margin, status)


def test_tie_marks_the_first_where(loaded):
    rows, benches = loaded
    text = "row,where,value,unit,netlist\narray_hold,tt_1p20_27,7,mV,layout\narray_hold,ss_1p08_m40,7,mV,layout\n"
    found = arrayresults.array_results(rows, benches, text, report())
    table = parsed(arrayresults.bench_table("array_hold", found["array_hold"]))
    assert [line["Where"] for line in table["array_hold"]["array_hold"]] == ["tt_1p20_27 (worst)", "ss_1p08_m40"]


def test_zero_limit_met_exactly_has_zero_margin(loaded):
    rows, benches = loaded
    text = "row,where,value,unit,netlist\narray_read_flip,tt_1p20_27,0,,layout\narray_read_flip,ss_1p08_m40,1,,layout\n"
    found = arrayresults.array_results(rows, benches, text, report())
    lines = by_where(parsed(arrayresults.bench_table("array_rw", found["array_rw"]))["array_rw"]["array_read_flip"])
    assert (lines["tt_1p20_27"]["Margin"], lines["tt_1p20_27"]["Status"]) == ("0", "met")
    assert (lines["ss_1p08_m40 (worst)"]["Margin"], lines["ss_1p08_m40 (worst)"]["Status"]) == ("-1", "not met")


def test_unmeasured_row_takes_the_report_status(loaded):
    line, = generated(loaded)["array_rw"]["array_read_flip"]
    assert (line["Limit"], line["Where"], line["Worst"], line["Values"], line["Status"]) == ("at most 0", "not measured", "", "0", "error")


def test_cell_row_is_left_out(loaded):
    tables = generated(loaded)
    assert set(tables) == {"array_hold", "array_rw"}
    assert not any("read_split" in rows for rows in tables.values())


@pytest.mark.parametrize("case, message", [
    ("unknown_row.csv", r"unknown_row.csv, line 3: 'array_hold_cold' names no \[\[spec\]\] row"),
    ("bad_number.csv", r"bad_number.csv, line 3: value '0.2.1' is not a number"),
    ("absent.csv", r"absent.csv: cannot be read"),
])
def test_bad_values_fail(case, message):
    with pytest.raises(results.ResultsError, match=message):
        arrayresults.tables(CASES / "config.toml", CASES / case, CASES / "report.json", root=ROOT)


def runs(folder, seconds):
    for (bench, where), spent in seconds.items():
        run = folder / bench / where
        run.mkdir(parents=True)
        for name, stamp in (("run.sp", 1000), ("run.log", 1000 + spent)):
            (run / name).write_text("")
            os.utime(run / name, (stamp, stamp))
    return folder


def test_run_times_from_the_file_times(loaded, tmp_path):
    folder = runs(tmp_path, {
        ("array_rw", "tt_1p20_27"): 250,
        ("array_rw", "ss_1p08_m40"): 10.4,
        ("array_hold", "fs_1p32_85_sample_1"): 10,
    })
    _, benches = loaded
    assert arrayresults.run_times(benches, folder) == [
        ("array_hold", "fs_1p32_85_sample_1", 10),
        ("array_rw", "ss_1p08_m40", 10),
        ("array_rw", "tt_1p20_27", 250),
    ]

    table = parsed(arrayresults.run_table(arrayresults.run_times(benches, folder)))["Run times"]
    assert [line["Seconds"] for line in table["array_rw"]] == ["10", "250"]


@pytest.mark.parametrize("lost, message", [
    ("array_rw/tt_1p20_27/run.log", r"tt_1p20_27/run.log: cannot be read"),
    ("array_hold/tt_1p20_27/run.sp", r"tt_1p20_27/run.sp: cannot be read"),
    ("array_hold/tt_1p20_27", r"array_hold: no run folder of the bench array_hold"),
])
def test_missing_run_files_fail(loaded, tmp_path, lost, message):
    folder = runs(tmp_path, {("array_rw", "tt_1p20_27"): 250, ("array_hold", "tt_1p20_27"): 10})
    path = folder / lost
    if path.is_dir():
        for child in path.iterdir():
            child.unlink()
        path.rmdir()
    else:
        path.unlink()
    with pytest.raises(results.ResultsError, match=message):
        arrayresults.run_times(loaded[1], folder)


def test_log_older_than_its_deck_fails(loaded, tmp_path):
    folder = runs(tmp_path, {("array_rw", "tt_1p20_27"): -30, ("array_hold", "tt_1p20_27"): 10})
    with pytest.raises(results.ResultsError, match=r"run.log: older than run.sp"):
        arrayresults.run_times(loaded[1], folder)


def test_main_writes_the_document_and_reports_errors(tmp_path, capsys):
    folder = runs(tmp_path / "spec", {("array_rw", "tt_1p20_27"): 250, ("array_hold", "tt_1p20_27"): 10})
    out = tmp_path / "array_results.rst"
    arguments = ["--config", str(CASES / "config.toml"), "--report", str(CASES / "report.json"), "--runs", str(folder)]
    assert arrayresults.main([*arguments, "--values", str(CASES / "values.csv"), "--label", "FAIL test", "--out", str(out)]) == 0
    first, blank, directive = out.read_text().splitlines()[:3]
    assert first == ".. generated by elmsize arrayresults from the signoff run FAIL test; do not edit by hand"
    assert (blank, directive) == ("", ".. list-table:: array_hold")
    assert "Run times" in parsed(out.read_text())

    assert arrayresults.main([*arguments, "--runs", "none", "--values", str(CASES / "values.csv"), "--label", "x"]) == 0
    assert "Run times" not in capsys.readouterr().out
    assert arrayresults.main([*arguments, "--values", str(CASES / "bad_number.csv"), "--label", "x"]) == 2
    assert capsys.readouterr().err.startswith("elmsize: ")
    assert arrayresults.main([*arguments, "--values", str(CASES / "values.csv"), "--label", " "]) == 2
    assert "label is empty" in capsys.readouterr().err
