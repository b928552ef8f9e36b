import re

from . import benchtimes

ITEM = re.compile(r"v\(([^()\s]+)\)=(\S+)", re.IGNORECASE)
RAIL = "{vdd}"
STORAGE = ("q", "qb")


def initial_values(bench, text):
    """{node: value} of every .ic line of a deck"""
    values = {}
    for line in benchtimes.deck_lines(text):
        words = line.split()
        if not words or words[0].lower() != ".ic":
            continue
        if len(words) == 1:
            benchtimes.fail(bench, f"an .ic line names no node: {line.strip()!r}")
        for item in words[1:]:
            found = ITEM.fullmatch(item)
            if not found:
                benchtimes.fail(bench, f"cannot read {item!r} of the .ic line {line.strip()!r}")
            node = found[1].lower()
            if node in values:
                benchtimes.fail(bench, f".ic names {node} twice")
            values[node] = found[2]
    return values


def instances(text, cell):
    """names of the deck's instances of the cell, in lower case"""
    names = []
    for line in benchtimes.deck_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == cell.lower():
            names.append(words[0].lower())
    return names


def check(bench, text, cell):
    """every cell of a bench deck starts from one stored state: Q and QB each set once, one at 0 and one at the rail"""
    values = initial_values(bench, text)
    cells = instances(text, cell)
    if not cells:
        benchtimes.fail(bench, f"the deck holds no instance of {cell}")
    expected = {f"{name}.{node}" for name in cells for node in STORAGE}
    for node in sorted(set(values) - expected):
        benchtimes.fail(bench, f".ic sets {node}, which is not a storage node of a {cell} in the deck")
    for name in cells:
        missing = [node for node in STORAGE if f"{name}.{node}" not in values]
        if missing:
            benchtimes.fail(bench, f".ic leaves {' and '.join(f'{name}.{node}' for node in missing)} free")
        q, qb = values[f"{name}.q"], values[f"{name}.qb"]
        if sorted([q, qb]) != sorted(["0", RAIL]):
            benchtimes.fail(bench, f".ic sets {name}.q to {q} and {name}.qb to {qb}, "
                                   f"not one to 0 and the other to {RAIL}")
