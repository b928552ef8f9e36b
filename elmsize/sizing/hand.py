import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kit_module
from .. import sizes as sizes_module
from .. import spice, tomlfile
from . import search
from ..benches import BenchError, Corner

ROOT = Path(__file__).resolve().parent.parent.parent
SIZES = ROOT / "sizes" / "cim4t2t.toml"
BOUNDS = ROOT / "sizes" / "cim4t2t.bounds.toml"
CORNERS = ROOT / "signoff" / "cim.limits.toml"
RUNS = ROOT / "build" / "hand"
MAX_JOBS = 3
HAND_KEYS = {"hold_drop_v": 1.0, "hold_ratio": 100.0, "read_disturb_v": 1.0, "read_ratio": 100.0, "write_trip": 0.99,
             "write_ratio": 100.0}
DRIVERS = ("mn1", "mn2")
ACCESS = ("mp1", "mp2")
# access device and driver on the same storage node
SIDES = (("mp1", "mn1"), ("mp2", "mn2"))
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")


class HandError(Exception):
    pass


@dataclass(frozen=True)
class Hand:
    hold_drop_v: float
    hold_ratio: float
    read_disturb_v: float
    read_ratio: float
    write_trip: float
    write_ratio: float


@dataclass(frozen=True)
class Bounds:
    path: Path
    variant: str
    hand: Hand
    access_w: search.Parameter
    read_offset: search.Parameter


@dataclass(frozen=True)
class Probe:
    name: str
    kind: str
    w: float
    l: float
    drain: float
    gate: float
    source: float
    bulk: float


@dataclass(frozen=True)
class Characterisation:
    reference: dict
    offsets: tuple
    per_um: dict


@dataclass(frozen=True)
class Ratio:
    name: str
    value: float
    target: float
    corner: str

    @property
    def met(self):
        return self.value >= self.target

    @property
    def shortfall(self):
        return 1.0 - self.value / self.target


@dataclass(frozen=True)
class StartPoint:
    variant: str
    kit: str
    sizes: dict
    offset: float
    ratios: dict
    notes: tuple
    origin: str

    def text(self):
        hold, read, write = (self.ratios[name] for name in ("hold", "read", "write"))
        source = (f"hand start point from {self.origin}: drivers kept, access width from the hold ratio "
                  f"({hold.value:.2f} at {hold.corner}, target {hold.target:g}), read offset from the read ratio "
                  f"({read.value:.2f} at {read.corner}, target {read.target:g}), write ratio {write.value:.2f} "
                  f"at {write.corner} (target {write.target:g}); linear width scaling of unit-device currents, "
                  f"not a search result")
        lines = [
            f"# hand start point of cim{self.variant}, the start of the sizing search",
            f'variant = "{self.variant}"',
            f'kit = "{self.kit}"',
            'generated_by = "elmsize size --hand"',
            f"source = {json.dumps(source)}",
            "",
            "[device]",
        ]
        lines += [f"{name} = {{ w = {w!r}, l = {l!r} }}" for name, (w, l) in self.sizes.items()]
        lines += ["", "[operation]", f"read_offset_v = {round(self.offset, 4)!r}", ""]
        return "\n".join(lines)


def _number(path, key, value, low, high, open_low=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{path}: {key} must be a number, not {value!r}")
    if value < low or value > high or (open_low and value == low):
        lowest = f"above {low}" if open_low else f"at least {low}"
        raise HandError(f"{path}: {key} = {value} must be {lowest} and at most {high}")
    return float(value)


def _parameter(path, bounds, target):
    found = [parameter for parameter in bounds.parameters if target in parameter.sets]
    if not found:
        raise HandError(f"{path}: no parameter.*.sets names {target!r}")
    return found[0]


def load_bounds(path=BOUNDS):
    """The hand targets and the two parameters that the start point solves, from the search's bounds file,
    which search.load_bounds reads and checks."""
    path = Path(path)
    try:
        shared = search.load_bounds(path)
    except search.SearchError as error:
        raise HandError(str(error)) from None

    hand = shared.hand
    if not isinstance(hand, dict):
        raise HandError(f"{path}: missing key 'hand'")
    for key in HAND_KEYS:
        if key not in hand:
            raise HandError(f"{path}: missing key 'hand.{key}'")
    values = {key: _number(path, f"hand.{key}", hand[key], 0.0, high) for key, high in HAND_KEYS.items()}

    access = _parameter(path, shared, "mp1.w")
    missing = [f"{name}.w" for name in ACCESS if f"{name}.w" not in access.sets]
    if missing:
        raise HandError(f"{path}: parameter.{access.name}.sets lacks {missing[0]!r}")
    offset = _parameter(path, shared, "read_offset_v")
    return Bounds(path, shared.variant, Hand(**values), access, offset)


def load_corners(path=CORNERS):
    path = Path(path)
    data = tomlfile.read(path, HandError)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise HandError(f"{path}: missing key 'corner'")
    corners = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict) or "name" not in entry:
            raise HandError(f"{path}: missing key 'corner[{index}].name'")
        try:
            corners.append(Corner.parse(entry["name"]))
        except BenchError as error:
            raise HandError(f"{path}: corner[{index}].name: {error}") from None
    return tuple(corners)


def deck(probes, corner, kit):
    levels = {}

    def level(volts):
        key = f"{volts:.6f}"
        if key not in levels:
            levels[key] = f"level{len(levels)}"
        return levels[key]

    devices = []
    measures = []
    for probe in probes:
        if not NAME.match(probe.name):
            raise HandError(f"probe name {probe.name!r} is not a lower-case ngspice vector name")
        devices.append(f"x{probe.name} d_{probe.name} {level(probe.gate)} {level(probe.source)} {level(probe.bulk)} "
                       f"{kit.devices[probe.kind]} w={probe.w:g}u l={probe.l:g}u")
        devices.append(f"vd_{probe.name} d_{probe.name} 0 {probe.drain:.6f}")

        # positive from drain to source for nmos, from source to drain for pmos
        sign = "-" if probe.kind == "nmos" else ""
        measures.append(f"let {probe.name} = {sign}i(vd_{probe.name})")
        measures.append(f"print {probe.name}")

    lines = [
        f"unit devices at {corner.name}",
        f".lib {kit.model_dir / kit.corner_library} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ]
    lines += [f"v{name} {name} 0 {volts}" for volts, name in levels.items()]
    lines += devices
    lines += ["", ".control", "op"] + measures + [".endc", ".end", ""]
    return "\n".join(lines)


def currents(probes, corner, kit, folder):
    """Current of every probe in amperes, from one ngspice operating point."""
    folder = Path(folder)
    found = spice.run(deck(probes, corner, kit), folder, kit, expect=[probe.name for probe in probes])
    result = {}
    for probe in probes:
        printed = found[probe.name]
        if len(printed) != 1:
            raise HandError(f"{folder / 'run.log'}: {probe.name} printed {len(printed)} times")
        if not printed[0] > 0:
            raise HandError(f"{folder / 'run.log'}: {probe.name} = {printed[0]:.3e} A at {corner.name}, "
                            f"the device conducts the wrong way or not at all")
        result[probe.name] = printed[0]
    return result


def currents_at(corners, probes_for, kit, folder, jobs=MAX_JOBS):
    """{corner name: {probe: A}}, one ngspice process a corner, at most jobs at once."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise HandError(f"jobs = {jobs!r} must be 1 to {MAX_JOBS} parallel ngspice runs")
    corners = [corner if isinstance(corner, Corner) else _corner(corner) for corner in corners]
    folder = Path(folder)

    def one(corner):
        return corner.name, currents(probes_for(corner), corner, kit, folder / corner.name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def _corner(name):
    try:
        return Corner.parse(name)
    except BenchError as error:
        raise HandError(str(error)) from None


def millivolts(offset):
    return round(offset * 1000)


def cell_probes(reference, hand, offsets):
    """Probes of the four storage devices at their reference sizes, as a function of the corner."""

    def probes(corner):
        vdd = corner.vdd
        found = []
        for access, driver in SIDES:
            wn, ln = reference[driver]
            wp, lp = reference[access]
            found += [
                Probe(f"{driver}_off", "nmos", wn, ln, vdd - hand.hold_drop_v, 0.0, 0.0, 0.0),
                Probe(f"{driver}_read", "nmos", wn, ln, hand.read_disturb_v, vdd, 0.0, 0.0),
                Probe(f"{driver}_write", "nmos", wn, ln, hand.write_trip * vdd, vdd, 0.0, 0.0),
                Probe(f"{access}_off", "pmos", wp, lp, vdd - hand.hold_drop_v, vdd, vdd, vdd),
                Probe(f"{access}_write", "pmos", wp, lp, hand.write_trip * vdd, 0.0, vdd, vdd),
            ]
            found += [Probe(f"{access}_read_{millivolts(offset)}", "pmos", wp, lp, hand.read_disturb_v,
                            vdd - offset, vdd, vdd) for offset in offsets]
        return found

    return probes


def characterise(reference, hand, offsets, corners, kit, folder, jobs=MAX_JOBS):
    for name in DRIVERS + ACCESS:
        if name not in reference:
            raise HandError(f"no reference size for device {name}")
    measured = currents_at(corners, cell_probes(reference, hand, offsets), kit, folder, jobs)
    per_um = {}
    for corner, table in measured.items():
        per_um[corner] = {name: value / reference[name.split("_")[0]][0] for name, value in table.items()}
    return Characterisation(dict(reference), tuple(offsets), per_um)


def _current(sizes, currents, device, condition):
    # hand model: the per-um current at the reference width, scaled linearly by the width
    key = f"{device}_{condition}"
    if key not in currents:
        raise HandError(f"{key} was not characterised")
    return currents[key] * sizes[device][0]


def hold(sizes, offset, currents):
    return min(_current(sizes, currents, access, "off") / _current(sizes, currents, driver, "off")
               for access, driver in SIDES)


def read(sizes, offset, currents):
    condition = f"read_{millivolts(offset)}"
    return min(_current(sizes, currents, driver, "read") / _current(sizes, currents, access, condition)
               for access, driver in SIDES)


def write(sizes, offset, currents):
    return min(_current(sizes, currents, access, "write") / _current(sizes, currents, driver, "write")
               for access, driver in SIDES)


RATIOS = {"hold": hold, "read": read, "write": write}


def least(values):
    """(corner, value) where the value is least; the first such corner on a tie."""
    if not values:
        raise HandError("no corner values to choose from")
    corner = min(values, key=values.get)
    return corner, values[corner]


def _temperature(corner):
    return (corner if isinstance(corner, Corner) else _corner(corner)).temp


# Hold is taken at the hottest corners only. Below them the leakage is too slow for the high node to reach
# its DC level within the row's 10 us, so the row is decided by the transient there and not by this ratio.
def evaluate(characterisation, sizes, offset, hand):
    for name, (_, l) in characterisation.reference.items():
        if abs(sizes[name][1] - l) > 1e-9:
            raise HandError(f"{name}: l = {sizes[name][1]} um, but its currents were characterised at l = {l} um")
    found = {}
    hottest = max(_temperature(corner) for corner in characterisation.per_um)
    for name, function in RATIOS.items():
        values = {corner: function(sizes, offset, table) for corner, table in characterisation.per_um.items()
                  if name != "hold" or _temperature(corner) == hottest}
        corner, value = least(values)
        found[name] = Ratio(name, value, getattr(hand, f"{name}_ratio"), corner)
    return found


def _short(ratio, lever):
    return (f"{ratio.name} ratio {ratio.value:.2f} at {ratio.corner} is {100 * ratio.shortfall:.1f} % below "
            f"its target {ratio.target:g}{lever}")


def solve(characterisation, sizes, offset, bounds):
    """Access width from hold, then the largest read offset that meets read, then write as it falls."""
    hand = bounds.hand
    access = bounds.access_w
    chosen = dict(sizes)
    notes = []

    # access width from hold
    unit = dict(chosen)
    for name in ACCESS:
        unit[name] = (1.0, chosen[name][1])
    per_um = evaluate(characterisation, unit, offset, hand)["hold"].value
    width = access.on_step(hand.hold_ratio / per_um)
    for target in access.sets:
        name, key = target.split(".")
        if key == "w" and name in chosen:
            chosen[name] = (width, chosen[name][1])

    # Take the largest read offset that meets read, the strongest safe read. VWLR = VDD - offset, so a
    # larger offset drives the access devices harder and lowers the read ratio.
    grid = bounds.read_offset.grid()
    missing = [value for value in grid if value not in characterisation.offsets]
    if missing:
        raise HandError(f"read offset {missing[0]} V was not characterised")
    reads = {value: evaluate(characterisation, chosen, value, hand)["read"] for value in grid}
    meeting = [value for value in grid if reads[value].met]
    offset = meeting[-1] if meeting else max(grid, key=lambda value: reads[value].value)

    ratios = evaluate(characterisation, chosen, offset, hand)
    if not ratios["hold"].met:
        notes.append(_short(ratios["hold"], f" with parameter.{access.name} at {width} um"))
    if not ratios["read"].met:
        notes.append(_short(ratios["read"], f" with parameter.{bounds.read_offset.name} at {offset} V"))
    if not ratios["write"].met:
        notes.append(_short(ratios["write"], " with the drivers kept"))
    return chosen, offset, ratios, tuple(notes)


def start_point(sizes_path=SIZES, bounds_path=BOUNDS, corners_path=CORNERS, folder=RUNS, jobs=MAX_JOBS):
    bounds = load_bounds(bounds_path)
    loaded = sizes_module.load(sizes_path)
    if loaded.variant != bounds.variant:
        raise HandError(f"{bounds.path}: variant = {bounds.variant!r}, but {loaded.path} is for {loaded.variant!r}")
    corners = load_corners(corners_path)
    chosen_kit = kit_module.load(loaded.kit).check_installed()
    sizes = {name: (device.w, device.l) for name, device in loaded.devices.items()}
    missing = [name for name in DRIVERS + ACCESS if name not in sizes]
    if missing:
        raise HandError(f"{loaded.path}: missing key 'device.{missing[0]}'")
    offsets = bounds.read_offset.grid()
    folder = Path(folder)

    reference = {name: sizes[name] for name in DRIVERS + ACCESS}
    characterisation = characterise(reference, bounds.hand, offsets, corners, chosen_kit, folder / "start", jobs)
    chosen, offset, ratios, notes = solve(characterisation, sizes, loaded.read_offset_v, bounds)

    # Characterise the access devices again at the solved width, because their per-um off current
    # falls with width (about 5 % from 3 to 6 um at fs_1p32_85) and the start width can be far off.
    if any(chosen[name] != reference[name] for name in ACCESS):
        reference = {name: chosen[name] for name in DRIVERS + ACCESS}
        characterisation = characterise(reference, bounds.hand, offsets, corners, chosen_kit, folder / "solved", jobs)
        chosen, offset, ratios, notes = solve(characterisation, sizes, loaded.read_offset_v, bounds)

    try:
        origin = str(Path(sizes_path).resolve().relative_to(ROOT))
    except ValueError:
        origin = str(sizes_path)
    return StartPoint(loaded.variant, loaded.kit, chosen, offset, ratios, notes, origin)


def ratios_of(loaded, bounds_path=BOUNDS, corners_path=CORNERS, folder=RUNS, jobs=MAX_JOBS):
    """The three ratios of a sizing as it stands, each with its binding corner, for the search's screen."""
    bounds = load_bounds(bounds_path)
    corners = load_corners(corners_path)
    chosen_kit = kit_module.load(loaded.kit).check_installed()
    sizes = {name: (device.w, device.l) for name, device in loaded.devices.items()}
    reference = {name: sizes[name] for name in DRIVERS + ACCESS}
    offsets = (round(loaded.read_offset_v, 3),)
    characterisation = characterise(reference, bounds.hand, offsets, corners, chosen_kit, Path(folder), jobs)
    return evaluate(characterisation, sizes, offsets[0], bounds.hand)


def command(sizes_path=SIZES, bounds_path=BOUNDS, out_path=None, jobs=MAX_JOBS, corners_path=CORNERS, folder=RUNS):
    began = time.monotonic()
    try:
        point = start_point(sizes_path, bounds_path, corners_path, folder, jobs)
    except (HandError, sizes_module.SizesError, kit_module.KitError) as error:
        print(f"elmsize: {error}", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"elmsize: {error}", file=sys.stderr)
        return 1

    print(f"{'ratio':<6} {'value':>7} {'target':>7}  {'binding corner':<15} met")
    for ratio in point.ratios.values():
        print(f"{ratio.name:<6} {ratio.value:7.3f} {ratio.target:7.3f}  {ratio.corner:<15} "
              f"{'yes' if ratio.met else 'no'}")
    for note in point.notes:
        print(f"not met: {note}")
    print()
    print(f"{'device':<7} {'w':>6} {'l':>6}")
    for name, (w, l) in point.sizes.items():
        print(f"{name:<7} {w:6.3f} {l:6.3f}")
    print(f"read_offset_v = {point.offset:.2f} V")

    if out_path is not None:
        out_path = Path(out_path)
        out_path.parent.mkdir(parents=True, exist_ok=True)
        out_path.write_text(point.text())
        print(f"wrote {out_path}")
    print(f"runs in {folder}, {time.monotonic() - began:.1f} s")
    return 0
