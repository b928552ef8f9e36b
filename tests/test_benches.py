import re
from pathlib import Path

import pytest

from elmsize import benches, kit, loads, netlist, sizes, spice

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cell")
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    schematic = folder / "cim4t2t.spice"
    schematic.write_text(netlist.render_cell(loaded, "cim4t2t.spice.j2"))
    return loaded, loads.load(ROOT / "loads" / "cim4t2t.toml"), kit.load("ihp-sg13g2"), schematic


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_signoff_deck_is_a_plain_deck_of_the_cell(setup, bench):
    loaded, array_loads, chosen_kit, schematic = setup
    deck = benches.render(bench, loaded, array_loads, chosen_kit, "../../cells/cim4t2t.spice")
    lines = deck.splitlines()
    assert lines[0].startswith(f"{bench}: ") and "cim4t2t" in lines[0]
    assert re.search(r"(?m)^x\S+ .* cim4t2t$", deck)
    assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$|^vsup_\w+ \w+ 0 \{vdd\}$", deck)
    assert ".include ../../cells/cim4t2t.spice" in lines
    assert not re.search(r"(?m)^\.temp|^\.option seed|_mismatch", deck)
    assert f"mos_tt\n" in deck


def test_corner_deck_carries_models_temperature_and_seed(setup):
    loaded, array_loads, chosen_kit, schematic = setup
    deck = benches.render("hold", loaded, array_loads, chosen_kit, schematic, benches.Corner.parse("fs_1p32_m40"), seed=7)
    assert "cornerMOSlv.lib mos_fs_mismatch" in deck
    assert ".temp -40.0" in deck and ".option seed=7" in deck and ".param vdd=1.32" in deck


def test_read_level_follows_the_sized_offset(setup):
    loaded, array_loads, chosen_kit, schematic = setup
    deck = benches.render("read", loaded, array_loads, chosen_kit, schematic)
    assert f".param vwlr={{vdd-{loaded.read_offset_v}}}" in deck
    assert f"cbl_one bl_one 0 {array_loads.bitline.c_ff}f" in deck


def test_cim_deck_has_the_victim_between_rising_neighbours(setup):
    loaded, array_loads, chosen_kit, schematic = setup
    deck = benches.render("cim", loaded, array_loads, chosen_kit, schematic)
    assert f"cleft_c pl_c aggressor {array_loads.victim_track.c_neighbour_ff}f" in deck
    assert f"cleft_a pl_a 0 {array_loads.product_track.c_neighbour_ff}f" in deck
    assert f"cright_c pl_c aggressor {array_loads.victim_track.c_neighbour_ff}f" in deck
    assert f"ctrack_c pl_c 0 {array_loads.victim_track.c_ground_ff / 2}f" in deck
    assert re.search(r"(?m)^vaggressor aggressor 0 pwl\(0 0 1\.5n 0 1\.6n \{vdd\}", deck)
    assert "xinv_a out_a a_strip sup_a 0 sg13g2_inv_1" in deck
    assert "cload_a out_a 0 5f" in deck


@pytest.mark.parametrize("name, message", [("hold_tt", "corner 'hold_tt'"), ("xx_1p20_27", "PROCESS"), ("tt_1q20_27", "cannot read")])
def test_bad_corner_names_fail(name, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.Corner.parse(name)


def test_unknown_bench_and_start_fail(setup):
    loaded, array_loads, chosen_kit, schematic = setup
    with pytest.raises(benches.BenchError, match="unknown bench 'sense'"):
        benches.render("sense", loaded, array_loads, chosen_kit, schematic)
    with pytest.raises(benches.BenchError, match="start = 'uic'"):
        benches.render("hold", loaded, array_loads, chosen_kit, schematic, start="uic")


def test_hold_does_not_depend_on_how_the_state_was_reached(setup, tmp_path):
    loaded, array_loads, chosen_kit, schematic = setup
    corner = benches.Corner.parse("fs_1p32_85")
    moves = {}
    for start in ("write", "ic"):
        deck = benches.render("hold", loaded, array_loads, chosen_kit, schematic, corner, start=start)
        moves[start] = spice.run(deck, tmp_path / start, chosen_kit, expect=("move_mv", "overshoot_mv"))
    assert len(moves["write"]["move_mv"]) == 4
    for written, started in zip(moves["write"]["move_mv"], moves["ic"]["move_mv"]):
        assert abs(written - started) <= 5.0, moves
    # the write start does overshoot, so the two starts really differ
    assert min(moves["write"]["overshoot_mv"]) > 50 and max(moves["ic"]["overshoot_mv"]) < 5


def test_write_energy_against_the_switched_bitline(setup, tmp_path):
    loaded, array_loads, chosen_kit, schematic = setup
    corner = benches.Corner.parse("tt_1p20_27")
    deck = benches.render("write", loaded, array_loads, chosen_kit, schematic, corner)
    energies = spice.run(deck, tmp_path, chosen_kit, expect=("energy_fj",))["energy_fj"]

    # one bitline swings rail to rail and is restored from VDD; the column is ten cells, the bench's own is the tenth
    switched_ff = array_loads.bitline.c_ff * 10 / 9
    hand_fj = switched_ff * corner.vdd ** 2
    assert len(energies) == 2
    for energy in energies:
        assert 0.85 <= energy / hand_fj <= 1.3, (energy, hand_fj)


@pytest.mark.parametrize("bench", ["cim", "read", "write"])
def test_energy_does_not_follow_the_time_step(setup, tmp_path, bench):
    # a current spike shorter than the step loses charge in the integral, so a second run at a 1 ps step
    # must give the same energies
    loaded, array_loads, chosen_kit, schematic = setup
    deck = benches.render(bench, loaded, array_loads, chosen_kit, schematic, benches.Corner.parse("tt_1p20_27"))
    fine = re.sub(r"(?m)^tran (\S+) (\S+) 0 \S+$", r"tran \1 \2 0 1p", deck)
    assert fine != deck
    energies = [spice.run(text, tmp_path / name, chosen_kit, expect=("energy_fj",))["energy_fj"]
                for name, text in (("deck", deck), ("fine", fine))]
    assert len(energies[0]) == 2
    assert energies[0] == pytest.approx(energies[1], rel=0.02, abs=0.05)
