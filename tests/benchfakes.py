import math
import re
from pathlib import Path

import pytest

from elmsize import benches, kit, loads, netlist, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "benches"
# the measures are checked on fixed inputs, so that a new sizing or new loads leave these cases as they are
SIZES = ROOT / "tests" / "cases" / "sizes" / "good.toml"
LOADS = ROOT / "tests" / "cases" / "loads" / "first_floor_plan.toml"
SG13G2 = kit.load("ihp-sg13g2")
CORNER = benches.Corner.parse("tt_1p20_27")
VDD = CORNER.vdd

# figures each bench must print
FIGURES = {
    "hold": ("move_mv", "overshoot_mv"),
    "read": ("disturb_v", "flips", "split_mv"),
    "write": ("delay_ns",),
    "cim": ("delay_ps", "level_errors"),
    "drift": ("qb_mv",),
    "bitline_low": ("move_mv", "recovered"),
}


def with_fakes(deck, fakes, cell):
    """The deck with fake_CASE in place of x<cell>_CASE and fake_inv_CASE in place of xinv_CASE."""
    for name in re.findall(r"^\.subckt\s+(\S+)", fakes, re.M):
        case = name.removeprefix("fake_")
        if case.startswith("inv_"):
            instance, model = f"x{case}", SG13G2.restorer_cell
        else:
            instance, model = f"x{cell}_{case}", cell
        deck, count = re.subn(rf"^({instance}\s.*\s){model}$", rf"\g<1>{name}", deck, flags=re.M)
        assert count == 1, f"{name}: the deck has no instance {instance} of {model}"

    head, control, tail = deck.partition("\n.control\n")
    assert control, "the deck has no .control block"
    return f"{head}\n{fakes}{control}{tail}"


def simulator(folder):
    """run(bench, case, **render options): the figures of one bench deck with the fakes of tests/cases/benches/CASE.sp"""
    loaded = sizes.load(SIZES)
    array = loads.load(LOADS)
    cell_netlist = folder / "cim4t2t.spice"
    cell_netlist.write_text(netlist.render_cell(loaded, "cim4t2t.spice.j2"))
    done = {}

    def run(bench, case, **options):
        key = (bench, case, tuple(sorted(options.items())))
        if key not in done:
            deck = benches.render(bench, loaded, array, SG13G2, cell_netlist, corner=CORNER, **options)
            deck = with_fakes(deck, (CASES / f"{case}.sp").read_text(), f"cim{loaded.variant}")
            done[key] = spice.run(deck, folder / f"{bench}_{case}_{len(done)}", SG13G2, expect=FIGURES[bench])
        return done[key]

    return run


# known answers of the measures, each with fakes whose figure follows from their parts

def cim_outputs_turning_after_the_evaluation(run):
    # every output is right at the end of the evaluation and wrong soon after IN falls
    figures = run("cim", "cim_after_evaluation")
    assert figures["level_errors"] == [0]
    assert figures["delay_ps"] == pytest.approx([250], abs=0.5)


def cim_output_falling_after_in(run):
    # a fall after IN has fallen is a stall: the evaluation's length is printed
    figures = run("cim", "cim_falls_after_in")
    assert figures["delay_ps"] == pytest.approx([1348], abs=2)
    assert figures["level_errors"] == [1]


def cim_victim_peak_in_the_evaluation(run):
    # the victim line peaks at 0.3 V while IN is high and at 0.6 V after IN has fallen
    assert run("cim", "cim_victim_after_in")["victim_v"] == pytest.approx([0.3], abs=0.005)


def cim_energy_of_switched_capacitors(run):
    # per IN toggle, half of (switched capacitance + IN pin capacitance) x VDD^2
    hand_fj = [(10 + 3 + 2) * VDD ** 2 / 2, (6 + 4 + 3) * VDD ** 2 / 2]
    assert run("cim", "cim_energy")["energy_fj"] == pytest.approx(hand_fj, rel=0.01)


def read_energy_of_switched_capacitors(run):
    # capacitors charged as WL falls and as it returns; the bitlines stay at VDD
    assert run("read", "read_energy")["energy_fj"] == pytest.approx([(20 + 3) * VDD ** 2, (8 + 5) * VDD ** 2], rel=0.01)


def write_energy_of_switched_capacitors(run):
    # the same cells without the switched capacitors give each driven bitline's own energy
    switched = run("write", "write_energy")["energy_fj"]
    bitline = run("write", "write_delays")["energy_fj"]
    added = [total - alone for total, alone in zip(switched, bitline)]
    assert added == pytest.approx([(20 + 3) * VDD ** 2, (8 + 5) * VDD ** 2], rel=0.01)


# the write switch opens as WL rises through VDD - 0.3 V, 2.075 ns; the window starts at 3 ns
HOLD_DECAY_START_S = 2.075e-9


def _retention_us(rc_s):
    return (rc_s * math.log(VDD / (VDD - 0.12)) - (benches.HOLD_WINDOW_START - HOLD_DECAY_START_S)) * 1e6


def hold_retention_of_a_known_rc(run):
    # the decaying node, then the settled one, stored 1 first and then stored 0
    figures = run("hold", "hold_retention", retention=True, hold_window=20e-6)
    assert figures.get("retention_us") == pytest.approx([_retention_us(949e6 * 100e-15)], rel=0.002)
    assert figures.get("settled_mv") == pytest.approx([1000 * VDD / 24], abs=0.1)

    figures = run("hold", "hold_retention_swapped", retention=True, hold_window=20e-6)
    assert figures.get("settled_mv") == pytest.approx([1000 * VDD / 40], abs=0.1)
    assert figures.get("retention_us") == pytest.approx([_retention_us(474.5e6 * 100e-15)], rel=0.002)


# the precharge returns the bitline from 1.015 us; recovery is counted from 1.02 us
BITLINE_BACK_S = 1.015e-6


def bitline_low_recovery_of_known_rcs(run):
    figures = run("bitline_low", "bitline_low_rc")
    assert figures["move_mv"] == pytest.approx([1000 * VDD / 12, 1000 * VDD / 80], abs=0.2)
    assert figures["recovered"] == [1, 1]

    # the gap decays with R_up || R_bitline x C from the move to 10 mV
    one_s = 100e-15 * 1e6 * 11 / 12 * math.log(VDD / 12 / 0.01)
    zero_s = 100e-15 * 1e6 * 79 / 80 * math.log(VDD / 80 / 0.01)
    late_s = 1.02e-6 - BITLINE_BACK_S
    assert figures.get("recovery_us") == pytest.approx([(one_s - late_s) * 1e6, (zero_s - late_s) * 1e6], abs=0.001)


def bitline_low_gap_that_stays(run):
    # QB stays 15 mV below its reference: not recovered, and only stored 1 prints a recovery time
    figures = run("bitline_low", "bitline_low_rc_stuck")
    assert figures["recovered"] == [1, 0]
    assert figures.get("recovery_us") == pytest.approx([0.206], abs=0.002)


KNOWN_ANSWERS = {check.__name__: check for check in (
    cim_outputs_turning_after_the_evaluation, cim_output_falling_after_in, cim_victim_peak_in_the_evaluation,
    cim_energy_of_switched_capacitors, read_energy_of_switched_capacitors, write_energy_of_switched_capacitors,
    hold_retention_of_a_known_rc, bitline_low_recovery_of_known_rcs, bitline_low_gap_that_stays)}
