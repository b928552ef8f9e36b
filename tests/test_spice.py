import pytest

from elmsize import kit, spice


def test_values_keep_every_print_in_order():
    text = "move_mv = 1.200000e+02\nrail = 1.2\nmove_mv = 1.19e+02\none_low_max         =  3.1e-04 at=  5.0e-09\n"
    text += "inv_rise            =  6.08e-11 targ=  2.1e-09 trig=  2.0e-09\n"
    found = spice.values(text)
    assert found["move_mv"] == [120.0, 119.0]
    assert found["one_low_max"] == [3.1e-04]
    assert found["inv_rise"] == [6.08e-11]


@pytest.mark.parametrize("line, message", [
    (" meas tran t_w1 when w1_diff=0 cross=last failed!", "measure t_w1 failed"),
    ("delay_ns = failed", "measure delay_ns failed"),
    ("Error: no such vector x", "ngspice: Error"),
    ("Warning: IC on non-existent node x1.q", "non-existent"),
    ("move_mv = nan", "not a finite number"),
    ("move_mv = -inf", "not a finite number"),
])
def test_failures_in_a_log_raise(line, message):
    text = f"rail = 1.2\n{line}\nmove_mv = 3.0\n"
    with pytest.raises(spice.SpiceError, match=message):
        spice.values(text)


def test_a_deck_that_prints_too_little_fails(tmp_path):
    deck = "short deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet level = v(a)\nprint level\n.endc\n.end\n"
    chosen_kit = kit.load("ihp-sg13g2")
    assert spice.run(deck, tmp_path / "good", chosen_kit, expect=("level",))["level"] == [1.0]
    with pytest.raises(spice.SpiceError, match="printed no move_mv"):
        spice.run(deck, tmp_path / "short", chosen_kit, expect=("level", "move_mv"))


def test_a_broken_deck_fails(tmp_path):
    deck = "broken deck\nv1 a 0 1\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, kit.load("ihp-sg13g2"))
