import os
import re
from pathlib import Path

import pytest

from elmsize import arrayloads, loads
from elmsize.sizing.cellloads import RESTORER_INPUT_FF, Ports

CASES = Path(__file__).resolve().parent / "cases" / "arrayloads"
ARRAY = CASES / "array.spice"
CELL = CASES / "cell.spice"
PORTS = Ports(bl_ff=3.8, in_ff=2.5, wl_ff=9.4)
LENGTH_UM = 20.0

# wiring of cell.spice in fF
CELL_BL, CELL_BLB, CELL_WL, CELL_IN, CELL_PL = 0.8, 0.7, 1.4, 0.9, 0.9
# wiring of array.spice in fF
ARRAY_BL = {"BL_0": 5.7, "BLB_0": 4.2, "BL_1": 3.0, "BLB_1": 3.5}
ARRAY_WL = {"WL_0": 6 + 4 + 0.2 + 0.5, "WL_1": 12.0}
ARRAY_IN = {"IN_0": 2 + 0.6 + 0.6, "IN_1": 5 + 0.6 + 0.6}
ARRAY_PL = {"pl_0_0": 0.6 + 2 + 1.2, "pl_1_0": 0.6 + 4 + 1.2 + 0.5 + 0.4, "pl_0_1": 0.6 + 2.5 + 0.5 + 1.0,
            "pl_1_1": 0.6 + 0.4 + 1.0 + 3.0}


def derive(tmp_path, text=None, cell_text=None, ports=PORTS, length_um=LENGTH_UM):
    array, cell = ARRAY, CELL
    if text is not None:
        array = tmp_path / "array.spice"
        array.write_text(text)
    if cell_text is not None:
        cell = tmp_path / "cell.spice"
        cell.write_text(cell_text)
    return arrayloads.derive(array, cell, ports, length_um)


def swapped(text, *pairs):
    """the netlist with each pair of net names exchanged, pieces of the nets too"""
    for first, second in pairs:
        pattern = re.compile(rf"(?<!\w)({re.escape(first)}|{re.escape(second)})(?=__|\s|$)", re.MULTILINE)
        text = pattern.sub(lambda found: second if found.group(1) == first else first, text)
    return text


def taller(text):
    return text.replace(".ends array", (CASES / "extra_row.spice").read_text() + ".ends array")


# parser

def test_parser_reads_devices_elements_and_ports():
    array = arrayloads.parse(ARRAY)
    assert array.name == "array" and array.ports[:2] == ("WL_0", "WL_1")
    assert len(array.devices) == 60 and len(array.capacitors) == 24 and len(array.resistors) == 7
    inverter = next(device for device in array.devices if device.name == "X54")
    assert inverter.model == "sg13g2_inv_1" and inverter.nodes == ("pl_0_1", "VDD", "VSS", "PN_0_1")
    assert not inverter.is_mos
    assert array.wiring_ff("bl_0") == pytest.approx(ARRAY_BL["BL_0"])


def test_continued_lines_and_scale_letters():
    found = arrayloads.parse(CASES / "continued.spice")
    assert found.ports == ("WL_0", "BL_0", "VDD", "VSS")
    device, = found.devices
    assert device.nodes == ("x_0_0_q", "WL_0", "BL_0", "VDD") and device.model == "sg13_lv_pmos"
    assert device.parameters == {"w": "5.85u", "l": "0.34u"}
    assert [capacitor.value for capacitor in found.capacitors] == [pytest.approx(2e-15), pytest.approx(0.5e-15)]
    assert found.capacitors[0].line == 9
    assert found.resistors[0].value == pytest.approx(1500.0)


def test_missing_file_names_the_path(tmp_path):
    with pytest.raises(loads.LoadsError, match="none.spice: cannot be read"):
        arrayloads.parse(tmp_path / "none.spice")


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", r"garbled.spice, line 4: cannot read 'Cw0 BL_0 VSS'"),
    ("unknown_element.spice", r"unknown_element.spice, line 4: cannot read 'L0"),
    ("no_subckt.spice", r"no_subckt.spice, line 2: no .subckt"),
    ("two_subckt.spice", r"two_subckt.spice, line 5: a second .subckt"),
    ("no_ends.spice", r"no_ends.spice: .subckt short has no .ends"),
    ("non_finite.spice", r"non_finite.spice, line 4: Cw1 has the non-finite value inf"),
    ("negative.spice", r"negative.spice, line 4: Rw1 has the negative value -5"),
])
def test_bad_netlists_name_the_file_and_line(case, message):
    with pytest.raises(loads.LoadsError, match=message):
        arrayloads.parse(CASES / case)


def test_empty_file_has_no_subckt(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(loads.LoadsError, match="empty.spice: no .subckt"):
        arrayloads.parse(tmp_path / "empty.spice")


# each formula on the hand case

def test_bitline_by_hand():
    derived = arrayloads.derive(ARRAY, CELL, PORTS, LENGTH_UM)
    # dummy of the dummy row counted, precharge device left out, the finger pair of x_0_0 once
    assert derived.cells["bitline"] == {"BL_0": 3, "BLB_0": 3, "BL_1": 3, "BLB_1": 3}
    per_cell = PORTS.bl_ff - CELL_BL
    assert derived.values["bitline"]["c_ff"] == pytest.approx(ARRAY_BL["BL_0"] - CELL_BL + 2 * per_cell)
    assert derived.values["bitline"]["c_ff"] == pytest.approx(10.9)


def test_word_line_by_hand():
    derived = arrayloads.derive(ARRAY, CELL, PORTS, LENGTH_UM)
    assert derived.cells["wl_line"] == {"WL_0": 2, "WL_1": 2}
    assert derived.values["wl_line"]["c_ff"] == pytest.approx(ARRAY_WL["WL_1"] - CELL_WL + (PORTS.wl_ff - CELL_WL))
    # WL_0: 30 ohm to a, in parallel with 90 + 60; b: 90 ohm in parallel with 30 + 60
    assert derived.values["wl_line"]["r_ohm"] == pytest.approx(1 / (1 / 90 + 1 / 90))


def test_input_line_by_hand():
    derived = arrayloads.derive(ARRAY, CELL, PORTS, LENGTH_UM)
    assert derived.cells["in_line"] == {"IN_0": 2, "IN_1": 2}
    # IN_1: the cell on pl_1_1 is the bench's own, the one on pl_1_0 the other
    other = PORTS.in_ff - CELL_IN - CELL_PL + ARRAY_PL["pl_1_0"] + RESTORER_INPUT_FF
    assert derived.values["in_line"]["c_ff"] == pytest.approx(ARRAY_IN["IN_1"] - CELL_IN + other)
    assert derived.values["in_line"]["c_ff"] == pytest.approx(15.6)
    # IN_0: 20 ohm, the zero-ohm resistor joins the two pieces
    assert derived.values["in_line"]["r_ohm"] == pytest.approx(20.0)


def test_product_track_by_hand():
    derived = arrayloads.derive(ARRAY, CELL, PORTS, LENGTH_UM)
    track = derived.values["product_track"]
    assert track["length_um"] == LENGTH_UM
    assert track["c_ground_ff"] == pytest.approx(0.6 + 4.0 - CELL_PL)
    # left: pl_0_0 above in its own column; right: pl_0_1 and pl_1_1 of the next column; half of both
    assert track["c_neighbour_ff"] == pytest.approx((1.2 + 0.9) / 2)
    assert track["r_ohm"] == pytest.approx(300.0)
    assert "pl_1_0, the most wired of 4 tracks" in derived.notes["product_track"][0]
    assert "left 1.200 fF (pl_0_0 1.200)" in " ".join(derived.notes["product_track"])
    assert "right 0.900 fF (pl_0_1 0.500, pl_1_1 0.400)" in " ".join(derived.notes["product_track"])


def test_lines_without_resistors_have_none(tmp_path):
    text = re.sub(r"^Rw\d .*\n", "", ARRAY.read_text(), flags=re.MULTILINE)
    text = re.sub(r"(WL_0|IN_0|pl_1_0)__[abc]", r"\1", text)
    derived = derive(tmp_path, text)
    assert derived.values["wl_line"]["r_ohm"] == 0 and derived.values["in_line"]["r_ohm"] == 0
    assert derived.values["product_track"]["r_ohm"] == 0
    # the same wiring, so the same capacitances
    assert derived.values["bitline"]["c_ff"] == pytest.approx(10.9)
    assert derived.values["in_line"]["c_ff"] == pytest.approx(15.6)


def test_node_cut_off_from_its_port(tmp_path):
    text = ARRAY.read_text().replace("Rw1 WL_0__a WL_0__b 60\n", "").replace("Rw2 WL_0 WL_0__b 90\n", "")
    with pytest.raises(loads.LoadsError, match=r"array.spice: node wl_0__b of WL_0 has no resistor path to wl_0"):
        derive(tmp_path, text)


# worst and largest, both orders

def test_largest_bitline_in_either_column(tmp_path):
    text = swapped(ARRAY.read_text(), ("BL_0", "BL_1"), ("BLB_0", "BLB_1"))
    derived = derive(tmp_path, text)
    assert derived.values["bitline"]["c_ff"] == pytest.approx(10.9)
    assert derived.notes["bitline"][0].startswith("BL_1, the largest")


def test_bitline_bar_taken_against_the_cell_bar(tmp_path):
    # BLB_0 now carries 5.7 fF, less the lone cell's own 0.7 fF of BLB wiring
    text = swapped(ARRAY.read_text(), ("BL_0", "BLB_0"))
    derived = derive(tmp_path, text)
    assert derived.values["bitline"]["c_ff"] == pytest.approx(5.7 - CELL_BLB + 2 * (PORTS.bl_ff - CELL_BL))
    assert derived.notes["bitline"][0].startswith("BLB_0, the largest")


def test_worst_row_in_either_order(tmp_path):
    text = swapped(ARRAY.read_text(), ("WL_0", "WL_1"), ("IN_0", "IN_1"))
    derived = derive(tmp_path, text)
    assert derived.values["wl_line"] == pytest.approx({"c_ff": 18.6, "r_ohm": 45.0})
    assert derived.values["in_line"] == pytest.approx({"c_ff": 15.6, "r_ohm": 20.0})
    assert derived.notes["wl_line"][0].startswith("WL_0, the largest")
    assert derived.notes["wl_line"][-1].startswith("r_ohm of WL_1")
    assert derived.notes["in_line"][0].startswith("IN_0, the largest")
    assert derived.notes["in_line"][-1].startswith("r_ohm of IN_1")


def test_heavier_track_in_the_next_column(tmp_path):
    text = ARRAY.read_text().replace("Cw23 pl_1_1 VSS 3e-15", "Cw23 pl_1_1 VSS 5e-15")
    derived = derive(tmp_path, text)
    track = derived.values["product_track"]
    assert track["c_ground_ff"] == pytest.approx(0.6 + 5.0 - CELL_PL)
    # pl_1_0 in the column to the left, pl_0_1 above in its own column: both on the left
    assert track["c_neighbour_ff"] == pytest.approx((0.4 + 1.0) / 2)
    assert "left 1.400 fF" in " ".join(derived.notes["product_track"])
    assert "right 0.000 fF (none)" in " ".join(derived.notes["product_track"])
    assert track["r_ohm"] == 0
    assert derived.notes["product_track"][0].startswith("pl_1_1, the most wired")


def test_right_side_larger(tmp_path):
    text = ARRAY.read_text().replace("Cw20 pl_1_0__c pl_1_1 0.4e-15", "Cw20 pl_1_0__c pl_1_1 0.8e-15")
    derived = derive(tmp_path, text)
    assert derived.values["product_track"]["c_neighbour_ff"] == pytest.approx((1.2 + 0.5 + 0.8) / 2)
    assert "right 1.300 fF (pl_0_1 0.500, pl_1_1 0.800)" in " ".join(derived.notes["product_track"])


def test_input_line_own_cell_is_the_lighter_track(tmp_path):
    # pl_1_1 made heavier than pl_1_0: the other cell of IN_1 is now the one on pl_1_1
    text = ARRAY.read_text().replace("Cw23 pl_1_1 VSS 3e-15", "Cw23 pl_1_1 VSS 5e-15")
    derived = derive(tmp_path, text)
    other = PORTS.in_ff - CELL_IN - CELL_PL + (ARRAY_PL["pl_1_1"] + 2.0) + RESTORER_INPUT_FF
    assert derived.values["in_line"]["c_ff"] == pytest.approx(ARRAY_IN["IN_1"] - CELL_IN + other)


# bounds

def test_word_line_of_one_cell(tmp_path):
    text = ARRAY.read_text().replace("WL_0__b BL_1", "WL_1 BL_1").replace("WL_0__b BLB_1", "WL_1 BLB_1")
    with pytest.raises(loads.LoadsError, match="array.spice: WL_0 gates 1 cell"):
        derive(tmp_path, text)


def test_input_line_of_one_cell(tmp_path):
    text = ARRAY.read_text().replace("X12 IN_0 x_0_1_qb", "X12 IN_1 x_0_1_qb")
    with pytest.raises(loads.LoadsError, match="array.spice: IN_0 drives 1 cell"):
        derive(tmp_path, text)


def test_bitline_of_one_cell(tmp_path):
    # x_1_1 and the dummy over column 1 moved to VDD: BL_1 keeps x_0_1 alone
    text = ARRAY.read_text().replace("x_1_1_q WL_1 BL_1", "x_1_1_q WL_1 VDD").replace("d_0_2_q VDD BL_1", "d_0_2_q VDD VDD")
    with pytest.raises(loads.LoadsError, match="array.spice: BL_1 reaches 1 cell"):
        derive(tmp_path, text)


def test_bitline_of_two_cells(tmp_path):
    text = ARRAY.read_text().replace("d_0_2_q VDD BL_1", "d_0_2_q VDD VDD")
    derived = derive(tmp_path, text)
    assert derived.cells["bitline"]["BL_1"] == 2


def test_multiplier_off_the_product_lines(tmp_path):
    text = ARRAY.read_text().replace("X12 IN_0 x_0_1_qb pl_0_1", "X12 IN_0 x_0_1_qb VSS")
    with pytest.raises(loads.LoadsError, match=r"array.spice, line 18: X12 on IN_0 reaches VSS"):
        derive(tmp_path, text)


def track_ground_text(ground):
    # the lone cell's PL wiring set by its largest capacitor
    text = CELL.read_text().replace("Cw7 PL__a VSS 0.2e-15", f"Cw7 PL__a VSS {ground}").replace(
        "Cw8 PL__b VDD 0.1e-15\n", "")
    return text


def test_track_ground_of_exactly_zero(tmp_path):
    # the lone cell's PL wiring becomes 2.5 + 0.6 fF, all that the victim track, pl_0_1, has to other nets
    derived = derive(tmp_path, cell_text=track_ground_text("2.5e-15"))
    assert derived.values["victim_track"]["c_ground_ff"] == 0
    assert derived.values["product_track"]["c_ground_ff"] == pytest.approx(0.6 + 4.0 - 2.5 - 0.6)
    assert loads.parse(arrayloads.loads_text("4t2t", derived, "test")).victim_track.c_ground_ff == 0


def test_track_ground_below_zero(tmp_path):
    with pytest.raises(loads.LoadsError, match="array.spice: victim_track.c_ground_ff of pl_0_1 comes out at -0.01"):
        derive(tmp_path, cell_text=track_ground_text("2.51e-15"))


def test_length_at_and_past_its_bound():
    at = arrayloads.derive(ARRAY, CELL, PORTS, 1.0)
    assert loads.parse(arrayloads.loads_text("4t2t", at, "test")).product_track.length_um == 1.0
    past = arrayloads.derive(ARRAY, CELL, PORTS, 0.999)
    with pytest.raises(loads.LoadsError, match=r"array.spice: product_track.length_um = 0.999 lies outside 1.0"):
        arrayloads.loads_text("4t2t", past, "test")
    with pytest.raises(loads.LoadsError, match="product_track.length_um comes out at nan"):
        arrayloads.derive(ARRAY, CELL, PORTS, float("nan"))


def test_bitline_at_and_past_its_bound():
    # BL_0: 4.9 fF of wiring and 2 more cells at bl_ff - 0.8 fF
    at = arrayloads.derive(ARRAY, CELL, Ports(498.35, 2.5, 9.4), LENGTH_UM)
    assert loads.parse(arrayloads.loads_text("4t2t", at, "test")).bitline.c_ff == 1000.0
    past = arrayloads.derive(ARRAY, CELL, Ports(498.355, 2.5, 9.4), LENGTH_UM)
    with pytest.raises(loads.LoadsError, match=r"bitline.c_ff = 1000.01 lies outside"):
        arrayloads.loads_text("4t2t", past, "test")


@pytest.mark.parametrize("pattern, replacement, family", [
    (r"(?<!\w)BL_", "COL_", "BL_*"),
    (r"(?<!\w)WL_", "ROW_", "WL_*"),
    (r"(?<!\w)IN_", "DATA_", "IN_*"),
    (r"(?<!\w)pl_", "track_", "PL_*"),
])
def test_missing_net_family(tmp_path, pattern, replacement, family):
    text = re.sub(pattern, replacement, ARRAY.read_text())
    with pytest.raises(loads.LoadsError, match=rf"array.spice: no {re.escape(family)} net"):
        derive(tmp_path, text)


def test_lone_cell_without_its_product_line(tmp_path):
    text = re.sub(r"(?<!\w)PL(?=__|\s)", "OUT", CELL.read_text())
    with pytest.raises(loads.LoadsError, match="cell.spice: no PL net in the lone cell"):
        derive(tmp_path, cell_text=text)


# a column one row taller

def test_one_row_taller(tmp_path):
    base = arrayloads.derive(ARRAY, CELL, PORTS, LENGTH_UM)
    grown = derive(tmp_path, taller(ARRAY.read_text()))
    assert grown.cells["bitline"]["BL_0"] == base.cells["bitline"]["BL_0"] + 1
    assert grown.notes["bitline"][0].startswith("BL_0, the largest")
    extra = (PORTS.bl_ff - CELL_BL) + 0.7
    assert grown.values["bitline"]["c_ff"] - base.values["bitline"]["c_ff"] == pytest.approx(extra)


# the written file

def test_written_loads(tmp_path):
    derived = arrayloads.derive(ARRAY, CELL, PORTS, LENGTH_UM)
    generator = "elmsize build (signoff extract of cim4t2t_array8x8)"
    text = arrayloads.loads_text("4t2t", derived, generator)
    assert "wiring from the extracted array" in text.splitlines()[0]
    assert text.splitlines()[1].startswith("# array.spice,")
    path = tmp_path / "cim4t2t.toml"
    path.write_text(text)
    found = loads.load(path)
    assert found.status == "extracted" and found.variant == "4t2t"
    assert found.bitline.c_ff == pytest.approx(10.9) and found.wl_line.r_ohm == pytest.approx(45.0)
    assert found.product_track == pytest.approx({"length_um": 20.0, "c_ground_ff": 3.7, "c_neighbour_ff": 1.05,
                                                  "r_ohm": 300.0})
    assert f'generated_by = "{generator}"' in text
    assert "# BL_0, the largest of 4 bitlines: 3 cells" in text


def check_real_extractions(ports_found, length_um, folder=None):
    """by hand, once the array is extracted: the folder (or $ELMSIZE_ARRAY_EXTRACTION) holds
    cim4t2t_array8x8.spice and cim4t2t.spice from signoff extract; returns the derived loads and their text"""
    folder = Path(folder or os.environ["ELMSIZE_ARRAY_EXTRACTION"])
    array = arrayloads.parse(folder / "cim4t2t_array8x8.spice")
    derived = arrayloads.derive(array, folder / "cim4t2t.spice", ports_found, length_um)

    # 8 cells and the two dummies on each bitline, 8 cells on each row
    assert derived.cells["bitline"] == {f"{kind}_{column}": 10 for kind in ("BL", "BLB") for column in range(8)}
    assert derived.cells["wl_line"] == {f"WL_{row}": 8 for row in range(8)}
    assert derived.cells["in_line"] == {f"IN_{row}": 8 for row in range(8)}
    assert sum(1 for net in array.nets() if arrayloads.PRODUCT_LINE.fullmatch(net)) == 64
    text = arrayloads.loads_text("4t2t", derived, "check_real_extractions")
    return derived, text


# the victim track

def test_victim_is_the_track_with_the_largest_coupled_share():
    derived = arrayloads.derive(ARRAY, CELL, PORTS, LENGTH_UM)
    # shares: pl_0_1 1.5 of 4.6, pl_0_0 1.2 of 3.8, pl_1_0 2.1 of 6.7, pl_1_1 1.4 of 5.0
    assert derived.notes["victim_track"][0].startswith("pl_0_1, the one whose neighbours hold the largest share")
    assert derived.values["victim_track"] == pytest.approx({"c_ground_ff": 0.6 + 2.5 - CELL_PL,
                                                            "c_neighbour_ff": (0.5 + 1.0) / 2, "r_ohm": 0.0})


def test_victim_follows_a_larger_share_in_the_other_order(tmp_path):
    # pl_0_0 less wired to VSS: 1.2 of 3.3 now leads pl_0_1's 1.5 of 4.6
    text = ARRAY.read_text().replace("Cw16 pl_0_0 VSS 2e-15", "Cw16 pl_0_0 VSS 1.5e-15")
    derived = derive(tmp_path, text)
    assert derived.notes["victim_track"][0].startswith("pl_0_0, the one whose neighbours")
    assert derived.values["victim_track"]["c_neighbour_ff"] == pytest.approx(1.2 / 2)
    # the most wired track stays pl_1_0
    assert derived.notes["product_track"][0].startswith("pl_1_0, the most wired")


def test_equal_lines_differing_in_the_last_bits_tie_and_the_first_wins():
    assert arrayloads._worst({"in_0": (38.10589415996561,), "in_1": (38.10620256780498,)}) == "in_1"
    assert arrayloads._worst({"in_0": (38.106202567804964,), "in_1": (38.10620256780498,)}) == "in_0"
    assert arrayloads._worst({"in_0": (38.10620256780498,), "in_1": (38.106202567804964,)}) == "in_0"
