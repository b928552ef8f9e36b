# elmsize

elmsize sizes, draws and signs off digital compute-in-memory bitcells on IHP SG13G2 with the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos only. The product cell is cim4t2t, the loadless 4T+2T bitcell of "A Compact 4T+2T SRAM-Based Digital Compute-in-Memory Bitcell with Reduced Transistor Count for Energy-Efficient Bitwise MAC Operations in 45 nm CMOS" (Sections 2 and 3.1), with a 2T multiplier that drives the product line PL = IN·W from the stored complement QB. The restorer strip, the precharge row, one full column and the 8x8 array with its dummy ring are drawn and signed off in DRC, LVS and pex, the array in a ring of fill that meets the kit's density rules, the cell benches carry the loads of the extracted array, and the four array benches (write-then-read pattern, write and read, CIM against numpy, hold) run on the rc-extracted array with MOS drivers of the benches' own on its pins; the 6T+2T peer and the LEF, Verilog and datasheet views follow the same flow and are not built yet (see signoff/pending).

## Set-up and use

On a fresh machine, from a clone of this repository:

| Command | What it does |
|---|---|
| `make signoff` | creates `.venv` and installs the Python packages, renders the schematic, draws the layouts, extracts the array's loads and runs `signoff run signoff/cim.toml` on the default variant (4t2t) |
| `make test` | creates `.venv` if needed and runs the pytest tests |

Other targets: `make build` (the schematics, the layout, the 3x3 tile, the 8-row column, two columns side by side, the restorer strip, the precharge row, the full column, the tile of both against a dummy row's edge and the 8x8 array, each with its generated schematic; then `signoff extract` of the array and the cell, the loads file build/loads/cim4t2t.toml, the cell bench decks with those loads and the array bench decks, all under build/), `make rules` (the project's own measurements of LU.b and wide-metal space on every layout listed in signoff/cim.toml, which fail when a rule is violated or cannot be judged; CI runs it after the build), `make sweep` (each sizing of tests/cases/sweep drawn and judged by `signoff run signoff/sweep.toml --only drc,lvs`) and `make clean`. `VARIANT=...` selects a variant once there is more than one. The two measurements are KLayout Python scripts in elmsize/rules/ and also take GDS files directly (`.venv/bin/python -m elmsize.rules.lu_b FILE.gds`, `.venv/bin/python -m elmsize.rules.wide_metal FILE.gds`).

## Sizing

`sizes/cim4t2t.toml` is written by the sizing search and says so; its `[search]` table records the seed, the trial count, the screen and each row's worst figure and corner. The search space and the targets of the hand equations are in `sizes/cim4t2t.bounds.toml`, which is written here.

| Command | What it does |
|---|---|
| `.venv/bin/elmsize size --hand` | the hand equations: the access-PMOS to driver off-current ratio for hold, the beta ratio at the read level and the pull ratio for write, each at the corner where it binds, and a start point (`--out FILE` writes it) |
| `.venv/bin/elmsize size --trials N --seed S` | the two-tier search (Optuna) from the sizes file: each candidate is drawn, extracted with `signoff extract signoff/search.toml` and screened at the least-margin corners with a 2.3-sigma hold run, the best `--full` (default 3) are run at all 45 corners and in the Monte Carlo, and the sizes file is rewritten; each candidate carries the loads derived from its own extraction and pitch unless `--loads` names a file |
| `.venv/bin/elmsize size --screen-only --candidates FILE` | screens the start and the fixed candidates of FILE and keeps the best, with no full run |
| `.venv/bin/elmsize loads --out FILE` | the estimate of the array's loads from the lone cell of the sizes file (pin capacitances of BL, IN and WL and a product track of ten rows), as the sizing search derives it for each candidate; the committed loads/cim4t2t.toml is the extracted array's, a copy of build/loads/cim4t2t.toml from `make build`, and signoff's rebuilt check fails a stale one |
| `make attempt ATTEMPT=CELL/NAME` | signs off doc/attempts/CELL/NAME.toml (for example `make attempt ATTEMPT=cim4t2t/area_1`) in a copy of the project and writes doc/attempts/CELL/NAME.md |
| `.venv/bin/python -m elmsize.sizing.options` | the standby word-line and NWell-bias options of the study, on the schematic |

doc/sizing_study.rst gives the measured window of the cell and what each lever does to it.

After a signoff run, `.venv/bin/elmsize results --label "..." --out doc/cell_results_table.rst` writes the cell results table of doc/cell_results.rst from build/signoff/cim, and `.venv/bin/python -m elmsize.arrayresults --label "..." --out doc/array_results_table.rst` writes the array tables and run times of doc/array_results.rst.

The Python packages come from PyPI by name: numpy, scipy, optuna, jinja2, gdstk, klayout, matplotlib and pytest. The machine must provide ngspice, KLayout, Magic and Netgen on PATH and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk).

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `signoff run signoff/cim.toml` judges what the build has made: DRC with the kit's deck, LVS against the rendered schematic, parasitic extraction (of the cell, its 3x3 tile, the 8-row column with its product bus and two such columns, the restorer strip with the kit's sg13g2_inv_1 placed by reference, the precharge row, the full column and the 8x8 array, whose schematics are generated from the same placement), and every row of the locked specification (signoff/cim.limits.toml, an exact copy of the locked table) on the extracted netlist. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with one row and a plain reason each. CI (.ci/run) prints that list after every run.

## Layout of the repository

| Path | Holds |
|---|---|
| elmsize/ | the Python package: kit facts, rule values and the kit's own cells (kit.py), sizes (sizes.py), array loads (loads.py), schematic rendering (netlist.py), bench rendering (benches.py), the array benches' drivers, timing and patterns (arraybench.py) and their post scripts, which check the read bits against the written pattern and the products against numpy (arraypost.py), the ngspice runner for the project's own simulations (spice.py), Liberty tables (liberty.py), the results table (results.py), the hand equations and the sizing search (sizing/), layout generators, the tile and the columns with their schematics, the restorer strip (layout/strip.py), the precharge row (layout/precharge.py), the full column (layout/full_column.py), the array (layout/array.py) and its fill (layout/fill.py) (layout/), the loads from the extracted array (arrayloads.py), and the project's own measurements of the kit's rules LU.b and wide-metal space (rules/) |
| cells/ | Jinja2 schematics of the cells |
| benches/ | Jinja2 bench decks: hold, read, write, cim, drift and bitline_low of the cell, array_pattern, array_rw, array_cim and array_hold of the array |
| sizes/ | the sizes of each variant, written by the search, and its search space (VARIANT.bounds.toml) |
| loads/ | the loads that the array puts on one cell, written by `make build` from the extracted array |
| signoff/ | cim.toml (the cell, its 3x3 tile, the columns, the array and the benches) with cim.4t2t.toml (entries of the 4t2t variant only, such as the scorer fault), sweep.toml (the generator sweep, drc and lvs only), search.toml (the search's extraction of each candidate), the locked limits and the pending list |
| tests/ | pytest tests, with cases/ for inputs written here, fixtures/ for files from elsewhere and faults/ for deliberate test bugs that are applied to a copy only |
| doc/ | the design review table, operating conditions, the cell and array results, the layout description, the sizing study with its recorded attempts (attempts/) and lever candidates (study/), and probe reports |
