import math
from pathlib import Path

import pytest

from elmsize import kit, sizes
from elmsize.sizing import evaluate, rows, search

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "sizing"
BOUNDS = ROOT / "sizes" / "cim4t2t.bounds.toml"


def row(name="hold", high=120.0, low=None, samples=0, corners=("tt_1p20_27", "fs_1p32_85")):
    return rows.Row(name, "hold", "move_mv", low, high, corners, samples, 1)


# rows of the specification

def test_rows_of_the_configuration():
    found, corners = rows.load()
    by_name = {item.name: item for item in found}
    assert len(corners) == 45
    assert by_name["hold"].tier == 1 and by_name["hold"].corners == corners
    assert by_name["hold_mc_hot"].samples == 40 and by_name["hold_mc_hot"].corners == ("fs_1p32_85",)
    assert by_name["read_split"].low == 50 and by_name["read_split"].high is None
    assert by_name["area"].tier == 2
    assert not any(name.startswith("array_") for name in by_name)


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "cim.toml").write_text("include = [\n")
    with pytest.raises(rows.RowsError, match="not valid TOML"):
        rows.load(root=tmp_path)
    (tmp_path / "signoff" / "cim.toml").write_text('include = "signoff/missing.toml"\n')
    with pytest.raises(rows.RowsError, match="cannot be read"):
        rows.load(root=tmp_path)


@pytest.mark.parametrize("values, expected", [([10.0, 130.0], 130.0), ([130.0, 10.0], 130.0)])
def test_worst_of_a_maximum_in_both_orders(values, expected):
    assert rows.worst(row(), values) == expected


@pytest.mark.parametrize("values, expected", [([40.0, 70.0], 40.0), ([70.0, 40.0], 40.0)])
def test_worst_of_a_minimum_in_both_orders(values, expected):
    assert rows.worst(row(high=None, low=50.0), values) == expected


def test_limits_just_past():
    assert rows.passes(row(), 120.0) and not rows.passes(row(), 120.001)
    minimum = row(high=None, low=50.0)
    assert rows.passes(minimum, 50.0) and not rows.passes(minimum, 49.999)
    assert not rows.passes(row(), None) and not rows.passes(row(), math.nan)


def test_margins():
    assert rows.margin(row(), 60.0) == pytest.approx(0.5)
    assert rows.margin(row(), 240.0) == pytest.approx(-1.0)
    assert rows.margin(row(high=None, low=50.0), 25.0) == pytest.approx(-0.5)
    zero = row("read_flip", high=0.0)
    assert rows.margin(zero, 0.0) == 0.0
    assert rows.margin(zero, 2.0) == -2.0
    assert rows.margin(row(), None) == rows.FAILED_MARGIN


def test_judge_takes_the_worst_point_and_a_missing_figure_fails():
    found = rows.judge([row()], {"hold": [(12.0, "tt_1p20_27"), (140.0, "fs_1p32_85"), (3.0, "fs_1p32_85")]})
    assert found["hold"] == rows.Figure(140.0, "fs_1p32_85")
    found = rows.judge([row()], {"hold": [(12.0, "tt_1p20_27"), (None, "fs_1p32_85")]})
    assert found["hold"] == rows.Figure(None, "fs_1p32_85")


def _key(figures, area, leave=()):
    table = [row("hold"), row("read_split", high=None, low=50.0), row("read_flip", high=0.0)]
    judged = {name: rows.Figure(value, "tt_1p20_27") for name, value in figures.items()}
    return rows.rank_key(table, judged, area, leave)


def test_ranking_fewer_failed_rows_wins_whatever_margin_or_area():
    one = _key({"hold": 900.0, "read_split": 80.0, "read_flip": 0}, 5.0)
    two = _key({"hold": 121.0, "read_split": 49.0, "read_flip": 0}, 50.0)
    assert min([one, two]) == one and min([two, one]) == one


def test_ranking_equal_counts_better_worst_margin_wins():
    small = _key({"hold": 130.0, "read_split": 80.0, "read_flip": 0}, 90.0)
    large = _key({"hold": 600.0, "read_split": 80.0, "read_flip": 0}, 5.0)
    assert min([small, large]) == small and min([large, small]) == small
    errors = _key({"hold": 60.0, "read_split": 80.0, "read_flip": 2}, 5.0)
    error = _key({"hold": 60.0, "read_split": 80.0, "read_flip": 1}, 90.0)
    assert min([errors, error]) == error and min([error, errors]) == error


def test_ranking_between_passing_candidates_smaller_area_wins():
    small = _key({"hold": 117.0, "read_split": 52.0, "read_flip": 0}, 20.0)
    large = _key({"hold": 10.0, "read_split": 300.0, "read_flip": 0}, 21.0)
    assert min([small, large]) == small and min([large, small]) == small
    assert rows.scalar(small) < rows.scalar(large) < rows.scalar(_key({"hold": 121.0, "read_split": 52.0,
                                                                            "read_flip": 0}, 1.0))


@pytest.mark.parametrize("value, ranked", [(117.6, True), (117.61, False), (119.9, False)])
def test_the_ranking_keeps_a_guard_band_below_the_limit(value, ranked):
    # 2 % of 120 mV: a row met by signoff's limit but inside the band counts as failed in the ranking
    assert rows.passes(row(), value)
    assert rows.meets(row(), value) is ranked
    key = _key({"hold": value, "read_split": 80.0, "read_flip": 0}, 10.0)
    assert (key[0] == 0) is ranked


def test_a_zero_limit_row_has_no_guard_band():
    assert rows.meets(row("read_flip", high=0.0), 0.0)
    assert not rows.meets(row("read_flip", high=0.0), 1.0)


def test_scalar_orders_like_the_key():
    keys = [(0, 0.0, 10.0), (0, 0.0, 40.0), (1, 0.01, math.inf), (1, 3.0, math.inf), (2, 0.0, math.inf)]
    assert sorted(keys, key=rows.scalar) == keys
    assert sorted(reversed(keys), key=rows.scalar) == keys


def test_out_of_reach_row_leaves_the_ranking():
    assert _key({"hold": 500.0, "read_split": 80.0, "read_flip": 0}, 30.0, leave={"hold": ()}) == (0, 0.0, 30.0)


def test_out_of_reach_needs_three_records():
    with pytest.raises(rows.RowsError, match="three recorded attempts"):
        rows.out_of_reach(bounds={"area": ["doc/attempts/one.toml"]})


def test_out_of_reach_records_of_the_locked_area_row_name_the_variant():
    assert rows.out_of_reach()["area"] == tuple(f"doc/attempts/cim4t2t/area_{k}.md" for k in (1, 2, 3))
    other = rows.out_of_reach(variables={"variant": "6t2t"})["area"]
    assert other[0] == "doc/attempts/cim6t2t/area_1.md"


def test_out_of_reach_variables_that_name_each_other_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "cim.toml").write_text(
        '[vars]\na = "$b"\nb = "$a"\n[[spec]]\nname = "area"\nfigure = "x.y"\nmax = 1\n'
        'out_of_reach = ["$a/1.md", "$a/2.md", "$a/3.md"]\n')
    with pytest.raises(rows.RowsError, match="loop"):
        rows.out_of_reach(root=tmp_path)


def test_attempt_figure_reads_the_sizes_file_beside_each_record(tmp_path):
    folder = tmp_path / "doc" / "attempts" / "cim4t2t"
    folder.mkdir(parents=True)
    text = (ROOT / "sizes" / "cim4t2t.toml").read_text()
    for name, worst in (("area_1", 130.0), ("area_2", 80.0), ("area_3", 95.0)):
        changed = text.replace("[search.rows.hold]\nworst = 17.204", f"[search.rows.hold]\nworst = {worst}")
        assert changed != text
        (folder / f"{name}.toml").write_text(changed)
    records = [f"doc/attempts/cim4t2t/area_{k}.md" for k in (1, 2, 3)]
    assert search.attempt_figure(records, row(), root=tmp_path) == 80.0
    assert search.attempt_figure(list(reversed(records)), row(), root=tmp_path) == 80.0
    assert search.attempt_figure(["doc/attempts/cim4t2t/missing.md"], row(), root=tmp_path) is None


# the search's runs

def test_screen_and_full_points():
    table, _ = rows.load()
    full = evaluate.full_points(table)
    assert len([point for point in full if point.bench == "hold" and not point.seed]) == 45
    assert len([point for point in full if point.bench == "hold" and point.corner == "fs_1p32_85" and point.seed]) == 40
    screen = evaluate.screen_points(table, {"hold": ["fs_1p32_85"], "read": ["ss_1p08_m40"]}, 2.3, "fs_1p32_85")
    assert evaluate.Point("hold", "fs_1p32_85", None, 2.3) in screen
    assert not any(point.seed for point in screen)
    shifted = evaluate.Point("hold", "fs_1p32_85", None, 2.3)
    assert [item.name for item in evaluate.rows_of(shifted, table)] == ["hold_mc_hot"]
    assert "hold" in [item.name for item in evaluate.rows_of(evaluate.Point("hold", "fs_1p32_85"), table)]


def test_drivers_of_the_extracted_cell():
    text = (FIXTURES / "cim4t2t_extracted.spice").read_text()
    drivers = evaluate.storage_drivers(text, "cim4t2t")
    assert drivers == {"q": [("x3", 0.15, 0.13)], "qb": [("x5", 0.15, 0.13)]}
    lines, shifts = evaluate.shift_lines(text, "cim4t2t", kit.load("ihp-sg13g2"), 2.3)
    assert lines[0] == "alter @n.xcim4t2t_one.x3.nsg13_lv_nmos[delvto]=-0.0642355"
    assert shifts == [-0.0642355, -0.0642355]


def test_drivers_missing_fail():
    with pytest.raises(evaluate.EvaluateError, match="no NMOS driver"):
        evaluate.storage_drivers(".subckt cim4t2t q qb\n.ends\n", "cim4t2t")


def test_shift_must_be_printed_back():
    assert evaluate.same_shifts({"driver_shift_v": [-0.064, -0.064]}, [-0.064, -0.064])
    assert not evaluate.same_shifts({"driver_shift_v": [0.0, -0.064]}, [-0.064, -0.064])
    assert not evaluate.same_shifts({"driver_shift_v": [-0.064]}, [-0.064, -0.064])
    assert not evaluate.same_shifts({}, [-0.064])


def test_split_values_of_a_multi_point_log():
    points = [evaluate.Point("hold", "tt_1p20_27"), evaluate.Point("hold", "ss_1p08_m40"),
              evaluate.Point("hold", "ff_1p32_85")]
    log = "\n".join([f"{evaluate.MARK}0", "move_mv = 1.5", f"{evaluate.MARK}1",
                     "Error: measure one_high_min failed!", "move_mv = 2.0", f"{evaluate.MARK}2"])
    found = evaluate.split_values(log, points)
    assert found[points[0]] == {"move_mv": [1.5]}
    assert found[points[1]] is None
    assert found[points[2]] == {}
    truncated = evaluate.split_values(f"{evaluate.MARK}0\nmove_mv = 1.5\n", points)
    assert truncated[points[1]] is None and truncated[points[2]] is None


# the search space

def test_committed_bounds_load():
    bounds = search.load_bounds(BOUNDS)
    names = [parameter.name for parameter in bounds.parameters]
    assert "access_w" in names and "read_offset" in names
    assert bounds.screen["hold"] == ["fs_1p32_85"]


@pytest.mark.parametrize("old, new, message", [
    ("[parameter.driver_w]", "[parameter.driver_w", "not valid TOML"),
    ('sets = ["mn1.w", "mn2.w"]', 'sets = ["mn9.w"]', "not a size of 4t2t"),
    ("step = 0.05\nsets = [\"mn1.w\"", "step = 0.07\nsets = [\"mn1.w\"", "whole number of steps"),
    ('variant = "4t2t"', 'variant = "nokit"', "variant = 'nokit'"),
    ("[hand]", "[handle]", "missing key 'hand'"),
    ("max = 1.0\nstep = 0.05\nsets = [\"mn1.w\"", "max = \"one\"\nstep = 0.05\nsets = [\"mn1.w\"", "must be a number"),
])
def test_garbled_bounds_fail(tmp_path, old, new, message):
    text = BOUNDS.read_text()
    assert old in text
    path = tmp_path / "bounds.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(search.SearchError, match=message):
        search.load_bounds(path)


def test_missing_bounds_file_fails(tmp_path):
    with pytest.raises(search.SearchError, match="cannot be read"):
        search.load_bounds(tmp_path / "none.toml")


def test_apply_snaps_and_sets_every_named_device():
    bounds = search.load_bounds(BOUNDS)
    start = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    changed = search.apply(start, bounds, {"access_w": 7.023, "read_offset": 0.613, "driver_l": 0.5})
    assert changed["mp1"].w == changed["mp2"].w == 7.0
    assert changed.read_offset_v == 0.61
    assert changed["mn1"].l == changed["mn2"].l == 0.2
    assert changed["mnm"] == start["mnm"]
    assert search.values_of(changed, bounds)["access_w"] == 7.0


def test_candidates_file(tmp_path):
    path = tmp_path / "candidates.toml"
    path.write_text('[[candidate]]\nname = "narrow"\naccess_w = 0.5\n')
    assert search.load_candidates(path) == [("narrow", {"access_w": 0.5})]
    path.write_text('[[candidate]]\naccess_w = 0.5\n')
    with pytest.raises(search.SearchError, match="has no name"):
        search.load_candidates(path)
    path.write_text('[[candidate]]\nname = "narrow"\naccess_w = "wide"\n')
    with pytest.raises(search.SearchError, match="must be a number"):
        search.load_candidates(path)


def test_screen_corners_add_the_recorded_worst_corner():
    bounds = search.load_bounds(BOUNDS)
    table, _ = rows.load()
    record = {"rows": {"hold": {"worst": 70.0, "at": "ss_1p32_85"}, "hold_mc": {"at": "tt_1p08_27_sample_3"},
                       "read_split": {"at": "not_a_corner"}}}
    corners = search.screen_corners(bounds, record, table)
    assert corners["hold"] == ["fs_1p32_85", "ss_1p32_85"]
    assert corners["read"] == bounds.screen["read"]


def test_sizes_text_is_a_sizes_file():
    bounds = search.load_bounds(BOUNDS)
    table, _ = rows.load()
    start = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    result = evaluate.Result("t0001", 20.5, {"hold": [(70.0, "fs_1p32_85")], "read_split": [(None, "ss_1p08_m40")]})
    chosen = search.score(1, "t0001", start, search.values_of(start, bounds), result, table, {})
    info = {"source": "a test", "seed": 1, "trials": 2, "bounds": "sizes/cim4t2t.bounds.toml", "netlist": "schematic",
            "screen": ["hold fs_1p32_85"], "full_run": False, "seconds": 3}
    text = search.sizes_text(chosen, "elmsize size --trials 2", info, table, {})
    loaded = sizes.parse(text)
    assert loaded.devices == start.devices
    assert loaded.record["rows"]["hold"] == {"worst": 70.0, "at": "fs_1p32_85", "limit": "max 120", "met": True}
    assert loaded.record["rows"]["read_split"]["met"] is False
    assert loaded.record["seed"] == 1 and loaded.record["trials"] == 2


def _hold_runs(tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    # the first sizing, whose hold at fs_1p32_85 is near its limit, with the loads of its floor plan
    table, _ = rows.load()
    start = sizes.load(ROOT / "tests" / "cases" / "sizes" / "good.toml")
    candidate = evaluate.Candidate(start, "shift", kit.load("ihp-sg13g2"),
                                   ROOT / "tests" / "cases" / "loads" / "first_floor_plan.toml",
                                   root=tmp_path, extracted=False)
    points = [evaluate.Point("hold", "fs_1p32_85"), evaluate.Point("hold", "fs_1p32_85", None, 2.3)]
    with ThreadPoolExecutor(2) as pool:
        return evaluate.evaluate([candidate], points, table, pool)["shift"]


def test_shifted_drivers_leak_more_than_nominal(tmp_path):
    result = _hold_runs(tmp_path)
    assert not result.error
    nominal = max(value for value, _ in result.measured["hold"])
    shifted = max(value for value, _ in result.measured["hold_mc_hot"])
    assert shifted > nominal + 100


def test_shift_of_a_missing_device_fails(tmp_path, monkeypatch):
    real = evaluate.storage_drivers

    def renamed(text, subckt):
        return {node: [("xmissing", w, l) for _, w, l in found] for node, found in real(text, subckt).items()}

    monkeypatch.setattr(evaluate, "storage_drivers", renamed)
    result = _hold_runs(tmp_path)
    assert all(value is None for value, _ in result.measured["hold_mc_hot"])
    assert all(value is not None for value, _ in result.measured["hold"])


def test_included_file_named_after_the_variant(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "top.toml").write_text(
        'include = ["signoff/c.$variant.toml"]\n[vars]\nvariant = "4t2t"\n')
    (tmp_path / "signoff" / "c.4t2t.toml").write_text(
        '[[corner]]\nname = "tt_1p20_27"\n[[spec]]\nname = "hold"\nfigure = "hold.move_mv"\nmax = 120\n')
    found, corners = rows.load(tmp_path / "signoff" / "top.toml", root=tmp_path)
    assert corners == ("tt_1p20_27",) and [item.name for item in found] == ["hold"]


@pytest.mark.parametrize("times, settled, expected", [
    ((3.2, 1.05), (), "1.05 us"),
    ((1.05, 3.2), (), "1.05 us"),
    ((), (30.0, 45.0), "settles 45 mV below VDD"),
    ((), (45.0, 30.0), "settles 45 mV below VDD"),
])
def test_retention_reports_the_worst_state(times, settled, expected):
    assert expected in evaluate.Retention("fs_1p32_85_sample_9", times, settled, 200.0).text()


def test_attempt_record_needs_a_verdict_and_a_table():
    from elmsize.sizing import attempt

    table = "| Row | Limit |\n|---|---|\n| Hold | at most 120 |\n"
    text = attempt.record("x", "copy", 'source = "a search"\n', "spec 3 of 4\nSIGNOFF PARTIAL\n", table)
    assert "Verdict: SIGNOFF PARTIAL" in text and "Sizes: a search" in text and "| Hold | at most 120 |" in text
    with pytest.raises(attempt.AttemptError, match="without a signoff verdict"):
        attempt.record("x", "copy", "", "Traceback (most recent call last)\n", table)
    with pytest.raises(attempt.AttemptError, match="no spec table"):
        attempt.record("x", "copy", "", "SIGNOFF OPEN\n", "")


def test_size_command_refuses_a_garbled_bounds_file(tmp_path, capsys):
    from elmsize import cli

    path = tmp_path / "bounds.toml"
    path.write_text(BOUNDS.read_text().replace("[hand]", "[hand", 1))
    assert cli.main(["size", "--bounds", str(path), "--screen-only"]) == 2
    assert "not valid TOML" in capsys.readouterr().err


def test_size_command_refuses_a_wrong_kit(tmp_path, capsys):
    from elmsize import cli

    path = tmp_path / "sizes.toml"
    path.write_text((ROOT / "sizes" / "cim4t2t.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"', 1))
    assert cli.main(["size", "--sizes", str(path), "--screen-only"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
