from pathlib import Path

import pytest

from elmsize import sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizes"
GOOD = (CASES / "good.toml").read_text()


def test_committed_sizes_load():
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    assert loaded.variant == "4t2t"
    assert loaded["mp1"].kind == "pmos" and loaded["mnk"].kind == "nmos"
    assert loaded["mp1"].w == loaded["mp2"].w and loaded["mn1"].w == loaded["mn2"].w
    assert 0.2 <= loaded.read_offset_v <= 1.0
    # written by the search, with its record
    assert loaded.record["seed"] == 1 and loaded.record["trials"] > 0
    assert loaded.record["rows"]["hold"]["met"] is True


def test_missing_file_names_the_path(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot be read"):
        sizes.load(tmp_path / "none.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not valid TOML"),
    ("missing_device.toml", "missing key 'device.mp2'"),
    ("missing_width.toml", "missing key 'device.mn1.w'"),
    ("text_width.toml", "device.mpm.w must be a number"),
    ("unknown_device.toml", "unknown key 'device.mp3'"),
    ("unknown_top.toml", "unknown key 'colour'"),
    ("missing_offset.toml", "missing key 'operation.read_offset_v'"),
    ("wrong_variant.toml", "variant = '9t9t'"),
])
def test_bad_sizes_files_name_the_key(case, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(CASES / case)


def _with(old, new):
    assert old in GOOD
    return GOOD.replace(old, new)


def test_width_just_under_the_minimum_fails():
    with pytest.raises(sizes.SizesError, match=r"device.mn1.w = 0.145 lies outside"):
        sizes.parse(_with("mn1 = { w = 0.15", "mn1 = { w = 0.145"))


def test_width_at_the_minimum_passes():
    assert sizes.parse(_with("mnm = { w = 0.15", "mnm = { w = 0.15"))["mnm"].w == 0.15


def test_length_just_under_the_minimum_fails():
    with pytest.raises(sizes.SizesError, match=r"device.mp1.l = 0.125 lies outside"):
        sizes.parse(_with("mp1 = { w = 3.0, l = 0.13", "mp1 = { w = 3.0, l = 0.125"))


def test_off_grid_width_fails():
    with pytest.raises(sizes.SizesError, match="off the 0.005 um grid"):
        sizes.parse(_with("mp1 = { w = 3.0", "mp1 = { w = 3.0012"))


def test_boolean_is_not_a_number():
    with pytest.raises(sizes.SizesError, match="must be a number"):
        sizes.parse(_with("l = 0.13 }\nmn2", "l = true }\nmn2"))


def test_read_offset_just_past_its_bounds_fails():
    with pytest.raises(sizes.SizesError, match="read_offset_v = 1.01 lies outside"):
        sizes.parse(_with("read_offset_v = 0.50", "read_offset_v = 1.01"))
    with pytest.raises(sizes.SizesError, match="read_offset_v = 0.19 lies outside"):
        sizes.parse(_with("read_offset_v = 0.50", "read_offset_v = 0.19"))
