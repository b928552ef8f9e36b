from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from elmsize import kit as kits
from elmsize import sizes as sizing
from elmsize.layout import build, bus, cim4t2t
from elmsize.layout.cim4t2t import Plan

ROOT = Path(__file__).resolve().parents[1]
LAYER_NUMBERS = {"Metal4": 50, "Metal5": 67}


@pytest.fixture(scope="module")
def drawn():
    return cim4t2t.draw(sizing.load(ROOT / "sizes" / "cim4t2t.toml"), kits.load("ihp-sg13g2"))


def write(cell, plan, rows, folder):
    top = bus.column(cell, plan, rows)
    library = build.library()
    library.add(cell, top)
    path = folder / f"{top.name}.gds"
    library.write_gds(path)
    return path, top.name


def test_column_stacks_by_translation(drawn):
    cell, plan = drawn
    top = bus.column(cell, plan, 3)
    assert top.name == "cim4t2t_column3"
    assert [reference.origin for reference in top.references] == [(0, 0), (0, plan.height), (0, 2 * plan.height)]
    assert all(reference.rotation == 0 and not reference.x_reflection for reference in top.references)
    with pytest.raises(bus.BusError):
        bus.column(cell, plan, 0)


def test_eight_rows_tap_every_row(drawn, tmp_path):
    cell, plan = drawn
    path, name = write(cell, plan, 8, tmp_path)
    assert bus.bottom_map(path, name, plan, 8) == {position: position for position in range(8)}


def test_three_rows_leave_upper_positions_open(drawn, tmp_path):
    cell, plan = drawn
    path, name = write(cell, plan, 3, tmp_path)
    expected = {0: 0, 1: 1, 2: 2, 3: None, 4: None, 5: None, 6: None, 7: None}
    assert bus.bottom_map(path, name, plan, 3) == expected


def test_missing_jog_via_breaks_the_map(drawn, tmp_path):
    cell, plan = drawn
    faulty = cell.copy("cim4t2t_fault", deep_copy=True)
    x, y = plan.bus_x[4], plan.bus_y[3]
    vias = [polygon for polygon in faulty.polygons if polygon.layer == 66 and _contains(polygon, x, y)]
    assert len(vias) == 1
    faulty.remove(*vias)
    path, name = write(faulty, plan, 8, tmp_path)
    found = bus.bottom_map(path, name, plan, 8)
    assert found == {0: 0, 1: 1, 2: 2, 3: 3, 4: None, 5: None, 6: None, 7: None}


def _contains(polygon, x, y):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0 < x < x1 and y0 < y < y1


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
            bus.bottom_map(path, "cim4t2t_column8", plan, 8)


def test_missing_label_and_bare_position_raise(drawn, tmp_path):
    cell, plan = drawn
    unlabelled = cell.copy("cim4t2t_unlabelled", deep_copy=True)
    unlabelled.remove(*[label for label in unlabelled.labels if label.text == "PL"])
    path, name = write(unlabelled, plan, 2, tmp_path)
    with pytest.raises(bus.BusError, match="no PL label"):
        bus.bottom_map(path, name, plan, 2)
    path, name = write(cell, plan, 2, tmp_path)
    # x = 2.5 falls between the Metal5 track at 2.22 and the Metal4 track at 2.795
    shifted = replace(plan, bus_x=plan.bus_x[:7] + [2.5])
    with pytest.raises(bus.BusError, match="position 7 .* touches no metal"):
        bus.bottom_map(path, name, shifted, 2)


def test_layer_alternation_on_committed_plan(drawn):
    cell, plan = drawn
    layers = [_bottom_layer(cell, x) for x in plan.bus_x]
    assert layers == bus.track_layers(8)
    assert bus.layer_alternation(plan, layers) == []


def _bottom_layer(cell, x):
    for name, number in LAYER_NUMBERS.items():
        polygons = [polygon for polygon in cell.polygons if polygon.layer == number]
        if gdstk.inside([(x, 0.05)], polygons)[0]:
            return name
    return None


def test_layer_alternation_finds_faults():
    def plan(xs):
        return Plan(4.6, 3.77, 0.575, xs, [0.6] * (len(xs) - 1))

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
