Design review
=============

The table holds the findings of the design review of the architecture (R1 to
R10) and of the second review of the plan (S1 to S5), with the fix taken and
the test or run that covers each one in this repository. T1 comes from round 2
of the design review, on the plan's second edition. "Open" means that a later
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
     - The eight product tracks of a column alternate between Metal4 (even positions) and Metal5 (odd positions), so neighbouring positions never share a layer and do not overlap. A keeper is not used.
     - tests/test_bus.py (layer alternation); case c of the cim bench (W = 1, IN low, two neighbouring tracks rising with 2.8 fF each, estimated in loads/cim4t2t.toml) at 45 corners and 40 samples, row cim_levels, met with 0.3 mV of margin at fs_1p08_27 (doc/cell_results.rst); array_cim and the extracted coupling are open
   * - R2
     - CIM delay sized without the product-bus load
     - high
     - The cim and drift benches carry the longest track's estimated capacitance from loads/cim4t2t.toml (2.6 fF to ground and 2.8 fF to each neighbour).
     - cim_delay and cim_delay_mc at 45 corners and 40 samples, unmet (392.3 ps at ss_1p08_m40) and pending; array_cim is open
   * - R3
     - Read disturb measured with the cell's own bitline load, and sf_1p08_85 missing from the array corners
     - high
     - The read and write benches carry nine more cells of the column, 34.6 fF on each bitline (loads/cim4t2t.toml), and precharge through 2.0/0.13 um PMOS; sf_1p08_85 is in the locked array_rw corners.
     - read_disturb, read_split and their twins at 45 corners and 40 samples, met (0.159 V at ff_1p08_85, 60.5 mV at ss_1p08_m40); array_rw is open
   * - R4
     - Hold needs 3 um access devices, which do not fit 6.5 um2, and the search cannot see area
     - high
     - The generator gives the cell pitch from the sizes without drawing (elmsize.layout.cim4t2t.area_um2). The first sizing draws to a 4.60 x 3.77 um pitch (17.34 um2, ``elmsize build``) and a 22.92 um2 bounding box (cim4t2t.area_um2 of ``signoff run signoff/cim.toml``).
     - signoff area row (pending with its figure); the sizing study is open
   * - R5
     - A rotating dummy row or mirrored rows break the rotating product bus
     - high
     - One master is stacked by translation only. Its bus enters at position j and leaves at j + 1, and the own PL enters at position 0.
     - tests/test_bus.py (an 8-row column delivers row k at position k); the dummy cell and array LVS are open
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
     - CI now runs the tests (with the generator sweep through signoff's drc and lvs) and the whole signoff run, which checks drc, lvs and pex of the cell and of its 3x3 tile; its times are given in the closing report of each change.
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
     - bitline_low bench at 45 corners, unmet (318.3 mV at ff_1p32_85, 113 to 141 mV of it coupled by the layout) and pending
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
