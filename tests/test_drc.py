from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from elmsize import drc, kit, sizes
from elmsize.layout import build

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "drc"


def test_clean_report_has_no_markers():
    result = drc.parse(CASES / "clean.lyrdb")
    assert result.clean
    assert result.summary().endswith("no violation")


def test_every_marker_counts():
    result = drc.parse(CASES / "two_markers.lyrdb")
    assert not result.clean
    assert [marker.rule for marker in result.markers] == ["M1.b", "Act.b"]
    assert "2 violations of Act.b, M1.b" in result.summary()


@pytest.mark.parametrize("case, message", [
    ("garbled.lyrdb", "not readable XML"),
    ("no_items.lyrdb", "no categories or items section"),
    ("no_rules.lyrdb", "lists no rules"),
    ("unnamed_item.lyrdb", "has no rule name"),
    ("absent.lyrdb", "report is missing"),
])
def test_unreadable_reports_fail(case, message):
    with pytest.raises(drc.DrcError, match=message):
        drc.parse(CASES / case)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(drc.DrcError, match="layout to check is missing"):
        drc.run(tmp_path / "none.gds", "top", tmp_path / "run", kit.load("ihp-sg13g2"))


@pytest.mark.drc
def test_kit_deck_finds_a_spacing_fault_across_the_tile_edge(tmp_path):
    sg13g2 = kit.load("ihp-sg13g2")
    loaded = sizes.load(ROOT / "sizes" / "cim4t2t.toml")
    plan = build.write(loaded, sg13g2, "cim4t2t", tmp_path)
    library = gdstk.read_gds(tmp_path / "cim4t2t_tile3x3.gds")
    tile = [cell for cell in library.cells if cell.name == "cim4t2t_tile3x3"][0]
    # a Metal1 sliver 0.1 um right of the middle cell's left edge, 0.1 um from the rail
    x = plan.width + 0.10
    tile.add(gdstk.rectangle((x, 0.25), (x + 0.16, 0.60), layer=8, datatype=0))
    library.write_gds(tmp_path / "faulty.gds")
    result = drc.run(tmp_path / "faulty.gds", "cim4t2t_tile3x3", tmp_path / "run", sg13g2)
    assert "M1.b" in {marker.rule for marker in result.markers}


SWEEP = sorted((Path(__file__).resolve().parent / "cases" / "sweep").glob("*.toml"))


@pytest.mark.drc
def test_generator_sweep_tiles_clean(tmp_path):
    sg13g2 = kit.load("ihp-sg13g2")

    def check(path):
        folder = tmp_path / path.stem
        build.write(sizes.load(path), sg13g2, "cim4t2t", folder)
        return path.stem, drc.run(folder / "cim4t2t_tile3x3.gds", "cim4t2t_tile3x3", folder / "run", sg13g2)

    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(pool.map(check, SWEEP))
    assert len(results) == 5
    assert {name: result.summary() for name, result in results.items() if not result.clean} == {}
