import re
import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from elmsize.rules import config, lu_b, wide_metal

ROOT = Path(__file__).resolve().parent.parent

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)


def write_gds(path, shapes, names=None):
    library = gdstk.Library()
    for name in names or [path.stem]:
        cell = library.new_cell(name)
        for (layer, datatype), (x0, y0, x1, y1) in shapes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def tie(x0, y0, x1, y1):
    middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0, y0, x1, y1)),
            (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))]


def run(main, argv, capsys):
    status = main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    return status, captured.out + captured.err


def figure(pattern, text):
    found = re.search(pattern, text)
    assert found, f"no match for {pattern!r} in:\n{text}"
    return [float(value) for value in found.groups()]


# LU.b

@pytest.mark.parametrize("distance, status", [(19.99, 0), (20.01, 1)])
def test_lu_b_just_inside_and_just_past_the_limit(tmp_path, capsys, distance, status):
    gds = write_gds(tmp_path / "reach.gds", tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 1 + distance, 1))])
    code, text = run(lu_b.main, [gds], capsys)
    assert code == status
    assert figure(r"farthest distance ([\d.]+) um", text) == [pytest.approx(distance, abs=5e-4)]
    assert f"{status} violating areas" in text


def test_lu_b_diagonal_distance_by_hand(tmp_path, capsys):
    # farthest corner (6, 7) of the N+ square from the tie's corner (1, 1): sqrt(5^2 + 6^2) = sqrt(61) = 7.810 um
    gds = write_gds(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + [(ACTIV, (3, 3, 6, 7))])
    code, text = run(lu_b.main, [gds], capsys)
    assert code == 0
    assert figure(r"farthest distance ([\d.]+) um", text) == [pytest.approx(7.810, abs=0.01)]


@pytest.mark.parametrize("first, second", [(25, 30), (30, 25)])
def test_lu_b_reports_the_farther_of_two_violations(tmp_path, capsys, first, second):
    right = (ACTIV, (2, 0, 1 + first, 1))
    above = (ACTIV, (0, 2, 1, 1 + second))
    shapes = [right, above] if first < second else [above, right]
    code, text = run(lu_b.main, [write_gds(tmp_path / "two.gds", tie(0, 0, 1, 1) + shapes)], capsys)
    assert code == 1
    assert "2 violating areas" in text
    assert figure(r"farthest distance ([\d.]+) um", text) == [30.0]
    farthest_box = "(0.000, 2.000; 1.000, 31.000)" if second == 30 else "(2.000, 0.000; 31.000, 1.000)"
    assert f"in the N+ area at {farthest_box} um" in text


def test_lu_b_n_plus_with_no_tie_fails(tmp_path, capsys):
    code, text = run(lu_b.main, [write_gds(tmp_path / "alone.gds", [(ACTIV, (0, 0, 1, 1))])], capsys)
    assert code == 1
    assert "no substrate tie" in text and "1 violating areas" in text


def test_lu_b_activ_under_psd_without_contact_is_no_tie(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (ACTIV, (3, 0, 4, 1))]
    code, text = run(lu_b.main, [write_gds(tmp_path / "nocont.gds", shapes)], capsys)
    assert code == 1
    assert "0 substrate ties" in text


def test_lu_b_without_n_plus_outside_a_well_passes(tmp_path, capsys):
    code, text = run(lu_b.main, [write_gds(tmp_path / "tie.gds", tie(0, 0, 1, 1))], capsys)
    assert code == 0
    assert "no N+ area outside a well" in text


def test_lu_b_n_plus_in_nwell_is_not_counted(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + [(NWELL, (40, 0, 60, 10)), (ACTIV, (45, 2, 50, 3))]
    code, text = run(lu_b.main, [write_gds(tmp_path / "well.gds", shapes)], capsys)
    assert code == 0
    assert "0 N+ areas outside a well" in text


@pytest.mark.parametrize("radius", [3100, 20000])
def test_lu_b_disc_lies_inside_its_circle(radius):
    points = [(point.x, point.y) for point in lu_b.disc(radius).each_point_hull()]
    assert all(x * x + y * y <= radius * radius for x, y in points)
    assert {(radius, 0), (0, radius), (-radius, 0), (0, -radius)} <= set(points)


@pytest.mark.parametrize("radius", [1, 3100, 20000])
def test_lu_b_growth_of_boxes_equals_klayouts_minkowski_sum(radius):
    ties = db.Region([db.Box(0, 0, 1000, 1000), db.Box(5000, -300, 5400, 2000)])
    general = ties.minkowski_sum(lu_b.disc(radius))
    assert (lu_b.grown(ties, radius) ^ general).is_empty()


# wide-metal space: layer, spec's space, width and run, and a neighbour's width that is not wide

RULES = {
    "M1.e": ((8, 0), 0.22, 0.3, 1.0, 0.2, "M1.e on Metal1"),
    "Mn.e": ((30, 0), 0.24, 0.39, 1.0, 0.2, "Mn.e on Metal3"),
    "Mn.f": ((10, 0), 0.6, 10.0, 10.0, 2.0, "Mn.f on Metal2"),
    "TM2.bR": ((134, 0), 5.0, 5.0, 50.0, 2.0, "TM2.bR on TopMetal2"),
}


def beside(layer, width, space, run, neighbour, margin=5.0):
    """A line along x and a neighbour above it that runs beside it over run."""
    return [(layer, (0, 0, run + 2 * margin, width)),
            (layer, (margin, width + space, margin + run, width + space + neighbour))]


# each case sets one quantity near its threshold; the others are well past theirs, toward a violation
VARIANTS = [
    ("width just under", lambda w, s, r: (w - 0.001, s - 0.01, r + 1), 0),
    ("width at", lambda w, s, r: (w, s - 0.01, r + 1), 0),
    ("width just over", lambda w, s, r: (w + 0.001, s - 0.01, r + 1), 1),
    ("run just under", lambda w, s, r: (w + 0.1, s - 0.01, r - 0.001), 0),
    ("run at", lambda w, s, r: (w + 0.1, s - 0.01, r), 0),
    ("run just over", lambda w, s, r: (w + 0.1, s - 0.01, r + 0.001), 1),
    ("space just under", lambda w, s, r: (w + 0.1, s - 0.001, r + 1), 1),
    ("space at", lambda w, s, r: (w + 0.1, s, r + 1), 0),
]


@pytest.mark.parametrize("name", RULES)
@pytest.mark.parametrize("case, sizes, status", VARIANTS, ids=[variant[0] for variant in VARIANTS])
def test_wide_metal_thresholds(tmp_path, capsys, name, case, sizes, status):
    layer, space, width, run_length, neighbour, label = RULES[name]
    line_width, line_space, line_run = sizes(width, space, run_length)
    gds = write_gds(tmp_path / "pair.gds", beside(layer, line_width, line_space, line_run, neighbour))
    code, text = run(wide_metal.main, [gds], capsys)
    assert code == status, text
    if status:
        assert f"({label})" in text
        assert figure(r"violation: space ([\d.]+) um over a run of ([\d.]+) um", text) == [
            pytest.approx(line_space, abs=5e-4), pytest.approx(line_run, abs=5e-4)]


def test_wide_metal_space_and_run_by_hand(tmp_path, capsys):
    # the neighbour spans x 2.5 to 6.25 above a 0.5 um line whose top is at 0.5: space 0.7 - 0.5 = 0.2 um,
    # run 6.25 - 2.5 = 3.75 um
    shapes = [((8, 0), (0, 0, 10, 0.5)), ((8, 0), (2.5, 0.7, 6.25, 0.9))]
    code, text = run(wide_metal.main, [write_gds(tmp_path / "hand.gds", shapes)], capsys)
    assert code == 1
    assert figure(r"violation: space ([\d.]+) um over a run of ([\d.]+) um", text) == [0.2, 3.75]


@pytest.mark.parametrize("above, below", [(0.2, 0.15), (0.15, 0.2)])
def test_wide_metal_reports_the_smaller_of_two_spaces(tmp_path, capsys, above, below):
    shapes = [((8, 0), (0, 0, 12, 0.5)),
              ((8, 0), (1, 0.5 + above, 11, 0.7 + above)),
              ((8, 0), (1, -below - 0.2, 11, -below))]
    code, text = run(wide_metal.main, [write_gds(tmp_path / "two.gds", shapes)], capsys)
    assert code == 1
    assert "2 violations, worst space 0.150 um" in text
    worst_place = "(1.000, -0.150; 11.000, -0.150)" if below == 0.15 else "(1.000, 0.650; 11.000, 0.650)"
    assert worst_place in text.split("2 violations, worst")[1]


def test_wide_metal_two_wide_lines_facing(tmp_path, capsys):
    shapes = [((8, 0), (0, 0, 12, 0.5)), ((8, 0), (0, 0.7, 12, 1.2))]
    code, text = run(wide_metal.main, [write_gds(tmp_path / "wide.gds", shapes)], capsys)
    assert code == 1
    assert "1 violations, worst space 0.200 um over a run of 12.000 um" in text


def test_wide_metal_counts_filler_as_metal(tmp_path, capsys):
    shapes = [((8, 0), (0, 0, 12, 0.5)), ((8, 22), (1, 0.7, 11, 0.9))]
    code, text = run(wide_metal.main, [write_gds(tmp_path / "filler.gds", shapes)], capsys)
    assert code == 1
    assert "(M1.e on Metal1)" in text


# inputs that cannot be judged

MAINS = [lu_b.main, wide_metal.main]


@pytest.mark.parametrize("main", MAINS)
def test_missing_file_fails(tmp_path, capsys, main):
    code, text = run(main, [tmp_path / "absent.gds"], capsys)
    assert code == 2
    assert f"{tmp_path / 'absent.gds'}" in text and "no such file" in text


@pytest.mark.parametrize("main", MAINS)
def test_garbled_gds_fails(tmp_path, capsys, main):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(256)) * 8)
    code, text = run(main, [junk], capsys)
    assert code == 2
    assert f"{junk}" in text


@pytest.mark.parametrize("main", MAINS)
def test_truncated_gds_fails(tmp_path, capsys, main):
    whole = write_gds(tmp_path / "whole.gds", tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 3, 1))])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:120])
    code, text = run(main, [cut], capsys)
    assert code == 2
    assert f"{cut}" in text


@pytest.mark.parametrize("main", MAINS)
def test_two_top_cells_of_other_names_fail(tmp_path, capsys, main):
    gds = write_gds(tmp_path / "pair.gds", tie(0, 0, 1, 1), names=["left", "right"])
    code, text = run(main, [gds], capsys)
    assert code == 2
    assert "2 top cells" in text


@pytest.mark.parametrize("main", MAINS)
def test_missing_rule_values_fail(tmp_path, capsys, monkeypatch, main):
    gds = write_gds(tmp_path / "cell.gds", tie(0, 0, 1, 1))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, text = run(main, [gds], capsys)
    assert code == 2
    assert f"{gds}" in text and "rule values" in text


def test_lu_b_missing_file_end_to_end(tmp_path):
    absent = tmp_path / "absent.gds"
    result = subprocess.run([sys.executable, "-m", "elmsize.rules.lu_b", str(absent)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert str(absent) in result.stderr


def test_wide_metal_violation_end_to_end(tmp_path):
    gds = write_gds(tmp_path / "close.gds", [((8, 0), (0, 0, 12, 0.5)), ((8, 0), (1, 0.7, 11, 0.9))])
    result = subprocess.run([sys.executable, "-m", "elmsize.rules.wide_metal", str(gds)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "violation: space 0.200 um" in result.stdout


# the configuration runner

def project(tmp_path, cells):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "gds").mkdir()
    (tmp_path / "signoff" / "rules.toml").write_text(
        'include = "signoff/rules.$variant.toml"\n[vars]\nvariant = "a"\ncell = "c$variant"\n' + cells)
    (tmp_path / "signoff" / "rules.a.toml").write_text("")
    return tmp_path


def test_config_judges_every_listed_layout(tmp_path, capsys):
    root = project(tmp_path, '[[cell]]\nname = "$cell"\nlayout = "gds/${cell}.gds"\n')
    (root / "signoff" / "rules.b.toml").write_text('[[cell]]\nname = "ring"\nlayout = "gds/ring.gds"\n')
    write_gds(root / "gds" / "cb.gds", tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 3, 1))])
    write_gds(root / "gds" / "ring.gds", tie(0, 0, 1, 1))
    code, text = run(config.main, ["signoff/rules.toml", "-D", "variant=b", "--root", root], capsys)
    assert code == 0, text
    assert "cb (" in text and "ring (" in text and "2 layouts" in text


def test_config_fails_on_a_missing_layout(tmp_path, capsys):
    root = project(tmp_path, '[[cell]]\nname = "$cell"\nlayout = "gds/$cell.gds"\n')
    code, text = run(config.main, ["signoff/rules.toml", "--root", root], capsys)
    assert code == 2
    assert "ca.gds" in text and "no such file" in text


def test_config_fails_on_an_unexpanded_variable(tmp_path, capsys):
    root = project(tmp_path, '[[cell]]\nname = "$cell"\nlayout = "gds/$flavour.gds"\n')
    write_gds(root / "gds" / "ca.gds", tie(0, 0, 1, 1))
    code, text = run(config.main, ["signoff/rules.toml", "--root", root], capsys)
    assert code == 2
    assert "$flavour" in text


def test_config_fails_on_a_missing_configuration(tmp_path, capsys):
    code, text = run(config.main, ["signoff/absent.toml", "--root", tmp_path], capsys)
    assert code == 2
    assert "absent.toml" in text


def test_config_violation_end_to_end(tmp_path):
    root = project(tmp_path, '[[cell]]\nname = "$cell"\nlayout = "gds/$cell.gds"\n')
    write_gds(root / "gds" / "ca.gds", [(ACTIV, (0, 0, 1, 1))])
    result = subprocess.run([sys.executable, "-m", "elmsize.rules", "signoff/rules.toml", "--root", str(root)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "LU.b: FAIL" in result.stdout
