import re
import subprocess
from pathlib import Path

import pytest

from elmsize import arrayloads, kit, netlist, sizes
from elmsize.layout import array, build, full_column
from elmsize.sizing import cellloads

ROOT = Path(__file__).resolve().parent.parent
KIT = kit.load("ihp-sg13g2")
COMMITTED = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
EPSILON_OX = 3.9 * 8.854e-12
# mean reverse bias of the bitline junction over the pin measurement's swing from VDD to VDD - 0.2 V
JUNCTION_BIAS = 0.1
CONFIG = """include = "signoff/cim.limits.toml"
name = "hand"
[[cell]]
name = "cim4t2t"
layout = "build/gds/cim4t2t.gds"
schematic = "build/cells/cim4t2t.spice"
ports = "WL BL BLB IN PL VDD VSS"
parasitics = "rc"
[[cell]]
name = "cim4t2t_strip"
layout = "build/gds/cim4t2t_strip.gds"
schematic = "build/cells/cim4t2t_strip.spice"
[[cell]]
name = "cim4t2t_precharge"
layout = "build/gds/cim4t2t_precharge.gds"
schematic = "build/cells/cim4t2t_precharge.spice"
[[cell]]
name = "cim4t2t_array8x8"
layout = "build/gds/cim4t2t_array8x8.gds"
schematic = "build/cells/cim4t2t_array8x8.spice"
ports = "{ports}"
parasitics = "rc"
"""


def pmos_parameters():
    """the lv PMOS card of the kit's typical library, with its multipliers at 1"""
    text = (KIT.model_dir / "sg13g2_moslv_parm.lib").read_text()
    card = text[text.index(".model sg13g2_lv_pmos_psp "):]
    card = card[:card.index(".model", 10)]
    found = {}
    for name in ("cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat", "pbot", "psti", "pgat", "toxovo",
                 "lov", "cfrw"):
        match = re.search(rf"\b{name}\s*=\s*'?\s*([-+0-9.eE]+)", card)
        assert match, name
        found[name] = float(match[1])
    return found


def hand_bitline_devices_ff(extraction, bitline):
    """the device charge on a bitline of the extracted array: every access device's junction on the bitline side (bottom, STI
    edge and gate edge, at the mean reverse bias) and their overlap and outer fringe at the gate (lov of the
    post-layout card is the pre-layout one less 8.85 nm)"""
    card = pmos_parameters()
    # the access devices; the precharge PMOS (gate on PCH_N) is the bench's own device
    devices = [device for device in extraction.devices
               if device.is_pmos and arrayloads.net_of(device.gate) != "pch_n"
               and bitline in (arrayloads.net_of(device.source), arrayloads.net_of(device.drain))]
    charge = 0.0
    for device in devices:
        side = "as" if arrayloads.net_of(device.source) == bitline else "ad"
        perimeter = "ps" if side == "as" else "pd"
        area = arrayloads._number(device.parameters[side])
        edge = arrayloads._number(device.parameters[perimeter])
        width = arrayloads._number(device.parameters["w"])
        junction = sum(c0 * size / (1 + JUNCTION_BIAS / built_in) ** grading for c0, size, built_in, grading in (
            (card["cjorbot"], area, card["vbirbot"], card["pbot"]),
            (card["cjorsti"], edge, card["vbirsti"], card["psti"]),
            (card["cjorgat"], width, card["vbirgat"], card["pgat"])))
        overlap = (card["lov"] - 8.85e-9) * EPSILON_OX / card["toxovo"] * width
        fringe = card["cfrw"] * width / 1e-6
        charge += junction + overlap + fringe
    return 1e15 * charge, len(devices)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("root")
    (root / "signoff").mkdir()
    (root / "signoff" / "cim.limits.toml").write_text((ROOT / "signoff" / "cim.limits.toml").read_text())
    (root / "signoff" / "hand.toml").write_text(CONFIG.format(ports=" ".join(array.ports())))
    gds, cells = root / "build" / "gds", root / "build" / "cells"
    build.write_cell(COMMITTED, KIT, "cim4t2t", gds)
    full_column.write(COMMITTED, KIT, "cim4t2t", gds, cells)
    array_plan = array.write(COMMITTED, KIT, "cim4t2t", gds, cells)
    (cells / "cim4t2t.spice").write_text(netlist.render_cell(COMMITTED, "cim4t2t.spice.j2"))
    result = subprocess.run(["signoff", "extract", "signoff/hand.toml", "cim4t2t", "cim4t2t_array8x8", "--to",
                             "extracted"], cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    ports_found = cellloads.ports(root / "extracted" / "cim4t2t.spice", "cim4t2t", KIT, root / "ports")
    return root / "extracted", ports_found, array_plan


def test_bitline_load_against_the_wire_and_ten_cells_by_hand(extracted):
    folder, ports_found, array_plan = extracted
    grid = arrayloads.parse(folder / "cim4t2t_array8x8.spice")
    derived = arrayloads.derive(grid, folder / "cim4t2t.spice", ports_found, array_plan.track_length)
    chosen = derived.notes["bitline"][0].split(",")[0].lower()

    # the bench's own cell brings its pin, so the line is the bench load and one pin
    written = derived.values["bitline"]["c_ff"] + ports_found.bl_ff
    devices_ff, count = hand_bitline_devices_ff(grid, chosen)
    # ten cells of two access fingers each, the two dummy rows' cells included
    assert count == 20
    hand = grid.wiring_ff(chosen) + devices_ff
    assert written == pytest.approx(hand, rel=0.15)
