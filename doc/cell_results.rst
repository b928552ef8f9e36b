Cell results of cim4t2t
=======================

Every row of the table that concerns the lone cell is measured by
``signoff run signoff/cim.toml`` on the R and C extracted cim4t2t, at the 45
corners of the locked table and in 40 fixed-seed mismatch samples where a row
asks for them. The benches carry the loads that the 8x8 array will put on the
cell. The figures below come from the signoff run of the cell benches on
2026-12-23 (verdict SIGNOFF OPEN, sizes of sizes/cim4t2t.toml, loads of
loads/cim4t2t.toml), and the table is generated from that run by
``elmsize results``.

Benches
-------

The decks are rendered by ``elmsize build`` from benches/*.sp.j2 into
build/benches/4t2t/. Each is a plain ngspice deck that runs with
``ngspice -b`` from the project root when the kit's start-up file is found
(SPICE_USERINIT_DIR set to the kit's ngspice folder). Every bench starts from a
written state. The hold bench writes the opposite state into each cell and then
the wanted one, and the others set their state with ``.ic`` without ``uic``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cases
     - Figures
   * - hold
     - stored 1 and stored 0, written, then 10 us with WL and both bitlines at VDD
     - move_mv of the high and the low node of each state, overshoot_mv of each high node after the write
   * - read
     - stored 1 and stored 0; precharge released at 1.0 ns, WL at VWLR from 1.2 ns, sensed at 6.2 ns
     - disturb_v of each state, flips of both, split_mv of each state, energy_fj of each state
   * - write
     - writing 1 and writing 0 from the opposite state; driver on at 1.1 ns, WL at 0 V from 1.6 to 3.5 ns
     - delay_ns of each direction, energy_fj of each direction
   * - cim
     - W = 1 and W = 0 with IN pulsed, W = 1 with IN low between two rising neighbours (victim), W = 0 with IN low
     - delay_ps of the W = 1 pulse, level_errors of the four cases, energy_fj per IN toggle for W = 1 and W = 0
   * - drift
     - stored 1 and stored 0, 32 CIM cycles of 2 ns with a reset before each evaluation
     - qb_mv of each state
   * - bitline_low
     - stored 1 with BL and stored 0 with BLB held at 0 V for 1 us, each beside a reference cell held normally
     - move_mv of each state, recovered and recovery_us of each state

The hold-type figures (hold, drift and bitline_low) are taken from the rail
that the node was written to: VDD minus the least voltage of a high node, and
the greatest voltage of a low node, never below zero. The read split is
BL minus BLB for a stored 1 and BLB minus BL for a stored 0, so a split of the
wrong sign is negative. A write delay is taken at the last crossing of Q and
QB, so a cell that flips and falls back counts late. The CIM delay runs from IN
at 50 % at the cell's pin to the restorer output at 50 %, and the levels are
read at 2.9 ns, 1.3 ns after IN reached VDD. The recovery time runs from the
bitline's return until the high node stays within 10 mV of its reference cell.
Energies are drawn from the cell's own supply, which also feeds its precharge
devices and its restorer. In the cim bench the charge into the cell's IN pin is
added at VDD, as a CMOS driver would draw it. The word-line driver and the rest
of the row's IN line are not counted.

Periphery and loads
-------------------

The array's loads come from loads/cim4t2t.toml. They are estimates until the
array is extracted, and the file gives how each was reached.

.. list-table::
   :header-rows: 1

   * - Load or device
     - Value
   * - bitline, each of BL and BLB
     - 34.6 fF for nine more cells of the column, a 2.0/0.13 um precharge PMOS and a 1.0/0.13 um write-driver NMOS
   * - product track
     - 2.6 fF to ground (split over its 18 ohm), 2.8 fF to each of two neighbouring tracks
   * - restorer
     - MNR (sizes/cim4t2t.toml, 0.3/0.13 um) and the kit's sg13g2_inv_1 into 5 fF
   * - IN line
     - 19 ohm and 97 fF, from an ideal edge of 100 ps
   * - word line
     - 31 ohm and 56 fF, from an ideal edge of 100 ps

The precharge PMOS, the write driver and MNR are bench devices that the
layouts do not hold yet. signoff notes them as kit devices that are in no
layout.

Results
-------

.. include:: cell_results_table.rst

The values column counts the lines that signoff wrote to its values file, in
which equal values of one corner appear once.

Rows that are met
-----------------

Hold has its least margin at fs_1p32_85 (71.6 mV), where the driver's
leakage beats the access PMOS most. The read rows are met. The least split
is 60.5 mV at ss_1p08_m40, and the largest disturb is 0.159 V at
ff_1p08_85. Writes take at most 43 ps. The victim case keeps its output within
10 % of VDD at every corner, but only just. Its product line rises to
0.50 V, where the pass PMOS clamps it, and at fs_1p08_27 the restorer output
reads 0.9723 V against the 0.972 V bound, 0.3 mV of margin. QB moves at most
24.4 mV in the drift bench, for a stored 0 at ff_1p32_85.

Rows that are not met
---------------------

CIM delay misses at 15 corners, every tt, ss, sf and fs corner at 1.08 V and
ss at 1.20 V, worst 392.3 ps at ss_1p08_m40. It misses in every Monte Carlo
sample too (282.7 to 316.4 ps at tt_1p08_27). MPM of 0.3/0.13 um charges the
estimated 8.2 fF of product track with its neighbours held, the kit inverter's
input and MNR. At tt_1p20_27 it takes 235.0 ps. The sizing search must widen
MPM, shorten the track by a mid-array restorer strip, or both.

hold_mc_hot misses with 1077.7 mV in sample 19 at fs_1p32_85, and 31 of 160
node values lie over 120 mV. The nominal cell moves 71.6 mV there. This is the
mismatch case of the plan's probes. A driver about one sigma leakier than
nominal loses its high node within 10 us when the access PMOS are 3.0 um wide
and WL is at VDD.

bitline_low misses at 35 of 45 corners, worst 318.3 mV at ff_1p32_85. At
-40 C, where leakage is negligible, the move is still 113 to 141 mV and grows
with VDD. That part is the bitline's fall coupled into the floating high node
by the layout's BL-to-Q wiring, about 0.3 fF in the extracted cell. The plain
schematic moves 5.0 mV at tt_1p20_m40 against 126.5 mV extracted. The kick
returns with the bitline, so the cell recovers at once at -40 C. At 85 C the
access PMOS drains the high node into the low bitline as well. The floor plan
must keep the bitlines off the storage nodes, and the sizing study must widen
the margin or shorten the stated bitline-low time.

The area row stays at 22.92 um2 against 6.5 um2 and waits for the floor plan
and the sizing study.

Second methods
--------------

Three comparisons run as tests in ``make test``, all on the plain schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Result
   * - hold.move_mv at fs_1p32_85
     - the hold bench started by ``.ic`` against the bench started by a write
     - 84.8 and 87.1 mV against 84.1 and 85.8 mV, within the 5 mV the test allows
   * - write.energy_fj at tt_1p20_27
     - C·V² of one bitline of the ten-cell column, 38.4 fF at 1.20 V, 55.4 fJ
     - 64.2 and 64.7 fJ, within the test's band of 0.85 to 1.3 times the hand figure
   * - restorer delay into 5 fF at 1.20 V, 25 C, 0.0966 ns input slew
     - the kit's typical Liberty table of sg13g2_inv_1
     - 60.8 ps rise and 57.7 ps fall in ngspice against 55.5 and 53.6 ps in the table, within the test's 15 %

The restorer comparison uses a lone inverter at a table slew. In the cim bench
the product line rises more slowly than the table's fast points, where the
table interpolates linearly between 1 fF and 23.4 fF and reads 15 to 20 %
below ngspice at 5 fF.

Cost
----

One variant runs 510 bench simulations: hold 125 (45 corners and two sets of
40 samples), read, write, cim and drift 85 each, bitline_low 45. Single runs
of the extracted cell through ``elmsize.spice.run`` at tt_1p20_27 and
ss_1p08_m40, nominal and with mismatch, took 0.50 to 1.42 CPU-s for hold,
read, write and cim and 1.56 to 1.96 CPU-s for drift and bitline_low. The
signoff run of 2026-12-23 on 8 cores, DRC, LVS and extraction included, used
11.7 CPU-minutes (11 min 24 s user, 15 s system) in 92 s.
