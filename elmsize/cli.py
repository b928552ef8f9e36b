import argparse
import sys
from pathlib import Path

from . import benches, kit, loads, netlist, results, sizes
from .layout import build as layout_build
from .layout.cim4t2t import LayoutError

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"4t2t": "cim4t2t"}


def _variant(name):
    if name not in CELLS:
        raise SystemExit(f"elmsize: variant {name!r} is not built yet; variants: {', '.join(sorted(CELLS))}")
    return name


def _load(args):
    variant = _variant(args.variant)
    path = Path(args.sizes) if args.sizes else ROOT / "sizes" / f"{CELLS[variant]}.toml"
    loaded = sizes.load(path)
    if loaded.variant != variant:
        raise sizes.SizesError(f"{path}: variant = {loaded.variant!r}, but {variant!r} was asked for")
    return loaded, kit.load(loaded.kit).check_installed()


def command_build(args):
    loaded, chosen_kit = _load(args)
    out = Path(args.out)
    cell = CELLS[loaded.variant]
    (out / "cells").mkdir(parents=True, exist_ok=True)
    schematic = out / "cells" / f"{cell}.spice"
    schematic.write_text(netlist.render_cell(loaded, f"{cell}.spice.j2"))
    loads_path = Path(args.loads) if args.loads else ROOT / "loads" / f"{cell}.toml"
    decks = benches.write_all(loaded, loads_path, chosen_kit, out, schematic)
    print(f"{cell}: {len(decks)} bench decks in {decks[0].parent}")
    layout_plan = layout_build.write(loaded, chosen_kit, cell, out / "gds")
    tile = layout_build.tile_name(cell)
    (out / "cells" / f"{tile}.spice").write_text(layout_build.tile_schematic(cell))
    column = layout_build.column_name(cell)
    (out / "cells" / f"{column}.spice").write_text(layout_build.column_schematic(cell))
    block = layout_build.block_name(cell)
    (out / "cells" / f"{block}.spice").write_text(layout_build.block_schematic(cell))
    print(f"{tile}, {column}, {block}: layouts and schematics")
    print(f"{cell}: {layout_plan.width:.3f} x {layout_plan.height:.3f} um pitch, "
          f"bounding box {layout_plan.area:.3f} um2, bus pitch {layout_plan.pitch:.3f} um, "
          f"access devices in {layout_plan.fingers} finger(s), nwell tie {layout_plan.tie}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["results"]:
        return results.main(argv[1:])
    parser = argparse.ArgumentParser(prog="elmsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
        ("build", command_build, "render the schematics and the bench decks and draw the layout, its 3x3 tile, its 8-row column and two such columns side by side"),
    ):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--variant", default="4t2t")
        sub.add_argument("--sizes", help="sizes file (default sizes/cimVARIANT.toml)")
        sub.add_argument("--out", default=str(ROOT / "build"))
        sub.add_argument("--loads", help="array loads file (default loads/cimVARIANT.toml)")
        sub.set_defaults(function=function)
    commands.add_parser("results", help="the cell results table of a signoff run (elmsize results --help)", add_help=False)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except (sizes.SizesError, loads.LoadsError, benches.BenchError, kit.KitError, LayoutError) as error:
        print(f"elmsize: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
