from pathlib import Path

import gdstk
import pytest

from elmsize import kit, sizes
from elmsize.layout import build, cim4t2t

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"WL": 8, "VSS": 8, "PL": 8, "IN": 10, "VDD": 10, "BL": 30, "BLB": 30}
ALLOWED = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0),
           (50, 0), (66, 0), (67, 0), (31, 0), (189, 4)}


@pytest.fixture(scope="module")
def drawn():
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    cell, plan = cim4t2t.draw(loaded, kit.load("ihp-sg13g2"))
    return loaded, cell, plan


def test_every_port_is_labelled_on_its_metal(drawn):
    _, cell, _ = drawn
    labels = {label.text: label for label in cell.labels}
    assert set(labels) == set(PORTS)
    for name, layer in PORTS.items():
        label = labels[name]
        assert label.layer == layer and label.texttype == 25
        shapes = [polygon for polygon in cell.polygons if polygon.layer == layer and polygon.datatype == 0]
        assert any(gdstk.inside([label.origin], polygon)[0] for polygon in shapes), name


def test_only_logic_layers_are_drawn(drawn):
    _, cell, _ = drawn
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert layers <= ALLOWED
    assert (25, 0) not in layers


def test_plan_area_is_the_drawn_pitch(drawn):
    loaded, cell, plan = drawn
    boundary = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (189, 4)]
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    assert (x0, y0) == (0, 0)
    assert cim4t2t.area_um2(loaded) == pytest.approx((x1 - x0) * (y1 - y0))
    assert plan.pitch == pytest.approx(plan.width / 8)


def test_wider_access_devices_widen_the_cell(drawn, tmp_path):
    loaded, _, plan = drawn
    text = (ROOT / "sizes" / "cim4t2t.toml").read_text()
    wide = sizes.parse(text.replace("mp1 = { w = 3.0", "mp1 = { w = 4.0").replace("mp2 = { w = 3.0", "mp2 = { w = 4.0"))
    _, wide_plan = cim4t2t.draw(wide, kit.load("ihp-sg13g2"))
    assert wide_plan.height > plan.height
    assert cim4t2t.area_um2(wide) > cim4t2t.area_um2(loaded)


def test_long_nmos_devices_that_do_not_fit_are_refused():
    text = (ROOT / "sizes" / "cim4t2t.toml").read_text()
    long = sizes.parse(text.replace("mn1 = { w = 0.15, l = 0.13", "mn1 = { w = 0.15, l = 1.0"))
    with pytest.raises(cim4t2t.LayoutError, match="device.mnm and device.mn1 are too long"):
        cim4t2t.draw(long, kit.load("ihp-sg13g2"))


def test_build_writes_the_cell_and_its_tile(tmp_path):
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    plan = build.write(loaded, kit.load("ihp-sg13g2"), "cim4t2t", tmp_path)
    tile = gdstk.read_gds(tmp_path / "cim4t2t_tile3x3.gds")
    top = [cell for cell in tile.top_level()]
    assert [cell.name for cell in top] == ["cim4t2t_tile3x3"]
    origins = sorted((round(ref.origin[0], 4), round(ref.origin[1], 4)) for ref in top[0].references)
    expected = sorted((round(i * plan.width, 4), round(j * plan.height, 4)) for i in range(3) for j in range(3))
    assert origins == expected
