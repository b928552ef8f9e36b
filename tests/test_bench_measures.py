import math

import pytest

from benchfakes import KNOWN_ANSWERS, LOADS, simulator
from elmsize import loads, spice


@pytest.fixture(scope="module")
def simulate(tmp_path_factory):
    return simulator(tmp_path_factory.mktemp("bench_measures"))


@pytest.mark.parametrize("check", KNOWN_ANSWERS)
def test_known_answer(simulate, check):
    KNOWN_ANSWERS[check](simulate)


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
