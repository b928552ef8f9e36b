Bitcell probes
==============

These decks run the plain cim4t2t schematic in ``bitcell.sp`` with the sizes of
sizes/cim4t2t.toml, on IHP SG13G2 low-voltage devices in ngspice 45. ``run.py`` gives each
run its own folder under ``/tmp/probes_runs``, writes ``corner.inc`` there
(model section, supply, temperature and, for mismatch, the seed) beside a copy
of the kit's ``.spiceinit`` with ``set num_threads=1`` added, runs
``ngspice -b`` and keeps the measurements; ``python3 run.py summary`` prints the
figures below. Every bench starts from its stored state set with ``.ic``
without ``uic``. Unless a case says otherwise, the word line and both bitlines
are at VDD, IN is 0 V and PRST is at VDD. PL always carries MNR, 4 fF of
product track and a kit ``sg13g2_inv_1`` driving 5 fF. Voltages are given as
magnitudes.

Mismatch
--------

Each section ``mos_<corner>_mismatch`` of ``cornerMOSlv.lib`` sets the same
corner parameters as ``mos_<corner>`` and then includes
``sg13g2_moslv_mod_mismatch.lib``. Its device subcircuits draw ``w``, ``l``,
``delvto`` and ``factuo`` for every instance with ``agauss``. The ``delvto``
sigma is 3.9 mV/sqrt(W·L/um²) for the NMOS and 2.2 mV/sqrt(W·L/um²) for the
PMOS. That is 27.9 mV for a 0.15/0.13 driver and 3.5 mV for a 3.0/0.13 access
device. So ``mos_fs_mismatch`` is the fs corner with mismatch added. In this
ngspice build, ``.option seed=N`` in the deck makes the draws repeatable, but
``set rndseed`` in ``.spiceinit`` did not. Seeds 1 to 40 were used. Each deck
holds one cell per stored state, so every seed gives two independent cells. A
given seed draws the same normalised values at every corner, so the samples at
fs and at tt are the same cells.

Hold with mismatch
------------------

``hold_mismatch.sp`` holds both stored states for 10 us with the word line and
both bitlines at VDD. The move is the largest excursion of the high node from
VDD. The low node rose by no more than 15 uV in any run, and no cell flipped.
The offset given is the drawn ``delvto`` of the driver on the high-node side.
A negative value lowers its threshold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells
     - Worst high-node move
     - Cells over 120 mV
   * - fs_1p32_85 nominal
     - 2
     - 87.1 mV (stored 0); 84.8 mV for stored 1
     - 0
   * - fs_1p32_85 mismatch
     - 80
     - 805 mV (seed 6, stored 1, offset 49.7 mV low)
     - 31
   * - tt_1p08_27 nominal
     - 2
     - 3.9 mV
     - 0
   * - tt_1p08_27 mismatch
     - 80
     - 15.8 mV (the same cell)
     - 0

At fs_1p32_85 the move follows the driver offset:

.. list-table::
   :header-rows: 1

   * - Driver offset
     - Cells
     - High-node move
   * - 40 to 100 mV low
     - 5
     - 506 to 805 mV
   * - 20 to 40 mV low
     - 14
     - 211 to 498 mV
   * - 0 to 20 mV low
     - 20
     - 58 to 259 mV
   * - 0 to 100 mV high
     - 41
     - 15 to 105 mV

The claim holds. At fs_1p32_85, a driver about one sigma (20 to 40 mV) low lets
the high node fall by 211 to 498 mV in 10 us, and 31 of 80 cells break the
120 mV limit. At tt_1p08_27 the same cells stay within 16 mV.

Read signal
-----------

In ``read_signal.sp``, both bitlines are precharged to VDD with 20 fF each and
then float. The word line falls from VDD at 0.2 ns and reaches VWLR = VDD - 0.5 V
at 0.3 ns. All times below count from 0.3 ns, and the run lasts 40 ns. The
split is v(BL) - v(BLB). It is positive for a stored 1 and negative for a
stored 0, and every run had the right sign. The rise of the low node peaks in
the first nanosecond, and no sense time or later point in the 40 ns exceeds
that peak. No cell flipped.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stored
     - Split at 1 / 2 / 5 ns
     - Time to 50 mV
     - Low-node rise
   * - ss_1p08_m40
     - 1 / 0
     - 10.9 / 16.0 / 23.4 mV; 11.2 / 16.4 / 24.3 mV
     - 20.37 ns; 19.29 ns
     - 4.1 mV; 3.6 mV
   * - sf_1p08_85
     - 1 / 0
     - 140.5 / 169.4 / 205.6 mV; 141.9 / 170.7 / 206.9 mV
     - 0.12 ns; 0.12 ns
     - 83.2 mV; 85.4 mV
   * - fs_1p08_m40
     - 1 / 0
     - 20.3 / 28.0 / 47.7 mV; 21.0 / 29.2 / 49.0 mV
     - 5.51 ns; 5.22 ns
     - 7.6 mV; 7.1 mV
   * - tt_1p08_27
     - 1 / 0
     - 76.3 / 99.3 / 129.0 mV; 77.5 / 100.6 / 130.3 mV
     - 0.45 ns; 0.44 ns
     - 36.4 mV; 35.6 mV
   * - tt_1p08_27 mismatch, 80 cells
     - 1 / 0
     - at 1 ns at least 69.8 mV; 71.5 mV
     - at most 0.55 ns; 0.52 ns
     - at most 43.5 mV; 43.6 mV

At none of 1, 2 or 5 ns does every corner have 50 mV. ss_1p08_m40 reaches it
last, at 20.4 ns, so 21 ns is the shortest sense time that meets 50 mV at all
four corners. Mismatch was sampled only at tt_1p08_27, so that time has no
margin for mismatch at ss_1p08_m40. The largest read disturb is 85.4 mV, at
sf_1p08_85.

Bitline held low
----------------

In ``bitline_low.sp``, an unselected cell stores Q = 1. BL falls at 1.0 ns,
reaches 0 V at 1.1 ns, stays there for 10 us (``t_low``) and then returns to VDD
for 40 us, while BLB stays at VDD. Times count from the moment BL reaches
0 V, or from its return to VDD for the recovery. QB stayed below 5 uV, and
neither cell flipped.

.. list-table::
   :header-rows: 1

   * - Corner
     - Q drop at 10 ns / 100 ns / 1 us / 10 us
     - Time to a 120 mV drop
     - Recovery to within 120 mV
   * - fs_1p32_85
     - 2.4 / 19.7 / 104.1 / 590.9 mV
     - 1.24 us
     - 20.4 us
   * - tt_1p20_27
     - 0.4 / 3.7 / 25.8 / 88.1 mV
     - not reached
     - not needed

At fs_1p32_85 a 10 us bitline-low time breaks the 120 mV limit, and the cell
needs 20.4 us with BL back at VDD to recover. The longest bitline-low time
that keeps Q within 120 mV is 1.24 us at fs_1p32_85. At tt_1p20_27 this time
is above 10 us. At the end of the recovery window, Q is 91.3 mV below its
start at fs_1p32_85, which is the level the hold bench settles towards. This
case was run without mismatch.

QB drift under IN pulses
------------------------

In ``qb_drift_states.sp``, PRST resets PL until 1.5 ns and is low from 1.6 ns.
From 2 ns, IN gives 32 pulses with a 1 ns period, 100 ps edges and a 400 ps
flat top, while the word line is off. A per-cycle reset was not run. The move
is measured from the value of QB at 1.9 ns, up to 40 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stored 0: up / down / net
     - Stored 1: up / down / net
   * - fs_1p32_85
     - 44.6 / 3.8 / 3.8 mV
     - 15.5 / 12.0 / 0.0 mV
   * - ff_1p32_m40
     - 47.8 / 0.3 / 0.3 mV
     - 15.2 / 11.2 / 0.0 mV
   * - ss_1p08_m40
     - 38.0 / 0.1 / 0.0 mV
     - 12.6 / 9.7 / 0.0 mV
   * - tt_1p20_27
     - 42.4 / 0.6 / 0.5 mV
     - 13.7 / 10.7 / 0.0 mV

The limit holds. The largest move is 47.8 mV, at ff_1p32_m40 with a stored 0.
It comes on the first rising edge of IN, at 2.1 ns, and after 32 pulses QB is
no more than 3.8 mV from its start.

Partial write
-------------

In ``partial_write.sp``, the word line falls at 1.0 ns, is at 0 V from 1.1 to
2.1 ns and is back at VDD at 2.2 ns. Four pairs of cells share it:

- an unwritten column whose bitlines are held at VDD;
- an unwritten column whose bitlines are precharged and floating, with 20 fF each;
- a written column whose driven bitline falls at 0.8 ns and returns to VDD
  from 1.9 ns, 200 ps before the word line rises;
- a written column whose driven bitline returns from 2.4 ns, 200 ps after the
  word line is off.

The written cells start from the opposite state. The state is read at 8 ns.
The nominal results were the same at tt_1p20_27, ss_1p08_m40, ff_1p32_m40,
sf_1p08_85 and fs_1p32_85. The mismatch results are for 40 seeds at
tt_1p20_27.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nominal, five corners
     - Mismatch, tt_1p20_27
   * - bitlines at VDD, stored 1
     - flips
     - flips in 31 of 40
   * - bitlines at VDD, stored 0
     - kept
     - flips in 11 of 40
   * - floating bitlines, stored 1 and 0
     - kept
     - kept in 80 of 80
   * - early return, written 1
     - lost
     - lost in 27 of 40
   * - early return, written 0
     - kept
     - lost in 16 of 40
   * - return after the word line, written 1 and 0
     - kept
     - kept in 80 of 80

With the bitlines at VDD, the full word-line pulse pulls both storage nodes to
the same voltage, 1.149 V at tt_1p20_27. The cell therefore loses its data, and
the way it falls after the word line turns off depends on the cell's
asymmetry and mismatch. So a partial write on a column held at VDD flips the
cell. With floating bitlines, the low node peaks at 723 to 817 mV over the five
corners, but every cell keeps its state. An early return of the driven bitline
leaves the written cell in the same equal-node state, so the written value
survives only by chance. A return after the word line writes every cell.
After a write, the high node is above VDD at 8 ns, by as much as 307 mV at
ss_1p08_m40. It rises there after the word line turns off. The other benches
start the high node at VDD.

Port loads of the extracted cell
--------------------------------

``port_loads.sp`` is the one deck here that runs the extracted cell instead of
the plain schematic. It includes the netlist that
``signoff extract signoff/cim.toml cim4t2t --to extracted`` writes, runs at
tt_1p20_27 and takes each port's charge from a source ramped in 1 ns, divided
by the step. It is run by hand with ``ngspice -b`` in a folder that holds the
kit's ``.spiceinit``, because ``run.py`` sets up the plain schematic. On the
layout of commit 4caba2b it gave:

.. list-table::
   :header-rows: 1

   * - Port
     - Bias
     - Capacitance
   * - BL
     - 1.2 V to 1.0 V, WL and BLB at VDD
     - 2.60 fF (stored 0), 2.57 fF (stored 1)
   * - IN
     - 0 V to 1.2 V, WL and bitlines at VDD, PL open
     - 1.73 fF with W = 1 (PL follows), 1.15 fF with W = 0
   * - WL
     - 1.2 V to 0 V, bitlines at VDD, charge over 1.2 V
     - 7.48 fF (stored 0), 7.49 fF (stored 1)

A hand estimate of the BL port from the drawn geometry, with the kit's
junction and Magic extraction coefficients and the gate overlap of the two
access fingers, gave 2.41 fF, 7 % below the simulated figure of the layout
before IN was moved to the bottom edge (2.58 fF). The word-line swing pulls
both storage nodes to the same voltage, so the WL figure does not depend on
the stored state. The loads file of commit 4caba2b took its bitline, IN and
word-line loads from this table. Since the sizing study, ``elmsize loads``
derives them with the same charges from each sizing's own extraction
(elmsize/sizing/cellloads.py), and the figures above stay as the second method of
tests/test_cellloads.py.
