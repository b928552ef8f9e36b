"""The generator sweep, judged by signoff: make sweep draws every sizing of
tests/cases/sweep and runs signoff's drc and lvs on the cell, its 3x3
tile, its 8-row columns, the restorer strip, the precharge row, the full
column and the array. This test reads only the report.json of each run."""
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted(path.stem for path in (ROOT / "tests" / "cases" / "sweep").glob("*.toml"))
CHECKS = ("drc", "lvs")
CELL_PARTS = ("cim4t2t", "cim4t2t_tile3x3", "cim4t2t_column8", "cim4t2t_column8x2")
COLUMN_PARTS = ("cim4t2t_precharge", "cim4t2t_strip", "cim4t2t_column8_full", "cim4t2t_ends")
ARRAY_PARTS = ("cim4t2t_array8x8",)
# cases that fail stay in, listed here with what signoff said
MISSES = {}
COLUMN_MISSES = {
    "narrow_access": "elmsize build refuses the strip: the keeper, the reset device and the reset strap need a "
                     "3.765 um column beside the kit inverter, and this cell's is 3.72 um, so the strip, the full "
                     "column and the ends tile are missing files",
}

# the array holds the strip, so a refused strip leaves no array
ARRAY_MISSES = {"narrow_access": "elmsize build refuses the strip, which the array holds, so the array is a missing file"}


@pytest.fixture(scope="module")
def reports():
    for case in CASES:
        report = ROOT / "build" / "signoff" / f"sweep-{case}" / "report.json"
        report.unlink(missing_ok=True)
    jobs = str(max(1, min(len(CASES), os.cpu_count() or 1)))
    # -k: a failing case must not stop the others; each case is judged by its report
    subprocess.run(["make", "-s", "-k", "-j", jobs, "sweep"], cwd=ROOT, check=False,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return {case: ROOT / "build" / "signoff" / f"sweep-{case}" / "report.json" for case in CASES}


def test_every_case_is_in_the_sweep():
    assert len(CASES) == 7


@pytest.mark.signoff
@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(reason=MISSES[case], strict=True)) if case in MISSES else case
    for case in CASES
])
def test_signoff_passes_drc_and_lvs_on_the_cell_its_tile_and_its_column(reports, case):
    _judge(reports[case], CELL_PARTS)


@pytest.mark.signoff
@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(reason=COLUMN_MISSES[case], strict=True))
    if case in COLUMN_MISSES else case
    for case in CASES
])
def test_signoff_passes_drc_and_lvs_on_the_strip_the_precharge_row_and_the_full_column(reports, case):
    _judge(reports[case], COLUMN_PARTS)


@pytest.mark.signoff
@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(reason=ARRAY_MISSES[case], strict=True))
    if case in ARRAY_MISSES else case
    for case in CASES
])
def test_signoff_passes_drc_and_lvs_on_the_array(reports, case):
    _judge(reports[case], ARRAY_PARTS)


def _judge(path, parts):
    report = json.loads(path.read_text())
    for check in CHECKS:
        items = report["checks"][check]["items"]
        for part in parts:
            # a failing drc item is named after the part and the rule (cim4t2t_strip/M1.d)
            found = [item for item in items if item["name"] == part or item["name"].startswith(f"{part}/")]
            assert found, (check, part, "not judged")
            assert all(item["status"] == "pass" for item in found), (check, part, found)
