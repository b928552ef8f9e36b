import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from elmsize import kit, sizes
from elmsize.layout import array, build, cim4t2t, precharge, strip

ROOT = Path(__file__).resolve().parent.parent
KIT = kit.load("ihp-sg13g2")
COMMITTED = sizes.load(ROOT / "sizes" / "cim4t2t.toml")


@pytest.fixture(scope="module")
def drawn(committed_array):
    return committed_array


def layer_boxes(top, name):
    number = KIT.layer(name)
    return [polygon.bounding_box() for polygon in top.polygons
            if polygon.layer == number.number and polygon.datatype == number.datatype]


# tiling

def test_core_cells_dummies_strips_and_precharge_rows_are_counted(drawn):
    _, _, _, top = drawn
    names = Counter(reference.cell.name for reference in top.references)
    assert names == {"cim4t2t": 64, "cim4t2t_dummy": 36, "cim4t2t_strip": 8, "cim4t2t_precharge": 8}


def test_every_bitcell_position_is_filled_once_at_the_pitch(drawn):
    _, _, _, top = drawn
    plan = cim4t2t.plan(COMMITTED)
    seen = {}
    for reference in top.references:
        if reference.cell.name not in ("cim4t2t", "cim4t2t_dummy"):
            continue
        x, y = reference.origin
        j = round(x / plan.width)
        assert abs(x - j * plan.width) < 1e-6
        i = round(y / plan.height) - (1 if reference.x_reflection else 0)
        assert abs(y - (i + (1 if reference.x_reflection else 0)) * plan.height) < 1e-6
        assert reference.x_reflection == array.mirrored(i)
        assert (reference.cell.name == "cim4t2t_dummy") == array.is_dummy(i, j)
        assert (i, j) not in seen
        seen[(i, j)] = reference.cell.name
    assert set(seen) == {(i, j) for i in range(10) for j in range(10)}


def test_size_of_the_array(drawn):
    _, array_plan, _, top = drawn
    plan = cim4t2t.plan(COMMITTED)
    # the array's own outline, which the fill ring surrounds
    x0, y0, x1, y1 = array_plan.fill_plan.outline
    (tile_x0, tile_y0), (tile_x1, tile_y1) = top.bounding_box()
    assert (tile_x0, tile_y0, tile_x1, tile_y1) == pytest.approx(array_plan.fill_plan.tile)
    assert x1 - x0 == pytest.approx(10 * plan.width, abs=0.2)
    assert array_plan.width == pytest.approx(10 * plan.width)
    assert array_plan.top == pytest.approx(10 * plan.height + array_plan.precharge_height)
    # the strip's PRST strap and VDD strap end a via's endcap below its boundary
    assert -array_plan.strip_height - 0.5 < y0 <= -array_plan.strip_height
    assert y1 == pytest.approx(array_plan.top, abs=0.05)


def test_each_core_column_has_eight_taps_and_the_dummy_columns_none(drawn):
    _, _, _, top = drawn
    plan = cim4t2t.plan(COMMITTED)
    columns = Counter(int(((x0 + x1) / 2) // plan.width) for (x0, _), (x1, _) in layer_boxes(top, "Via3"))
    assert columns == {j: 8 for j in range(1, 9)}


def test_taps_sit_on_their_own_rows_strap(drawn):
    _, _, _, top = drawn
    plan = cim4t2t.plan(COMMITTED)
    for j in range(1, 9):
        found = sorted(((x0 + x1) / 2 - j * plan.width, (y0 + y1) / 2) for (x0, y0), (x1, y1) in layer_boxes(top, "Via3")
                       if j * plan.width < (x0 + x1) / 2 < (j + 1) * plan.width)
        for position, (x, y) in enumerate(found):
            assert x == pytest.approx(plan.bus_x[position], abs=1e-6)
            assert y == pytest.approx(array.placed_point((0.0, plan.strap_y), position + 1, j, plan)[1], abs=1e-6)


def test_dummy_columns_tie_their_bitlines_to_vdd_and_core_columns_do_not(drawn):
    _, _, _, top = drawn
    plan = cim4t2t.plan(COMMITTED)
    columns = Counter(int(((x0 + x1) / 2) // plan.width) for (x0, _), (x1, _) in layer_boxes(top, "Via2"))
    assert columns == {0: 20, 9: 20}


# ports

def test_every_port_is_labelled_once_in_the_top_cell(drawn):
    _, _, _, top = drawn
    texts = Counter(label.text for label in top.labels)
    assert set(texts) == set(array.ports())
    assert all(count == 1 for count in texts.values())
    assert len([text for text in texts if text.startswith("PN_")]) == 64


def test_products_are_labelled_on_the_bus_layers_at_the_strip_bottom(drawn):
    _, array_plan, _, top = drawn
    plan = cim4t2t.plan(COMMITTED)
    texts = {KIT.layer(layer).text for layer in ("Metal4", "Metal5")}
    for label in top.labels:
        if label.text.startswith("PN_"):
            _, row, column = label.text.split("_")
            assert (label.layer, label.texttype) in texts
            assert label.origin[0] == pytest.approx((int(column) + 1) * plan.width + plan.bus_x[int(row)], abs=1e-6)
            assert label.origin[1] < -array_plan.strip_height + 0.5


def test_row_lines_are_labelled_inside_core_column_zero(drawn):
    _, _, _, top = drawn
    plan = cim4t2t.plan(COMMITTED)
    for label in top.labels:
        if label.text.startswith(("WL_", "IN_")):
            assert plan.width < label.origin[0] < 2 * plan.width


# dummy master

def test_dummy_lines_stop_short_of_both_side_edges(drawn):
    _, _, library, _ = drawn
    dummy = next(cell for cell in library.cells if cell.name == "cim4t2t_dummy")
    plan = cim4t2t.plan(COMMITTED)
    # the VSS rail and the VDD line run to the edges, the PL strap keeps inside; the WL and IN lines stop short
    lines = {"Metal1": [], "Metal3": []}
    for layer in lines:
        for (x0, y0), (x1, y1) in layer_boxes(dummy, layer):
            if (x1 - x0 > plan.width / 2 and abs((y0 + y1) / 2 - plan.vdd_y) > 1e-6 and y0 > 0.0
                    and y1 - y0 < cim4t2t.STRAP - 1e-6):
                lines[layer].append((x0, x1, (y0 + y1) / 2))
    assert len(lines["Metal1"]) == 1 and lines["Metal1"][0][2] > plan.height - 0.5
    assert [line[2] for line in lines["Metal3"]] == [pytest.approx(cim4t2t.IN_LINE_Y)]
    for layer, space in (("Metal1", cim4t2t.M1_SPACE), ("Metal3", cim4t2t.MX_SPACE)):
        x0, x1, _ = lines[layer][0]
        assert x0 == pytest.approx(space) and x1 == pytest.approx(plan.width - space)
    assert not dummy.labels


def test_dummy_differs_from_the_cell_only_in_metal(drawn):
    _, _, library, _ = drawn
    cells = {cell.name: cell for cell in library.cells}
    for layer in ("Activ", "GatPoly", "NWell", "pSD", "nSD", "Cont", "Metal2"):
        number = KIT.layer(layer)
        shapes = {name: sorted(tuple(map(tuple, polygon.points.round(4).tolist())) for polygon in cells[name].polygons
                               if polygon.layer == number.number and polygon.datatype == number.datatype)
                  for name in ("cim4t2t", "cim4t2t_dummy")}
        assert shapes["cim4t2t"] == shapes["cim4t2t_dummy"], layer


# schematic

def test_schematic_instances_follow_the_tiling():
    text = array.schematic("cim4t2t")
    assert text.splitlines()[1].startswith("* generated by elmsize build")
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    kinds = Counter(line[-1] for line in lines)
    assert kinds == {"cim4t2t": 100, "cim4t2t_strip": 8, "cim4t2t_precharge": 8}
    core = {line[0]: line[1:-1] for line in lines if line[0].startswith("x_")}
    assert len(core) == 64
    assert core["x_3_4"] == ["WL_3", "BL_4", "BLB_4", "IN_3", "PL_3_4", "VDD", "VSS"]
    dummies = {line[0]: line[1:-1] for line in lines if line[0].startswith("xd_")}
    assert len(dummies) == 36
    assert dummies["xd_0_5"] == ["VDD", "BL_4", "BLB_4", "VSS", "VSS", "VDD", "VSS"]
    assert dummies["xd_4_9"] == ["VDD", "VDD", "VDD", "VSS", "VSS", "VDD", "VSS"]
    strips = {line[0]: line[1:-1] for line in lines if line[0].startswith("xstrip_")}
    assert strips["xstrip_4"][3] == "PL_3_4" and strips["xstrip_4"][8 + 3] == "PN_3_4"
    header = next(line for line in text.splitlines() if line.startswith(".subckt")).split()
    assert header[2:] == array.ports()


def test_no_instance_name_reads_as_a_primitive():
    # spice reads an instance name by its first letter: d is a diode, m a transistor
    for line in array.schematic("cim4t2t").splitlines():
        if line and not line.startswith(("*", ".")):
            assert line[0] == "x"


# the Q/QB short of the fault entry

def run_fault(gds, row, column):
    return subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "q_qb_short.py"), "--gds", str(gds),
                           "--sizes", str(ROOT / "sizes" / "cim4t2t.toml"), "--row", str(row), "--column", str(column)],
                          capture_output=True, text=True)


def test_fault_bridges_the_q_and_qb_runs_of_the_named_cell(drawn, tmp_path):
    folder, _, _, _ = drawn
    copy = tmp_path / "array.gds"
    copy.write_bytes((folder / "gds" / "cim4t2t_array8x8.gds").read_bytes())
    before = len(layer_boxes(drawn[3], "Metal1"))
    result = run_fault(copy, 3, 4)
    assert result.returncode == 0, result.stderr
    top = next(cell for cell in gdstk.read_gds(str(copy)).cells if cell.name == "cim4t2t_array8x8")
    boxes = layer_boxes(top, "Metal1")
    assert len(boxes) == before + 1
    plan = cim4t2t.plan(COMMITTED)
    (x0, y0), (x1, y1) = boxes[-1]
    left = array.placed_point((plan.q_x1, plan.run_y), 4, 5, plan)
    right = array.placed_point((plan.qb_x0, plan.run_y), 4, 5, plan)
    assert x0 < left[0] and x1 > right[0] and y0 < left[1] < y1


@pytest.mark.parametrize("row, column", [(8, 0), (-1, 3)])
def test_fault_refuses_a_dummy_position(drawn, tmp_path, row, column):
    folder, _, _, _ = drawn
    copy = tmp_path / "array.gds"
    copy.write_bytes((folder / "gds" / "cim4t2t_array8x8.gds").read_bytes())
    result = run_fault(copy, row, column)
    assert result.returncode != 0 and "not a core cell" in result.stderr


def test_fault_refuses_a_gds_without_the_array(tmp_path):
    library = build.library()
    library.add(gdstk.Cell("other"))
    path = tmp_path / "other.gds"
    library.write_gds(str(path))
    result = run_fault(path, 3, 4)
    assert result.returncode != 0 and "no top cell" in result.stderr
