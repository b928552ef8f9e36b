import re
from pathlib import Path

import pytest

from elmsize import benches, benchtimes, kit, loads, sizes
from elmsize.benches import BenchError

ROOT = Path(__file__).resolve().parent.parent
SG13G2 = kit.load("ihp-sg13g2")
CORNER = benches.Corner.parse("fs_1p32_85")


@pytest.fixture(scope="module")
def render():
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    array_loads = loads.load(ROOT / "loads" / "cim4t2t.toml")

    def deck(bench, **options):
        return benches.render(bench, loaded, array_loads, SG13G2, "cim4t2t.spice", **options)

    return deck


@pytest.fixture(scope="module")
def decks(render):
    return {bench: render(bench) for bench in benches.BENCHES}


def edit(deck, measure, old, new):
    """the deck with old replaced by new in the line of one measure"""
    lines = deck.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.split()[:3] == ["meas", "tran", measure]]
    assert len(found) == 1 and old in lines[found[0]], f"{measure}: no single line with {old}"
    lines[found[0]] = lines[found[0]].replace(old, new)
    return "".join(lines)


def test_every_bench_passes_at_typical_and_at_a_corner(render):
    for bench in benches.BENCHES:
        render(bench)
        render(bench, corner=CORNER, seed=3)


def test_hold_retention_from_ic_with_a_lowered_word_line_passes(render):
    deck = render("hold", retention=True, start="ic", hold_window=20e-6, standby_offset=0.1)
    assert "pwl" not in deck and "tran 100p 2.0003e-05 " in deck


def test_render_checks_the_deck(render, monkeypatch):
    monkeypatch.delitem(benchtimes.RULES["drift"], "zero_qb_min")
    with pytest.raises(BenchError, match="drift: measure zero_qb_min has no timing rule"):
        render("drift")


@pytest.mark.parametrize("bench, measure, old, limit, past", [
    # run
    ("read", "one_low_max", "to=9.9n", "to=10n", "to=10.01n"),
    ("read", "one_low_max", "from=1.1n", "from=0", "from=-1p"),
    # evaluation of a segment, at both of its ends
    ("cim", "out_c_eval", "at=2.9n", "at=3.0n", "at=3.01n"),
    ("cim", "out_start", "at=1.5n", "at=1.5n", "at=1.49n"),
    ("cim", "victim_v", "to=3.0n", "to=4.0n", "to=4.01n"),
    ("cim", "t_out", "td=1.5n", "td=3n", "td=3.01n"),
    ("read", "one_bl", "at=6.2n", "at=6.2n", "at=6.21n"),
    ("bitline_low", "one_gap_max", "from=1.02u", "from=1.015u", "from=1.01u"),
    # quiet end of the run
    ("read", "one_q_end", "at=9.9n", "at=7.05n", "at=7.04n"),
    ("write", "w1_end", "at=7.9n", "at=8n", "at=8.01n"),
    # window spanning every edge of one source
    ("read", "one_low_max", "from=1.1n", "from=1.1n", "from=1.11n"),
    ("read", "zero_low_max", "to=9.9n", "to=6.3n", "to=6.29n"),
    ("bitline_low", "one_high_min", "from=10n", "from=10n", "from=10.1n"),
    ("bitline_low", "zero_high_min", "to=2.1019000000000003e-05", "to=1.01005u", "to=1.01u"),
    # energy window
    ("cim", "a_energy", "to=5.9n", "to=6n", "to=6.01n"),
    ("cim", "a_energy", "to=5.9n", "to=4.1n", "to=4.09n"),
    ("read", "one_energy", "from=1.0n", "from=1n", "from=1.01n"),
    ("write", "w1_energy", "to=7.9n", "to=8e-09", "to=8.001n"),
])
def test_each_rule_passes_at_its_limit_and_fails_just_past_it(decks, bench, measure, old, limit, past):
    benchtimes.check(bench, edit(decks[bench], measure, old, limit))
    with pytest.raises(BenchError, match=f"^{bench}: measure {measure} {re.escape(past)} "):
        benchtimes.check(bench, edit(decks[bench], measure, old, past))


def test_span_of_segments(decks, monkeypatch):
    monkeypatch.setitem(benchtimes.RULES["cim"], "victim_v", benchtimes.During("vprst", 0, 1))
    benchtimes.check("cim", edit(decks["cim"], "victim_v", "from=1.0n to=3.0n", "from=0 to=4n"))
    with pytest.raises(BenchError, match=r"victim_v to=4.01n lies outside the evaluation of vprst's segments 0 to 1 "
                                         r"\(0 to 4 ns\)"):
        benchtimes.check("cim", edit(decks["cim"], "victim_v", "to=3.0n", "to=4.01n"))


@pytest.mark.parametrize("bench, measure, old, new, message", [
    ("cim", "out_c_eval", "at=2.9n", "at=5.8n",
     r"cim: measure out_c_eval at=5.8n lies outside the evaluation of vin_a's segment 1 \(1.5 to 3 ns\)"),
    ("cim", "out_least", "to=2.9n", "to=5.8n", "cim: measure out_least to=5.8n lies outside the evaluation"),
    ("cim", "victim_v", "to=3.0n", "to=6n", r"cim: measure victim_v to=6n lies outside .* vprst's segment 1"),
    ("cim", "a_energy", "to=5.9n", "to=6.5n", r"cim: measure a_energy to=6.5n lies outside the run \(0 to 6 ns\)"),
    ("read", "one_energy", "from=1.0n", "from=2n", "read: measure one_energy from=2n starts after vpch's first edge"),
    ("write", "w1_energy", "to=7.9n", "to=8.5n", "write: measure w1_energy to=8.5n lies outside the run"),
    ("read", "zero_low_max", "from=1.1n", "from=2.2n",
     r"read: measure zero_low_max from=2.2n starts after vwl's first edge at 1.1 ns"),
])
def test_reported_mutations_fail(decks, bench, measure, old, new, message):
    with pytest.raises(BenchError, match=message):
        benchtimes.check(bench, edit(decks[bench], measure, old, new))


@pytest.mark.parametrize("bench, old, new, message", [
    ("cim", ".endc", "meas tran out_e_eval find v(out_a) at=2.9n\n.endc", "cim: measure out_e_eval has no timing rule"),
    ("read", "tran 10p 10n 0 20p\n", "", "read: the deck has no tran line"),
    ("read", "tran 10p 10n 0 20p\n", "tran 10p 10n 0 20p\ntran 10p 10n 0 20p\n", "read: the deck has 2 tran lines"),
    ("cim", "at=2.9n", "at=2.9x", "cim: measure out_a_eval at=2.9x is not a time"),
    ("write", "tran 10p 8n", "tran 10p {stop}", "write: the tran line's stop '{stop}' is not a time"),
    ("cim", "4.05n {vdd})", "4.05n)", "cim: the pwl of vprst has 9 numbers"),
    ("drift", "meas tran one_qb_max", "meas tran {name}", "drift: cannot read the measure's name"),
    ("cim", "vin_a in_drive_a", "vin_e in_drive_a", "cim: measure out_start is timed by vin_a, which the deck does not"),
    ("read", "vwl wl_drive 0 pwl(", "vwl wl_drive 0 1.1\n* pwl(",
     "read: measure one_low_max is timed by vwl, which is not a pwl"),
    ("read", "max v(xcim4t2t_one.qb) from=1.1n to=9.9n", "max v(xcim4t2t_one.qb) to=9.9n",
     "read: measure one_low_max needs exactly one from= and one to="),
    ("read", "max v(xcim4t2t_one.qb) from=1.1n to=9.9n", "max v(xcim4t2t_one.qb) from=1.1n to=0 to=9.9n",
     "read: measure one_low_max names to= twice"),
    ("cim", "when out_checked=0.5 fall=1 td=1.5n", "when out_checked=0.5 fall=1 td=1.5n td=1.6n",
     "cim: measure t_out names td= twice"),
    ("read", "vwl wl_drive 0 pwl(", "vwl wl_drive 0 pwl(0 {vdd} 9n {vdd})\n* (",
     "read: measure one_low_max is timed by vwl, which does not switch"),
])
def test_broken_deck_fails(decks, bench, old, new, message):
    assert old in decks[bench]
    with pytest.raises(BenchError, match=message):
        benchtimes.check(bench, decks[bench].replace(old, new, 1))


def test_trig_and_targ_may_each_give_a_delay():
    deck = "\n".join(["trig targ", "vin in 0 pwl(0 0 1n 0 1.1n 1)", ".control", "tran 10p 5n",
                      "meas tran tpd trig v(in) val=0.5 rise=1 td=0.5n targ v(out) val=0.5 fall=1 td=0.5n", ".endc"])
    parsed = benchtimes.parse("cim", deck)
    assert [time for _, _, time in parsed.measures[0].times] == pytest.approx([0.5e-9, 0.5e-9])
    with pytest.raises(BenchError, match="^cim: measure tpd names td= twice$"):
        benchtimes.parse("cim", deck.replace("td=0.5n targ", "td=0.5n td=1n targ"))
