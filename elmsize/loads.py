import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class LoadsError(Exception):
    pass


TABLES = {
    "product_track": {"length_um": (1.0, 1000.0), "c_ground_ff": (0.0, 200.0), "c_neighbour_ff": (0.0, 200.0), "r_ohm": (0.0, 10000.0)},
    "victim_track": {"c_ground_ff": (0.0, 200.0), "c_neighbour_ff": (0.0, 200.0), "r_ohm": (0.0, 10000.0)},
    "bitline": {"c_ff": (0.0, 1000.0)},
    "in_line": {"c_ff": (0.0, 2000.0), "r_ohm": (0.0, 10000.0)},
    "wl_line": {"c_ff": (0.0, 2000.0), "r_ohm": (0.0, 10000.0)},
}
STATUSES = ("estimate", "extracted")


@dataclass(frozen=True)
class Loads:
    path: Path
    variant: str
    status: str
    values: dict

    def __getattr__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(name) from None


def parse(text, path="<loads>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise LoadsError(f"{path}: not valid TOML ({error})") from None

    for key in ("variant", "status", *TABLES):
        if key not in data:
            raise LoadsError(f"{path}: missing key {key!r}")
    unknown = set(data) - {"variant", "status", "generated_by", *TABLES}
    if unknown:
        raise LoadsError(f"{path}: unknown key {sorted(unknown)[0]!r}")
    if not isinstance(data["variant"], str):
        raise LoadsError(f"{path}: variant must be a string")
    if data["status"] not in STATUSES:
        raise LoadsError(f"{path}: status = {data['status']!r} is not one of {', '.join(STATUSES)}")
    if data["status"] == "extracted" and "generated_by" not in data:
        raise LoadsError(f"{path}: extracted loads need the key 'generated_by' naming their generator")

    values = {}
    for table, keys in TABLES.items():
        entry = data[table]
        if not isinstance(entry, dict):
            raise LoadsError(f"{path}: {table} must be a table")
        extra = set(entry) - set(keys)
        if extra:
            raise LoadsError(f"{path}: unknown key '{table}.{sorted(extra)[0]}'")
        fields = {}
        for key, (low, high) in keys.items():
            name = f"{table}.{key}"
            if key not in entry:
                raise LoadsError(f"{path}: missing key '{name}'")
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LoadsError(f"{path}: {name} must be a number, not {value!r}")
            if not low <= value <= high:
                raise LoadsError(f"{path}: {name} = {value} lies outside {low} to {high}")
            fields[key] = float(value)
        values[table] = _Table(fields)
    return Loads(Path(path), data["variant"], data["status"], values)


class _Table(dict):
    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LoadsError(f"{path}: cannot be read ({error.strerror})") from None
    return parse(text, path)
