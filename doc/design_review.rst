Design review
=============

The table holds the findings of the design review of the architecture (R1 to
R10) and of the second review of the plan (S1 to S5), with the fix taken and
the test or run that covers each one in this repository. T1 to T5 come from
round 2 of the design review, on the plan's second edition, U1 to U8 from
the review of the floor plan before it was drawn, and V1 to V13 from the
review of the sizing plan, and P1 to P10 from the review of the restorer
strip and the precharge row, and F1 to F6 from the review of the array's fill. Round 3 of the design review, on the plan's third
edition, has its own section (U1 to U5, and U1a and U1b after the round),
whose ids are not those of the floor-plan review. "Open" means that a later
part of the work covers it, and the item stands in signoff/pending.
The S cases were run as plain-schematic probes with the first sizing
(doc/probes/results.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 33 30

   * - Id
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - R1
     - W = 1, IN = 0: a floating PL is lifted by two rising neighbouring product tracks
     - high
     - The eight product tracks of a column are straight and alternate between Metal4 (even positions) and Metal5 (odd positions), so neighbouring positions never share a layer and do not overlap. The track two positions away on the same layer still couples 1.60 fF, so the restorer holds a low product line with a keeper MNK (gate on the restorer output), sized by the search against the CIM delay (0.15/2.15 um with MPM 1.9/0.15 um).
     - tests/test_bus.py (layer alternation in the drawn column); case c of the cim bench (W = 1, IN low, two neighbouring tracks rising with 2.54 fF each, from the extraction of cim4t2t_column8) at 45 corners and 40 samples: cim_levels and cim_levels_mc met with no error (doc/sizing_study.rst); the keeper in the drawn restorer strip is open
   * - R2
     - CIM delay sized without the product-bus load
     - high
     - The cim and drift benches carry the track's capacitance from loads/cim4t2t.toml (0.4 fF to ground and 2.54 fF to each neighbour over 35.3 um, scaled from the extraction of cim4t2t_column8).
     - cim_delay and cim_delay_mc at 45 corners and 40 samples, met with the sized multiplier and keeper (206.3 ps at ss_1p08_27, doc/attempts/cim4t2t/area_3.md); the narrow_multiplier fault (signoff/cim.4t2t.toml) makes the row fail; array_cim is open
   * - R3
     - Read disturb measured with the cell's own bitline load, and sf_1p08_85 missing from the array corners
     - high
     - The read and write benches carry nine more cells of the column, 23.4 fF on each bitline (loads/cim4t2t.toml, 2.60 fF a cell from doc/probes/port_loads.sp on the extracted cell), and precharge through 2.0/0.13 um PMOS; sf_1p08_85 is in the locked array_rw corners.
     - read_disturb, read_split and their twins at 45 corners and 40 samples, met (0.136 V at ff_1p08_85, 69.6 mV at ss_1p08_m40); array_rw is open
   * - R4
     - Hold needs 3 um access devices, which do not fit 6.5 um2, and the search cannot see area
     - high
     - The generator gives the cell's bounding box from the sizes without drawing (elmsize.layout.cim4t2t.area_um2), and the search ranks by it once every functional row is met. The study (doc/sizing_study.rst) measured the window: hold with mismatch at fs_1p32_85 needs 11.7/0.34 um access devices, and the chosen sizing draws 43.20 um2 with every other row met. Three recorded attempts (10.63, 18.72 and 43.20 um2) show the area row out of reach; the standby word line and the NWell bias are reported as options with the width and area each allows, and not used.
     - tests/test_layout.py (area function equal to the drawn box); signoff area row, pending with its figure and the three records (doc/attempts/cim4t2t); doc/sizing_study.rst
   * - R5
     - A rotating dummy row or mirrored rows break the rotating product bus
     - high
     - The bus is straight and each row taps its own track, so rows are mirrored in y in pairs and one master serves every row. Columns are placed by translation. Dummies will pass the tracks through and carry no tap.
     - signoff lvs of cim4t2t_column8 and cim4t2t_column8x2 (row k's PL labelled on track k); tests/test_bus.py; the dummy cell and array LVS are open
   * - R6
     - A Q/QB short voids a bench that probes inner nets
     - medium
     - none yet
     - open (array_pattern reads pins only)
   * - R7
     - uic starts an unwritten node above the rail; signed figures fail a lone maximum
     - medium
     - The hold bench starts from a write, the other cell benches from ``.ic`` without ``uic``. Every figure against a lone maximum is a magnitude, clipped at zero.
     - every cell bench at 45 corners; tests/test_bench_measures.py (a node below its rail reads zero)
   * - R8
     - Hold at -40 C passes only because leakage is slow
     - medium
     - The hand hold ratio is taken at the 85 C corners only, and the search reports the retention of hold_mc_hot's worst sample (the chosen sizing's settles 77 mV below VDD and never falls 120 mV in 200 us)
     - the [search.retention] record of sizes/cim4t2t.toml; the retention interval at each corner in the datasheet is open
   * - R9
     - CI overruns 60 minutes on 2 cores once array benches run
     - high
     - CI now runs the tests (with the generator sweep through signoff's drc and lvs) and the whole signoff run, which checks drc, lvs and pex of the cell, its 3x3 tile and the 8-row column alone and in pairs; its times are given in the closing report of each change.
     - .ci/run; the array budget is open
   * - R10
     - The scorer fault would run a whole search in CI
     - medium
     - The fault's build is a screen-only search (an ordinary option of ``elmsize size``) over the committed sizes and two fixed candidates with one seed, and signoff then simulates spec:hold alone on the rebuilt copy; 4t2t only (signoff/cim.4t2t.toml)
     - signoff's faults check in CI (both faults together took 36 s of the signoff run in the CI run of commit b4ed0a9)
   * - S1
     - Hold is not run with mismatch at fs_1p32_85, where the nominal cell has 36 mV of margin. The probe moved the high node by up to 805 mV in 80 mismatch cells there, 31 of them over 120 mV; at tt_1p08_27 the same cells moved at most 15.8 mV.
     - high
     - Own row hold_mc_hot (40 samples at fs_1p32_85, 120 mV) in signoff/cim.toml, in the search's first tier, screened by a 2.3-sigma hold run and judged in the full runs.
     - hold_mc_hot met with 67.8 mV (sample 21); 762.4 mV with the first sizing
   * - S2
     - No row asks for read signal, and the sense time was not stated. With VWLR = VDD - 0.5 V and 20 fF bitlines the probe split was 23.4 mV at 5 ns at ss_1p08_m40, and 50 mV came only after 20.4 ns.
     - high
     - Sense time of 5 ns stated in doc/operation.rst; own rows read_split (all corners) and read_split_mc (40 samples) hold at least 50 mV of the right sign, in the search's first tier.
     - read_split 87.1 mV at ss_1p08_m40 and read_split_mc 144.3 mV, met (read offset 0.57 V)
   * - S3
     - A bitline held low drains the high nodes of its column. The probe lost 120 mV after 1.24 us at fs_1p32_85 and 591 mV after 10 us, without a flip, and needed 20.4 us at VDD to recover.
     - medium
     - Longest bitline-low time of 1 us stated in doc/operation.rst; own row bitline_low at all corners, with the recovery time printed beside it.
     - bitline_low bench at 45 corners, met with 115.3 mV at ff_1p32_85 (272.8 mV with the first sizing). The access devices are now contacted at opposite ends of their diffusions, which cut the BL-to-Q coupling of an 11 um access device from 0.99 to 0.13 fF (doc/layout.rst)
   * - S4
     - The drift row tests only a stored 1, where QB is held low. The probe gave 47.8 mV for a stored 0 against 15.5 mV for a stored 1, both under 100 mV.
     - low
     - The drift bench prints qb_mv for both stored states, each from its rail.
     - qb_drift and qb_drift_mc at 45 corners and 40 samples, met (24.4 mV for a stored 0 at ff_1p32_85)
   * - S5
     - Writing some columns of a row destroys the others. The probe flipped a stored 1 at all five corners with the bitlines at VDD, and a driven bitline released 200 ps before WL lost the written 1.
     - high
     - Every write drives all eight columns, and WL goes off before a driven bitline returns to VDD (doc/operation.rst). The Verilog model will set the affected bits to X.
     - open (behavioural Verilog)
   * - T1
     - After a write the high node starts up to 240 mV above VDD, so a move measured from the start of the window depends on how the bench reached its state
     - high
     - hold, bitline_low and the stored-0 drift case are measured from the written rail (VDD minus the least voltage of a high node, the greatest voltage of a low node, never below zero); the hold bench prints the overshoot after its write as overshoot_mv.
     - tests/test_benches.py runs the hold bench started by a write and by ``.ic`` at fs_1p32_85 and holds the moves within 5 mV (84.1 and 85.8 mV against 84.8 and 87.1 mV)
   * - T2
     - The search ignored hold_mc_hot and would settle at the nominal hold limit
     - high
     - hold_mc_hot is in the first tier; the screen adds a hold run at fs_1p32_85 with the high side's drivers 2.3 sigma leakier (delvto of the kit's model, printed back and checked), and the best three are run with the 40 samples
     - tests/test_sizing.py (the shifted run moves more than the nominal one; a missing device fails); hold_mc_hot in signoff
   * - T3
     - A worst-margin score stalls once a row is out of reach
     - medium
     - Candidates are ranked by failed first-tier rows, then worst normalised margin, then area; a zero-limit row counts minus one an error; the best three screened candidates are always run in full; a row shown out of reach leaves the ranking and its figure is printed beside the best attempt's
     - tests/test_sizing.py (ranking in both orders, zero-limit margin); the attempts of doc/attempts
   * - T4
     - A tap strap on the layer of the bitlines and supply straps would short them, and Metal3 tap pads would overlap BL and BLB
     - medium
     - The strap is on Metal3, which carries only horizontal lines (IN, the strap, VDD); bitlines and supply straps are on Metal2; a Metal5 tap lands on a 0.29 x 0.50 um Metal4 pad (0.145 um2). The layer plan is in doc/layout.rst.
     - signoff drc, lvs and pex of cim4t2t_tile3x3, cim4t2t_column8 and cim4t2t_column8x2, and of the tile and both columns of every sweep case (tests/test_sweep.py)
   * - T5
     - The planted-fault and cell-bench budgets were set without timing
     - medium
     - The search runs every corner of one bench in one ngspice process (the saving is small: the kit's models are read again for each deck); the scorer fault stops at the screen over three candidates; cell benches, faults and all are timed in CI
     - CI times in the closing note of each change; the search's benchmark in doc/sizing_study.rst

Review of the floor plan
------------------------

Before the floor plan was drawn, one reviewer who had no part in it read the
requirements, the architecture, both review rounds and the plan, and checked
rule values in the kit's deck and the bus coupling with a two-dimensional field
solve. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Finding
     - Severity
     - Taken
     - Covered by
   * - U1
     - Alternating layers leave the track two positions away on the same layer with nothing between, so a floating product line can still be lifted (R1)
     - high
     - The track loads were taken from the extraction of the drawn column (1.60 fF to the same-layer track two positions away) instead of estimated; the victim case now fails, and a shield or keeper is left to the sizing study
     - cim bench case c at 45 corners and 40 samples; cim_levels and cim_levels_mc pending
   * - U2
     - Track positions at (2k + 1) W / 16 fall off the 5 nm grid when W is not a multiple of 0.08 um
     - high
     - Positions are p/2 + k p with p = W / 8 on the grid
     - tests/test_layout.py (every drawn edge on the grid); signoff drc of both columns
   * - U3
     - With only PL labels, a swapped tap could pass LVS
     - high
     - The column labels WL_k and IN_k at row k and PL_k on row k's Metal1 and on track k
     - column_tap_swap.patch on a clone: lvs failed with PL_2 and PL_5 open (doc/layout.rst)
   * - U4
     - A PMOS pSD drawn only around the devices leaves notches between columns and mirrored rows
     - medium
     - pSD runs to the side and top edges and is opened 0.03 um around the NWell tie
     - signoff drc of the tile and both columns
   * - U5
     - The layout document and this table were not in the plan
     - medium
     - doc/layout.rst rewritten with bands, layer plan and the area table; this section and T4 added
     - this document
   * - U6
     - The test of what lies past the pitch did not name its layers
     - low
     - The test demands that every layer's part below the bottom edge, mirrored, is already drawn above it, and that nothing passes the other three edges
     - tests/test_layout.py
   * - U7
     - The track runs 10 rows with the dummy rows, not 9
     - low
     - loads/cim4t2t.toml uses 35.3 um, ten rows of 3.53 um
     - loads/cim4t2t.toml
   * - U8
     - No DRC case placed two columns side by side
     - low
     - cim4t2t_column8x2 is a listed cell
     - signoff drc of cim4t2t_column8x2 and of every sweep case

Review of the sizing plan
-------------------------

Before the sizing search was built, one reviewer who had no part in it read
the requirements, the architecture, both review rounds and the plan, and ran
plain-schematic probes of the plan's sizes. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Finding
     - Severity
     - Taken
     - Covered by
   * - V1
     - An ``alter`` of a device that the extracted netlist names otherwise only warns, and the 2.3-sigma hold run then prints the nominal figure
     - high
     - The high side's drivers are found in the netlist by their terminals (an NMOS with its gate on one storage node and its drain on the other); the deck prints every shifted threshold back, and a point whose printed shifts differ from those set fails
     - tests/test_sizing.py (the shifted run moves more than 100 mV beyond the nominal one; a renamed device fails the point)
   * - V2
     - Flipping the worst corner to the best cannot change a row judged at one corner, so the scorer fault might not be caught
     - high
     - The patch flips the pick over every value of a row, the cases of one run included, so that even a one-corner row reads its best case (the low node of the hold bench moves well under 1 mV). The fault's candidates fail hold at fs_1p32_85 and are drawn smaller than the committed cell
     - the [[fault]] entry scorer_best_corner in signoff/cim.4t2t.toml (signoff's faults check in CI); no separate ranking test on the candidates' recorded figures was written
   * - V3
     - Only the best candidate was to be run in full, with screen corners frozen from the first sizing
     - high
     - The best three screened candidates are run in full (``--full``, default 3) and the best of those is kept. The sizes file records each row's least-margin corner, and the next search adds them to its screen. The cold corner of bitline_low (ff_1p32_m40, coupling) is screened beside the hot one
     - the [search] record of sizes/cim4t2t.toml; doc/sizing_study.rst
   * - V4
     - The 2.3-sigma run sits near the median of the worst of 80 drivers, so a candidate at its limit passes or fails the Monte Carlo by chance
     - medium
     - Kept at 2.3 sigma as the architecture gives, because the full runs of the best three judge hold_mc_hot on 40 samples. In the search of doc/sizing_study.rst one finalist passed the stand-in with 100.5 mV and moved 178.7 mV in one sample, and was not chosen
     - hold_mc_hot in the full runs and in signoff
   * - V5
     - The ranking key must let area decide only among candidates that fail nothing, and the sampler's number must order like it
     - medium
     - Key (failed rows, minus the worst margin when any fails, area when none fails); the sampler gets failed rows plus tanh of the worst shortfall, or area over area plus 100 when nothing fails
     - tests/test_sizing.py (ranking in both orders, the scalar's order)
   * - V6
     - A row that leaves the ranking can be made as bad as the search likes, and the bounds file is a second place to declare it
     - medium
     - Not taken: a row shown out of reach leaves the ranking as the architecture says, and the search prints its figure beside the best attempt's. The locked table's area row now names its three records itself, and the bounds file lists no row. No first-tier row left the ranking in the chosen search
     - the search's closing table; tests/test_sizing.py (three records required)
   * - V7
     - One ngspice process for all corners saves little CPU, and a missing figure could pass or shift silently
     - medium
     - A marker is echoed before each deck and each point's figures are read from its own section; a section with an error, a failed measure or no figure fails that point, and a log cut short fails the points after it. One process a bench is kept as the architecture asks
     - tests/test_sizing.py (split of a multi-point log)
   * - V8
     - The full run should be signoff's
     - medium
     - Not taken: the search runs the same decks on the same extraction with signoff's seeds and mismatch sections; signoff then judges the chosen sizes in CI. They agree to a fraction of a percent, but signoff read 100.12 mV of QB drift where the search had 99.61 mV, so the search now ranks a row as met only with 2 % of its limit to spare (doc/sizing_study.rst)
     - the signoff run in CI; doc/attempts
   * - V9
     - Parallel extractions could overwrite each other
     - medium
     - Each candidate is drawn into its own folder under build/search and extracted with ``-D run=NAME`` of signoff/search.toml; a failed draw or extraction fails the candidate and never falls back to the schematic
     - tests/test_sizing.py (drivers read from an extracted netlist)
   * - V10
     - The scorer fault's cost was not stated
     - medium
     - Its build screens three candidates and rebuilds; signoff then simulates spec:hold alone on the copy
     - CI times in the closing note
   * - V11
     - The keeper in the shared product-line macro needs sizes in every variant
     - low
     - cim6t2t will carry the same keeper, sized by its own search
     - open (cim6t2t)
   * - V12
     - Sizes off the drawing grid
     - low
     - Every parameter's step is a multiple of the 5 nm grid, the search snaps to it, and the sizes file refuses a value off it
     - tests/test_sizing.py, tests/test_sizes.py
   * - V13
     - Leakage per um depends on the width
     - low
     - The hand equations characterise each device at its own width and again at the solved access width, at the corner's own supply
     - tests/test_hand.py

Review of the restorer strip and the precharge row
--------------------------------------------------

Before the strip, the precharge row and the full column were drawn, one
reviewer who had no part in them read the requirements, the review rounds, the
locked table and the plan, checked the plan's numbers against the kit's DRC
deck with a drawn probe, and ran plain-schematic ngspice probes of the
restorer at ss_1p08_m40 and fs_1p08_m40. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Finding
     - Severity
     - Taken
     - Covered by
   * - P1
     - Crossing the inputs of two identical restorers might only rename nets, which a matcher that goes by topology would pass
     - high
     - Checked: signoff's lvs matches ports by name. With the crossed generator the strip also shorts PL_3 to PN_3, and a schematic of the column with PN_2 and PN_3 exchanged and nothing else changed failed lvs with "nets wired differently" (a copy of the working tree)
     - the strip_crossed_inputs [[fault]] entry of signoff/cim.toml (lvs of cim4t2t_column8_full); tests/test_strip.py reads the crossing from the drawn strip's connectivity
   * - P2
     - In the array a dummy row sits between the strip and row 0 and between row 7 and the precharge row, and its outer edge carries an NWell to the edge, not a substrate tie: the strip's NWell 0.39 um from it breaks NW.b (0.62 um)
     - high
     - Both parts keep the larger of NW.f from a tie (0.15 + 0.24 um) and NW.b from an NWell edge (0.62 um), so one strip and one precharge row serve both edges; a listed tile puts each against a row of the other orientation
     - signoff drc and lvs of cim4t2t_ends and of cim4t2t_column8_full; the sweep
   * - P3
     - The plan left out the lock, the records, the review rows, the layout document, the tests and the timing
     - high
     - Each is part of the change
     - this document, doc/layout.rst, tests/test_strip.py
   * - P4
     - Cell names must follow the variant
     - medium
     - Every new cell and the fault are written with ${cell}
     - signoff/cim.toml
   * - P5
     - Every product path carries the strip's wire, and with tracks that run the whole column the restorer order only decides which product line runs furthest into the strip
     - medium
     - Taken as stated: the order is kept (restorer 7 nearest the column) and no longer claimed to shorten the longest line. PL_0 runs 30.0 um into the strip. The loads of the cell benches leave this out until the array is extracted
     - elmsize:array_loads in signoff/pending, with the CIM delay of the scaled track
   * - P6
     - LVS alone does not show that the inverter is the kit's own cell
     - medium
     - The strip references the kit's cell read from its GDS and writes only that cell and its own top
     - tests/test_strip.py (eight references to sg13g2_inv_1, geometry equal to the kit's, no other cell)
   * - P7
     - The kit cell's labels A, Y, VDD and VSS repeat in every instance
     - low
     - Checked: lvs of the strip and the column passes with them
     - signoff lvs
   * - P8
     - The tie and NWell interfaces sit exactly at their rules
     - low
     - Derived from the kit's rule values (kit.rule) instead of typed numbers
     - signoff drc of every listed cell and of five sweep cases
   * - P9
     - Metal2 pads of 0.29 um on the A and Y vias would clear each other by 0.2125 um only
     - low
     - The pads are 0.20 x 0.72 um and clear each other by 0.30 um
     - signoff drc
   * - P10
     - A search range on the precharge width lets it drift, and the read bench should read its length too
     - low
     - Kept as a search parameter (1.0 to 4.0 um), as a device of the sizing; the read bench reads both w and l of mpc from the sizes file
     - sizes/cim4t2t.bounds.toml; tests/test_strip.py

Review of the array plan
------------------------

Before the loads and the fault were written, one reviewer who had no part in
the array read the requirements and the plan of the array, its dummies, its
loads and its fault, and ran plain ngspice probes of lone kit devices. The
array's first drawing had passed drc and lvs when the review began. The
figures in the Taken column are those of ``make build`` and ``signoff run
signoff/cim.toml`` on the working tree that became commit dbe4c45. The
findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Finding
     - Severity
     - Taken
     - Covered by
   * - A1
     - The plan did not say how the pin capacitance is measured, and a small-signal value at the hold bias would miss most of the WL and IN load (a 12/0.34 um PMOS gate takes 18.2 fF/V at VDD and 39.9 fF/V over the full swing in the reviewer's probe)
     - high
     - Checked: the pin capacitance is the charge over the bench's own swing (BL from VDD to VDD - 0.2 V, WL full swing, IN from 0 to VDD with W = 1), which elmsize/sizing/cellloads.py already measured; doc/layout.rst states it
     - tests/test_loads_hand.py (the bitline against a hand calculation)
   * - A2
     - The plan had no budget for the drawn checks of the array
     - high
     - drc, lvs and pex of the array and its signoff extract are timed in CPU-seconds and recorded with the change
     - the closing note of the change; elmsize:ci_budget in signoff/pending
   * - A3
     - The plan named no tests and no documents
     - medium
     - Each is part of the change
     - tests/test_array.py, tests/test_arrayloads.py, tests/test_loads_hand.py; doc/layout.rst
   * - A4
     - One track served both the CIM delay and the victim case, and the bench doubled the larger side's coupling
     - medium
     - Taken: c_neighbour_ff is half the track's coupling to every other product line, so the bench's two neighbours carry all of it in both cases. The loads file gains a victim_track table, the product line whose neighbours hold the largest share of its capacitance, and the cim bench's victim case takes it
     - tests/test_arrayloads.py (both orders of the choice), tests/test_benches.py
   * - A5
     - BL to BLB coupling is lumped to ground, and one value serves both bitlines
     - medium
     - Not taken: the extracted BL_c to BLB_c coupling is 0.14 fF of 12.5 to 16.4 fF of wiring. The larger bitline (BLB) is taken for both
     - the notes of loads/cim4t2t.toml
   * - A6
     - The dummy rows put two more cells on every bitline, and the bottom one is a stub
     - medium
     - Not taken: the dummy rows keep the column's bitlines as the core rows have them. The bitline carries ten cells (71.12 fF in the bench), and every cell row is met with it
     - signoff spec of the cell rows
   * - A7
     - The per-cell formula can miscount shared diffusion and bridged coupling, and a direct simulation of the extracted lines would not
     - medium
     - Not taken as the method, which the issue sets. The bitline is held to a hand calculation within 15 % (78.50 fF from the file, 87.08 fF by hand). A direct simulation of the extracted array's lines is not run
     - tests/test_loads_hand.py
   * - A8
     - The ends and the side-by-side abutments of strips, precharge rows and dummies were not checked
     - medium
     - Checked by the kit's DRC deck on the whole array, which holds every abutment
     - signoff drc of cim4t2t_array8x8
   * - A9
     - WL_r and IN_r end inside the ring, and the dummies' own WL and IN islands take the tracks that a way out would need
     - medium
     - Not taken: the ports are labelled in core column 0, and the way out over the dummy columns is left to the LEF
     - elmsize:views in signoff/pending
   * - A10
     - A schematic generated from the same tiling cannot catch a tiling error
     - medium
     - Checked: elmsize/layout/array.py writes the schematic from the logical map (x_r_c drives PL_r_c into restorer r of strip c), not from the placement, and lvs fails on a layout that departs from it (the strip_crossed_inputs and q_qb_short faults)
     - signoff faults
   * - A11
     - The Q/QB short has traps: the bar must go into the top cell with the mirrored row's transform, and a rebuild or the loads step must not undo it
     - medium
     - The bar is added to the top cell at the placed Q and QB runs of core cell (3, 4), and the fault's build is only that step on the copy's build
     - tests/test_array.py; the q_qb_short [[fault]] entry
   * - A12
     - Counting the cells of a line from the extraction is fragile with fingered devices
     - low
     - Cells are counted by their storage nodes, so two fingers count once; the real extraction gives 10 cells on each of the 16 bitlines and 8 on each row
     - tests/test_arrayloads.py (a two-finger cell counted once, a column one row taller)
   * - A13
     - Net matching and capacitor sums need exact rules
     - low
     - A node's net is the part of its name before the first '__', and each capacitor counts once on a net
     - tests/test_arrayloads.py
   * - A14
     - The loads file must come out the same on every run for the rebuilt check
     - low
     - Values are rounded (2 decimals, 3 for the tracks), lines are taken in a fixed order, and equal lines tie
     - tests/test_arrayloads.py; signoff rebuilt
   * - A15
     - The restorer input is a constant 2.9 fF
     - low
     - Not taken
     - elmsize:array_loads in signoff/pending
   * - A16
     - The loads are taken at one corner, and R before a lumped C is pessimistic
     - low
     - Not taken: the loads are those of tt_1p20_27, and the lumped R and C of the bench bound the line's delay from above
     - elmsize:array_loads in signoff/pending
   * - A17
     - Smaller gaps: the array variable, the dummy word line's off level for the 6T+2T peer, tracks over the top dummy row
     - low
     - The [vars] array entry exists. The dummy's word line is tied to VDD, which the 6T+2T peer must change. The tracks now end at the top of core row 7 (PL_0 100.92 um instead of 108.80 um)
     - elmsize:cim6t2t in signoff/pending; doc/layout.rst

Review of the fill plan
-----------------------

Before the fill was written into the generator, one reviewer who had no part
in it read the requirements and the plan of the fill, ran the kit's main,
maximal and density decks on small drawn probes of the planned patterns, and
extracted Metal5 wires beside and under filler shapes with Magic. The plan
then put Activ and GatPoly fill in a checkerboard, lower-metal fill in a ring
outside the array's outline, and top-metal fill in the ring and over the
strips and the precharge rows. The figures in the Taken column are those of
``make build`` and ``signoff run signoff/cim.toml --only drc,lvs,pex,rebuilt``
on commit 1f85553. The findings and what was
done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Finding
     - Severity
     - Taken
     - Covered by
   * - F1
     - A checkerboard of Activ and GatPoly squares puts at most 36.8 % Activ in the ring, so the ring dilutes the array's 43.1 % towards the window's floor (35.05 % in the reviewer's density run at an 18 um ring)
     - high
     - Taken: each 5 um cell holds an Activ square with a 4.2 x 1.4 um GatPoly bar across it, 0.2 um or more past both sides (GFil.j asks 0.18 um); the generator's first build of the sweep case long_drivers had met it, refusing the case at 34.6 % Activ
     - tests/test_fill.py (widths, spaces, one bar across each square); lvs of cim4t2t_array8x8 passes with the bars over the squares
   * - F2
     - Magic's extraction gives filler shapes no capacitance, so floating top-metal fill over the strips' product tracks (about 0.8 fF for 10 um of track under a plate) would couple neighbouring tracks unseen by the cell rows
     - medium
     - Taken: no fill of any layer inside the array's outline. The ring is then set by top metal at 26 um, and the tile is 17,554.9 um2 instead of the 11,163.1 um2 that the generator drew with top-metal fill over the strips (a generator run on the working tree before commit 94bd453). The loads written from the filled array equal those of the unfilled one
     - doc/layout.rst (Fill); the [[rebuilt]] entry of loads/cim4t2t.toml
   * - F3
     - Whole squares on a grid anchored at the tile's corner lose the partial rows at the tile's edges, and the densities do not rise steadily with the ring, so the tile is larger than the plan's estimate and the search must try every step
     - medium
     - Taken: columns spread across the tile and packed from the ring's outer edge, every step up to 60 um tried, and each layer takes the pattern (five Activ squares, five metal gaps, three top-metal gaps) that lands nearest the middle of its window. Trimmed outer squares were not drawn
     - tests/test_fill.py (the ring is the narrowest step that serves every layer; a densely drawn layer takes sparser fill than a thinly drawn one; the refusals name their layers)
   * - F4
     - A closed ring of fill on every metal layer surrounds the array's pins, which hurts a later LEF and an abutment of tiles
     - medium
     - Not taken here: the array is the listed finished tile, as the specification asks. The LEF's way through the ring is written into the views row
     - elmsize:views in signoff/pending
   * - F5
     - The maximal deck's AFil.i (1.5 um to PWell:block) and the TRANS spacings are not in the keep-out
     - low
     - Not taken: neither PWell:block nor TRANS is drawn anywhere in the project
     - drc of cim4t2t_array8x8
   * - F6
     - Fill at exactly 5 um and 10 um passes only if no coordinate rounds upwards; spacings from the rule table are wider than the decks ask
     - low
     - Taken: every fill coordinate is on the 5 nm grid and spread columns step down to the grid, so no gap falls under its rule; the rule table's wider spacings are kept
     - tests/test_fill.py (widths and spaces of every fill shape)

Checked and found sound by the reviewer: a 1.2 um ring start meets AFil.c,
AFil.c1, AFil.d, AFil.e, GFil.d, GFil.e and MFil.c; the density deck reads
datatype 22 on all nine layers and merges it with the drawing; with no 189/0
boundary the deck takes the layout's extent as the chip area (the kit's
inverter carries 189/4 only); its 800 um windows are clipped to the tile, so
they equal the global rules; no slit rule applies to shapes of 5 or 10 um; the
filler nodes, which Magic reads apart from drawn metal, leave ext2spice's
netlist and netgen's match unchanged; LU.b counts drawn Activ only.

Review of the array benches plan
--------------------------------

Before the array benches were run at every corner, one reviewer who had no
part in them read the requirements and the plan of the four decks, their
drivers, timing, patterns and post scripts, and the measured cost of one
extracted run. No simulation was run in the review. The figures in the Taken
column are those of ``signoff sim signoff/cim.toml array_pattern array_rw``
and ``signoff run signoff/cim.toml`` on the working tree that became commit
09b83d6. The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Finding
     - Severity
     - Taken
     - Covered by
   * - B1
     - array_pattern started from ``.ic`` on the 128 storage nodes, so it needed inner net names. With the Q/QB short the extraction merges the two nets of cell (3,4), ngspice stops on the ``.ic`` of the missing name, and the fault twin would be caught by a broken run
     - high
     - Taken: the pattern writes the checkerboard at the pins, one row after the other, and its deck names no inner net. A first form wrote the even rows together and then the odd rows, and at ss_1p08_m40 row 7 then read 49.1 mV on four columns, because four cells share the undriven bitline's charge when they are written together; with one row a write every read holds at least 87.8 mV there
     - tests/test_arraybench.py (no ``.ic`` and no inner net in the pattern deck; rows written one after the other)
   * - B2
     - The restore between a write and the next read was never checked, and a residue between BL and BLB adds to the read split
     - high
     - Taken: each read prints residue_mv, the difference that the precharge leaves at its release. The restore after a write was lengthened from 0.8 to 1.2 ns and after a read to 1 ns, and the residue is at most 4.94 mV at ss_1p08_m40 (0.77 mV at tt_1p20_27)
     - the pattern deck's residue_mv figures
   * - B3
     - The array benches take 45 to 60 CPU-minutes a variant against 22 (and 35)
     - high
     - Not met. Input edges of 150 ps in place of 50 ps gave the same run time for array_cim (604 against 599 s at tt_1p20_27), and the factorisation of the extracted array's matrix took 88 % of the analysis time of an array_rw run. The timed figures are in doc/array_results.rst and the row elmsize:ci_budget of signoff/pending
     - doc/array_results.rst (CPU time)
   * - B4
     - No vector made the end rows 0, 1, 6 and 7 a W = 1, IN = 0 line while the tracks two rows away, which couple most, rise
     - high
     - Taken: the vectors 11001100 and 00110011 replace 10000001 and 11011011, so every row is low once while the rows two away rise
     - tests/test_arraybench.py (the vector set)
   * - B5
     - No 5 fF load on the PN pins, which the CIM delay row asks for
     - medium
     - Taken: 5 fF on each of the 64 PN pins in every array deck
     - the array decks
   * - B6
     - Sensing 5 ns after the WL driver's input leaves the WL pin's settling unchecked
     - medium
     - Kept, because sensing earlier than 5 ns after the pin settles only lowers the split. The read pull-down is 4 x 10/0.13 um, and array_rw prints wl_read_mv, the WL pin above VWLR at the sense time: within 0.6 mV at all three corners
     - array_rw's wl_read_mv
   * - B7
     - The margin between WL off and the bitlines' return to VDD was not measured
     - medium
     - Taken: array_rw prints wl_release_mv, WL below VDD when the drivers let go and the precharge starts: 66 mV at ss_1p08_m40, 8 mV at tt_1p20_27. The pull-up and the pull-downs switch at the same instant
     - array_rw's wl_release_mv
   * - B8
     - One write of the walking ones was never read
     - low
     - Taken: a last read takes the last write, and a test checks that every write is read before its row is written again
     - tests/test_arraybench.py
   * - B9
     - The twin of the Q/QB short relies on one read of row 3
     - medium
     - Timed and run once with ``--release`` (doc/array_results.rst). Cell (3,4) holds 1 in cycle 4's read of row 3, and the shorted cell read -1.3 mV at ss_1p08_m40, an undecided bit, so errors = 1. A second read of row 3 in the other state was not added
     - the fault q_qb_short_pattern
   * - B10
     - A write that fails had no figure in array_rw
     - medium
     - Taken: a cell left in its old state prints the write window's length as delay_ns, and flips compares the state after the read with the written one
     - the array_rw deck
   * - B11
     - The dummies start from the symmetric operating point, both nodes near 0.14 V, not from a written state
     - low
     - Not taken: the dummies' storage nets carry no names in the extraction. It stays in signoff/pending (elmsize:dummy_state)
     - signoff/pending
   * - B12
     - array_hold_mc_hot is expected to fail and needs a pending row
     - low
     - Its two samples held (91.59 mV worst), so it leaves signoff/pending with its figure; the study's 4000-sample acceptance (elmsize:hold_acceptance) still stands
     - the row array_hold_mc_hot

Checked and found sound by the reviewer: adjacent rows of the inverse
checkerboard differ in every column; no bitline stays at 0 V for longer than
about 1.3 ns; every write drives all eight columns; an undecided split counts
as an error; the four probed cells of array_rw cover a corner and an inner
cell, both states and both write directions; the stored W of array_cim holds
both values in every row and column; starting array_hold by ``.ic`` is allowed
and measuring from the rail makes the missing overshoot conservative; a
200 ns step is fine for the slow leakage drift of the hold window.

Round 3 of the design review
----------------------------

The ids of this section are the design review's own and are not those of the
review of the floor plan above. Round 3 read the third edition of the plan
before the array was drawn. One plain-schematic probe of the restorer with a
keeper was run for U5, and the other figures follow from the plan's own rates
(the design review, round 3). U1a and U1b came after the round from
simulations on new seeds, not from a reviewer (the design review, after
round 3). The findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Finding
     - Severity
     - Taken
     - Covered by
   * - U1
     - The array's hold row with mismatch is expected to fail, and the search cannot see it. With 16 of 1000 mismatch cells over 120 mV at fs_1p32_85, the 128 cells of an array_hold_mc_hot sample all hold with a probability of about 13 %. A 2.3-sigma screen aims at about 1 % failing cells and still gives only about 25 % (the design review, round 3).
     - high
     - None yet. The search's shifted hold run is still at 2.3 sigma (SHIFT_SIGMA in elmsize/sizing/search.py), and hold_mc_hot is judged on its 40 samples in the full runs. The fix of the architecture, third edition, as U1a amends it, is a screen at about 4 sigma and acceptance for hold only when at least 4000 samples at fs_1p32_85, on seeds that the search did not use, show none over 120 mV. The access devices may grow for it, and no limit is eased.
     - open (array_hold_mc_hot comes with the array, and the acceptance run and a test of the screen at the new sigma with the next attempt of the sizing study). tests/test_sizing.py covers the shifted run at 2.3 sigma only.
   * - U2
     - The CPU budgets fill the 2-core hour before any layout check runs. Cell benches (2 x 15), array benches (2 x 40) and faults (10) come to 120 CPU-minutes, all that two cores give in 60 minutes, with drc, lvs, pex, installs and tests not budgeted (the design review, round 3).
     - high
     - None yet in .ci/run, which prints only its total time. The architecture, third edition, asks for 60 minutes on 2 cores as well as on 8, and at most 100 CPU-minutes in all (install, build and tests 10, drawn checks 10, cell benches 12 a variant, array benches 22 a variant, faults 10).
     - open (the array benches, and .ci/run timed on 8 cores and under taskset on 2 with each item's time). The CI run of commit b4ed0a9 on 8 cores used 17.3 CPU-minutes in 212 s for the whole of .ci/run (doc/cell_results.rst).
   * - U3
     - The spec twin of the Q/QB short alone exceeds the fault budget. It reruns the extracted array pattern at three corners, which at the proxy rate of round 1 (267 to 432 CPU-s for 80 ns) takes 13 to 22 CPU-minutes against 10 for all faults (the design review, round 3).
     - medium
     - The lvs form is in: the q_qb_short [[fault]] entry of signoff/cim.toml adds Metal1 between Q and QB of core cell (3, 4) in the built array, and lvs of cim4t2t_array8x8 must fail. The twin waits for the array benches.
     - the q_qb_short [[fault]] entry (in signoff's faults check of the CI run of commit 254c68b, lvs of the array failed with one NMOS and one net fewer in the layout). The twin and its timed run are open (elmsize:fault_q_qb_short_spec in signoff/pending).
   * - U4
     - Loads taken from the array's extraction would not be rebuilt in CI. The cell benches are rendered from the committed loads and nothing compares them, so an array change that lengthens a track (about 28 ps per fF at ss_1p08_m40) passes unseen at the 42 corners that only the cell rows cover (the design review, round 3).
     - medium
     - ``make build`` draws the array, extracts it with ``signoff extract`` and writes build/loads/cim4t2t.toml before it renders the cell benches, adding the other cells' devices from the pin capacitance of the extracted cell (doc/layout.rst, Loads of the array on one cell). The [[rebuilt]] entry of signoff/cim.toml holds loads/cim4t2t.toml to that copy, so a committed file that no longer fits the array fails. The sizing search still derives each candidate's loads from its lone cell.
     - the [[rebuilt]] entry in the signoff run of .ci/run; tests/test_arrayloads.py (the writer on a column one row taller, each formula by hand); tests/test_loads_hand.py. The search's loads are open (elmsize:array_loads in signoff/pending).
   * - U5
     - With a keeper on PL the narrowed-multiplier fault can stall instead of slowing. In the design review's probe, MPM 0.15/0.39 um with a 0.15/1 um keeper left PL at 0.24 V at ss_1p08_m40, so the restorer output never crossed 50 %. A delay measure that needs a crossing then fails the run, and a failed run is no catch.
     - medium
     - The cell cim bench prints the evaluation's length, a lower bound of the delay, when the restorer output is still high at its end (benches/cim.sp.j2). A stalled product line therefore fails cim_delay (at most 250 ps) by its figure. The array CIM bench is to do the same.
     - tests/test_bench_measures.py (a restorer output that never falls reads the evaluation's length, 1348 ps, with one level error). The narrow_multiplier [[fault]] entry of signoff/cim.4t2t.toml (MPM 0.15/0.45 um with the committed 0.15/2.15 um keeper) stalls: in the faults check of the CI run of commit 428a918 its copy read 1346.9 ps, the evaluation's length, at every corner, and spec:cim_delay failed by that figure. A bench test with the faulted sizes and the committed keeper, and array_cim, are open.
   * - U1a
     - A 3.2-sigma screen still leaves the 4000-sample acceptance failing. A sizing at the 3.2-sigma point fails about 7e-4 of its cells, so an acceptance run finds none of 4000 over 120 mV in only about 6 % of runs. The probes on new seeds failed one cell of 4000 at 20 um and at 24 um of access (the design review, after round 3).
     - high
     - None yet. The architecture, third edition, moves the screen to about 4 sigma, which needs about 28 um of access with 0.25/0.13 um drivers (the design review, after round 3, whose probe at 28 um failed one cell of 4000, with a driver drawn 4.33 sigma low). The search still screens at 2.3 sigma, and its bounds hold the access width to 20 um.
     - open (the next attempt of the sizing study, with a test of the screen at 4 sigma and the recorded acceptance run of 4000 samples at fs_1p32_85)
   * - U1b
     - The kit's PMOS model loses its off current on wide fingers. At fs_1p32_85 with 0.1 V across it, an lv PMOS of 0.34 um length carries about 40 pA/um up to 14 um a finger, 17 pA/um at 20 um and 3.5 pA/um at 28 um (the design review, after round 3). A 28 um access device drawn as one finger would leak about a tenth of what it should, so hold would fail and bitline_low would pass for the wrong reason.
     - high
     - No drawn PMOS finger is wider than 10 um. The generator draws each access device in one or two fingers and now refuses a one-finger plan whose finger would exceed 10 um. The search's bounds hold the access width to 20 um (sizes/cim4t2t.bounds.toml), two fingers of 10 um, and the committed sizing draws two fingers of 5.85 um (doc/sizing_study.rst). Splitting into more fingers for access beyond 20 um is not drawn yet.
     - tests/test_layout.py (no drawn PMOS finger wider than 10 um). The access bounds of sizes/cim4t2t.bounds.toml.
