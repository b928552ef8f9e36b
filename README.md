# elmsize

elmsize sizes, draws and signs off digital compute-in-memory bitcells on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos only. The product cell is cim4t2t, the loadless 4T+2T bitcell of "A Compact 4T+2T SRAM-Based Digital Compute-in-Memory Bitcell with Reduced Transistor Count for Energy-Efficient Bitwise MAC Operations in 45 nm CMOS" (Sections 2 and 3.1), with a 2T multiplier that drives the product line PL = IN·W from the stored complement QB. The 6T+2T peer, the 8x8 array with its restorer strip, and the LEF, Verilog and datasheet views follow the same flow and are not built yet (see signoff/pending).

## Set-up and use

On a fresh machine, from a clone of this repository:

| Command | What it does |
|---|---|
| `make signoff` | creates `.venv` and installs the Python packages, renders the schematic, draws the layout and runs `signoff run signoff/cim.toml` on the default variant (4t2t) |
| `make test` | creates `.venv` if needed and runs the pytest tests |

Other targets: `make build` (the schematics, the layout, the 3x3 tile, the 8-row column and two columns side by side with their generated schematics, and the bench decks under build/), `make sweep` (each sizing of tests/cases/sweep drawn and judged by `signoff run signoff/sweep.toml --only drc,lvs`) and `make clean`. `VARIANT=...` selects a variant once there is more than one.

After a signoff run, `.venv/bin/elmsize results --label "..." --out doc/cell_results_table.rst` writes the cell results table of doc/cell_results.rst from build/signoff/cim.

The Python packages come from PyPI by name: numpy, scipy, optuna, jinja2, gdstk, klayout, matplotlib and pytest. The machine must provide ngspice, KLayout, Magic and Netgen on PATH and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run signoff/cim.toml` judges what the build has made: DRC with the kit's deck, LVS against the rendered schematic, parasitic extraction (of the cell, its 3x3 tile, the 8-row column with its product bus and two such columns, whose schematics are generated from the same placement), and every row of the locked specification (signoff/cim.limits.toml, an exact copy of the locked table) on the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with one row and a plain reason each. CI (.ci/run) prints that list after every run.

## Layout of the repository

| Path | Holds |
|---|---|
| elmsize/ | the Python package: kit facts (kit.py), sizes (sizes.py), array loads (loads.py), schematic rendering (netlist.py), bench rendering (benches.py), the ngspice runner for the project's own simulations (spice.py), Liberty tables (liberty.py), the results table (results.py), layout generators, the tile and the columns with their schematics (layout/) |
| cells/ | Jinja2 schematics of the cells |
| benches/ | Jinja2 bench decks: hold, read, write, cim, drift and bitline_low |
| sizes/ | the sizes of each variant |
| loads/ | the loads that the array puts on one cell, estimated until the array is extracted |
| signoff/ | cim.toml (the cell, its 3x3 tile, the columns and the benches), sweep.toml (the generator sweep, drc and lvs only), the locked limits and the pending list |
| tests/ | pytest tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for deliberate test bugs that are applied to a copy only |
| doc/ | the design review table, operating conditions, the layout description and probe reports |
