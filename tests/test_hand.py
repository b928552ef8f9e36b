from pathlib import Path

import pytest

from elmsize import kit, sizes, spice
from elmsize.benches import Corner
from elmsize.sizing import hand

ROOT = Path(__file__).resolve().parent.parent
BOUNDS_TEXT = (ROOT / "sizes" / "cim4t2t.bounds.toml").read_text()
COMMITTED = {"mn1": (0.15, 0.13), "mn2": (0.15, 0.13), "mp1": (3.0, 0.13), "mp2": (3.0, 0.13)}
# not the committed sizing: wider access devices, scaled from their 3.0 um characterisation
OTHER = {"mn1": (0.15, 0.13), "mn2": (0.15, 0.13), "mp1": (6.0, 0.13), "mp2": (6.0, 0.13)}
OTHER_OFFSET = 0.6
TOLERANCE = 0.25


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    bounds = hand.load_bounds()
    chosen_kit = kit.load("ihp-sg13g2").check_installed()
    found = hand.characterise(COMMITTED, bounds.hand, (0.5, OTHER_OFFSET), hand.load_corners(), chosen_kit,
                              tmp_path_factory.mktemp("hand"), jobs=3)
    return bounds, chosen_kit, found


def _cell_currents(folder, chosen_kit, corner, w_access, w_driver, wl, q, qb):
    # Each drain reaches the forced node through its own 0 V source, because gate tunneling at -40 C is a
    # third to a half of the drain current and only the drain current acts on Q.
    deck = f"""cell arrangement of mp1 and mn1 at {corner.name}
.lib {chosen_kit.model_dir / chosen_kit.corner_library} mos_{corner.process}
.temp {corner.temp:g}
vdd vdd 0 {corner.vdd}
vbl bl 0 {corner.vdd}
vvss vss 0 0
vwl wl 0 {wl}
vq q 0 {q}
vqb qb 0 {qb}
vaccess q_access q 0
vdriver q q_driver 0
xmp1 q_access wl bl vdd sg13_lv_pmos w={w_access}u l=0.13u
xmn1 q_driver qb vss vss sg13_lv_nmos w={w_driver}u l=0.13u
.control
op
let access = i(vaccess)
let driver = i(vdriver)
print access
print driver
.endc
.end
"""
    found = spice.run(deck, folder, chosen_kit, expect=("access", "driver"))
    return found["access"][0], found["driver"][0]


@pytest.mark.parametrize("name", ["hold", "read", "write"])
def test_ratio_matches_the_cell_arrangement(name, characterised, tmp_path):
    bounds, chosen_kit, found = characterised
    ratio = hand.evaluate(found, OTHER, OTHER_OFFSET, bounds.hand)[name]
    corner = Corner.parse(ratio.corner)
    vdd = corner.vdd
    levels = {
        "hold": dict(wl=vdd, q=vdd - bounds.hand.hold_drop_v, qb=0.0),
        "read": dict(wl=vdd - OTHER_OFFSET, q=bounds.hand.read_disturb_v, qb=vdd),
        "write": dict(wl=0.0, q=bounds.hand.write_trip * vdd, qb=vdd),
    }[name]
    access, driver = _cell_currents(tmp_path, chosen_kit, corner, OTHER["mp1"][0], OTHER["mn1"][0], **levels)
    simulated = driver / access if name == "read" else access / driver
    swapped = 1.0 / simulated
    assert abs(simulated / ratio.value - 1) < TOLERANCE, (ratio, simulated)
    assert abs(swapped / ratio.value - 1) > TOLERANCE, (ratio, swapped)


def test_least_picks_the_least_in_both_orders():
    assert hand.least({"ss_1p08_m40": 1.9, "fs_1p32_85": 1.2}) == ("fs_1p32_85", 1.2)
    assert hand.least({"fs_1p32_85": 1.2, "ss_1p08_m40": 1.9}) == ("fs_1p32_85", 1.2)
    assert hand.least({"ss_1p08_m40": 1.2, "fs_1p32_85": 1.9}) == ("ss_1p08_m40", 1.2)
    assert hand.least({"fs_1p32_85": 1.9, "ss_1p08_m40": 1.2}) == ("ss_1p08_m40", 1.2)


def _table(n_off=1e-9, p_off=1e-10, n_on=1e-4, p_read=2e-5, p_on=3e-4, offsets=(0.5,)):
    table = {}
    for access, driver in hand.SIDES:
        table |= {f"{driver}_off": n_off, f"{driver}_read": n_on, f"{driver}_write": n_on,
                  f"{access}_off": p_off, f"{access}_write": p_on}
        table |= {f"{access}_read_{hand.millivolts(offset)}": p_read for offset in offsets}
    return table


def _characterisation(tables, offsets=(0.5,)):
    return hand.Characterisation(dict(COMMITTED), tuple(offsets), tables)


@pytest.mark.parametrize("first, second, binding", [(1e-9, 2e-9, "fs_1p32_85"), (2e-9, 1e-9, "ss_1p32_85")])
def test_binding_corner_of_a_ratio_in_both_orders(first, second, binding):
    # driver off current for hold, access read current for read: the greater current binds
    tables = {"ss_1p32_85": _table(n_off=first, p_read=first * 1e4),
              "fs_1p32_85": _table(n_off=second, p_read=second * 1e4)}
    ratios = hand.evaluate(_characterisation(tables), COMMITTED, 0.5, hand.load_bounds().hand)
    assert ratios["hold"].corner == binding
    assert ratios["read"].corner == binding


def test_hold_ratio_is_taken_at_the_hottest_corners_only():
    tables = {"fs_1p32_m40": _table(n_off=1e-8), "fs_1p32_85": _table(n_off=1e-9),
              "tt_1p20_27": _table(n_off=1e-8, p_read=1e-3)}
    ratios = hand.evaluate(_characterisation(tables), COMMITTED, 0.5, hand.load_bounds().hand)
    assert ratios["hold"].corner == "fs_1p32_85"
    assert ratios["read"].corner == "tt_1p20_27"


@pytest.mark.parametrize("scale, met", [(0.999, False), (1.001, True)])
def test_ratio_just_past_its_target(scale, met):
    targets = hand.load_bounds().hand
    # per-um currents that put each ratio at scale times its target for the committed widths
    n_width, p_width = COMMITTED["mn1"][0], COMMITTED["mp1"][0]
    table = _table(
        n_off=1e-9, p_off=scale * targets.hold_ratio * 1e-9 * n_width / p_width,
        n_on=1e-4, p_read=1e-4 * n_width / (scale * targets.read_ratio * p_width),
        p_on=scale * targets.write_ratio * 1e-4 * n_width / p_width,
    )
    ratios = hand.evaluate(_characterisation({"tt_1p20_27": table}), COMMITTED, 0.5, targets)
    for name in ("hold", "read", "write"):
        assert ratios[name].value == pytest.approx(scale * ratios[name].target)
        assert ratios[name].met is met
    assert hand.Ratio("read", 1.4999, 1.5, "ff_1p08_85").met is False
    assert hand.Ratio("read", 1.5001, 1.5, "ff_1p08_85").met is True


def test_solve_rounds_the_access_width_up_and_takes_the_largest_safe_offset():
    bounds = hand.load_bounds()
    offsets = bounds.read_offset.grid()
    table = _table(p_off=1e-10, offsets=offsets)
    # access off current per um that needs 4.02 um for the hold target
    table["mp1_off"] = table["mp2_off"] = bounds.hand.hold_ratio * 1e-9 * 0.15 / 4.02
    for offset in offsets:
        # read current per um that rises with the offset, the target met up to 0.45 V
        current = 1e-4 * 0.15 / (bounds.hand.read_ratio * 4.05) * (0.999 if offset <= 0.45 else 1.01 + offset)
        table[f"mp1_read_{hand.millivolts(offset)}"] = table[f"mp2_read_{hand.millivolts(offset)}"] = current
    start = dict(COMMITTED, mpm=(0.3, 0.13), mnk=(0.15, 1.0))
    chosen, offset, ratios, notes = hand.solve(_characterisation({"tt_1p20_27": table}, offsets), start, 0.5, bounds)
    assert chosen["mp1"] == chosen["mp2"] == (4.05, 0.13)
    assert chosen["mn1"] == (0.15, 0.13) and chosen["mnk"] == (0.15, 1.0)
    assert offset == 0.45
    assert ratios["hold"].met and ratios["read"].met and notes == ()


def test_solve_reports_a_target_out_of_the_bounds():
    bounds = hand.load_bounds()
    offsets = bounds.read_offset.grid()
    table = _table(p_off=1e-13, offsets=offsets)
    chosen, offset, ratios, notes = hand.solve(_characterisation({"fs_1p32_85": table}, offsets), COMMITTED, 0.5,
                                               bounds)
    assert chosen["mp1"][0] == bounds.access_w.high
    assert offset == bounds.read_offset.low
    assert not ratios["hold"].met
    assert any("hold ratio" in note and "fs_1p32_85" in note and f"access_w at {bounds.access_w.high}" in note
               for note in notes)


def test_start_point_text_is_a_sizes_file():
    committed = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    chosen = {name: (device.w, device.l) for name, device in committed.devices.items()} | {"mp1": (7.05, 0.13)}
    ratios = {name: hand.Ratio(name, 2.0, 1.5, "fs_1p32_85") for name in ("hold", "read", "write")}
    text = hand.StartPoint("4t2t", "ihp-sg13g2", chosen, 0.55, ratios, (), "sizes/cim4t2t.toml").text()
    assert text.startswith("# ")
    assert 'generated_by = "elmsize size --hand"' in text and "hand start point" in text
    loaded = sizes.parse(text)
    assert loaded["mp1"].w == 7.05 and loaded["mn1"].w == committed["mn1"].w and loaded.read_offset_v == 0.55


def _bounds_file(tmp_path, text):
    path = tmp_path / "cim4t2t.bounds.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, key", [
    ("[hand]", "[hand", "not valid TOML"),
    ("read_ratio = 1.5\n", "", "'hand.read_ratio'"),
    ("[hand]", "[notes]", "missing key 'hand'"),
    ("write_trip = 0.5", 'write_trip = "half"', "hand.write_trip must be a number"),
])
def test_bad_bounds_name_the_file_and_key(tmp_path, capsys, old, new, key):
    assert old in BOUNDS_TEXT
    path = _bounds_file(tmp_path, BOUNDS_TEXT.replace(old, new))
    with pytest.raises(hand.HandError, match=key) as raised:
        hand.load_bounds(path)
    assert str(path) in str(raised.value)
    assert hand.command(ROOT / "sizes" / "cim4t2t.toml", path, folder=tmp_path / "runs") == 2
    assert str(path) in capsys.readouterr().err


def test_missing_bounds_file_fails(tmp_path):
    with pytest.raises(hand.HandError, match="cannot be read"):
        hand.load_bounds(tmp_path / "none.toml")


def test_bad_corner_name_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt_1p20_27"\n\n[[corner]]\nname = "xx_1p20_27"\n')
    with pytest.raises(hand.HandError, match=r"limits.toml: corner\[1\].name"):
        hand.load_corners(path)
    with pytest.raises(hand.HandError, match="tt_1p2"):
        hand.currents_at(["tt_1p2"], lambda corner: [], kit.load("ihp-sg13g2"), tmp_path / "runs")


def test_too_many_jobs_fail(tmp_path):
    with pytest.raises(hand.HandError, match="jobs = 4"):
        hand.currents_at(["tt_1p20_27"], lambda corner: [], kit.load("ihp-sg13g2"), tmp_path, jobs=4)


def test_a_current_the_wrong_way_fails(tmp_path):
    probes = [hand.Probe("mn1_off", "nmos", 0.15, 0.13, 1.2, 0.0, 0.0, 0.0),
              hand.Probe("mn1_back", "nmos", 0.15, 0.13, 0.0, 1.2, 0.5, 0.0)]
    with pytest.raises(hand.HandError, match="mn1_back .* conducts the wrong way"):
        hand.currents(probes, Corner.parse("tt_1p20_27"), kit.load("ihp-sg13g2"), tmp_path)
