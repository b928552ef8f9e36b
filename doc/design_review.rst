Design review
=============

The table holds the findings of the design review of the architecture (R1 to
R10) and of the second review of the plan (S1 to S5), with the fix taken and
the test or run that covers each one in this repository. T1 and T4 come from
round 2 of the design review, on the plan's second edition, and U1 to U8 from
the review of the floor plan before it was drawn. "Open" means that a later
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
     - The eight product tracks of a column are straight and alternate between Metal4 (even positions) and Metal5 (odd positions), so neighbouring positions never share a layer and do not overlap. A keeper or shield is not used yet.
     - tests/test_bus.py (layer alternation in the drawn column); case c of the cim bench (W = 1, IN low, two neighbouring tracks rising with 2.54 fF each, from the extraction of cim4t2t_column8 in loads/cim4t2t.toml) at 45 corners and 40 samples. Open: the track two positions away on the same layer couples 1.60 fF, the victim's product line rises to 0.56 V at 1.08 V, and cim_levels fails at 15 corners and in 7 samples (signoff/pending, doc/layout.rst); shield or keeper is for the sizing study
   * - R2
     - CIM delay sized without the product-bus load
     - high
     - The cim and drift benches carry the track's capacitance from loads/cim4t2t.toml (0.4 fF to ground and 2.54 fF to each neighbour over 35.3 um, scaled from the extraction of cim4t2t_column8).
     - cim_delay and cim_delay_mc at 45 corners and 40 samples, unmet (324.2 ps at ss_1p08_m40) and pending; array_cim is open
   * - R3
     - Read disturb measured with the cell's own bitline load, and sf_1p08_85 missing from the array corners
     - high
     - The read and write benches carry nine more cells of the column, 23.4 fF on each bitline (loads/cim4t2t.toml, 2.60 fF a cell from doc/probes/port_loads.sp on the extracted cell), and precharge through 2.0/0.13 um PMOS; sf_1p08_85 is in the locked array_rw corners.
     - read_disturb, read_split and their twins at 45 corners and 40 samples, met (0.136 V at ff_1p08_85, 69.6 mV at ss_1p08_m40); array_rw is open
   * - R4
     - Hold needs 3 um access devices, which do not fit 6.5 um2, and the search cannot see area
     - high
     - The generator gives the cell's bounding box from the sizes without drawing (elmsize.layout.cim4t2t.area_um2), and draws nothing past the pitch but the shared substrate tie. The first sizing now draws to a 4.52 x 3.53 um pitch and a 16.77 um2 bounding box (22.92 um2 with the first floor plan); every device at its least size gives 10.63 um2, the floor of this floor plan.
     - tests/test_layout.py (area function equal to the drawn box for the committed sizing and every sweep case); signoff area row (pending with its figure); the sizing study is open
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
     - none yet
     - open (retention interval in the study and the datasheet)
   * - R9
     - CI overruns 60 minutes on 2 cores once array benches run
     - high
     - CI now runs the tests (with the generator sweep through signoff's drc and lvs) and the whole signoff run, which checks drc, lvs and pex of the cell, its 3x3 tile and the 8-row column alone and in pairs; its times are given in the closing report of each change.
     - .ci/run; the array budget is open
   * - R10
     - The scorer fault would run a whole search in CI
     - medium
     - none yet
     - open (sizing search)
   * - S1
     - Hold is not run with mismatch at fs_1p32_85, where the nominal cell has 36 mV of margin. The probe moved the high node by up to 805 mV in 80 mismatch cells there, 31 of them over 120 mV; at tt_1p08_27 the same cells moved at most 15.8 mV.
     - high
     - Own row hold_mc_hot (40 samples at fs_1p32_85, 120 mV) in signoff/cim.toml, for the search to score.
     - pending until the hold bench exists
   * - S2
     - No row asks for read signal, and the sense time was not stated. With VWLR = VDD - 0.5 V and 20 fF bitlines the probe split was 23.4 mV at 5 ns at ss_1p08_m40, and 50 mV came only after 20.4 ns.
     - high
     - Sense time of 5 ns stated in doc/operation.rst; own rows read_split (all corners) and read_split_mc (40 samples) hold at least 50 mV of the right sign.
     - pending until the read bench exists
   * - S3
     - A bitline held low drains the high nodes of its column. The probe lost 120 mV after 1.24 us at fs_1p32_85 and 591 mV after 10 us, without a flip, and needed 20.4 us at VDD to recover.
     - medium
     - Longest bitline-low time of 1 us stated in doc/operation.rst; own row bitline_low at all corners, with the recovery time printed beside it.
     - bitline_low bench at 45 corners, unmet and pending (272.8 mV at ff_1p32_85; at -40 C 87 to 112 mV, mostly the bitline coupled through 0.37 fF of BL-to-Q wiring, against 113 to 141 mV with the first floor plan's Metal3 bitline over Q)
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
   * - T4
     - A tap strap on the layer of the bitlines and supply straps would short them, and Metal3 tap pads would overlap BL and BLB
     - medium
     - The strap is on Metal3, which carries only horizontal lines (IN, the strap, VDD); bitlines and supply straps are on Metal2; a Metal5 tap lands on a 0.29 x 0.50 um Metal4 pad (0.145 um2). The layer plan is in doc/layout.rst.
     - signoff drc, lvs and pex of cim4t2t_tile3x3, cim4t2t_column8 and cim4t2t_column8x2, and of the tile and both columns of every sweep case (tests/test_sweep.py)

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
