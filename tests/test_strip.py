import dataclasses
from pathlib import Path

import gdstk
import pytest

from elmsize import cli, kit, sizes
from elmsize.layout import build, cim4t2t, full_column, precharge, strip
from elmsize.layout.cim4t2t import LayoutError

ROOT = Path(__file__).resolve().parent.parent
KIT = kit.load("ihp-sg13g2")
COMMITTED = sizes.load(ROOT / "sizes" / "cim4t2t.toml")


@pytest.fixture(scope="module")
def committed():
    cell, plan = cim4t2t.draw(COMMITTED, KIT)
    return cell, plan


def resized(**devices):
    changed = dict(COMMITTED.devices)
    for name, (w, l) in devices.items():
        changed[name] = dataclasses.replace(changed[name], w=w, l=l)
    return dataclasses.replace(COMMITTED, devices=changed)


def column_plan(width, vdd_x, vss_x, bl_x=1.2, blb_x=3.0):
    return cim4t2t.Plan(width, 7.88, 2, "above", cim4t2t.track_x(width), 1.26, vdd_x=vdd_x, vss_x=vss_x,
                        bl_x=bl_x, blb_x=blb_x)


def write(top, folder):
    library = build.library()
    library.add(top, *top.dependencies(True))
    path = folder / f"{top.name}.gds"
    library.write_gds(path)
    return path


# the strip on the column's bus

def test_each_restorer_takes_its_own_track_and_drives_its_own_position(committed, tmp_path):
    cell, plan = committed
    top, strip_plan = strip.draw(COMMITTED, KIT, plan, "cim4t2t_strip")
    assert strip_plan.bus_x == tuple(plan.bus_x)
    found = strip.connections(write(top, tmp_path), top.name, strip_plan, KIT)
    assert found == {restorer: (restorer, restorer) for restorer in range(8)}


def test_crossed_inputs_are_seen(committed, tmp_path, monkeypatch):
    _, plan = committed
    monkeypatch.setattr(strip, "feeding_track", lambda restorer: {2: 3, 3: 2}.get(restorer, restorer))
    top, strip_plan = strip.draw(COMMITTED, KIT, plan, "cim4t2t_strip")
    found = strip.connections(write(top, tmp_path), top.name, strip_plan, KIT)
    assert found[2][0] == 3 and found[3][0] != 3


def test_tracks_leave_the_strip_top_at_the_bus_positions(committed):
    _, plan = committed
    top, strip_plan = strip.draw(COMMITTED, KIT, plan, "cim4t2t_strip")
    texts = {label.text: label.origin for label in top.labels}
    for position, x in enumerate(plan.bus_x):
        assert texts[f"PL_{position}"][0] == pytest.approx(x)
        assert texts[f"PN_{position}"][0] == pytest.approx(x)
        assert texts[f"PN_{position}"][1] == pytest.approx(strip_plan.bottom + cim4t2t.MX / 2)


def test_restorers_stand_in_row_order_with_mirrored_pairs(committed):
    _, plan = committed
    strip_plan = strip.plan(COMMITTED, KIT, plan)
    assert [row.restorer for row in strip_plan.rows] == [7, 6, 5, 4, 3, 2, 1, 0]
    assert [row.flip for row in strip_plan.rows] == [False, True] * 4
    for upper, lower in zip(strip_plan.rows, strip_plan.rows[1:]):
        assert upper.top - lower.top == pytest.approx(strip_plan.row_height)


# the kit's inverter, placed and never redrawn

def test_the_inverter_is_the_kits_own_cell_by_reference(committed, tmp_path):
    _, plan = committed
    top, _ = strip.draw(COMMITTED, KIT, plan, "cim4t2t_strip")
    references = [reference for reference in top.references]
    assert len(references) == 8 and {reference.cell.name for reference in references} == {"sg13g2_inv_1"}
    written = gdstk.read_gds(str(write(top, tmp_path)))
    assert sorted(cell.name for cell in written.cells) == ["cim4t2t_strip", "sg13g2_inv_1"]
    kit_cell = gdstk.read_gds(str(KIT.stdcell_gds))
    original = next(cell for cell in kit_cell.cells if cell.name == "sg13g2_inv_1")
    placed = next(cell for cell in written.cells if cell.name == "sg13g2_inv_1")

    def shapes(cell):
        return sorted((polygon.layer, polygon.datatype, tuple(map(tuple, polygon.points.round(4).tolist())))
                      for polygon in cell.polygons)

    assert shapes(placed) == shapes(original)


def test_a_missing_kit_library_names_the_file_and_the_cell(tmp_path):
    with pytest.raises(kit.KitError, match=r"sg13g2_stdcell\.gds is missing.*'sg13g2_inv_1'"):
        kit.load("ihp-sg13g2", root=tmp_path).cell("sg13g2_inv_1")


def test_a_cell_the_kit_does_not_have_names_the_file_and_the_cell():
    with pytest.raises(kit.KitError, match=r"sg13g2_stdcell\.gds has no cell 'sg13g2_inv_99'"):
        KIT.cell("sg13g2_inv_99")


def test_a_garbled_kit_library_fails(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds"
    folder.mkdir(parents=True)
    (folder / "sg13g2_stdcell.gds").write_bytes(b"not a gds file at all")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.load("ihp-sg13g2", root=tmp_path).cell("sg13g2_inv_1")


def test_rule_values_come_from_the_kits_deck(tmp_path):
    assert KIT.rule("NW.b") == 0.62 and KIT.rule("Cnt.e") == 0.14
    with pytest.raises(kit.KitError, match="no rule 'NW.zz'"):
        KIT.rule("NW.zz")
    other = kit.load("ihp-sg13g2", root=tmp_path)
    with pytest.raises(kit.KitError, match="cannot read its DRC rule values"):
        other.rule("NW.b")
    other.rules_file.parent.mkdir(parents=True)
    other.rules_file.write_text("{ not json")
    with pytest.raises(kit.KitError, match="not valid JSON"):
        other.rule("NW.b")


def test_a_sizes_file_of_an_unknown_kit_is_refused(tmp_path, capsys):
    text = (ROOT / "sizes" / "cim4t2t.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    (tmp_path / "nokit.toml").write_text(text)
    assert cli.main(["build", "--sizes", str(tmp_path / "nokit.toml"), "--out", str(tmp_path / "build")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# sizes and columns the floor plan refuses, each just past its limit

def test_the_keeper_fits_the_row_up_to_its_longest_gate(committed):
    # the input line sits at 3.78 - 0.22 - 0.22 - 0.105 = 3.235 um; a 0.15 um keeper has 0.37 um ends, so its
    # drain contact (0.15 um below the top) stays under the line for L <= 3.235 + 0.15 - 0.36 - 0.74 = 2.285 um
    _, plan = committed
    strip.plan(resized(mnk=(0.15, 2.285)), KIT, plan)
    with pytest.raises(LayoutError, match=r"at most 2\.285 um"):
        strip.plan(resized(mnk=(0.15, 2.29)), KIT, plan)


def test_the_bounds_keep_the_keeper_within_the_row():
    bounds = (ROOT / "sizes" / "cim4t2t.bounds.toml").read_text()
    section = bounds.split("[parameter.mnk_l]")[1].split("[")[0]
    assert "max = 2.25" in section


def test_a_column_too_narrow_for_the_restorer_is_refused():
    # committed keeper and reset: the reset's tab ends at 2.38 + 0.615 + 0.85 = 3.845 um and the strap's
    # contact lies Cnt.e 0.14 um and half a contact beyond, at 4.065 um; the strap needs 0.1 + 0.105 um more
    strip.plan(COMMITTED, KIT, column_plan(4.27, 2.9, 3.4))
    with pytest.raises(LayoutError, match=r"too narrow.*need 4\.27 um"):
        strip.plan(COMMITTED, KIT, column_plan(4.265, 2.9, 3.4))


def test_a_strap_in_the_way_moves_to_the_nearer_free_place():
    # the keeper's drop sits at 2.38 um, so a strap there moves to 1.97 or 2.79 um, whichever is nearer
    right = strip.plan(COMMITTED, KIT, column_plan(5.36, 2.40, 3.3))
    assert (right.vdd_x, right.vss_x) == (2.79, 3.3)
    left = strip.plan(COMMITTED, KIT, column_plan(5.36, 2.36, 3.3))
    assert (left.vdd_x, left.vss_x) == (1.97, 3.3)
    for moved in (right, left):
        assert moved.cell_vdd_x != moved.vdd_x and moved.vdd_jog_y != moved.vss_jog_y


def test_the_strip_height_against_a_hand_figure(committed):
    # NW.b 0.62 um to an NWell edge beyond the column, the kit inverter's NWell 0.39 um past its rail, and
    # eight rows of the 3.78 um site: 0.62 + 0.39 + 8 x 3.78 = 31.25 um
    _, plan = committed
    assert strip.plan(COMMITTED, KIT, plan).height == pytest.approx(31.25)


# the precharge row

def test_the_precharge_row_against_a_hand_figure(committed):
    # NWell from 0.62 um (NW.b), actives from 0.62 + 0.31 = 0.93 um and 2.0 um wide, the well tie centred
    # 0.30 + 0.03 + 0.15 um above them at 3.41 um, the NWell 0.15 + 0.24 um over its centre: 3.80 um
    _, plan = committed
    found = precharge.plan(COMMITTED, KIT, plan)
    assert (found.active_y0, found.tie_y, found.height) == (0.93, 3.41, 3.8)


def test_each_precharge_drain_sits_on_its_bitline(committed):
    _, plan = committed
    top, found = precharge.draw(COMMITTED, KIT, plan, "cim4t2t_precharge")
    via1 = KIT.layer("Via1")
    vias = sorted(round(float(polygon.bounding_box()[0][0] + polygon.bounding_box()[1][0]) / 2, 4)
                  for polygon in top.polygons if (polygon.layer, polygon.datatype) == (via1.number, via1.datatype))
    assert plan.bl_x in vias and plan.blb_x in vias


def test_the_precharge_devices_point_away_from_each_other_in_either_order():
    ahead = precharge.plan(COMMITTED, KIT, column_plan(5.36, 3.8, 4.6, bl_x=1.6, blb_x=2.9))
    assert [sequence for sequence, _ in ahead.devices] == [("VDD", "PCH_N", "BL"), ("BLB", "PCH_N", "VDD")]
    swapped = precharge.plan(COMMITTED, KIT, column_plan(5.36, 3.8, 4.6, bl_x=2.9, blb_x=1.6))
    assert [sequence for sequence, _ in swapped.devices] == [("BL", "PCH_N", "VDD"), ("VDD", "PCH_N", "BLB")]


def test_precharge_devices_keep_the_active_space_between_them():
    # pointing away from each other, the drain columns sit 0.15 um inside the facing ends, so the two
    # diffusions clear Act.b (0.21 um) while the bitlines are at least 0.15 + 0.21 + 0.15 = 0.51 um apart
    precharge.plan(COMMITTED, KIT, column_plan(5.36, 4.2, 4.9, bl_x=2.0, blb_x=2.51))
    with pytest.raises(LayoutError, match=r"do not fit.*0\.205 um"):
        precharge.plan(COMMITTED, KIT, column_plan(5.36, 4.2, 4.9, bl_x=2.0, blb_x=2.505))


def test_precharge_devices_that_cannot_fit_are_refused():
    with pytest.raises(LayoutError, match="do not fit"):
        precharge.plan(COMMITTED, KIT, column_plan(2.0, 1.0, 1.5, bl_x=0.6, blb_x=1.2))


def test_no_pmos_finger_is_wider_than_ten_um():
    with pytest.raises(LayoutError, match="wider than 10.0 um"):
        precharge.plan(resized(mpc=(10.05, 0.13)), KIT, column_plan(20.0, 3.0, 4.0, bl_x=5.0, blb_x=15.0))


# the full column and its schematic

def test_the_full_column_labels_every_port_on_metal(tmp_path):
    full_column.write(COMMITTED, KIT, "cim4t2t", tmp_path / "gds", tmp_path / "cells")
    top = next(cell for cell in gdstk.read_gds(str(tmp_path / "gds" / "cim4t2t_column8_full.gds")).top_level())
    texts = {label.text for label in top.labels}
    assert set(full_column.ports()) <= texts
    schematic = (tmp_path / "cells" / "cim4t2t_column8_full.spice").read_text()
    assert f".subckt cim4t2t_column8_full {' '.join(full_column.ports())}" in schematic
    assert "xstrip PL_0 PL_1 PL_2 PL_3 PL_4 PL_5 PL_6 PL_7 PN_0" in schematic


def test_the_strip_schematic_joins_row_k_to_restorer_k_whatever_the_layout_does(monkeypatch):
    monkeypatch.setattr(strip, "feeding_track", lambda restorer: 7 - restorer)
    text = strip.schematic(COMMITTED, KIT, "cim4t2t")
    for restorer in range(8):
        assert f"xinv_{restorer} PN_{restorer} PL_{restorer} VDD VSS sg13g2_inv_1" in text
    assert "w=0.85u l=0.13u" in text and "w=0.15u l=2.15u" in text


def test_the_configuration_lists_the_new_cells():
    config = (ROOT / "signoff" / "cim.toml").read_text()
    for name in ("${cell}_strip", "${cell}_precharge", "${cell}_column8_full", "${cell}_ends"):
        assert f'name = "{name}"' in config
    faults = config.split("[[fault]]")
    assert any('fails = "lvs:${cell}_column8_full"' in entry and "strip_crossed_inputs.patch" in entry
               for entry in faults[1:])
