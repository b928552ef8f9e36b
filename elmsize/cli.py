import argparse
import math
import subprocess
import sys
from pathlib import Path

from . import arraybench, benches, kit, loads, netlist, results, sizes, spice
from .layout import build as layout_build
from .layout import array, full_column, precharge, strip
from .layout.cim4t2t import LayoutError
from .sizing.rows import RowsError
from .sizing.search import SearchError
from .sizing.evaluate import EvaluateError

from .sizing.hand import HandError

SizingError = (RowsError, SearchError, EvaluateError, HandError, spice.SpiceError)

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
    if not args.loads and out.resolve() != (ROOT / "build").resolve():
        raise loads.LoadsError(f"the array's loads are extracted from {ROOT / 'build'} only: give --loads to build "
                               f"into {out}")
    (out / "cells").mkdir(parents=True, exist_ok=True)
    schematic = out / "cells" / f"{cell}.spice"
    schematic.write_text(netlist.render_cell(loaded, f"{cell}.spice.j2"))
    layout_plan = layout_build.write(loaded, chosen_kit, cell, out / "gds")
    tile = layout_build.tile_name(cell)
    (out / "cells" / f"{tile}.spice").write_text(layout_build.tile_schematic(cell))
    column = layout_build.column_name(cell)
    (out / "cells" / f"{column}.spice").write_text(layout_build.column_schematic(cell))
    block = layout_build.block_name(cell)
    (out / "cells" / f"{block}.spice").write_text(layout_build.block_schematic(cell))
    print(f"{tile}, {column}, {block}: layouts and schematics")
    strip_plan = full_column.write(loaded, chosen_kit, cell, out / "gds", out / "cells")
    print(f"{strip.name_of(cell)}, {precharge.name_of(cell)}, {full_column.name_of(cell)}: layouts and schematics "
          f"(strip {strip_plan.height:.2f} um tall)")
    array_plan = array.write(loaded, chosen_kit, cell, out / "gds", out / "cells")
    tile_x0, tile_y0, tile_x1, tile_y1 = array_plan.fill_plan.tile
    print(f"{array.name_of(cell)}: layout and schematic, {array_plan.width:.2f} x {array_plan.height:.2f} um, "
          f"longest product line {array_plan.track_length:.2f} um; filled tile {tile_x1 - tile_x0:.2f} x "
          f"{tile_y1 - tile_y0:.2f} um ({array_plan.fill_plan.ring:g} um fill ring)")
    print(f"{cell}: {layout_plan.width:.3f} x {layout_plan.height:.3f} um pitch, "
          f"bounding box {layout_plan.area:.3f} um2, bus pitch {layout_plan.pitch:.3f} um, "
          f"access devices in {layout_plan.fingers} finger(s), nwell tie {layout_plan.tie}")

    # the benches carry the loads of the array just drawn, unless a loads file is given
    if args.loads:
        loads_path = Path(args.loads)
    else:
        loads_path = out / "loads" / f"{cell}.toml"
        extracted_loads(loaded, chosen_kit, cell, array_plan, out, loads_path)
    decks = benches.write_all(loaded, loads_path, chosen_kit, out, schematic)
    print(f"{cell}: {len(decks)} bench decks in {decks[0].parent}, loads of {loads_path}")
    array_decks = arraybench.write_all(loaded, chosen_kit, out)
    print(f"{array.name_of(cell)}: {len(array_decks)} array bench decks in {array_decks[0].parent}")
    return 0


def extracted_loads(loaded, chosen_kit, cell, array_plan, out, path):
    """signoff extract of the array and the lone cell, the cell's pin capacitance, and the loads file from both"""
    from . import arrayloads
    from .sizing import cellloads

    out = out.resolve()
    folder = out / "extracted"
    name = array.name_of(cell)
    command = ["signoff", "extract", "signoff/cim.toml", "-D", f"variant={loaded.variant}", cell, name,
               "--to", str(folder), "--out", str(out / "signoff" / "extract")]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise loads.LoadsError(f"{command[0]} cannot be run ({error.strerror})") from None
    if result.returncode != 0:
        tail = " ".join((result.stdout + result.stderr).split()[-40:])
        raise loads.LoadsError(f"{' '.join(command)} failed with exit status {result.returncode}: {tail}")
    ports_found = cellloads.ports(folder / f"{cell}.spice", cell, chosen_kit, out / "loads" / "ports")
    derived = arrayloads.derive(folder / f"{name}.spice", folder / f"{cell}.spice", ports_found,
                                array_plan.track_length)
    text = arrayloads.loads_text(loaded.variant, derived, f"elmsize build (signoff extract of {name} and {cell})")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{path}: loads from the extraction of {name} (bitline {derived.values['bitline']['c_ff']:.2f} fF, "
          f"WL {derived.values['wl_line']['c_ff']:.2f} fF, IN {derived.values['in_line']['c_ff']:.2f} fF, "
          f"track {derived.values['product_track']['length_um']:.2f} um)")
    return path


def command_size(args):
    import os
    import shlex
    import time

    from .sizing import rows as rows_module
    from .sizing import search as search_module

    variant = _variant(args.variant)
    cell = CELLS[variant]
    start_path = Path(args.sizes) if args.sizes else ROOT / "sizes" / f"{cell}.toml"
    bounds_path = Path(args.bounds) if args.bounds else ROOT / "sizes" / f"{cell}.bounds.toml"
    if args.hand:
        from .sizing import hand

        return hand.command(start_path, bounds_path, args.out, jobs=args.jobs or 3)
    start, chosen_kit = _load(argparse.Namespace(variant=variant, sizes=str(start_path)))
    bounds = search_module.load_bounds(bounds_path)
    if bounds.variant != variant:
        raise search_module.SearchError(f"{bounds_path}: variant = {bounds.variant!r}, but {variant!r} was asked for")
    # the search derives each candidate's loads from its own extraction unless a loads file is given
    loads_path = Path(args.loads) if args.loads else (ROOT / "loads" / f"{cell}.toml" if args.schematic else None)
    rows, _ = rows_module.load()
    leave = rows_module.out_of_reach(bounds=bounds.out_of_reach, variables={"variant": variant})
    fixed = search_module.load_candidates(args.candidates) if args.candidates else []
    corners = search_module.screen_corners(bounds, start.record, rows)
    from .sizing import hand

    ratios = hand.ratios_of(start, bounds_path, folder=ROOT / "build" / "search" / "hand")
    for ratio in ratios.values():
        print(f"hand {ratio.name} ratio {ratio.value:.3f} (target {ratio.target:g}) binds at {ratio.corner}")
        if ratio.corner not in corners.setdefault(ratio.name, []):
            corners[ratio.name].append(ratio.corner)
    points = search_module.evaluate.screen_points(rows, corners, search_module.SHIFT_SIGMA, search_module.SHIFT_CORNER)
    trials = 0 if args.screen_only else args.trials
    full = 0 if args.screen_only else args.full
    jobs = args.jobs or os.cpu_count() or 1
    print(f"{cell}: {trials} trials, seed {args.seed}, {jobs} jobs, screen of {len(points)} points "
          f"({', '.join(sorted(set(point.bench for point in points)))}), {len(fixed)} fixed candidates")
    if leave:
        print(f"left out of the ranking: {', '.join(sorted(leave))}")
    begun = time.monotonic()
    search = search_module.Search(start, bounds, chosen_kit, loads_path, rows, leave, jobs, args.seed,
                                  extracted=not args.schematic, verbose=args.verbose)
    chosen = search.optimise(trials, points, full, fixed)
    seconds = time.monotonic() - begun
    search_module.report(chosen, rows, leave)
    if not math.isfinite(chosen.key[0]):
        print(f"elmsize: no candidate could be evaluated ({chosen.result.error})", file=sys.stderr)
        return 1
    command = "elmsize " + " ".join(shlex.quote(word) for word in (args.argv or []))
    info = {
        "source": f"{len(search.screened)} candidates screened"
                  + (f", the best {full} run in full" if full else ", none run in full")
                  + f", from {start_path.name} within {bounds_path.name}",
        "seed": args.seed, "trials": trials, "bounds": str(bounds_path.relative_to(ROOT)) if bounds_path.is_relative_to(ROOT) else str(bounds_path),
        "netlist": "schematic" if args.schematic else "rc extraction of the drawn cell (signoff extract)",
        "screen": [f"{point.bench} {point.label}" for point in points],
        "full_run": chosen.name.endswith("_full"), "seconds": round(seconds), "retention": search.retention,
    }
    out = Path(args.out) if args.out else start_path
    out.write_text(search_module.sizes_text(chosen, command.strip(), info, rows, leave))
    print(f"{chosen.name}: written to {out} in {seconds:.0f} s")
    return 0


def command_loads(args):
    from .sizing import cellloads, evaluate

    loaded, chosen_kit = _load(args)
    cell = CELLS[loaded.variant]
    candidate = evaluate.Candidate(loaded, "loads", chosen_kit, None)
    candidate.prepare()
    out = Path(args.out)
    cellloads.write(loaded, candidate.plan, candidate.ports, out, "elmsize loads")
    print(f"{out}: loads of the {candidate.plan.width:g} x {candidate.plan.height:g} um cell "
          f"(BL {candidate.ports.bl_ff:.2f} fF, IN {candidate.ports.in_ff:.2f} fF, WL {candidate.ports.wl_ff:.2f} fF a cell)")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["results"]:
        return results.main(argv[1:])
    parser = argparse.ArgumentParser(prog="elmsize")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, function, text in (
        ("build", command_build, "draw the layout, its 3x3 tile, its 8-row column, two such columns side by side, the restorer strip, the precharge row, the full column and the array with their schematics, extract the array's loads and render the bench decks with them"),
    ):
        sub = commands.add_parser(name, help=text)
        sub.add_argument("--variant", default="4t2t")
        sub.add_argument("--sizes", help="sizes file (default sizes/cimVARIANT.toml)")
        sub.add_argument("--out", default=str(ROOT / "build"))
        sub.add_argument("--loads", help="loads file for the benches (default: extracted from the array into build/loads)")
        sub.set_defaults(function=function)
    size = commands.add_parser("size", help="size the cell: the hand start point (--hand) or the two-tier search")
    size.add_argument("--variant", default="4t2t")
    size.add_argument("--sizes", help="start sizes (default sizes/cimVARIANT.toml)")
    size.add_argument("--bounds", help="search space (default sizes/cimVARIANT.bounds.toml)")
    size.add_argument("--loads", help="array loads file (default: derived for each candidate from its extraction)")
    size.add_argument("--out", help="sizes file to write (default: the start sizes file)")
    size.add_argument("--hand", action="store_true", help="hand equations only: start point and the three ratios")
    size.add_argument("--trials", type=int, default=64, help="sampler trials after the start point (a count)")
    size.add_argument("--seed", type=int, default=1)
    size.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: every core)")
    size.add_argument("--full", type=int, default=3, help="best screened candidates run in full")
    size.add_argument("--screen-only", action="store_true",
                      help="screen the start and the fixed candidates, keep the best, and run nothing in full")
    size.add_argument("--candidates", help="TOML file of fixed candidates, each a table of parameter values")
    size.add_argument("--schematic", action="store_true", help="simulate the schematic instead of the extraction")
    size.add_argument("-v", "--verbose", action="store_true", help="print each candidate's sizes and figures")
    size.set_defaults(function=command_size, argv=argv)
    loads_command = commands.add_parser("loads", help="estimate the array's loads on one cell from the lone cell's extraction and pitch, as the search does")
    loads_command.add_argument("--variant", default="4t2t")
    loads_command.add_argument("--sizes", help="sizes file (default sizes/cimVARIANT.toml)")
    loads_command.add_argument("--out", required=True, help="loads file to write")
    loads_command.set_defaults(function=command_loads)
    commands.add_parser("results", help="the cell results table of a signoff run (elmsize results --help)", add_help=False)
    args = parser.parse_args(argv)
    try:
        return args.function(args)
    except (sizes.SizesError, loads.LoadsError, benches.BenchError, kit.KitError, LayoutError, *SizingError) as error:
        print(f"elmsize: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
