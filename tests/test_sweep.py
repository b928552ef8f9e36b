"""The generator sweep, judged by signoff: make sweep draws every sizing of
tests/cases/sweep and runs signoff's drc and lvs on the cell, its 3x3
tile and its 8-row column. This test reads only the report.json of each run."""
import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted(path.stem for path in (ROOT / "tests" / "cases" / "sweep").glob("*.toml"))
CHECKS = ("drc", "lvs")
# cases that fail stay in, listed here with what signoff said; none fails now
MISSES = {}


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
    assert len(CASES) == 6


@pytest.mark.signoff
@pytest.mark.parametrize("case", [
    pytest.param(case, marks=pytest.mark.xfail(reason=MISSES[case], strict=True)) if case in MISSES else case
    for case in CASES
])
def test_signoff_passes_drc_and_lvs_on_the_cell_its_tile_and_its_column(reports, case):
    report = json.loads(reports[case].read_text())
    assert report["verdict"] == "PARTIAL"
    for check in CHECKS:
        assert report["checks"][check]["status"] == "pass", (check, report["checks"][check]["items"])
        names = {item["name"] for item in report["checks"][check]["items"]}
        assert {"cim4t2t", "cim4t2t_tile3x3", "cim4t2t_column8"} <= names, check
