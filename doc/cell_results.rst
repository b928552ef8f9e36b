Cell results of cim4t2t
=======================

Every row of the table that concerns the lone cell is measured by
``signoff run signoff/cim.toml`` on the R and C extracted cim4t2t, at the 45
corners of the locked table and in 40 fixed-seed mismatch samples where a row
asks for them. The benches carry the loads that the extracted 8x8 array puts
on the cell. The figures below come from ``signoff run signoff/cim.toml`` on
8 cores of the working tree that became commit dbe4c45, 2026-12-24 (verdict
SIGNOFF OPEN, sizes of sizes/cim4t2t.toml from the sizing search, loads of
loads/cim4t2t.toml from the extraction of the array, the straight-bus floor
plan of doc/layout.rst), and the table is generated from that run by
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

The array's loads come from loads/cim4t2t.toml, which ``make build`` writes
from the extraction of the drawn array and the pin charges of the extracted
cell (doc/layout.rst, Loads of the array on one cell). The file gives how
each was reached.

.. list-table::
   :header-rows: 1

   * - Load or device
     - Value
   * - bitline, each of BL and BLB
     - 71.1 fF for the wire and nine more cells of the column, a 2.0/0.13 um precharge PMOS and a 1.0/0.13 um write-driver NMOS
   * - product track
     - 100.9 um, 5.18 fF to ground (split over its 106.7 ohm), 4.94 fF to each of two neighbouring tracks, the most wired track of the array (PL_0 of core column 1)
   * - victim track, in the victim case
     - 3.09 fF to ground (split over its 130.9 ohm), 5.03 fF to each of two rising neighbours, the track whose neighbours hold the largest share of its capacitance (PL_3 of core column 1)
   * - restorer
     - MNR (0.85/0.13 um), the keeper MNK (0.15/2.15 um, gate on the restorer output) and the kit's sg13g2_inv_1 into 5 fF
   * - IN line
     - 38.1 ohm and 162.4 fF, from an ideal edge of 100 ps
   * - word line
     - 42.1 ohm and 505.0 fF, from an ideal edge of 100 ps

The precharge PMOS, MNR and MNK are drawn in the array's precharge rows and
strips, but in the cell benches they stand as bench devices beside the
extracted cell, with the write driver. signoff notes them as kit devices that
are in no layout.

Results
-------

.. include:: cell_results_table.rst

The values column counts the lines that signoff wrote to its values file, in
which equal values of one corner appear once.

Rows that are met
-----------------

Every row of the lone cell but area is met with the sizes of the sizing study
(doc/sizing_study.rst), at all 45 corners and in the Monte Carlo. Hold has its
least margin at fs_1p32_85 (17.2 mV), and hold_mc_hot, 40 samples there, moves
at most 67.8 mV (sample 21) on its 40 seeds, where the first sizing lost its
high node (762.4 mV). On other seeds about 1.6 % of cells move more than
120 mV there (the architecture's probe of this sizing, 16 of 1000 new seeds),
so this sizing misses the study's acceptance, which allows none of 4000
(elmsize:hold_acceptance). bitline_low is 115.3 mV at ff_1p32_85. The read is
bounded on both sides by the read offset of 0.57 V: the split is 88.0 mV at
ss_1p08_m40 and the disturb 0.218 V at sf_1p08_85. The split is that of a cell
read with its high node at VDD, as the bench starts it; a cell whose high node
has settled below VDD in a long hold at -40 C gives less than 50 mV at some
corners, with the right sign (Operating conditions of cim4t2t, Conditions,
names them and the probe). Writes take at most 89 ps. The CIM delay is 224.5
ps at ss_1p08_27 with MPM of 1.9/0.15 um, and the victim case gives no level
error at any corner, because the restorer's keeper (0.15/2.15 um) holds a low
product line against its neighbours (the victim rises to 0.616 V at
ss_1p32_27). QB moves at most 65.7 mV in the drift bench, at ff_1p32_85,
because the wide MPM couples IN into QB.

With the estimate of the lone cell (the CI run of commit b4ed0a9) the CIM
delay was 206.3 ps, the split 87.1 mV and the disturb 0.211 V. The array's
longer and more coupled track costs 18.2 ps of CIM delay at ss_1p08_27.

Rows that are not met
---------------------

The area row stands at 43.20 um2 against 6.5 um2. It is out of reach: the
floor of this floor plan is 10.63 um2, and hold with mismatch needs access
devices of about 11.7 um. Three recorded attempts and the analysis are in
doc/sizing_study.rst (Area) and doc/attempts.

Second methods
--------------

Three comparisons run as tests in ``make test``, all on the plain schematic.
The results below are those of the tests' decks on the sizes and loads of
commit b4ed0a9.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Result
   * - hold.move_mv at fs_1p32_85
     - the hold bench started by ``.ic`` against the bench started by a write
     - 16.7 and 18.2 mV both ways (16.68 against 16.68 and 18.21 against 18.19 mV), within the 5 mV the test allows
   * - write.energy_fj at tt_1p20_27
     - C·V² of one bitline of the ten-cell column, 73.8 fF at 1.20 V, 106.3 fJ
     - 127.1 and 130.4 fJ, within the test's band of 0.85 to 1.3 times the hand figure
   * - restorer delay into 5 fF at 1.20 V, 25 C, 0.0966 ns input slew
     - the kit's typical Liberty table of sg13g2_inv_1
     - 60.8 ps rise and 57.7 ps fall in ngspice against 55.5 and 53.6 ps in the table, within the test's 15 %

The restorer comparison uses a lone inverter at a table slew. In the cim bench
the product line rises more slowly than the table's fast points, where the
table interpolates linearly between 1 fF and 23.4 fF and reads 15 to 20 %
below ngspice at 5 fF.

The energies are also compared with a second run of the same deck whose time
step is capped at 1 ps, because a current spike shorter than the step loses
charge in the integral (a 4 ps spike of a test fake lost 24 % at the cim
bench's 10 ps cap). On the sizes and loads of commit c8f39ec at tt_1p20_27 the
deck and the 1 ps run gave 30.17 and 30.20 fJ (cim, W = 1), 0.988 and 0.977 fJ
(cim, W = 0), 21.65 and 21.63 fJ and 22.09 and 22.06 fJ (read), and 133.9 and
133.6 fJ and 137.3 and 137.0 fJ (write). The test allows 2 % or 0.05 fJ.

Checks of the measures
----------------------

Every cell deck is checked as it is rendered (elmsize/benchtimes.py). Each
measure of a bench is listed with the part of the run that its times must lie
in, and a deck that breaks a rule, or that holds a measure the list lacks,
fails with the bench and the measure named. A part of the run is taken from
the deck's own pwl sources, so the rules follow a change of the stimulus.

.. list-table::
   :header-rows: 1

   * - Rule
     - Times must lie
     - Measures
   * - run
     - within the run
     - every measure, and drift's two alone
   * - evaluation
     - from the start of a source's edge into a level to the start of its edge out of it
     - cim outputs and delay (IN high, 1.5 to 3.0 ns), cim victim_v (reset released, 1.0 to 4.0 ns), read bitline samples (WL at VWLR, 1.1 to 6.2 ns), bitline_low recovery (precharge back, from 1.015 us)
   * - quiet end
     - after the last edge of every pwl source
     - read and write end states, every hold measure
   * - spans
     - from the start of a source's first edge or earlier to the end of its last edge or later
     - read disturb maxima (WL, 1.1 to 6.3 ns), bitline_low high-node minima (bitline driver, 10 ns to 1.01005 us)
   * - energy window
     - from the first edge's start or earlier to the last edge's end or later, within the run
     - every energy

ngspice ends an integral or an extremum window at the run's end without a
word, so an energy window that ends after the run gives the same figure and
only this check finds it. The spans rule keeps a disturb window from opening
late. A read disturb window opened at 2.2 ns in place of 1.1 ns lowered
read.disturb_v of the stored 0 from 0.186 to 0.089 V at ff_1p08_85 and from
0.087 to 0.068 V at fs_1p32_85, in runs of the edited and the unedited deck on
the schematic cell with the committed sizes and loads. A measure that names one of at=, from=, to= or td=
twice fails as well, in the cell and the array decks, because ngspice keeps
only one of them.

The measures themselves are run on fake cells in tests/cases/benches, whose
figures follow from their parts. The measured values below are those of
``pytest tests/test_bench_measures.py`` on the working tree that became the
commit of this section (tt_1p20_27 models, VDD 1.20 V).

.. list-table::
   :header-rows: 1

   * - Figure
     - Fake
     - Hand value
     - Measured
   * - cim.energy_fj
     - capacitors switched to VDD as IN rises and as it falls, and a capacitor at the IN pin, 15 fF (W = 1) and 13 fF (W = 0)
     - 10.80 and 9.36 fJ per toggle
     - 10.79 and 9.35 fJ
   * - read.energy_fj
     - capacitors switched as WL falls and as it returns, 23 fF (stored 1) and 13 fF (stored 0)
     - 33.12 and 18.72 fJ
     - 33.13 and 18.72 fJ
   * - write.energy_fj
     - the same as read, over the energy of the driven bitline from the same fakes without capacitors
     - 33.12 and 18.72 fJ
     - 33.08 and 18.65 fJ
   * - hold retention_us
     - a high node written through a switch that decays through 949 Mohm into 100 fF, and one of 474.5 Mohm
     - 9.998 and 4.998 us
     - 9.998 and 4.999 us
   * - hold settled_mv
     - a high node between 1 Mohm to VDD and 23 or 39 Mohm to ground
     - 50.0 and 30.0 mV
     - 50.0 and 30.0 mV
   * - bitline_low recovery_us
     - a high node between 1 Mohm to VDD and 11 or 79 Mohm to its bitline, with 100 fF
     - 0.2061 and 0.0350 us
     - 0.2058 and 0.0356 us
   * - cim victim_v
     - a product line driven to 0.3 V while IN is high and to 0.6 V after IN has fallen
     - 0.300 V
     - 0.300 V
   * - cim delay_ps and level_errors
     - an output that falls at 3.5 ns, after IN has fallen
     - 1348 ps (the evaluation's length) and one error
     - 1348.6 ps and one error

tests/faults/measures holds one-line test bugs of the templates: windows and
sample times moved past the evaluation or the run, and thresholds and unit
factors doubled. tests/test_bench_mutants.py applies each to a copy of the
templates, and each is refused at render time, moves a known answer, or both.
The two that end an energy window after the run move no figure and are refused
at render time only.

The cells of a deck are checked at render time as well
(elmsize/benchcells.py). Every instance of the cell must have its Q and QB
named exactly once in the ``.ic`` lines, one at 0 and the other at the rail, and
no other node may be set. ngspice takes the last value of a node named twice
and lets the other node float, which the storage node's leakage then settles
near its stored level. Each cell must also have a PL net of its own with
exactly one product line track on it. tests/faults/cells holds three one-line
changes that break these rules, and tests/test_benchcells.py shows each refused
at render time. The table gives what they did to the figures. Each deck was
rendered from the committed sizes and loads on the schematic cell, edited by
the one line, and run through ``elmsize.spice.run`` beside the unedited deck at
the corners named.

.. list-table::
   :header-rows: 1

   * - Change
     - Figure
     - Committed deck
     - Changed deck
   * - drift, Q of the zero cell named twice and Q of the one cell free
     - drift.qb_mv, stored 1
     - 78.66 mV (fs_1p32_85), 72.69 mV (sf_1p08_m40)
     - 79.37 mV, 74.02 mV
   * - hold started by a write, QB of the zero cell named twice
     - hold.move_mv, high and low node of each cell
     - 16.678, 0.011259, 18.193, 0.014825 mV (fs_1p32_85)
     - 16.678, 0.011259, 18.193, 0.014824 mV, because the write sets both nodes
   * - drift, the zero cell's track hung on the one cell's PL
     - drift.qb_mv, stored 1
     - 76.24 mV (ff_1p08_85), 78.66 mV (fs_1p32_85), 72.69 mV (sf_1p08_m40)
     - 70.29 mV, 72.50 mV, 67.40 mV

Cost
----

One variant runs 510 bench simulations: hold 125 (45 corners and two sets of
40 samples), read, write, cim and drift 85 each, bitline_low 45. Single runs
of the extracted cell through ``elmsize.spice.run`` at tt_1p20_27 and
ss_1p08_m40, nominal and with mismatch, took 0.50 to 1.42 CPU-s for hold,
read, write and cim and 1.56 to 1.96 CPU-s for drift and bitline_low (first
floor plan, 2026-12-23). In the CI run of commit b4ed0a9 on 8 cores the
spec check took 79 s of the signoff run and the two planted faults 36 s, and
the whole of .ci/run, tests included, used 17.3 CPU-minutes in 212 s.
