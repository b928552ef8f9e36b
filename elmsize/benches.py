import os
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import benchcells, benchtimes
from . import loads as loads_module

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches"
BENCHES = ("hold", "read", "write", "cim", "drift", "bitline_low")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# the write driver stands for the array's periphery; the precharge PMOS is the sizes file's mpc, as drawn
DRIVER_W = 1.0

# event times of the benches, in seconds
HOLD_WINDOW_START = 3e-9
HOLD_WINDOW = 10e-6
RECOVERY_WINDOW = 20e-6
READ_SENSE_NS = 5.0


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @classmethod
    def parse(cls, name):
        parts = name.split("_")
        if len(parts) != 3 or parts[0] not in PROCESSES:
            raise BenchError(f"corner {name!r} is not of the form PROCESS_1p20_27 with PROCESS one of {', '.join(PROCESSES)}")
        try:
            vdd = float(parts[1].replace("p", ".", 1))
            temp = float(parts[2].replace("m", "-", 1))
        except ValueError:
            raise BenchError(f"corner {name!r}: cannot read its supply or temperature") from None
        return cls(name, parts[0], vdd, temp)


DEFAULT_CORNER = Corner.parse("tt_1p20_27")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def corner_values(kit, corner=None, seed=None):
    """the models, supply, temperature and seed of a deck; without a corner, typical models and no temperature"""
    chosen = corner or DEFAULT_CORNER
    return {
        "models": kit.model_dir / kit.corner_library,
        "section": f"mos_{chosen.process}" + ("_mismatch" if seed else ""),
        "stdcells": kit.stdcell_spice,
        "vdd": chosen.vdd,
        "temp": chosen.temp if corner else None,
        "seed": seed,
    }


def render(bench, sizes, loads, kit, cell_netlist, corner=None, seed=None, start="write", hold_window=HOLD_WINDOW,
           retention=False, standby_offset=0.0):
    """One bench deck. Without a corner it is the sign-off deck: typical models, no temperature, no seed.

    hold_window and retention serve the retention run of the hold bench only. standby_offset rests WL at VDD
    minus that many volts in the hold and bitline_low benches, an operating option that is studied and never
    used for the table's rows."""
    if bench not in BENCHES:
        raise BenchError(f"unknown bench {bench!r}; benches: {', '.join(BENCHES)}")
    if start not in ("write", "ic"):
        raise BenchError(f"start = {start!r} is not 'write' or 'ic'")
    if loads.variant != sizes.variant:
        raise BenchError(f"{loads.path}: variant = {loads.variant!r}, but the sizes are for {sizes.variant!r}")
    values = {
        "cell": f"cim{sizes.variant}",
        **corner_values(kit, corner, seed),
        "cell_netlist": cell_netlist,
        "restorer": kit.restorer_cell,
        "loads": loads,
        "driver_w": DRIVER_W,
        "read_offset": sizes.read_offset_v,
        "sense_ns": READ_SENSE_NS,
        "window_start": HOLD_WINDOW_START,
        "hold_window": hold_window,
        "retention": retention,
        "standby_offset": standby_offset,
        "recovery_window": RECOVERY_WINDOW,
        "start": start,
        **sizes.devices,
    }
    deck = environment().get_template(f"{bench}.sp.j2").render(**values)
    benchtimes.check(bench, deck)
    benchcells.check(bench, deck, values["cell"])
    return deck


def write_all(sizes, loads_path, kit, out, cell_netlist):
    """The sign-off decks of one variant, under out/benches/VARIANT."""
    loaded = loads_module.load(loads_path)
    folder = Path(out) / "benches" / sizes.variant
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        path = folder / f"{bench}.sp"
        path.write_text(render(bench, sizes, loaded, kit, os.path.relpath(cell_netlist, folder)))
        written.append(path)
    return written
