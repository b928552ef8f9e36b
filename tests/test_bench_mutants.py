import shutil
import subprocess
from pathlib import Path

import pytest

from benchfakes import CORNER, KNOWN_ANSWERS, LOADS, SG13G2, SIZES, simulator
from elmsize import benches, benchtimes, loads, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = Path(__file__).resolve().parent / "faults" / "measures"

# each deliberate test bug of the measures: its bench, the render options of the deck it changes, whether the
# render-time check refuses that deck, the known answer it moves and whether that answer then fails
CAUGHT = {
    "cim_out_c_late": ("cim", {}, True, "cim_outputs_turning_after_the_evaluation", True),
    "cim_out_least_late": ("cim", {}, True, "cim_output_falling_after_in", True),
    "cim_victim_late": ("cim", {}, True, "cim_victim_peak_in_the_evaluation", True),
    "read_energy_late_start": ("read", {}, True, "read_energy_of_switched_capacitors", True),
    "hold_retention_threshold": ("hold", {"retention": True}, False, "hold_retention_of_a_known_rc", True),
    "hold_retention_threshold_zero": ("hold", {"retention": True}, False, "hold_retention_of_a_known_rc", True),
    "hold_retention_branch": ("hold", {"retention": True}, False, "hold_retention_of_a_known_rc", True),
    "hold_retention_factor": ("hold", {"retention": True}, False, "hold_retention_of_a_known_rc", True),
    "hold_settled_factor": ("hold", {"retention": True}, False, "hold_retention_of_a_known_rc", True),
    "bitline_low_recovery_threshold": ("bitline_low", {}, False, "bitline_low_recovery_of_known_rcs", True),
    "bitline_low_end_threshold": ("bitline_low", {}, False, "bitline_low_gap_that_stays", True),
    "bitline_low_max_threshold": ("bitline_low", {}, False, "bitline_low_recovery_of_known_rcs", True),

    # ngspice ends an integral at the run's end, so a window that ends after the run gives the same energy
    "cim_energy_past_run": ("cim", {}, True, "cim_energy_of_switched_capacitors", False),
    "write_energy_past_run": ("write", {}, True, "write_energy_of_switched_capacitors", False),
}


def test_every_mutant_is_listed():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(CAUGHT)


@pytest.fixture
def mutated(tmp_path, monkeypatch):
    def apply(name):
        shutil.copytree(ROOT / "benches", tmp_path / "benches")
        done = subprocess.run(["patch", "-p1", "-s", "-i", str(MUTANTS / f"{name}.patch")], cwd=tmp_path,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        monkeypatch.setattr(benches, "TEMPLATES", tmp_path / "benches")
        return tmp_path

    return apply


@pytest.mark.parametrize("name", sorted(CAUGHT))
def test_mutant_is_caught(mutated, monkeypatch, name):
    bench, options, at_render, check, answer_fails = CAUGHT[name]
    folder = mutated(name)

    loaded, array = sizes.load(SIZES), loads.load(LOADS)
    if at_render:
        with pytest.raises(benches.BenchError, match=rf"^{bench}: measure \w+ "):
            benches.render(bench, loaded, array, SG13G2, "cell.spice", corner=CORNER, **options)
    else:
        benches.render(bench, loaded, array, SG13G2, "cell.spice", corner=CORNER, **options)

    # the known answer on its own, with the render-time check out of the way
    monkeypatch.setattr(benchtimes, "check", lambda bench, text: None)
    run = simulator(folder)
    if answer_fails:
        with pytest.raises((AssertionError, spice.SpiceError)):
            KNOWN_ANSWERS[check](run)
    else:
        KNOWN_ANSWERS[check](run)
