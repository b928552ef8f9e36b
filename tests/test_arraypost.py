import re

import numpy as np
import pytest

from elmsize import arraypost

# pattern runs

INITIAL = ["10110010", "01001101", "11110000", "00001111", "10101010", "01010101", "11001100", "00110011"]

# cycle 1 reads row 2 as cycle 0 wrote it, cycle 2 reads row 6 as it started
CYCLES = [(2, "11111111", 2, "11111111"), (5, "00000000", 2, "11111111"), (3, "10000001", 6, "11001100")]


def pattern_lines(cycles=CYCLES, volts=None):
    volts = volts or {}
    lines = [f"initial {row} {bits}" for row, bits in enumerate(INITIAL)]
    for cycle, (written, bits, row, seen) in enumerate(cycles):
        lines.append(f"write {cycle} {written} {bits}")
        for column, bit in enumerate(seen):
            lines.append(f"read {cycle} {row} {column} {volts.get((cycle, column), 0.3 if bit == '1' else -0.3)}")
    return lines


def pattern_run(folder, lines):
    (folder / "pattern.txt").write_text("\n".join(lines) + "\n")
    return arraypost.pattern_figures(folder)


def test_clean_pattern_through_signoff_dir(tmp_path, monkeypatch, capsys):
    figures = pattern_run(tmp_path, pattern_lines())
    assert (figures.errors, figures.least_split_mv, figures.notes) == (0, 300.0, [])

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert arraypost.main(["pattern"]) == 0
    assert capsys.readouterr().out == "errors = 0\nleast_split_mv = 300\n"


def test_one_wrong_sign(tmp_path, capsys):
    pattern_run(tmp_path, pattern_lines(volts={(1, 4): -0.3}))
    assert arraypost.main(["pattern", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "errors = 1",
        "least_split_mv = -300",
        "pattern: cycle 1 row 2 column 4 read -0.3 V, stored 1",
    ]


@pytest.mark.parametrize("cycle, column, volts, errors", [
    (0, 0, 0.0499, 1),
    (0, 0, 0.0501, 0),
    (0, 0, 0.050, 0),
    (2, 2, -0.0499, 1),
    (2, 2, -0.0501, 0),
    (2, 2, -0.050, 0),
])
def test_split_limit_both_signs(tmp_path, cycle, column, volts, errors):
    assert pattern_run(tmp_path, pattern_lines(volts={(cycle, column): volts})).errors == errors


def test_memory_follows_writes(tmp_path):
    # row 2 read in cycle 1 as it was before the write of cycle 0
    stale = [*CYCLES[:1], (5, "00000000", 2, INITIAL[2]), *CYCLES[2:]]
    figures = pattern_run(tmp_path, pattern_lines(stale))
    assert figures.errors == 4
    assert [note.split(" read ")[0] for note in figures.notes] == [f"pattern: cycle 1 row 2 column {column}" for column in range(4, 8)]


# binary fractions, so that the figures in mV are exact
@pytest.mark.parametrize("volts, least", [
    ({(0, 0): 0.125, (1, 0): 0.078125}, 78.125),
    ({(0, 0): 0.078125, (1, 0): 0.125}, 78.125),
    ({(2, 2): -0.0625, (2, 3): -0.09375}, 62.5),
    ({(2, 2): -0.09375, (2, 3): -0.0625}, 62.5),
])
def test_least_split_whatever_the_order(tmp_path, volts, least):
    assert pattern_run(tmp_path, pattern_lines(volts=volts)).least_split_mv == least


def replaced(number, text):
    return lambda lines: lines[:number - 1] + [text] + lines[number:]


def renumbered(cycle, new):
    return lambda lines: [line.replace(f"write {cycle} ", f"write {new} ").replace(f"read {cycle} ", f"read {new} ") for line in lines]


@pytest.mark.parametrize("edit, message", [
    (replaced(12, "read 0 2 2 0.3.1"), r"pattern.txt, line 12: volts '0.3.1' is not a number"),
    (replaced(12, "read 0 2 2 nan"), r"pattern.txt, line 12: volts 'nan' is not a finite number"),
    (replaced(18, "write 1 5"), r"pattern.txt, line 18: write takes 3 fields \(cycle row bits\), not 2"),
    (replaced(1, "initial 0 01x10101"), r"pattern.txt, line 1: bits '01x10101' are not exactly 8 characters"),
    (replaced(12, "sense 0 2 2 0.3"), r"pattern.txt, line 12: unknown keyword 'sense'"),
    (replaced(12, "read 0 8 2 0.3"), r"pattern.txt, line 12: row 8 is out of range \(0 to 7\)"),
    (replaced(30, "read 2 5 2 0.3"), r"pattern.txt, line 30: cycle 2 reads row 5, but line 28 reads row 6"),
    (lambda lines: lines[:19] + lines[20:], r"pattern.txt: cycle 1 has 7 reads, not 8 \(none of column 1\)"),
    (renumbered(2, 3), r"pattern.txt: no cycle 2, but the cycles run to 3"),
    (lambda lines: lines + ["initial 3 00000000"], r"pattern.txt, line 36: second initial line for row 3, the first is on line 4"),
])
def test_bad_pattern_exits_2(tmp_path, capsys, edit, message):
    (tmp_path / "pattern.txt").write_text("\n".join(edit(pattern_lines())) + "\n")
    assert arraypost.main(["pattern", "--dir", str(tmp_path)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("elmsize arraypost: ")
    assert re.search(message, err)


def test_last_cycle_may_read_without_a_write(tmp_path):
    closing = [f"read 3 3 {column} {0.3 if bit == '1' else -0.3}" for column, bit in enumerate("10000001")]
    assert pattern_run(tmp_path, pattern_lines() + closing).errors == 0
    wrong = closing[:5] + ["read 3 3 5 0.3"] + closing[6:]
    assert pattern_run(tmp_path, pattern_lines() + wrong).errors == 1


def test_read_without_a_write_before_the_last_cycle_fails(tmp_path):
    lines = [line for line in pattern_lines() if not line.startswith("write 1 ")]
    with pytest.raises(arraypost.ArrayPostError, match="pattern.txt: cycle 1 has no write"):
        pattern_run(tmp_path, lines)
    only = [line for line in pattern_lines() if line.startswith(("initial", "read 0 "))]
    with pytest.raises(arraypost.ArrayPostError, match="pattern.txt: cycle 0 has no write"):
        pattern_run(tmp_path, only)


def test_missing_pattern_and_no_folder(tmp_path, monkeypatch, capsys):
    assert arraypost.main(["pattern", "--dir", str(tmp_path)]) == 2
    assert "pattern.txt: cannot be read" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert arraypost.main(["pattern"]) == 2
    assert "no run folder" in capsys.readouterr().err


# cim runs

RAIL = 1.2
PS = 1e-12
NS = 1e-9
STORED = ["".join("0" if column == row else "1" for column in range(8)) for row in range(8)]
INPUTS = ["10110010", "01001101"]
DRIFT = (20 * NS, 30 * NS)
END = 31 * NS


def window(index):
    return (2 * index + 1) * NS, (2 * index + 2) * NS


def input_wave(row, inputs):
    points = [(0.0, 0.0)]
    for index, bits in enumerate(inputs):
        start, sample = window(index)
        if bits[row] == "1":
            points += [(start, 0.0), (start + 100 * PS, RAIL), (sample + 200 * PS, RAIL), (sample + 300 * PS, 0.0)]
    return points + [(END, 0.0)]


def product_wave(row, column, stored, inputs, delays):
    points = [(0.0, RAIL)]
    for index, bits in enumerate(inputs):
        start, sample = window(index)
        if bits[row] == "1" and stored[row][column] == "1":
            # in crosses half the rail at start + 50 ps
            crossing = start + 50 * PS + delays.get((row, column, index), 150 * PS)
            points += [(crossing - 100 * PS, RAIL), (crossing + 100 * PS, 0.0), (sample + 200 * PS, 0.0), (sample + 400 * PS, RAIL)]
    return points + [(END, RAIL)]


def cim_files(folder, stored=STORED, inputs=INPUTS, delays=None, waves=None, drop=()):
    lines = [f"rail {RAIL}"] + [f"stored {row} {bits}" for row, bits in enumerate(stored)]
    lines += [f"evaluation {index} {bits} {window(index)[0]!r} {window(index)[1]!r}" for index, bits in enumerate(inputs)]
    (folder / "cim.txt").write_text("\n".join(lines + [f"drift {DRIFT[0]!r} {DRIFT[1]!r}"]) + "\n")

    columns = {f"vin_{row}": input_wave(row, inputs) for row in range(8)}
    for row in range(8):
        for column in range(8):
            columns[f"vpn_{row}_{column}"] = product_wave(row, column, stored, inputs, delays or {})
            level = 0.0 if stored[row][column] == "1" else RAIL
            columns[f"vqb_{row}_{column}"] = [(0.0, level), (END, level)]
    columns.update(waves or {})
    for name in drop:
        del columns[name]

    time = np.unique([instant for points in columns.values() for instant, _ in points])
    table = np.column_stack([time] + [np.interp(time, *zip(*points)) for points in columns.values()])
    np.savetxt(folder / "cim_waves.txt", table, header=" ".join(["time", *columns]), comments="")


def cim_run(folder, **options):
    cim_files(folder, **options)
    return arraypost.cim_figures(folder)


def test_products_by_hand():
    w = np.array([[int(bit) for bit in bits] for bits in STORED])
    inputs = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    expected = ["10000000", "11111111", "00100000", "00010000", "11111111", "11111111", "00000010", "11111111"]
    assert ["".join(str(bit) for bit in row) for row in arraypost.products(inputs, w)] == expected
    assert (arraypost.products(np.array([1 - inputs, inputs]), w)[1] == arraypost.products(inputs, w)).all()


def test_clean_cim(tmp_path, capsys):
    figures = cim_run(tmp_path)
    assert (figures.errors, figures.level_errors, figures.qb_mv, figures.notes) == (0, 0, (0.0, 0.0), [])
    assert list(figures.delay_ps) == [(row, column) for row in range(8) for column in range(8) if row != column]
    assert max(abs(value - 150) for value in figures.delay_ps.values()) < 0.5

    assert arraypost.main(["cim", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["errors = 0", "level_errors = 0"] + ["delay_ps = 150"] * 56 + ["qb_mv = 0"] * 2


def test_stalled_output_is_wrong_and_takes_the_window(tmp_path):
    figures = cim_run(tmp_path, waves={"vpn_0_1": [(0.0, RAIL), (END, RAIL)]})
    assert (figures.errors, figures.level_errors) == (1, 1)
    assert figures.notes == ["cim: evaluation 0 row 0 column 1 output 1.2 V at 2e-09 s, expected 0"]
    # sampled at 2 ns, in crossed at 1.05 ns
    assert figures.delay_ps[(0, 1)] == pytest.approx(950, abs=0.5)


@pytest.mark.parametrize("fraction, level_errors", [(0.85, 1), (0.91, 0)])
def test_output_level_against_the_rail(tmp_path, fraction, level_errors):
    sample = window(0)[1]
    sag = [(0.0, RAIL), (sample - 100 * PS, RAIL), (sample, fraction * RAIL), (sample + 100 * PS, RAIL), (END, RAIL)]
    figures = cim_run(tmp_path, waves={"vpn_1_1": sag})
    assert (figures.errors, figures.level_errors) == (0, level_errors)


def test_delay_by_hand(tmp_path):
    start, sample = window(0)
    rising = [(0.0, 0.0), (start, 0.0), (start + 200 * PS, RAIL), (sample + 200 * PS, RAIL), (sample + 300 * PS, 0.0), (END, 0.0)]
    falling = [(0.0, RAIL), (start + 250 * PS, RAIL), (start + 650 * PS, 0.0), (sample + 200 * PS, 0.0), (sample + 400 * PS, RAIL), (END, RAIL)]
    figures = cim_run(tmp_path, waves={"vin_0": rising, "vpn_0_1": falling})
    # in crosses 0.6 V at 100 ps, the product at 450 ps
    assert figures.delay_ps[(0, 1)] == pytest.approx(350, abs=0.5)


def test_output_low_before_in_takes_the_window(tmp_path):
    start, sample = window(0)
    early = [(0.0, RAIL), (start - 300 * PS, RAIL), (start - 200 * PS, 0.0), (sample + 200 * PS, 0.0), (sample + 400 * PS, RAIL), (END, RAIL)]
    figures = cim_run(tmp_path, waves={"vpn_0_1": early})
    assert figures.errors == 0
    assert figures.delay_ps[(0, 1)] == pytest.approx(950, abs=0.5)


@pytest.mark.parametrize("first, second", [(300, 500), (500, 300)])
def test_worst_delay_over_evaluations(tmp_path, first, second):
    delays = {(0, 1, 0): first * PS, (0, 1, 1): second * PS}
    figures = cim_run(tmp_path, inputs=["10000000", "10000000"], delays=delays)
    assert figures.delay_ps[(0, 1)] == pytest.approx(500, abs=0.5)
    assert figures.delay_ps[(0, 2)] == pytest.approx(150, abs=0.5)
    assert list(figures.delay_ps) == [(0, column) for column in range(1, 8)]


def bump(height, base=0.0):
    return [(0.0, base), (22 * NS, base), (25 * NS, base + height), (28 * NS, base), (END, base)]


@pytest.mark.parametrize("waves, qb_mv", [
    ({"vqb_0_1": bump(0.03), "vqb_2_3": bump(0.05)}, (50, 0)),
    ({"vqb_0_1": bump(0.05), "vqb_2_3": bump(0.03)}, (50, 0)),
    ({"vqb_1_1": bump(-0.02, RAIL), "vqb_2_2": bump(-0.04, RAIL)}, (0, 40)),
    ({"vqb_1_1": bump(-0.04, RAIL), "vqb_2_2": bump(-0.02, RAIL)}, (0, 40)),
    # only the value interpolated at the window's start counts of a spike before it
    ({"vqb_0_1": [(0.0, 0.0), (19 * NS, 0.2), (21 * NS, 0.0), (END, 0.0)]}, (100, 0)),
])
def test_qb_drift_worst_cell(tmp_path, waves, qb_mv):
    assert cim_run(tmp_path, waves=waves).qb_mv == pytest.approx(qb_mv, abs=1e-6)


def edited(name, number, edit):
    def change(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        lines[number - 1] = edit(lines[number - 1])
        path.write_text("\n".join(lines) + "\n")
    return change


@pytest.mark.parametrize("options, change, message", [
    ({}, lambda folder: (folder / "cim.txt").unlink(), r"cim.txt: cannot be read"),
    ({}, lambda folder: (folder / "cim_waves.txt").unlink(), r"cim_waves.txt: cannot be read"),
    ({"drop": ("vqb_3_4",)}, None, r"cim_waves.txt, line 1: no column vqb_3_4"),
    ({}, edited("cim_waves.txt", 3, lambda line: "1.2.3 " + line.split(maxsplit=1)[1]), r"cim_waves.txt, line 3: value '1.2.3' is not a number"),
    ({}, edited("cim_waves.txt", 3, lambda line: line.rsplit(maxsplit=1)[0]), r"cim_waves.txt, line 3: 136 values, but the header names 137 columns"),
    ({}, edited("cim.txt", 1, lambda line: "rail 1.2V"), r"cim.txt, line 1: volts '1.2V' is not a number"),
    ({"waves": {"vin_0": [(0.0, 0.0), (END, 0.0)]}}, None, r"cim_waves.txt: vin_0 does not rise through 0.6 V between 1e-09 and 2e-09 s \(evaluation 0\)"),
    ({"stored": ["11111111"] * 8}, None, r"cim.txt: every cell stores 1, so one qb_mv figure has no cell"),
])
def test_bad_cim_exits_2(tmp_path, capsys, options, change, message):
    cim_files(tmp_path, **options)
    if change:
        change(tmp_path)
    assert arraypost.main(["cim", "--dir", str(tmp_path)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert re.search(message, err)
