Cell results of cim4t2t
=======================

Every row of the table that concerns the lone cell is measured by
``signoff run signoff/cim.toml`` on the R and C extracted cim4t2t, at the 45
corners of the locked table and in 40 fixed-seed mismatch samples where a row
asks for them. The benches carry the loads that the 8x8 array will put on the
cell. The figures below come from the signoff run in CI of commit 4caba2b on
a clean clone, 2026-12-24 (verdict SIGNOFF OPEN, sizes of sizes/cim4t2t.toml,
loads of loads/cim4t2t.toml, the straight-bus floor plan of doc/layout.rst),
and the table is generated from that run by ``elmsize results``.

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
     - 23.4 fF for nine more cells of the column, a 2.0/0.13 um precharge PMOS and a 1.0/0.13 um write-driver NMOS
   * - product track
     - 0.4 fF to ground (split over its 19 ohm), 2.54 fF to each of two neighbouring tracks, scaled from the extraction of cim4t2t_column8
   * - restorer
     - MNR (sizes/cim4t2t.toml, 0.3/0.13 um) and the kit's sg13g2_inv_1 into 5 fF
   * - IN line
     - 19 ohm and 70.8 fF, from an ideal edge of 100 ps
   * - word line
     - 31 ohm and 52.4 fF, from an ideal edge of 100 ps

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

Hold has its least margin at fs_1p32_85 (69.7 mV), where the driver's
leakage beats the access PMOS most. The read rows are met. The least split
is 69.6 mV at ss_1p08_m40, and the largest disturb is 0.136 V at
ff_1p08_85. Writes take at most 50 ps. QB moves at most 17.2 mV in the drift
bench, at ff_1p32_85. The Monte Carlo twins of these rows are met with room.

Rows that are not met
---------------------

The victim case of the cim bench fails at 15 corners and in 7 of 40 samples,
so cim_levels and cim_levels_mc miss. Its product line floats at 0 V while the
tracks on both sides rise, and with the track loads taken from the extraction
of the drawn column it rises to 0.56 V at 1.08 V (0.62 V at tt_1p20_27). The
restorer output then reads 0.66 V at fs_1p08_27 and 0.85 V at ss_1p08_m40
against 0.972 V. A Metal5 track holds 2.03 fF a side to its neighbours, 1.60 fF
of it to the Metal5 track two positions away, and only 0.3 fF to static lines
(doc/layout.rst). The earlier estimate of 2.8 fF a side and 2.6 fF to ground
had passed with 0.3 mV of margin. A shield or a keeper on the product line,
each traded against the CIM delay, is for the sizing study.

CIM delay misses at 7 corners, ss and fs at 1.08 V and tt_1p08_m40, worst
324.2 ps at ss_1p08_m40, and in 15 of 40 Monte Carlo samples (229.5 to
268.5 ps at tt_1p08_27). MPM of 0.3/0.13 um charges 5.5 fF of product track,
the kit inverter's input and MNR. At tt_1p20_27 it takes 196.8 ps. The sizing
search must widen MPM, shorten the track by a mid-array restorer strip, or
both.

hold_mc_hot misses with 762.4 mV in sample 9 at fs_1p32_85, and 35 of 160
node values lie over 120 mV. The nominal cell moves 69.7 mV there. A driver
about one sigma leakier than nominal loses its high node within 10 us when
the access PMOS are 3.0 um wide and WL is at VDD.

bitline_low misses at the 27 C and 85 C corners, worst 272.8 mV at
ff_1p32_85. At -40 C, where leakage is negligible, the move is 87 to 112 mV.
That part is the bitline's fall coupled into the floating high node through
0.37 fF of BL-to-Q wiring in the extracted cell, mostly between the access
device's own Metal1 columns and where the Q wire passes under the Metal2
bitline. With the first floor plan's Metal3 bitline over Q the move at -40 C
was 113 to 141 mV. At 85 C the access PMOS drains the high node into the low
bitline as well, and the sizing study must widen the margin or shorten the
stated bitline-low time.

The area row stands at 16.77 um2 against 6.5 um2 (doc/layout.rst gives the
floor of the floor plan, 10.63 um2) and waits for the sizing study.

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
     - C·V² of one bitline of the ten-cell column, 26.0 fF at 1.20 V, 37.4 fJ
     - 47.9 and 48.4 fJ, within the test's band of 0.85 to 1.3 times the hand figure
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
read, write and cim and 1.56 to 1.96 CPU-s for drift and bitline_low (first
floor plan, 2026-12-23). The signoff run of commit 4caba2b on 8 cores, DRC,
LVS and extraction of the four listed cells included, used 10.2 CPU-minutes
(9 min 59 s user, 15 s system) in 81 s.
