import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class SizesError(Exception):
    pass


DEVICES = {
    "4t2t": ("mn1", "mn2", "mp1", "mp2", "mpm", "mnm", "mnr", "mnk", "mpc"),
}
KINDS = {"mn1": "nmos", "mn2": "nmos", "mp1": "pmos", "mp2": "pmos", "mpm": "pmos", "mnm": "nmos", "mnr": "nmos",
         "mnk": "nmos", "mpc": "pmos"}
TOP_KEYS = {"variant", "kit", "generated_by", "source", "device", "operation", "search"}
OPERATION_KEYS = {"read_offset_v": (0.2, 1.0)}
MIN_W = 0.15
MIN_L = 0.13
MAX_W = 20.0
MAX_L = 10.0
GRID = 0.005


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float


@dataclass(frozen=True)
class Sizes:
    path: Path
    variant: str
    kit: str
    devices: dict
    read_offset_v: float
    source: str
    record: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.devices[name]


def _number(path, key, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{path}: {key} must be a number, not {value!r}")
    if not low <= value <= high:
        raise SizesError(f"{path}: {key} = {value} lies outside {low} to {high}")
    return float(value)


def _on_grid(path, key, value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise SizesError(f"{path}: {key} = {value} is off the {GRID} um grid")
    return round(round(steps) * GRID, 4)


def parse(text, path="<sizes>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None

    unknown = set(data) - TOP_KEYS
    if unknown:
        raise SizesError(f"{path}: unknown key {sorted(unknown)[0]!r}")
    for key in ("variant", "kit", "device", "operation"):
        if key not in data:
            raise SizesError(f"{path}: missing key {key!r}")
    variant = data["variant"]
    if variant not in DEVICES:
        raise SizesError(f"{path}: variant = {variant!r} is not one of {', '.join(sorted(DEVICES))}")
    if not isinstance(data["kit"], str):
        raise SizesError(f"{path}: kit must be a string")

    table = data["device"]
    if not isinstance(table, dict):
        raise SizesError(f"{path}: device must be a table")
    devices = {}
    for name in DEVICES[variant]:
        if name not in table:
            raise SizesError(f"{path}: missing key 'device.{name}'")
        entry = table[name]
        if not isinstance(entry, dict):
            raise SizesError(f"{path}: device.{name} must be a table with w and l")
        extra = set(entry) - {"w", "l"}
        if extra:
            raise SizesError(f"{path}: unknown key 'device.{name}.{sorted(extra)[0]}'")
        for key in ("w", "l"):
            if key not in entry:
                raise SizesError(f"{path}: missing key 'device.{name}.{key}'")
        w = _on_grid(path, f"device.{name}.w", _number(path, f"device.{name}.w", entry["w"], MIN_W, MAX_W))
        l = _on_grid(path, f"device.{name}.l", _number(path, f"device.{name}.l", entry["l"], MIN_L, MAX_L))
        devices[name] = Device(name, KINDS[name], w, l)
    extra = set(table) - set(DEVICES[variant])
    if extra:
        raise SizesError(f"{path}: unknown key 'device.{sorted(extra)[0]}'")

    operation = data["operation"]
    if not isinstance(operation, dict):
        raise SizesError(f"{path}: operation must be a table")
    for key in set(operation) - set(OPERATION_KEYS):
        raise SizesError(f"{path}: unknown key 'operation.{key}'")
    if "read_offset_v" not in operation:
        raise SizesError(f"{path}: missing key 'operation.read_offset_v'")
    offset = _number(path, "operation.read_offset_v", operation["read_offset_v"], *OPERATION_KEYS["read_offset_v"])

    record = data.get("search", {})
    if not isinstance(record, dict):
        raise SizesError(f"{path}: search must be a table")
    return Sizes(Path(path), variant, data["kit"], devices, offset, str(data.get("source", "")), record)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizesError(f"{path}: cannot be read ({error.strerror})") from None
    return parse(text, path)
