import re

from . import benchtimes

ITEM = re.compile(r"v\(([^()\s]+)\)=(\S+)", re.IGNORECASE)
RAIL = "{vdd}"
STORAGE = ("q", "qb")
# the cell's pins in the order that every bench connects them
PORTS = ("wl", "bl", "blb", "in", "pl", "vdd", "vss")
TRACK = "rtrack_"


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


def instances(bench, text, cell):
    """{instance: {port: net}} of the deck's instances of the cell, in lower case"""
    found = {}
    for line in benchtimes.deck_lines(text):
        words = line.lower().split()
        if len(words) > 1 and words[0].startswith("x") and words[-1] == cell.lower():
            if len(words) != len(PORTS) + 2:
                benchtimes.fail(bench, f"{words[0]} has {len(words) - 2} nets, not the cell's {len(PORTS)}")
            found[words[0]] = dict(zip(PORTS, words[1:-1]))
    return found


def tracks(text):
    """the product line net of every track resistor in the deck"""
    nets = []
    for line in benchtimes.deck_lines(text):
        words = line.lower().split()
        if len(words) > 2 and words[0].startswith(TRACK):
            nets.append(words[1])
    return nets


def check(bench, text, cell):
    """every cell of a bench deck starts from one stored state and drives its own product line"""
    cells = instances(bench, text, cell)
    if not cells:
        benchtimes.fail(bench, f"the deck holds no instance of {cell}")
    check_start(bench, text, cell, cells)
    check_product_lines(bench, text, cells)


def check_product_lines(bench, text, cells):
    """each cell's PL is its own net with exactly one track on it, and every track ends on a cell's PL"""
    owners = {}
    for name, nets in cells.items():
        if nets["pl"] in owners:
            benchtimes.fail(bench, f"{owners[nets['pl']]} and {name} share the product line {nets['pl']}")
        owners[nets["pl"]] = name
    found = tracks(text)
    for net in found:
        if net not in owners:
            benchtimes.fail(bench, f"a product line track ends on {net}, which is no cell's PL")
    for net, name in owners.items():
        if found.count(net) != 1:
            benchtimes.fail(bench, f"{name}'s product line {net} has {found.count(net)} tracks, not 1")


def check_start(bench, text, cell, cells):
    """Q and QB of every cell each set once by .ic, one at 0 and one at the rail"""
    values = initial_values(bench, text)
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
