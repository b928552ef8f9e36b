from pathlib import Path

import pytest

from elmsize import kit, loads, sizes
from elmsize.layout import cim4t2t
from elmsize.sizing import cellloads, evaluate

ROOT = Path(__file__).resolve().parent.parent
FIRST = Path(__file__).resolve().parent / "cases" / "sizes" / "good.toml"


def test_tables_scale_with_the_pitch_and_the_pins():
    plan = cim4t2t.Plan(4.52, 3.53, 2, "above")
    ports = cellloads.Ports(2.60, 1.73, 7.49)
    found = cellloads.tables(plan, ports)
    # the loads file of the first floor plan, written from the same figures
    assert found["product_track"] == {"length_um": 35.3, "c_ground_ff": 0.4, "c_neighbour_ff": 2.54, "r_ohm": 19.0}
    assert found["bitline"]["c_ff"] == pytest.approx(23.4)
    assert found["in_line"]["c_ff"] == pytest.approx(70.8, abs=0.2)
    assert found["wl_line"]["c_ff"] == pytest.approx(52.4, abs=0.1)
    assert found["in_line"]["r_ohm"] == pytest.approx(18.6, abs=0.1)
    assert found["wl_line"]["r_ohm"] == pytest.approx(30.5, abs=0.1)
    taller = cellloads.tables(cim4t2t.Plan(4.52, 7.06, 2, "above"), ports)
    assert taller["product_track"]["c_neighbour_ff"] == pytest.approx(2 * 2.54, abs=0.01)


def test_written_loads_parse(tmp_path):
    plan = cim4t2t.Plan(4.52, 3.53, 2, "above")
    first = sizes.load(FIRST)
    cellloads.write(first, plan, cellloads.Ports(2.6, 1.73, 7.49), tmp_path / "loads.toml")
    loaded = loads.load(tmp_path / "loads.toml")
    assert loaded.status == "estimate" and loaded.bitline.c_ff == pytest.approx(23.4)


def test_pins_of_the_first_sizing_against_the_probe():
    # second method: the pin charges that the hand-run probe deck gave for the first sizing (doc/probes,
    # port loads of the extracted cell: BL 2.60 fF, IN 1.73 fF, WL 7.49 fF); the access devices have since
    # been contacted at their ends, which takes Metal1 off the bitline
    first = sizes.load(FIRST)
    # signoff/search.toml extracts from build/search/RUN of the project
    candidate = evaluate.Candidate(first, "test_pins", kit.load("ihp-sg13g2"), None, root=ROOT)
    candidate.prepare()
    assert candidate.ports.bl_ff == pytest.approx(2.60, rel=0.15)
    assert candidate.ports.in_ff == pytest.approx(1.73, rel=0.1)
    assert candidate.ports.wl_ff == pytest.approx(7.49, rel=0.1)
    assert candidate.loads.product_track.length_um == pytest.approx(35.3)
