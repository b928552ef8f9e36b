import math
import re
from pathlib import Path

import pytest

from elmsize import benches, kit, loads, netlist, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "benches"
# the measures are checked on fixed inputs, so that a new sizing or new loads leave these cases as they are
SIZES = ROOT / "tests" / "cases" / "sizes" / "good.toml"
LOADS = ROOT / "tests" / "cases" / "loads" / "first_floor_plan.toml"
SG13G2 = kit.load("ihp-sg13g2")
CORNER = benches.Corner.parse("tt_1p20_27")

# figures each bench must print
FIGURES = {
    "hold": ("move_mv", "overshoot_mv"),
    "read": ("disturb_v", "flips", "split_mv"),
    "write": ("delay_ns",),
    "cim": ("delay_ps", "level_errors"),
    "drift": ("qb_mv",),
    "bitline_low": ("move_mv", "recovered"),
}

# sign-off limits, for the cases that must not pass


def with_fakes(deck, fakes, cell):
    """The deck with fake_CASE in place of x<cell>_CASE and fake_inv_CASE in place of xinv_CASE."""
    for name in re.findall(r"^\.subckt\s+(\S+)", fakes, re.M):
        case = name.removeprefix("fake_")
        if case.startswith("inv_"):
            instance, model = f"x{case}", SG13G2.restorer_cell
        else:
            instance, model = f"x{cell}_{case}", cell
        deck, count = re.subn(rf"^({instance}\s.*\s){model}$", rf"\g<1>{name}", deck, flags=re.M)
        assert count == 1, f"{name}: the deck has no instance {instance} of {model}"

    head, control, tail = deck.partition("\n.control\n")
    assert control, "the deck has no .control block"
    return f"{head}\n{fakes}{control}{tail}"


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench_measures")
    loaded = sizes.load(SIZES)
    array = loads.load(LOADS)
    cell_netlist = folder / "cim4t2t.spice"
    cell_netlist.write_text(netlist.render_cell(loaded, "cim4t2t.spice.j2"))
    done = {}

    def run(bench, case):
        if case not in done:
            deck = benches.render(bench, loaded, array, SG13G2, cell_netlist, corner=CORNER)
            deck = with_fakes(deck, (CASES / f"{case}.sp").read_text(), f"cim{loaded.variant}")
            done[case] = spice.run(deck, folder / case, SG13G2, expect=FIGURES[bench])
        return done[case]

    return run


# hold

def test_hold_dips_just_past_and_inside_the_limit(simulate):
    move = simulate("hold", "hold_dips")["move_mv"]
    assert move[0] == pytest.approx(121, abs=0.5)
    assert move[2] == pytest.approx(119, abs=0.5)


def test_hold_low_node_below_ground_reads_zero(simulate):
    figures = simulate("hold", "hold_dips")
    assert figures["move_mv"][1] == 0
    assert all(math.copysign(1, value) > 0 for value in figures["move_mv"] + figures["overshoot_mv"])
    assert figures["move_mv"][3] == pytest.approx(35, abs=0.5)
    assert figures["overshoot_mv"] == pytest.approx([0, 0], abs=0.5)


def test_hold_larger_of_two_moves_in_either_order(simulate):
    assert simulate("hold", "hold_two_dips")["move_mv"] == pytest.approx([130, 60, 130, 60], abs=0.5)


def test_hold_high_node_above_vdd_is_overshoot_not_move(simulate):
    figures = simulate("hold", "hold_overshoot")
    assert figures["overshoot_mv"] == pytest.approx([200, 150], abs=0.5)
    assert figures["move_mv"] == [0, 0, 0, 0]


@pytest.mark.parametrize("case", ["hold_no_qb", "hold_unknown_parameter"])
def test_hold_fake_with_a_missing_node_or_parameter_fails(simulate, case):
    with pytest.raises(spice.SpiceError):
        simulate("hold", case)


@pytest.mark.xfail(strict=True, reason="ngspice 45 takes a pwl with an odd count of numbers without a word "
                                       "(the last time becomes the value) and spice.run sees no error; "
                                       "hold then reports a 1200 mV move as if measured")
def test_hold_fake_with_a_garbled_source_fails(simulate):
    with pytest.raises(spice.SpiceError):
        simulate("hold", "hold_odd_pwl")


# read

def test_read_disturb_just_past_and_inside_the_limit(simulate):
    assert simulate("read", "read_limits")["disturb_v"] == pytest.approx([0.301, 0.299], abs=0.5e-3)


def test_read_split_at_the_sense_time(simulate):
    figures = simulate("read", "read_limits")
    assert figures["split_mv"] == pytest.approx([49, 51], abs=0.5)
    assert figures["flips"] == [0]


@pytest.mark.parametrize("case, split, flips", [
    ("read_one_flipped", [-30, 60], 1),
    ("read_both_flipped", [70, -40], 2),
])
def test_read_wrong_sign_and_flipped_cells(simulate, case, split, flips):
    figures = simulate("read", case)
    assert figures["split_mv"] == pytest.approx(split, abs=0.5)
    assert figures["flips"] == [flips]


# write

def test_write_delay_from_the_word_line(simulate):
    assert simulate("write", "write_delays")["delay_ns"] == pytest.approx([0.2, 0.45], abs=0.01)


def test_write_that_falls_back_and_crosses_again_reads_the_last_crossing(simulate):
    assert simulate("write", "write_late_crossing")["delay_ns"] == pytest.approx([0.8, 0.6], abs=0.01)


def test_write_without_a_crossing_fails(simulate):
    with pytest.raises(spice.SpiceError, match="t_w1"):
        simulate("write", "write_no_crossing")


def test_write_that_falls_back_for_good_is_no_pass(simulate):
    with pytest.raises(spice.SpiceError, match="t_w1"):
        simulate("write", "write_falls_back_early")


# cim

def test_cim_delay_from_in_to_the_restorer_output(simulate):
    figures = simulate("cim", "cim_delay")
    in_line = loads.load(LOADS).in_line
    line_ps = in_line.r_ohm * in_line.c_ff * 1e-3

    # the fake falls 251.8 ps after IN's driver; IN lags its driver by the line's RC
    assert figures["delay_ps"] == pytest.approx([251.8 - line_ps], abs=0.5)
    assert figures["delay_ps"] == pytest.approx([250], abs=0.5)
    assert figures["level_errors"] == [0]


def test_cim_rising_output_fails(simulate):
    with pytest.raises(spice.SpiceError, match="t_out"):
        simulate("cim", "cim_rising")


@pytest.mark.parametrize("case, errors", [("cim_b_low", 1), ("cim_a_high", 1), ("cim_c_d_low", 2)])
def test_cim_level_errors(simulate, case, errors):
    assert simulate("cim", case)["level_errors"] == [errors]


def test_cim_output_that_never_falls_reads_the_evaluation_length(simulate):
    figures = simulate("cim", "cim_never_falls")
    # IN's 50 % point is 1.55 ns plus the line's RC; the evaluation ends at 2.9 ns
    assert figures["delay_ps"] == pytest.approx([1348], abs=2)
    assert figures["level_errors"] == [1]


def test_cim_output_falling_before_in_is_no_pass(simulate):
    with pytest.raises(spice.SpiceError, match="t_out"):
        simulate("cim", "cim_early_fall")


# drift

@pytest.mark.parametrize("case, moves", [("drift_larger_second", [101, 50]), ("drift_larger_first", [99, 80])])
def test_drift_largest_excursion_from_the_rail(simulate, case, moves):
    assert simulate("drift", case)["qb_mv"] == pytest.approx(moves, abs=0.5)


# bitline_low

def test_bitline_low_move_and_recovery(simulate):
    figures = simulate("bitline_low", "bitline_low_recovery")
    assert figures["move_mv"] == pytest.approx([121, 119], abs=0.5)
    assert figures["recovered"] == [1, 1]

    # to 1 ns
    assert figures["recovery_us"] == pytest.approx([3, 0], abs=0.001)


def test_bitline_low_node_that_never_returns(simulate):
    figures = simulate("bitline_low", "bitline_low_stuck")
    assert figures["move_mv"] == pytest.approx([50, 30], abs=0.5)
    assert figures["recovered"] == [0, 1]
    assert len(figures["recovery_us"]) == 1


def test_bitline_low_recovery_is_the_last_return(simulate):
    assert simulate("bitline_low", "bitline_low_stuck")["recovery_us"] == pytest.approx([4], abs=0.001)
