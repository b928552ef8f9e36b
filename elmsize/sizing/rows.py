import math
from dataclasses import dataclass
from pathlib import Path

from .. import tomlfile
from ..benches import BENCHES

ROOT = Path(__file__).resolve().parent.parent.parent
FAILED_MARGIN = -1.0
# The search ranks a row as met only with 2 % of its limit to spare, because signoff's own runs of the same
# decks differ from the search's by up to about 0.7 % (QB drift after 32 pulses: 100.12 mV against 99.61 mV).
GUARD = 0.02


class RowsError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    corners: tuple
    samples: int
    tier: int

    @property
    def limit(self):
        return self.high if self.high is not None else self.low

    @property
    def zero_limit(self):
        return self.limit == 0

    def describe(self):
        return f"max {self.high:g}" if self.high is not None else f"min {self.low:g}"


def _read(path):
    return tomlfile.read(path, RowsError)


def _expand(text, variables):
    # a variable may name another (cell = "cim$variant"), so expand until none is left
    names = sorted(variables, key=len, reverse=True)
    for _ in range(len(variables) + 1):
        if not any(f"${name}" in text or f"${{{name}}}" in text for name in names):
            return text
        for name in names:
            text = text.replace(f"${{{name}}}", str(variables[name])).replace(f"${name}", str(variables[name]))
    raise RowsError(f"{text!r}: the configuration's variables name each other in a loop")


def _gather(path, root, variables=None):
    data = _read(path)
    variables = dict(data.get("vars", {})) if variables is None else variables
    tables = [data]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += _gather(root / _expand(name, variables), root, variables)
    return tables


def load(config=None, root=ROOT):
    """The rows of the specification that the cell benches decide, and the 45 corners.

    Tier 1 holds every binding row with a cell bench, the own rows included; tier 2 holds the area row.
    Rows of other cells (the array) and stretch rows are left out.
    """
    config = Path(config) if config else root / "signoff" / "cim.toml"
    tables = _gather(config, root)
    corners = tuple(corner["name"] for table in tables for corner in table.get("corner", []))
    if len(corners) == 0:
        raise RowsError(f"{config}: no [[corner]] in it or its includes")
    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            for key in ("name", "figure"):
                if key not in spec:
                    raise RowsError(f"{config}: a [[spec]] has no {key}")
            if spec.get("stretch") or "cell" in spec:
                continue
            if "min" not in spec and "max" not in spec:
                raise RowsError(f"{config}: spec {spec['name']} has neither min nor max")
            bench, _, figure = spec["figure"].partition(".")
            if bench == "$cell" and figure == "area_um2":
                tier = 2
            elif bench in BENCHES:
                tier = 1
            else:
                continue
            samples = int(spec.get("samples", 0))
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                            tuple(spec.get("corners", corners)), samples, tier))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise RowsError(f"{config}: a row name is used twice")
    return rows, corners


def out_of_reach(config=None, root=ROOT, bounds=None, variables=None):
    """Rows that leave the ranking: rows with out_of_reach in the configuration or its locked limits, with
    the configuration's variables expanded in the records' paths, and rows that a bounds file lists with
    their three records. variables override the configuration's own, as signoff's -D does."""
    config = Path(config) if config else root / "signoff" / "cim.toml"
    variables = {**_read(config).get("vars", {}), **(variables or {})}
    found = {}
    for table in _gather(config, root):
        for spec in table.get("spec", []):
            if spec.get("out_of_reach"):
                found[spec["name"]] = tuple(_expand(record, variables) for record in spec["out_of_reach"])
    for name, records in (bounds or {}).items():
        found[name] = tuple(records)
    for name, records in found.items():
        if len(records) < 3:
            raise RowsError(f"row {name}: out of reach needs three recorded attempts, {len(records)} given")
    return found


def worst(row, values):
    """The value of least margin: the greatest for a maximum, the least for a minimum."""
    if len(values) == 0:
        raise RowsError(f"row {row.name}: no values")
    return max(values) if row.high is not None else min(values)


def passes(row, value):
    if value is None or not math.isfinite(value):
        return False
    if row.high is not None and value > row.high:
        return False
    if row.low is not None and value < row.low:
        return False
    return True


def margin(row, value):
    """Normalised margin, negative when failing; a zero-limit row counts minus one for each error."""
    if value is None or not math.isfinite(value):
        return FAILED_MARGIN
    if row.zero_limit:
        return -abs(value)
    if row.high is not None:
        return (row.high - value) / abs(row.high)
    return (value - row.low) / abs(row.low)


@dataclass(frozen=True)
class Figure:
    value: float | None
    at: str

    def as_table(self):
        return {"worst": self.value if self.value is not None else "not measured", "at": self.at}


def judge(rows, measured):
    """measured: {row name: [(value or None, where), ...]} -> {row name: Figure of least margin}.

    A point whose figure was not printed counts with a value of None, which fails.
    """
    judged = {}
    for row in rows:
        points = measured.get(row.name)
        if not points:
            continue
        missing = [where for value, where in points if value is None]
        if missing:
            judged[row.name] = Figure(None, missing[0])
            continue
        value = worst(row, [value for value, _ in points])
        where = next(where for number, where in points if number == value)
        judged[row.name] = Figure(value, where)
    return judged


def guarded_margin(row, value, guard=GUARD):
    """The margin left beyond a guard band of the limit; a zero-limit row has no band."""
    return margin(row, value) - (0.0 if row.zero_limit else guard)


def meets(row, value, guard=GUARD):
    return passes(row, value) and guarded_margin(row, value, guard) >= 0


def rank_key(rows, judged, area, leave=(), guard=GUARD):
    """(failed first-tier rows, minus the worst guarded margin when any fails, area when none fails); least is
    best. A row within the guard band of its limit counts as failed in the ranking."""
    first = [row for row in rows if row.tier == 1 and row.name not in leave and row.name in judged]
    failed = [row for row in first if not meets(row, judged[row.name].value, guard)]
    if failed:
        return (len(failed), -min(guarded_margin(row, judged[row.name].value, guard) for row in failed), math.inf)
    return (0, 0.0, area if area is not None else math.inf)


def scalar(key):
    """One number that orders like rank_key, for the sampler."""
    failed, negative_margin, area = key
    if failed:
        return failed + math.tanh(negative_margin)
    if not math.isfinite(area):
        return 1.0
    return area / (area + 100.0)
