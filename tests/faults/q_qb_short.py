# deliberate test bug: shorts Q to QB of one core cell of the built array
# run in a copy of the project, after its build: adds a Metal1 bar between the Q and QB runs of core cell
# (row, column) to the array's top cell and writes the GDS back in place
import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from elmsize import kit as kit_module  # noqa: E402
from elmsize import sizes as sizes_module  # noqa: E402
from elmsize.layout import array, cim4t2t  # noqa: E402


def plant(gds_path, sizes_path, row, column):
    sizes = sizes_module.load(sizes_path)
    chosen_kit = kit_module.load(sizes.kit)
    cell_plan = cim4t2t.plan(sizes)
    name = array.name_of(f"cim{sizes.variant}")
    library = gdstk.read_gds(str(gds_path))
    tops = [cell for cell in library.cells if cell.name == name]
    if len(tops) != 1:
        raise SystemExit(f"{gds_path}: no top cell {name}")
    i, j = row + 1, column + 1
    if array.is_dummy(i, j):
        raise SystemExit(f"row {row}, column {column} is not a core cell")

    # the bar reaches 0.01 um into each run
    x0, y0 = array.placed_point((cell_plan.q_x1 - 0.01, cell_plan.run_y - cim4t2t.M1 / 2), i, j, cell_plan)
    x1, y1 = array.placed_point((cell_plan.qb_x0 + 0.01, cell_plan.run_y + cim4t2t.M1 / 2), i, j, cell_plan)
    metal1 = chosen_kit.layer("Metal1")
    tops[0].add(gdstk.rectangle((x0, y0), (x1, y1), layer=metal1.number, datatype=metal1.datatype))
    library.write_gds(str(gds_path))
    print(f"{gds_path}: Q shorted to QB of core cell row {row}, column {column} at "
          f"({min(x0, x1):.3f}, {min(y0, y1):.3f}) to ({max(x0, x1):.3f}, {max(y0, y1):.3f}) um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/cim4t2t_array8x8.gds")
    parser.add_argument("--sizes", default="sizes/cim4t2t.toml")
    parser.add_argument("--row", type=int, required=True)
    parser.add_argument("--column", type=int, required=True)
    args = parser.parse_args()
    plant(Path(args.gds), Path(args.sizes), args.row, args.column)


if __name__ == "__main__":
    main()
