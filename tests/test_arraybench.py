import re
import tomllib
from pathlib import Path

import pytest

from elmsize import arraybench, benches, benchtimes, kit, sizes
from elmsize.benches import BenchError

ROOT = Path(__file__).resolve().parent.parent
SG13G2 = kit.load("ihp-sg13g2")
INCLUDES = arraybench.netlists("cim4t2t", ROOT / "build" / "benches" / "4t2t")
# array pins that only the bench's MOS drivers may drive
PINS = re.compile(r"^(wl|in|bl|blb)_\d$|^(pch_n|prst)$")


@pytest.fixture(scope="module")
def sized():
    return sizes.load(ROOT / "sizes" / "cim4t2t.toml")


@pytest.fixture(scope="module")
def decks(sized):
    return {bench: arraybench.render(bench, sized, SG13G2, INCLUDES) for bench in arraybench.ARRAY_BENCHES}


def configured_ports():
    config = tomllib.loads((ROOT / "signoff" / "cim.toml").read_text())
    cell = next(cell for cell in config["cell"] if cell["name"] == "$array")
    return cell["ports"].split()


@pytest.mark.parametrize("bench", arraybench.ARRAY_BENCHES)
def test_deck_names_the_array_ports_in_the_configured_order(decks, bench):
    instance = re.search(r"(?m)^xarray (.*) cim4t2t_array8x8$", decks[bench])
    assert instance, f"{bench}: no instance of cim4t2t_array8x8"
    nets = instance[1].split()
    assert nets == ["0" if port == "VSS" else port.lower() for port in configured_ports()]
    assert decks[bench].splitlines()[0].startswith(f"{bench}: cim4t2t_array8x8 ")
    assert ".options klu" in decks[bench]


@pytest.mark.parametrize("bench", arraybench.ARRAY_BENCHES)
def test_no_ideal_source_on_an_array_pin(decks, bench):
    for line in decks[bench].splitlines():
        if re.match(r"^v\w+ ", line):
            plus, minus = line.split()[1:3]
            assert not PINS.match(plus) and not PINS.match(minus), f"{bench}: {line}"


@pytest.mark.parametrize("bench", arraybench.ARRAY_BENCHES)
def test_every_pin_has_a_mos_driver_within_the_finger_rule(decks, bench):
    drains = {}
    for line in decks[bench].splitlines():
        device = re.match(r"^x\w+ (\S+) \S+ \S+ \S+ (sg13_lv_[np]mos) w=([\d.]+)u l=[\d.]+u$", line)
        if device:
            drains.setdefault(device[1], set()).add(device[2])
            if device[2] == "sg13_lv_pmos":
                assert float(device[3]) <= 10.0, line
    for row in range(arraybench.ROWS):
        assert drains[f"wl_{row}"] == drains[f"in_{row}"] == {"sg13_lv_pmos", "sg13_lv_nmos"}
    for column in range(arraybench.COLUMNS):
        assert drains[f"bl_{column}"] == drains[f"blb_{column}"] == {"sg13_lv_nmos"}
    assert drains["pch_n"] == drains["prst"] == {"sg13_lv_pmos", "sg13_lv_nmos"}


def test_corner_deck_carries_models_temperature_and_seed(sized):
    deck = arraybench.render("array_hold", sized, SG13G2, INCLUDES, benches.Corner.parse("fs_1p32_85"), seed=2)
    assert "cornerMOSlv.lib mos_fs_mismatch" in deck
    assert ".temp 85.0" in deck and ".option seed=2" in deck and ".param vdd=1.32" in deck
    assert f".param vwlr={{vdd-{sized.read_offset_v}}}" in deck


@pytest.mark.parametrize("bits, message", [
    ("1010101", "'1010101' is not 8 bits"),
    ("101010101", "'101010101' is not 8 bits"),
    ("1010x010", "'1010x010' is not 8 bits"),
    ("10102010", "'10102010' is not 8 bits"),
])
def test_pattern_word_of_wrong_length_or_bit_fails(bits, message):
    cycles = arraybench.PATTERN_CYCLES[:2] + ((3, bits, 3),)
    with pytest.raises(BenchError, match=f"pattern cycle 2: {message}"):
        arraybench.pattern_plan(cycles=cycles)
    with pytest.raises(BenchError, match="cim vector 0"):
        arraybench.cim_plan(vectors=(bits,))


def test_pattern_row_out_of_range_and_short_initial_state_fail():
    with pytest.raises(BenchError, match="pattern cycle 0: row 8 is not one of 0 to 7"):
        arraybench.pattern_plan(cycles=((8, "10101010", 0),))
    with pytest.raises(BenchError, match="7 initial words, not 8"):
        arraybench.pattern_plan(initial=arraybench.CHECKERBOARD[:7])


def test_pattern_has_sixteen_cycles_reading_every_row_and_every_write():
    plan = arraybench.pattern_plan()
    assert len(plan["writes"]) == 16 and len(plan["reads"]) == 17
    assert {row for _, row, _, _ in plan["reads"]} == set(range(8))
    walked = [bits for _, row, bits in plan["writes"][8:]]
    assert walked == ["".join("1" if column == step else "0" for column in range(8)) for step in range(8)]
    assert {row for _, row, _ in plan["writes"][8:]} == {0, 7}

    # each write is read before its row is written again
    events = sorted([(cycle, 0, row) for cycle, row, _ in plan["writes"]]
                    + [(cycle, 1, row) for cycle, row, _, _ in plan["reads"]])
    unread = set()
    for _, kind, row in events:
        if kind == 0:
            assert row not in unread, f"row {row} written again before it was read"
            unread.add(row)
        else:
            unread.discard(row)
    assert not unread


def test_pattern_starts_from_written_words_not_from_inner_nets(sized):
    deck = arraybench.render("array_pattern", sized, SG13G2, INCLUDES)
    assert ".ic" not in deck and "xarray.x_" not in deck
    periphery = arraybench.pattern_plan()["periphery"]
    first = [periphery.wl["write"][row].steps[0][0] for row in range(8)]
    assert first == sorted(first) and len(set(first)) == 8
    assert first[0] == arraybench.START_NS + arraybench.WRITE_WL_ON


def test_every_write_drives_one_bitline_of_each_column_and_ends_wl_first():
    periphery = arraybench.Periphery()
    periphery.write(1.0, 5, arraybench.word("10011010", "test"))
    driven = {name: wave.steps for name, wave in periphery.bitlines.items() if wave.steps}
    assert sorted(driven) == sorted(f"{'blb' if bit == '1' else 'bl'}_{column}"
                                    for column, bit in enumerate("10011010"))
    wl_off = periphery.wl["write"][5].steps[-1][0]
    assert all(steps == [(1.0, "1"), (2.5, "0")] for steps in driven.values())
    assert wl_off + arraybench.EDGE_NS <= 2.5
    assert periphery.precharge.steps == [(1.0, "0"), (2.5, "1")]
    assert arraybench.WRITE_NS - arraybench.WRITE_RELEASE >= 1.0


def test_read_is_sensed_five_ns_after_the_word_line_input_has_switched():
    periphery = arraybench.Periphery()
    sense, end = periphery.read(10.0, 2)
    on = periphery.wl["read"][2].steps[0][0]
    assert sense == pytest.approx(on + arraybench.EDGE_NS + 5.0)
    assert periphery.precharge.steps[0] == (10.0, "0") and periphery.precharge.steps[0][0] < on
    assert end > sense


def test_driver_steps_closer_than_an_edge_fail():
    wave = arraybench.Wave("0", [])
    wave.at(1.0, "1")
    with pytest.raises(BenchError, match="a step at 1.02 ns"):
        wave.at(1.02, "0")


def test_measure_after_the_run_fails_naming_bench_and_measure():
    deck = "array_pattern\n.control\ntran 0.1n 131.7n 0 1n\nmeas tran split_3_4 find split_4 at=131.5n\n.endc\n"
    benchtimes.check_run("array_pattern", deck, 131.5e-9)
    with pytest.raises(BenchError, match=r"array_pattern: measure split_3_4 at=131.6n lies outside the planned run "
                                         r"\(0 to 131.5 ns\)"):
        benchtimes.check_run("array_pattern", deck.replace("131.5n", "131.6n"), 131.5e-9)
    with pytest.raises(BenchError, match="array_pattern: the run stops at 131.7 ns, before the planned 131.8 ns"):
        benchtimes.check_run("array_pattern", deck, 131.8e-9)
    deck = "array_hold\n.control\ntran 10n 10000.2n 0 200n\nmeas tran low_0_0 max v(a) from=0 to=10.1u\n.endc\n"
    with pytest.raises(BenchError, match="array_hold: measure low_0_0 to=10.1u lies outside"):
        benchtimes.check_run("array_hold", deck, 10e-6)


def test_unknown_array_bench_fails(sized):
    with pytest.raises(BenchError, match="unknown array bench 'array_sense'"):
        arraybench.render("array_sense", sized, SG13G2, INCLUDES)


def test_cim_stored_pattern_has_both_values_in_every_row_and_column():
    plan = arraybench.cim_plan()
    for index in range(8):
        assert {plan["state"][(index, column)] for column in range(8)} == {0, 1}
        assert {plan["state"][(row, index)] for row in range(8)} == {0, 1}
    assert len(plan["evaluations"]) >= 8
    assert {"11111111", "00000000", "10101010", "01010101"} <= {bits for _, bits, _, _ in plan["evaluations"]}


def test_array_measure_naming_a_time_twice_fails(decks):
    deck = decks["array_hold"]
    assert " min v(" in deck and " from=0 to=" in deck
    with pytest.raises(BenchError, match=r"^array_hold: measure high_0_0 names to= twice$"):
        benchtimes.check_run("array_hold", deck.replace(" from=0 to=", " to=0 to="), 10e-6)
