from pathlib import Path

import pytest

from elmsize import cli, loads

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "loads"


def test_committed_loads_are_extracted_with_every_value():
    loaded = loads.load(ROOT / "loads" / "cim4t2t.toml")
    assert loaded.variant == "4t2t" and loaded.status == "extracted"
    assert loaded.bitline.c_ff > 0 and loaded.product_track.c_neighbour_ff > 0
    assert loaded.wl_line.r_ohm > 0 and loaded.in_line.c_ff > 0
    assert ('generated_by = "elmsize build (signoff extract of cim4t2t_array8x8 and cim4t2t)"'
            in (ROOT / "loads" / "cim4t2t.toml").read_text())


def test_missing_file_names_the_path(tmp_path):
    with pytest.raises(loads.LoadsError, match="none.toml: cannot be read"):
        loads.load(tmp_path / "none.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled.toml", "not valid TOML"),
    ("missing_bitline_c.toml", "missing key 'bitline.c_ff'"),
    ("missing_in_line.toml", "missing key 'in_line'"),
    ("text_neighbour.toml", "product_track.c_neighbour_ff must be a number"),
    ("unknown_status.toml", "status = 'guessed'"),
    ("unknown_key.toml", "unknown key 'wl_line.l_nh'"),
    ("negative_wl_c.toml", "wl_line.c_ff = -56.0 lies outside"),
    ("extracted_without_generator.toml", "generated_by"),
])
def test_bad_loads_files_name_the_key(case, message):
    with pytest.raises(loads.LoadsError, match=message):
        loads.load(CASES / case)


def test_bench_build_fails_on_a_bad_loads_file(tmp_path, capsys):
    code = cli.main(["build", "--out", str(tmp_path), "--loads", str(CASES / "missing_bitline_c.toml")])
    assert code == 2
    assert "missing key 'bitline.c_ff'" in capsys.readouterr().err
    assert not (tmp_path / "benches").exists()


def test_build_elsewhere_needs_a_loads_file(tmp_path, capsys):
    code = cli.main(["build", "--out", str(tmp_path)])
    assert code == 2
    assert "give --loads" in capsys.readouterr().err
    assert not (tmp_path / "benches").exists()
