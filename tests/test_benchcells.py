import shutil
import subprocess
from pathlib import Path

import pytest

from elmsize import benches, benchcells, kit, loads, sizes
from elmsize.benches import BenchError

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).resolve().parent / "faults" / "cells"
SG13G2 = kit.load("ihp-sg13g2")
CELL = "cim4t2t"
IC = ".ic v(xcim4t2t_one.q)={vdd} v(xcim4t2t_one.qb)=0 v(xcim4t2t_zero.q)=0 v(xcim4t2t_zero.qb)={vdd}"

# the bench, the render options of the deck that each deliberate test bug changes, and the refusal
PATCHES = {
    "drift_ic_node_twice": ("drift", {}, r"\.ic names xcim4t2t_zero\.q twice"),
    "hold_ic_node_twice": ("hold", {}, r"\.ic names xcim4t2t_zero\.qb twice"),
    "drift_product_line_shared": ("drift", {}, r"xcim4t2t_one's product line pl_one has 2 tracks, not 1"),
}


@pytest.fixture(scope="module")
def render():
    loaded = sizes.load(ROOT / "sizes" / f"{CELL}.toml")
    array_loads = loads.load(ROOT / "loads" / f"{CELL}.toml")

    def deck(bench, **options):
        return benches.render(bench, loaded, array_loads, SG13G2, f"{CELL}.spice", **options)

    return deck


@pytest.fixture(scope="module")
def drift(render):
    deck = render("drift")
    assert deck.count(IC) == 1
    return deck


def test_every_bench_starts_from_a_stored_state(render):
    for bench in benches.BENCHES:
        render(bench)
    render("hold", start="ic", retention=True)


def test_either_state_passes(drift):
    swapped = ".ic v(xcim4t2t_one.q)=0 v(xcim4t2t_one.qb)={vdd} v(xcim4t2t_zero.q)={vdd} v(xcim4t2t_zero.qb)=0"
    benchcells.check("drift", drift.replace(IC, swapped), CELL)


def test_continued_line_is_read(drift):
    continued = IC.replace(" v(xcim4t2t_zero.q)", "\n+ v(xcim4t2t_zero.q)")
    benchcells.check("drift", drift.replace(IC, continued), CELL)


@pytest.mark.parametrize("ic, message", [
    (IC.replace("v(xcim4t2t_one.q)={vdd}", "v(xcim4t2t_zero.q)={vdd}"), r"^drift: \.ic names xcim4t2t_zero\.q twice$"),
    (IC.replace(" v(xcim4t2t_one.qb)=0", ""), r"^drift: \.ic leaves xcim4t2t_one\.qb free$"),
    (IC.replace(" v(xcim4t2t_zero.q)=0 v(xcim4t2t_zero.qb)={vdd}", ""),
     r"^drift: \.ic leaves xcim4t2t_zero\.q and xcim4t2t_zero\.qb free$"),
    (IC.replace("v(xcim4t2t_one.qb)=0", "v(xcim4t2t_one.qb)={vdd}"),
     r"^drift: \.ic sets xcim4t2t_one\.q to \{vdd\} and xcim4t2t_one\.qb to \{vdd\}"),
    (IC.replace("v(xcim4t2t_zero.qb)={vdd}", "v(xcim4t2t_zero.qb)=0"),
     r"^drift: \.ic sets xcim4t2t_zero\.q to 0 and xcim4t2t_zero\.qb to 0"),
    (IC.replace("v(xcim4t2t_one.q)={vdd}", "v(xcim4t2t_one.q)=0.6"), r"^drift: \.ic sets xcim4t2t_one\.q to 0\.6 "),
    (IC + " v(in_one)=0", r"^drift: \.ic sets in_one, which is not a storage node"),
    (IC + " v(xcim4t2t_two.q)=0", r"^drift: \.ic sets xcim4t2t_two\.q, which is not a storage node"),
    (IC.replace("v(xcim4t2t_one.qb)=0", "v(xcim4t2t_one.qb)"), r"^drift: cannot read 'v\(xcim4t2t_one\.qb\)'"),
    (IC.replace("v(xcim4t2t_one.qb)=0", "xcim4t2t_one.qb=0"), r"^drift: cannot read 'xcim4t2t_one\.qb=0'"),
    (".ic", r"^drift: an \.ic line names no node"),
])
def test_wrong_start_fails(drift, ic, message):
    with pytest.raises(BenchError, match=message):
        benchcells.check("drift", drift.replace(IC, ic), CELL)


@pytest.mark.parametrize("old, new, message", [
    ("xcim4t2t_zero wl bl bl in_zero pl_zero ", "xcim4t2t_zero wl bl bl in_zero pl_one ",
     r"^drift: xcim4t2t_one and xcim4t2t_zero share the product line pl_one$"),
    ("rtrack_zero pl_zero ", "rtrack_zero pl_one ", r"^drift: xcim4t2t_one's product line pl_one has 2 tracks, not 1$"),
    ("rtrack_zero pl_zero ", "rtrack_zero zero_strip ",
     r"^drift: a product line track ends on zero_strip, which is no cell's PL$"),
    ("rtrack_zero pl_zero ", "* rtrack_zero pl_zero ",
     r"^drift: xcim4t2t_zero's product line pl_zero has 0 tracks, not 1$"),
    ("xcim4t2t_zero wl bl bl in_zero pl_zero vdd 0 ", "xcim4t2t_zero wl bl bl in_zero pl_zero 0 ",
     r"^drift: xcim4t2t_zero has 6 nets, not the cell's 7$"),
])
def test_wrong_product_line_fails(drift, old, new, message):
    assert drift.count(old) == 1
    with pytest.raises(BenchError, match=message):
        benchcells.check("drift", drift.replace(old, new), CELL)


def test_cells_listed_in_either_order_share_no_product_line(drift):
    old = "xcim4t2t_one wl bl bl in_one pl_one "
    with pytest.raises(BenchError, match=r"^drift: xcim4t2t_one and xcim4t2t_zero share the product line pl_zero$"):
        benchcells.check("drift", drift.replace(old, "xcim4t2t_one wl bl bl in_one pl_zero "), CELL)


def test_deck_without_the_cell_fails(drift):
    with pytest.raises(BenchError, match=r"^drift: the deck holds no instance of cim6t2t$"):
        benchcells.check("drift", drift, "cim6t2t")


def test_deck_without_ic_fails(drift):
    with pytest.raises(BenchError, match=r"^drift: \.ic leaves xcim4t2t_one\.q and xcim4t2t_one\.qb free$"):
        benchcells.check("drift", drift.replace(IC, ""), CELL)


def test_every_patch_is_listed():
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(PATCHES)


@pytest.mark.parametrize("name", sorted(PATCHES))
def test_deliberate_bug_is_refused_at_render(tmp_path, monkeypatch, name):
    bench, options, message = PATCHES[name]
    shutil.copytree(ROOT / "benches", tmp_path / "benches")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / f"{name}.patch")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(benches, "TEMPLATES", tmp_path / "benches")
    loaded = sizes.load(ROOT / "sizes" / f"{CELL}.toml")
    array_loads = loads.load(ROOT / "loads" / f"{CELL}.toml")
    with pytest.raises(BenchError, match=rf"^{bench}: {message}$"):
        benches.render(bench, loaded, array_loads, SG13G2, f"{CELL}.spice", **options)
