import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit as kits

KIT = "ihp-sg13g2"

# the first record of every GDSII stream: HEADER, 6 bytes long
GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Verdict:
    passed: bool
    figures: str


def read(path):
    """The layout of one GDS file and its top cell: the only one, or the one named like the file."""
    path = Path(path)
    if not path.is_file():
        raise RuleError("no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RuleError("not a GDSII stream")

    # klayout guesses the format from the content, so a file is read only once its header says GDSII
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot be read ({error})") from None

    tops = layout.top_cells()
    if len(tops) == 1:
        return layout, tops[0]
    if not tops:
        raise RuleError("holds no cell")
    named = [cell for cell in tops if cell.name == path.stem]
    if len(named) == 1:
        return layout, named[0]
    names = ", ".join(sorted(cell.name for cell in tops))
    raise RuleError(f"{len(tops)} top cells ({names}) and none is named {path.stem}")


def region(layout, top, layer):
    """Flat merged shapes of one kit layer over the whole hierarchy; empty where the file has none."""
    index = layout.find_layer(layer.number, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, value, name):
    units = value / layout.dbu
    whole = round(units)
    if abs(units - whole) > 1e-6:
        raise RuleError(f"{name} = {value} um is not a whole number of database units ({layout.dbu} um)")
    return whole


def micron(layout, value):
    return f"{value * layout.dbu:.3f}"


def box_text(layout, box):
    return (f"({micron(layout, box.left)}, {micron(layout, box.bottom)}; "
            f"{micron(layout, box.right)}, {micron(layout, box.top)}) um")


def load_kit():
    return kits.load(KIT)


def judge_all(paths, judge, title):
    """Judge each file; the exit status is 0 when all pass, 1 on a violation, 2 when any cannot be judged."""
    status = 0
    counts = {"pass": 0, "violate": 0, "cannot be judged": 0}
    seconds = 0.0
    for path in paths:
        start = time.process_time()
        verdict = judge_one(path, judge, title)
        seconds += time.process_time() - start
        if verdict is None:
            counts["cannot be judged"] += 1
            status = 2
        elif verdict.passed:
            counts["pass"] += 1
        else:
            counts["violate"] += 1
            status = max(status, 1)
    summary = ", ".join(f"{count} {word}" for word, count in counts.items())
    print(f"{title}: {len(paths)} files, {summary}, {seconds:.2f} s of CPU time")
    return status


def judge_one(path, judge, title):
    """The verdict on one file, or None with the reason printed when it cannot be judged."""
    # whatever stops the measurement, it must not pass: every exception is reported against the file
    try:
        return judge(path)
    except Exception as error:
        reason = str(error) if isinstance(error, (RuleError, kits.KitError)) else f"{type(error).__name__}: {error}"
        print(f"{path}: {title} cannot be judged: {reason}", file=sys.stderr)
        return None


def file_arguments(argv, description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    return parser.parse_args(argv).files
