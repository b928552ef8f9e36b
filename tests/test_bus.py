from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from elmsize import kit as kits
from elmsize import sizes as sizing
from elmsize.layout import build, bus, cim4t2t
from elmsize.layout.cim4t2t import Plan

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.load("ihp-sg13g2")
LAYER_NUMBERS = {"Metal4": 50, "Metal5": 67}


@pytest.fixture(scope="module")
def drawn():
    return cim4t2t.draw(sizing.load(ROOT / "sizes" / "cim4t2t.toml"), KIT)


def write(cell, plan, rows, folder, tap=None, monkeypatch=None):
    if tap is not None:
        monkeypatch.setattr(build, "tap", tap)
    top = build.column(cell, plan, f"{cell.name}_column{rows}", KIT, rows)
    library = build.library()
    library.add(cell, top)
    path = folder / f"{top.name}.gds"
    library.write_gds(path)
    return path, top.name


def test_column_mirrors_every_other_row(drawn):
    cell, plan = drawn
    top = build.column(cell, plan, "cim4t2t_column3", KIT, 3)
    placed = [(reference.origin, reference.x_reflection) for reference in top.references]
    assert placed == [((0, 0), False), ((0, 2 * plan.height), True), ((0, 2 * plan.height), False)]
    for rows in (0, 9, True, 2.0):
        with pytest.raises(ValueError):
            build.column(cell, plan, "cim4t2t_column", KIT, rows)
    with pytest.raises(ValueError):
        build.column(cell, plan, "cim4t2t_column", KIT, 8, 0)


def test_a_second_column_carries_its_own_bus(drawn):
    cell, plan = drawn
    top = build.column(cell, plan, "cim4t2t_column8x2", KIT, 8, 2)
    texts = {label.text: label.origin for label in top.labels if label.layer in LAYER_NUMBERS.values()}
    assert sorted(texts) == sorted(f"PL_{row}_{column}" for row in range(8) for column in range(2))
    assert texts["PL_7_1"][0] == pytest.approx(plan.width + plan.bus_x[7])


def test_eight_rows_reach_their_own_tracks(drawn, tmp_path):
    cell, plan = drawn
    path, name = write(cell, plan, 8, tmp_path)
    assert bus.track_map(path, name, plan, 8) == {position: position for position in range(8)}


def test_three_rows_leave_the_upper_tracks_open(drawn, tmp_path):
    cell, plan = drawn
    path, name = write(cell, plan, 3, tmp_path)
    expected = {0: 0, 1: 1, 2: 2, 3: None, 4: None, 5: None, 6: None, 7: None}
    assert bus.track_map(path, name, plan, 3) == expected


def test_swapped_or_missing_taps_show_in_the_map(drawn, tmp_path, monkeypatch):
    cell, plan = drawn
    original = build.tap

    def swapped(top, kit, position, y, layout_plan, offset=0.0):
        original(top, kit, {2: 5, 5: 2}.get(position, position), y, layout_plan, offset)

    path, name = write(cell, plan, 8, tmp_path, swapped, monkeypatch)
    found = bus.track_map(path, name, plan, 8)
    assert found[2] == 5 and found[5] == 2

    def missing(top, kit, position, y, layout_plan, offset=0.0):
        if position != 6:
            original(top, kit, position, y, layout_plan, offset)

    path, name = write(cell, plan, 8, tmp_path, missing, monkeypatch)
    assert bus.track_map(path, name, plan, 8)[6] is None


def test_two_rows_on_one_track_raise(drawn, tmp_path, monkeypatch):
    cell, plan = drawn
    original = build.tap

    def doubled(top, kit, position, y, layout_plan, offset=0.0):
        original(top, kit, 4 if position == 3 else position, y, layout_plan, offset)

    path, name = write(cell, plan, 8, tmp_path, doubled, monkeypatch)
    with pytest.raises(bus.BusError, match="position 4 joins the PL of rows 3, 4"):
        bus.track_map(path, name, plan, 8)


def test_bad_input_raises(drawn, tmp_path):
    cell, plan = drawn
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a layout\n")
    lone = tmp_path / "lone.gds"
    library = build.library()
    library.add(cell)
    library.write_gds(lone)
    cases = [(garbled, "not a GDS"), (tmp_path / "absent.gds", "missing"), (lone, "no cell")]
    for path, message in cases:
        with pytest.raises(bus.BusError, match=message):
            bus.track_map(path, "cim4t2t_column8", plan, 8)
    with pytest.raises(bus.BusError, match="positive whole number"):
        bus.track_map(lone, "cim4t2t", plan, 0)


def test_missing_label_and_bare_position_raise(drawn, tmp_path):
    cell, plan = drawn
    path, name = write(cell, plan, 2, tmp_path)
    library = gdstk.read_gds(path)
    top = [found for found in library.cells if found.name == name][0]
    top.remove(*[label for label in top.labels if label.text == "PL_1" and label.layer == 8])
    unlabelled = tmp_path / "unlabelled.gds"
    library.write_gds(unlabelled)
    with pytest.raises(bus.BusError, match="no PL label on Metal1 in row 1"):
        bus.track_map(unlabelled, name, plan, 2)
    # half a pitch off every track lands between a Metal4 and a Metal5 track
    shifted = replace(plan, bus_x=plan.bus_x[:7] + [plan.bus_x[6] + plan.pitch / 2])
    with pytest.raises(bus.BusError, match="position 7 .* has no Metal5"):
        bus.track_map(path, name, shifted, 2)


def test_neighbouring_tracks_alternate_layers_in_the_column(drawn):
    cell, plan = drawn
    top = build.column(cell, plan, "cim4t2t_column8", KIT)
    layers = [_layer_at(top, x, 4 * plan.height) for x in plan.bus_x]
    assert layers == cim4t2t.bus_layers(8)
    assert bus.layer_alternation(plan, layers) == []
    gaps = [round(right - left, 4) for left, right in zip(plan.bus_x, plan.bus_x[1:])]
    assert set(gaps) == {plan.pitch} and plan.pitch >= cim4t2t.BUS_MIN_PITCH


def _layer_at(top, x, y):
    found = [name for name, number in LAYER_NUMBERS.items()
             if gdstk.inside([(x, y)], [polygon for polygon in top.polygons if polygon.layer == number])[0]]
    assert len(found) == 1, (x, found)
    return found[0]


def test_layer_alternation_finds_faults():
    def plan(xs):
        return Plan(4.6, 3.77, 2, "above", xs)

    for xs in ([0.5, 1.1], [1.1, 0.5]):
        assert bus.layer_alternation(plan(xs)) == []
        faults = bus.layer_alternation(plan(xs), ["Metal4", "Metal4"])
        assert faults == ["positions 0 and 1 are neighbours on Metal4"]
    for xs in ([0.5, 0.65], [0.65, 0.5]):
        faults = bus.layer_alternation(plan(xs))
        assert len(faults) == 1 and "under the 0.2 um track width" in faults[0]
    assert bus.layer_alternation(plan([0.5, 0.7])) == []
    # alternating by index but not by place: positions 0 and 2 end up side by side on Metal4
    assert bus.layer_alternation(plan([0.0, 1.0, 0.5])) == ["positions 0 and 2 are neighbours on Metal4"]
    with pytest.raises(bus.BusError):
        bus.layer_alternation(plan([0.5, 1.1]), ["Metal4"])
