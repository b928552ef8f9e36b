import dataclasses
import tomllib
from pathlib import Path

import gdstk
import pytest

from elmsize import kit, sizes
from elmsize.layout import build, cim4t2t

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"WL": 8, "VSS": 8, "PL": 8, "IN": 30, "VDD": 30, "BL": 10, "BLB": 10}
ALLOWED = {(1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0),
           (50, 0), (66, 0), (67, 0), (31, 0), (189, 4)}
SWEEP = sorted((ROOT / "tests" / "cases" / "sweep").glob("*.toml"))
KIT = kit.load("ihp-sg13g2")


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




@pytest.mark.parametrize("path", [ROOT / "sizes" / "cim4t2t.toml"] + SWEEP, ids=lambda path: path.stem)
def test_area_function_is_the_drawn_bounding_box(path):
    loaded = sizes.load(path)
    cell, plan = cim4t2t.draw(loaded, KIT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx(plan.box, abs=1e-6)
    assert cim4t2t.area_um2(loaded) == round((x1 - x0) * (y1 - y0), 4)
    assert plan.pitch == pytest.approx(plan.width / 8)


@pytest.mark.parametrize("path", [ROOT / "sizes" / "cim4t2t.toml"] + SWEEP, ids=lambda path: path.stem)
def test_only_what_the_mirrored_row_below_shares_is_past_the_pitch(path):
    cell, plan = cim4t2t.draw(sizes.load(path), KIT)
    layers = {}
    for polygon in cell.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for key, polygons in layers.items():
        (x0, y0), (x1, y1) = gdstk.Cell("box").add(*polygons).bounding_box()
        assert x0 >= -1e-6 and x1 <= plan.width + 1e-6 and y1 <= plan.height + 1e-6, key
        assert y0 >= -plan.overhang - 1e-6, key
        below = gdstk.boolean(polygons, gdstk.rectangle((-1, -1), (plan.width + 1, 0)), "and")
        if not below:
            continue
        # the part below the edge, mirrored, must already be drawn above it
        mirrored = [polygon.copy().mirror((0, 0), (1, 0)) for polygon in below]
        assert not gdstk.boolean(mirrored, polygons, "not", precision=1e-4), key
    (x0, y0), (x1, y1) = gdstk.Cell("nwell").add(*layers[(31, 0)]).bounding_box()
    assert (x0, x1, y1) == pytest.approx((0, plan.width, plan.height))


def _with(loaded, **changes):
    devices = dict(loaded.devices)
    for name, sizes_changed in changes.items():
        devices[name] = dataclasses.replace(devices[name], **sizes_changed)
    return dataclasses.replace(loaded, devices=devices)


def test_wider_access_devices_grow_the_cell(drawn):
    loaded, _, plan = drawn
    wide = _with(loaded, mp1={"w": loaded["mp1"].w + 1.0}, mp2={"w": loaded["mp2"].w + 1.0})
    assert cim4t2t.plan(wide).height > plan.height
    assert cim4t2t.area_um2(wide) > cim4t2t.area_um2(loaded)


def test_long_nmos_devices_grow_the_cell_instead_of_being_refused(drawn):
    loaded, _, _ = drawn
    long = _with(loaded, mn1={"l": 1.0})
    assert cim4t2t.area_um2(long) > cim4t2t.area_um2(loaded)


@pytest.mark.parametrize("path", [ROOT / "sizes" / "cim4t2t.toml"] + SWEEP, ids=lambda path: path.stem)
def test_the_smallest_drawable_plan_is_chosen(path):
    loaded = sizes.load(path)
    choices = cim4t2t._choices(loaded)
    assert len(choices) >= 2
    areas = [round(choice.width * (choice.height + cim4t2t.OVERHANG), 4) for choice in choices]
    assert cim4t2t.area_um2(loaded) == min(areas)


def test_build_writes_the_cell_its_tile_and_its_column(tmp_path):
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    plan = build.write(loaded, KIT, "cim4t2t", tmp_path)
    tile = gdstk.read_gds(tmp_path / "cim4t2t_tile3x3.gds")
    top = [cell for cell in tile.top_level()]
    assert [cell.name for cell in top] == ["cim4t2t_tile3x3"]
    placed = sorted((round(ref.origin[0], 4), round(ref.origin[1], 4), ref.x_reflection) for ref in top[0].references)
    # the middle row is mirrored, so the tile holds both row edges and every column edge
    expected = sorted((round(i * plan.width, 4), round(y * plan.height, 4), flip)
                      for i in range(3) for y, flip in ((0, False), (2, True), (2, False)))
    assert placed == expected
    for name in ("cim4t2t_column8", "cim4t2t_column8x2"):
        column = gdstk.read_gds(tmp_path / f"{name}.gds")
        assert [cell.name for cell in column.top_level()] == [name]


def test_tile_labels_each_of_its_ports_once_in_the_top_cell(tmp_path):
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    plan = build.write(loaded, KIT, "cim4t2t", tmp_path)
    library = gdstk.read_gds(tmp_path / "cim4t2t_tile3x3.gds")
    top = [cell for cell in library.top_level()][0]
    cell = [cell for cell in library.cells if cell.name == "cim4t2t"][0]
    texts = [label.text for label in top.labels]
    assert sorted(texts) == sorted(build.tile_ports()) and len(texts) == 23
    own = {label.text: label for label in cell.labels}
    # row 2, column 1: its product line label sits on the cell's own PL point
    label = [label for label in top.labels if label.text == "PL_2_1"][0]
    expected = (own["PL"].origin[0] + plan.width, own["PL"].origin[1] + 2 * plan.height)
    assert label.origin == pytest.approx(expected)
    assert (label.layer, label.texttype) == (own["PL"].layer, own["PL"].texttype)
    # row 1 is mirrored about its top edge
    label = [label for label in top.labels if label.text == "PL_1_2"][0]
    expected = (own["PL"].origin[0] + 2 * plan.width, 2 * plan.height - own["PL"].origin[1])
    assert label.origin == pytest.approx(expected)


def _instances(text):
    return {fields[0]: fields[1:-1] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("x_")}


def test_tile_schematic_joins_rows_and_columns_as_abutment_does():
    text = build.tile_schematic("cim4t2t")
    assert "generated by elmsize build" in text.splitlines()[1]
    instances = _instances(text)
    assert len(instances) == 9
    by_port = {port: {name: nets[index] for name, nets in instances.items()}
               for index, port in enumerate(build.PORTS)}
    assert by_port["WL"]["x_1_0"] == by_port["WL"]["x_1_2"] != by_port["WL"]["x_0_0"]
    assert by_port["IN"]["x_2_0"] == by_port["IN"]["x_2_1"] != by_port["IN"]["x_1_1"]
    assert by_port["BL"]["x_0_1"] == by_port["BL"]["x_2_1"] != by_port["BL"]["x_0_2"]
    assert by_port["BLB"]["x_0_1"] == by_port["BLB"]["x_2_1"] != by_port["BL"]["x_0_1"]
    assert len(set(by_port["PL"].values())) == 9
    assert set(by_port["VDD"].values()) == {"VDD"} and set(by_port["VSS"].values()) == {"VSS"}
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert header[1:] == ["cim4t2t_tile3x3"] + build.tile_ports()


def test_column_schematic_puts_row_k_on_track_k():
    text = build.column_schematic("cim4t2t")
    assert "generated by elmsize build" in text.splitlines()[1]
    instances = _instances(text)
    assert sorted(instances) == [f"x_{row}" for row in range(8)]
    by_port = {port: {name: nets[index] for name, nets in instances.items()}
               for index, port in enumerate(build.PORTS)}
    for row in range(8):
        assert by_port["PL"][f"x_{row}"] == f"PL_{row}"
        assert by_port["WL"][f"x_{row}"] == f"WL_{row}" and by_port["IN"][f"x_{row}"] == f"IN_{row}"
    assert set(by_port["BL"].values()) == {"BL"} and set(by_port["BLB"].values()) == {"BLB"}
    header = [line for line in text.splitlines() if line.startswith(".subckt")][0].split()
    assert header[1:] == ["cim4t2t_column8"] + build.column_ports()
    assert len(build.column_ports()) == 28


def test_block_schematic_shares_rows_and_keeps_each_column_apart():
    instances = _instances(build.block_schematic("cim4t2t"))
    assert len(instances) == 16
    by_port = {port: {name: nets[index] for name, nets in instances.items()}
               for index, port in enumerate(build.PORTS)}
    assert by_port["WL"]["x_5_0"] == by_port["WL"]["x_5_1"] == "WL_5"
    assert by_port["BL"]["x_0_1"] == by_port["BL"]["x_7_1"] == "BL_1" != by_port["BL"]["x_0_0"]
    assert by_port["PL"]["x_3_1"] == "PL_3_1" and len(set(by_port["PL"].values())) == 16
    assert len(build.block_ports()) == 38


def test_every_drawn_edge_is_on_the_grid(tmp_path):
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    build.write(loaded, KIT, "cim4t2t", tmp_path)
    for path in tmp_path.glob("*.gds"):
        for cell in gdstk.read_gds(path).cells:
            for polygon in cell.polygons:
                for x, y in polygon.points:
                    assert abs(x / 0.005 - round(x / 0.005)) < 1e-6 and abs(y / 0.005 - round(y / 0.005)) < 1e-6, (path.name, x, y)
            for reference in cell.references:
                assert all(abs(value / 0.005 - round(value / 0.005)) < 1e-6 for value in reference.origin)


@pytest.mark.parametrize("config", ["cim.toml", "sweep.toml"])
def test_signoff_configurations_list_the_tile_and_the_columns_with_their_ports(config):
    data = tomllib.loads((ROOT / "signoff" / config).read_text())
    for suffix, ports in (("_tile3x3", build.tile_ports()), ("_column8", build.column_ports()),
                          ("_column8x2", build.block_ports())):
        listed = [cell for cell in data["cell"] if cell["name"].endswith(suffix)]
        assert len(listed) == 1
        assert listed[0]["ports"].split() == ports


def test_access_finger_an_odd_number_of_grid_steps_wide_keeps_its_cuts_square(drawn):
    # 11.05 um in two fingers of 5.525 um puts the finger's centre between two grid points, where a cut
    # centred on it would be snapped to 0.155 or 0.185 um
    loaded = _with(drawn[0], mp1={"w": 11.05}, mp2={"w": 11.05})
    cell, _ = cim4t2t.draw(loaded, KIT)
    sizes_of = {KIT.layer("Cont").number: 0.16, KIT.layer("Via1").number: 0.19}
    cuts = [polygon for polygon in cell.polygons if polygon.layer in sizes_of]
    assert cuts
    for polygon in cuts:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        side = sizes_of[polygon.layer]
        assert abs(x1 - x0 - side) < 1e-6 and abs(y1 - y0 - side) < 1e-6, (polygon.layer, x0, y0, x1, y1)


def _pmos_fingers(cell):
    """channel width of every drawn PMOS gate: poly over active inside the NWell, along the gate"""
    def shapes(layer, datatype=0):
        return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
    gates = gdstk.boolean(gdstk.boolean(shapes(5), shapes(1), "and"), shapes(31), "and")
    return [float(polygon.bounding_box()[1][1] - polygon.bounding_box()[0][1]) for polygon in gates]


@pytest.mark.parametrize("path", [ROOT / "sizes" / "cim4t2t.toml"] + SWEEP, ids=lambda path: path.stem)
def test_no_drawn_pmos_finger_is_wider_than_ten_um(path):
    cell, _ = cim4t2t.draw(sizes.load(path), KIT)
    fingers = _pmos_fingers(cell)
    assert fingers and max(fingers) <= cim4t2t.PMOS_FINGER_MAX + 1e-9


def test_an_access_device_over_ten_um_is_drawn_in_two_fingers(drawn):
    loaded, _, _ = drawn
    for width, fingers in ((10.0, {1, 2}), (10.05, {2}), (20.0, {2})):
        changed = dict(loaded.devices)
        for name in ("mp1", "mp2"):
            changed[name] = dataclasses.replace(changed[name], w=width)
        sized = dataclasses.replace(loaded, devices=changed)
        assert {layout.fingers for layout in cim4t2t._choices(sized)} == fingers
    cell, _ = cim4t2t.draw(sized, KIT)
    assert max(_pmos_fingers(cell)) == pytest.approx(10.0)
    changed["mpm"] = dataclasses.replace(changed["mpm"], w=10.05)
    with pytest.raises(cim4t2t.LayoutError, match="MPM"):
        cim4t2t.plan(dataclasses.replace(loaded, devices=changed))
