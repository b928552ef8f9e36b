from pathlib import Path

import gdstk

from . import cim4t2t

GENERATORS = {"cim4t2t": cim4t2t.draw}
TILE = 3


def library():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def tile(cell, layout_plan, name, count=TILE):
    top = gdstk.Cell(name)
    for column in range(count):
        for row in range(count):
            top.add(gdstk.Reference(cell, (column * layout_plan.width, row * layout_plan.height)))
    return top


def write(sizes, kit, name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell, layout_plan = GENERATORS[name](sizes, kit, name)
    single = library()
    single.add(cell)
    single.write_gds(folder / f"{name}.gds")
    patch = library()
    patch.add(cell, tile(cell, layout_plan, f"{name}_tile3x3"))
    patch.write_gds(folder / f"{name}_tile3x3.gds")
    return layout_plan
