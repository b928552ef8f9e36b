import itertools

import klayout.db as db
import pytest

from elmsize import kit
from elmsize.layout import fill
from elmsize.layout.cim4t2t import LayoutError

KIT = kit.load("ihp-sg13g2")


@pytest.fixture(scope="module")
def drawn(committed_array):
    folder, array_plan, _, top = committed_array
    return folder / "gds" / "cim4t2t_array8x8.gds", array_plan, top


def filler_boxes(top, name):
    layer = KIT.layer(f"{name}:filler")
    return [tuple(value for corner in polygon.bounding_box() for value in corner) for polygon in top.polygons
            if (polygon.layer, polygon.datatype) == (layer.number, layer.datatype)]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


# where the fill goes

def test_every_filled_layer_gets_fill_and_none_lies_in_a_bitcell_or_the_outline(drawn):
    _, array_plan, top = drawn
    bitcells = [tuple(value for corner in reference.bounding_box() for value in corner)
                for reference in top.references if reference.cell.name in ("cim4t2t", "cim4t2t_dummy")]
    assert len(bitcells) == 100
    outline = array_plan.fill_plan.outline
    for name in fill.windows(KIT):
        boxes = filler_boxes(top, name)
        assert boxes, name
        for box in boxes:
            assert not overlaps(box, outline), (name, box)
            assert not any(overlaps(box, cell) for cell in bitcells), (name, box)


def test_each_layer_keeps_its_rule_distance_from_the_array(drawn):
    _, array_plan, top = drawn
    outline = array_plan.fill_plan.outline
    least = {"Activ": max(KIT.rule("AFil.c"), KIT.rule("AFil.d")), "GatPoly": max(KIT.rule("GFil.d"), KIT.rule("GFil.e")),
             "TopMetal1": KIT.rule("TM1Fil.c"), "TopMetal2": KIT.rule("TM2Fil.c")}
    for name in fill.LOWER_METALS:
        least[name] = KIT.rule("MFil.c")
    for name, distance in least.items():
        assert min(gap(box, outline) for box in filler_boxes(top, name)) >= distance - 1e-6, name


# the kit's fill shape rules (main and extra decks)

@pytest.mark.parametrize("name, least_width, most_width, least_space", [
    ("Activ", 1.0, 5.0, 0.42), ("GatPoly", 0.7, 5.0, 0.8),
    *[(metal, 1.0, 5.0, 0.42) for metal in fill.LOWER_METALS],
    ("TopMetal1", 5.0, 10.0, 3.0), ("TopMetal2", 5.0, 10.0, 3.0),
])
def test_fill_shapes_meet_the_kits_width_and_space(drawn, name, least_width, most_width, least_space):
    _, _, top = drawn
    boxes = filler_boxes(top, name)
    for box in boxes:
        width, height = box[2] - box[0], box[3] - box[1]
        assert least_width - 1e-6 <= min(width, height) and max(width, height) <= most_width + 1e-6, (name, box)
    for a, b in itertools.combinations(boxes, 2):
        assert gap(a, b) >= least_space - 1e-6, (name, a, b)


def test_each_gatpoly_bar_crosses_one_activ_square_past_both_sides(drawn):
    _, _, top = drawn
    squares, bars = filler_boxes(top, "Activ"), filler_boxes(top, "GatPoly")
    assert len(squares) == len(bars)
    # GFil.j of the kit's extra rules; the rule table's GFil_j holds another figure
    cap = 0.18
    for square in squares:
        crossing = [bar for bar in bars if overlaps(bar, square)]
        assert len(crossing) == 1, square
        bar = crossing[0]
        assert square[0] - bar[0] >= cap - 1e-6 and bar[2] - square[2] >= cap - 1e-6
        assert square[1] < bar[1] and bar[3] < square[3]


# densities

def test_densities_agree_with_a_second_count_on_the_written_gds(drawn):
    path, array_plan, _ = drawn
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extent = top.dbbox()
    x0, y0, x1, y1 = array_plan.fill_plan.tile
    assert (extent.left, extent.bottom, extent.right, extent.top) == pytest.approx((x0, y0, x1, y1), abs=1e-6)
    for name, computed in array_plan.fill_plan.after.items():
        layer = KIT.layer(name)
        region = db.Region()
        for datatype in (layer.datatype, kit.FILLER_DATATYPE):
            index = layout.find_layer(layer.number, datatype)
            if index is not None:
                region += db.Region(top.begin_shapes_rec(index))
        counted = region.merged().area() * layout.dbu ** 2 / (extent.width() * extent.height())
        assert counted == pytest.approx(computed, abs=5e-4), name


def test_every_layer_lands_inside_its_window_with_the_margin(drawn):
    _, array_plan, _ = drawn
    for name, (low, high) in fill.windows(KIT).items():
        assert low + fill.MARGIN <= array_plan.fill_plan.after[name] <= high - fill.MARGIN, name


def test_the_ring_is_the_narrowest_step_that_meets_every_window(drawn):
    _, array_plan, _ = drawn
    fill_plan = array_plan.fill_plan
    outline = fill_plan.outline
    areas = {name: value * (outline[2] - outline[0]) * (outline[3] - outline[1])
             for name, value in fill_plan.before.items()}
    assert fill.fit(KIT, areas, outline, fill_plan.ring)[0] is not None
    narrower, missed = fill.fit(KIT, areas, outline, fill_plan.ring - fill.RING_STEP)
    assert narrower is None and missed


def test_a_layer_drawn_densely_takes_sparser_fill_than_one_drawn_thinly():
    outline = (0.0, 0.0, 50.0, 100.0)
    areas = {name: 0.4 * 5000.0 for name in fill.windows(KIT)}
    for thin, dense in (("Metal2", "Metal3"), ("Metal3", "Metal2")):
        areas[thin], areas[dense] = 0.0, 0.5 * 5000.0
        chosen, missed = fill._choose(KIT, areas, outline, 30.0)
        assert not missed
        assert chosen[dense] > chosen[thin], (thin, dense, chosen)


UNFILLED = {"Activ": 0.431, "GatPoly": 0.181, "Metal1": 0.1435, "Metal2": 0.144, "Metal3": 0.0693, "Metal4": 0.1086,
            "Metal5": 0.1063, "TopMetal1": 0.0, "TopMetal2": 0.0}
OUTLINE = (0.0, -31.64, 53.6, 82.6)


def unfilled_areas():
    area = (OUTLINE[2] - OUTLINE[0]) * (OUTLINE[3] - OUTLINE[1])
    return {name: value * area for name, value in UNFILLED.items()}


def test_layers_that_no_ring_up_to_the_bound_serves_are_named(monkeypatch):
    # 10 um squares 3 um clear of the outline need a ring of 13 um, and 5 um metal squares one ring of 5.6 um
    # lift Metal3 only to about 25 %
    monkeypatch.setattr(fill, "RING_MAX", 10.0)
    with pytest.raises(LayoutError, match=r"at no ring: .*Metal3 .*TopMetal1 \(window 25 to 70"):
        fill.plan(KIT, unfilled_areas(), OUTLINE)


def test_layers_that_no_single_ring_serves_together_are_named(monkeypatch):
    # with only 2.2 um Activ squares (19 % of the ring) the drawn 43 % Activ falls under 37 % before the ring is wide
    # enough for top metal
    monkeypatch.setattr(fill, "ACTIV_SIDES", (2.2,))
    with pytest.raises(LayoutError, match=r"at best \(\d+(\.\d)? um\) outside: Activ \d+\.\d % \(window 35 to 55 % less the "
                                          r"margin\)$"):
        fill.plan(KIT, unfilled_areas(), OUTLINE)


# packing

def test_units_fit_from_either_end_centred_or_spread():
    assert fill._places(0.0, 10.6, 5.0, 0.6, "low") == pytest.approx([0.0, 5.6])
    assert fill._places(0.0, 10.59, 5.0, 0.6, "low") == pytest.approx([0.0])
    assert fill._places(0.0, 12.0, 5.0, 0.6, "high") == pytest.approx([1.4, 7.0])
    assert fill._places(0.0, 12.0, 5.0, 0.6, "centre") == pytest.approx([0.7, 6.3])
    assert fill._places(0.0, 12.0, 5.0, 0.6, "spread") == pytest.approx([0.0, 7.0])
    assert fill._places(0.0, 4.9, 5.0, 0.6, "spread") == []


def test_free_stretches_do_not_depend_on_the_order_of_the_blocks():
    blocks = [(2.0, 3.0), (5.0, 6.0), (5.5, 7.0)]
    expected = [(0.0, 2.0), (3.0, 5.0), (7.0, 10.0)]
    assert fill._free(0.0, 10.0, blocks) == expected
    assert fill._free(0.0, 10.0, blocks[::-1]) == expected
    assert fill._free(0.0, 10.0, [(-1.0, 11.0)]) == []
