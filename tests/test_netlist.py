import re
from pathlib import Path

from elmsize import netlist, sizes

ROOT = Path(__file__).resolve().parent.parent


def _render():
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    return loaded, netlist.render_cell(loaded, "cim4t2t.spice.j2")


def test_bitcell_has_the_six_devices_of_the_table():
    loaded, text = _render()
    devices = [line.split() for line in text.splitlines() if line.lower().startswith("x")]
    table = {
        "xmn1": ("Q", "QB", "VSS", "VSS", "sg13_lv_nmos"),
        "xmn2": ("QB", "Q", "VSS", "VSS", "sg13_lv_nmos"),
        "xmp1": ("Q", "WL", "BL", "VDD", "sg13_lv_pmos"),
        "xmp2": ("QB", "WL", "BLB", "VDD", "sg13_lv_pmos"),
        "xmpm": ("PL", "QB", "IN", "VDD", "sg13_lv_pmos"),
        "xmnm": ("PL", "QB", "VSS", "VSS", "sg13_lv_nmos"),
    }
    assert {fields[0] for fields in devices} == set(table)
    for fields in devices:
        assert tuple(fields[1:6]) == table[fields[0]]
        device = loaded[fields[0][1:]]
        assert f"w={device.w:g}u" in fields and f"l={device.l:g}u" in fields


def test_ports_and_no_multiplier():
    _, text = _render()
    assert ".subckt cim4t2t WL BL BLB IN PL VDD VSS" in text
    assert not re.search(r"\bm\s*=", text)
    assert set(re.findall(r"sg13_\w+", text)) == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_sizes_reach_the_netlist(tmp_path):
    text = (Path(__file__).resolve().parent / "cases" / "sizes" / "good.toml").read_text()
    loaded = sizes.parse(text.replace("mp1 = { w = 3.0", "mp1 = { w = 2.5"), tmp_path / "wide.toml")
    assert "xmp1 Q WL BL VDD sg13_lv_pmos w=2.5u l=0.13u" in netlist.render_cell(loaded, "cim4t2t.spice.j2")
