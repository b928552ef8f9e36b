import re
from pathlib import Path

import pytest

from elmsize import kit, liberty, spice
from elmsize.liberty import LibertyError

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
SG13G2 = kit.load("ihp-sg13g2")
TYPICAL = SG13G2.root / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
VDD = 1.2
TOLERANCE = 0.15

# liberty slew (ns) and load (pF) of each inverter in the deck
POINTS = {"restorer": (0.0966, 0.005), "slow_input": (2.5074, 0.001)}


@pytest.fixture(scope="module")
def typical():
    return liberty.read(TYPICAL)


# reader

def test_kit_table_holds_the_file_values(typical):
    rise = typical.table("sg13g2_inv_1", "Y", "cell_rise", related="A")
    assert rise.slews == (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
    assert rise.loads == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert rise.values[1][1] == 0.127379
    assert rise.at(0.0966, 0.0234) == pytest.approx(0.127379)
    assert rise.at(2.5074, 0.3) == pytest.approx(2.05537)
    fall_transition = typical.table("sg13g2_inv_1", "Y", "fall_transition", related="A")
    assert fall_transition.at(0.6408, 0.108) == pytest.approx(0.450542)


def test_kit_thresholds_come_from_the_header(typical):
    assert typical.thresholds == liberty.Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1)
    assert typical.thresholds.ramp(0.0966, "fall") == pytest.approx(0.161)


def test_interpolation_between_index_points(typical):
    rise = typical.table("sg13g2_inv_1", "Y", "cell_rise", related="A")
    # a quarter of the way from slew 0.0966 to 0.174 and three quarters from load 0.001 to 0.0234:
    # 3/16 * 0.0398334 + 9/16 * 0.127379 + 1/16 * 0.0494593 + 3/16 * 0.16103
    assert rise.at(0.11595, 0.0178) == pytest.approx(0.11240378)


@pytest.mark.parametrize("case, rise, fall, from_a, from_b", [
    ("good.lib", 0.121, 0.061, 0.130, 0.080),
    ("reordered.lib", 0.061, 0.121, 0.080, 0.130),
])
def test_each_table_is_read_by_its_name_in_either_order(case, rise, fall, from_a, from_b):
    library = liberty.read(CASES / case)
    assert library.table("small_inv_1", "Y", "cell_rise").at(0.1, 0.02) == pytest.approx(rise)
    assert library.table("small_inv_1", "Y", "cell_fall").at(0.1, 0.02) == pytest.approx(fall)
    assert library.table("small_nand2_1", "Y", "cell_rise", related="A").at(0.1, 0.02) == pytest.approx(from_a)
    assert library.table("small_nand2_1", "Y", "cell_rise", related="B").at(0.1, 0.02) == pytest.approx(from_b)


@pytest.mark.parametrize("case, cell, kind, message", [
    ("missing_value.lib", "small_inv_1", "cell_rise",
     r"cell small_inv_1, pin Y, cell_rise from pin A: values row 2 has 2 values, index_2 has 3 points"),
    ("not_a_number.lib", "small_inv_1", "cell_fall", r"pin Y, cell_fall from pin A: '0.O41' in values row 1 is not a number"),
    ("no_cell.lib", "small_inv_1", "cell_rise", r"no_cell.lib has no cell small_inv_1"),
    ("no_pin.lib", "small_inv_1", "cell_rise", r"cell small_inv_1 has no pin Y"),
    ("no_table.lib", "small_inv_1", "cell_fall", r"cell small_inv_1, pin Y, cell_fall from pin A: no such table"),
    ("two_arcs.lib", "small_inv_1", "cell_rise", r"pin Y, cell_rise from pin A: 2 timing groups hold this table"),
    ("good.lib", "small_nand2_1", "cell_rise", r"cell small_nand2_1, pin Y, cell_rise: 2 timing groups hold this table"),
    ("swapped_variables.lib", "small_inv_1", "cell_rise",
     r"template DELAY_3x3 has variables total_output_net_capacitance, input_net_transition"),
    ("no_slew_derate.lib", "small_inv_1", "cell_rise", r"no_slew_derate.lib has no slew_derate_from_library"),
    ("femtofarad.lib", "small_inv_1", "cell_rise", r"capacitive_load_unit is not \(1,pf\)"),
    ("unclosed.lib", "small_inv_1", "cell_rise", r"library \(small_typ_1p20V_25C\) is never closed"),
    ("absent.lib", "small_inv_1", "cell_rise", r"absent.lib: Liberty file is missing"),
])
def test_bad_libraries_name_the_fault(case, cell, kind, message):
    path = CASES / case
    related = "A" if cell == "small_inv_1" else None
    with pytest.raises(LibertyError, match=message) as raised:
        liberty.read(path).table(cell, "Y", kind, related=related)
    assert str(path) in str(raised.value)


@pytest.mark.parametrize("slew, load, message", [
    (0.01, 0.01, "slew 0.01 ns is outside index_1 0.02 to 0.2 ns"),
    (0.3, 0.01, "slew 0.3 ns is outside index_1 0.02 to 0.2 ns"),
    (0.1, 0.0005, "load 0.0005 pF is outside index_2 0.001 to 0.04 pF"),
    (0.1, 0.05, "load 0.05 pF is outside index_2 0.001 to 0.04 pF"),
])
def test_no_extrapolation_outside_the_index(slew, load, message):
    table = liberty.read(CASES / "good.lib").table("small_inv_1", "Y", "cell_rise", related="A")
    with pytest.raises(LibertyError, match=f"{re.escape(str(CASES / 'good.lib'))}: cell small_inv_1.*{message}"):
        table.at(slew, load)


# ngspice against the tables

def deck(thresholds):
    ramps = {name: {edge: thresholds.ramp(slew, edge) for edge in ("rise", "fall")}
             for name, (slew, load) in POINTS.items()}
    span = 2 * max(ramp for edges in ramps.values() for ramp in edges.values()) + 1
    level = {name: f"{VDD * getattr(thresholds, name) / 100:.6g}" for name in (
        "input_rise", "input_fall", "output_rise", "output_fall",
        "slew_lower_rise", "slew_upper_rise", "slew_lower_fall", "slew_upper_fall")}
    lines = [
        f"{SG13G2.restorer_cell} against the typical Liberty tables",
        f".lib {SG13G2.model_dir / SG13G2.corner_library} mos_tt",
        f".include {SG13G2.stdcell_spice}",
        ".temp 25",
        f"vdd vdd 0 {VDD}",
    ]
    for name, (slew, load) in POINTS.items():
        fall, rise = ramps[name]["fall"], ramps[name]["rise"]
        a, y = f"a_{name}", f"y_{name}"
        lines += [
            f"v{name} {a} 0 pwl(0 {VDD} {span:.6g}n {VDD} {span + fall:.6g}n 0 "
            f"{2 * span:.6g}n 0 {2 * span + rise:.6g}n {VDD})",
            f"x{name} {y} {a} vdd 0 {SG13G2.restorer_cell}",
            f"c{name} {y} 0 {load * 1000:.6g}f",
            f".meas tran {name}_rise trig v({a}) val={level['input_fall']} fall=1 "
            f"targ v({y}) val={level['output_rise']} rise=1",
            f".meas tran {name}_fall trig v({a}) val={level['input_rise']} rise=1 "
            f"targ v({y}) val={level['output_fall']} fall=1",
            f".meas tran {name}_input_fall trig v({a}) val={level['slew_upper_fall']} fall=1 "
            f"targ v({a}) val={level['slew_lower_fall']} fall=1",
            f".meas tran {name}_input_rise trig v({a}) val={level['slew_lower_rise']} rise=1 "
            f"targ v({a}) val={level['slew_upper_rise']} rise=1",
        ]
    lines += [f".tran 1p {3 * span:.6g}n", ".end", ""]
    return "\n".join(lines)


def simulate(text, folder):
    return {name: values[-1] for name, values in spice.run(text, folder, SG13G2).items()}


@pytest.fixture(scope="module")
def measured(typical, tmp_path_factory):
    return simulate(deck(typical.thresholds), tmp_path_factory.mktemp("restorer_liberty"))


def delays(typical, measured, point, edge, table_edge):
    slew, load = POINTS[point]
    delay = measured[f"{point}_{edge}"] * 1e9
    table = typical.table(SG13G2.restorer_cell, "Y", f"cell_{table_edge}", related="A").at(slew, load)
    note = (f"{SG13G2.restorer_cell} {edge} delay at slew {slew} ns into {load} pF: ngspice {delay * 1000:.2f} ps, "
            f"Liberty cell_{table_edge} {table * 1000:.2f} ps ({delay / table - 1:+.1%})")
    return delay, table, note


@pytest.mark.parametrize("point", POINTS)
def test_ramp_has_the_liberty_slew(typical, measured, point):
    slew = POINTS[point][0] * typical.thresholds.slew_derate
    for edge in ("rise", "fall"):
        ramp = measured[f"{point}_input_{edge}"] * 1e9
        assert ramp == pytest.approx(slew, rel=0.01), f"input {edge} {ramp} ns between slew thresholds, not {slew} ns"


# a 15 % bound also rules out a factor of two either way
@pytest.mark.parametrize("point", POINTS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_restorer_delay_matches_liberty(typical, measured, point, edge):
    delay, table, note = delays(typical, measured, point, edge, edge)
    assert delay == pytest.approx(table, rel=TOLERANCE), note


# at 5 fF the kit's rise and fall tables differ by 3 %, so only the slow input tells a swapped edge
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_swapped_edge_is_caught(typical, measured, edge, other):
    delay, table, note = delays(typical, measured, "slow_input", edge, other)
    assert delay != pytest.approx(table, rel=TOLERANCE), note
