Array results of cim4t2t
========================

The array rows of the table are measured by ``signoff run signoff/cim.toml``
on the R and C extracted cim4t2t_array8x8: 8 x 8 core cells in their dummy
ring, the precharge row and the restorer strip, with the extracted wiring of
every net. Four decks serve them, each rendered by ``elmsize build`` from
benches/array_*.sp.j2 (elmsize/arraybench.py) into build/benches/4t2t/, and
each instantiates the array by name, so that signoff simulates its extracted
netlist. The post scripts of array_pattern and array_cim are those of
elmsize/arraypost.py. The figures below come from ``signoff run signoff/cim.toml -j 7`` on 8
cores of the working tree that became commit 09b83d6, 2026-12-24 (SIGNOFF
OPEN), and the tables are generated from that run by ``elmsize.arrayresults``. The other figures come from runs on the
working tree between commits 6bf32b0 and 09b83d6, each named where it is
quoted: ``signoff sim signoff/cim.toml BENCH`` with ``--corner`` and ``-j``,
``ngspice -b`` on a copy of signoff's run folder, and the cell decks of
``elmsize.benches`` run through ``elmsize.spice``.

Periphery
---------

The write, word-line, IN, precharge and reset drivers are the benches', outside
the signed-off block. Each is a MOS device or an inverter fed by a pulse with
50 ps edges, and no ideal source sits on a pin of the array. VDD and VSS are
ideal supplies, and the read pull-downs' source is an ideal DC rail at VWLR,
which follows each corner's VDD (VDD - 0.57 V). Every PN pin carries the 5 fF
load of the CIM delay row.

.. list-table::
   :header-rows: 1

   * - Driver
     - Devices (W/L in um)
     - Drives
   * - word line, one a row
     - pull-up PMOS 2 x 8/0.13, write pull-down NMOS to 0 V 2 x 10/0.13, read pull-down NMOS to VWLR 4 x 10/0.13, each gate fed by its own pulse
     - WL_r
   * - IN, one a row
     - inverter, PMOS 2 x 10/0.13, NMOS 10/0.13
     - IN_r
   * - precharge
     - inverter, PMOS 10/0.13, NMOS 5/0.13
     - PCH_N, the gates of the array's own precharge PMOS
   * - reset
     - inverter, PMOS 10/0.13, NMOS 10/0.13
     - PRST, the gates of the strip's reset devices
   * - write, one a bitline
     - NMOS 1/0.13, the cell write bench's driver
     - BL_c, BLB_c

A first form with IN inverters of 4/0.13 and 2/0.13 um gave IN edges of 450
to 520 ps (10 to 90 %) at ss_1p08_m40 (``signoff sim signoff/cim.toml array_cim``) and CIM delays of up to 512 ps measured
from IN at 50 %. The IN driver was widened to the sizes above, whose edge is
38 ps at ss_1p08_m40, faster than the cell bench's 100 ps ramp.

Operation in the benches
------------------------

A write turns the precharge off and one write driver of each of the eight
columns on, turns WL on at 0 V 0.2 ns later for 1 ns, turns WL off, and 0.3 ns
after that lets the drivers go and turns the precharge on for 1.2 ns. A read
releases the precharge, pulls WL to VWLR 50 ps later, senses BL minus BLB 5 ns
after the WL driver's input has switched, then turns WL off and the precharge
on for 1 ns. At the sense time the WL pin is within 0.6 mV of VWLR at all three
corners (wl_read_mv of array_rw), so the sense is no later than 5 ns after WL
reaches VWLR. When the drivers let go, WL is 66 mV below VDD at ss_1p08_m40
(wl_release_mv). A CIM evaluation releases the reset, raises IN 0.3 ns later,
samples the outputs 1 ns after IN's driver has started, and lowers IN with the
reset asserted again, 2 ns a vector.

.. list-table::
   :header-rows: 1

   * - Bench
     - Start
     - Sequence
     - Figures
   * - array_pattern
     - the checkerboard written at the pins, row 0 to row 7
     - 16 write-then-read cycles: cycle k (0 to 7) writes row k with its inverse word and reads row k - 1 (row 7 in cycle 0), after the write of another row; cycle 8 + p writes the word with a single 1 in column p into row 0 (p even) or row 7 (p odd) and reads the other corner word; a last read takes the last write; 17 reads of 8 bits, 169.9 ns
     - errors (post script, wrong or undecided bits), least_split_mv, residue_mv of every read
   * - array_rw
     - ``.ic``, the checkerboard
     - row 0 and then row 4 written with their inverse words, then row 0 and row 4 read; probed cells (0,0) 1 to 0, (0,7) 0 to 1, (4,3) 0 to 1, (4,4) 1 to 0
     - delay_ns, disturb_v, flips and split_mv of each probed cell, wl_release_mv, wl_read_mv
   * - array_cim
     - ``.ic``, W = 1 but on the diagonal
     - eight vectors of IN rows 0 to 7 (11111111, 00000000, 10101010, 01010101, 11101111, 11110111, 11001100, 00110011), then 32 IN pulses on every row with the reset released as IN rises, 80.5 ns
     - errors and level_errors over 512 products (post script, numpy), delay_ps of every W = 1 cell, its worst over the vectors, qb_mv of the stored 1 and the stored 0 cells over the whole run
   * - array_hold
     - ``.ic``, the checkerboard
     - 10 us with every WL off, the precharge on, IN low and the reset on
     - move_mv of each of the 128 storage nodes from its rail

array_pattern reads the array at its pins only and names no inner net, so it
still runs when a layout fault merges or renames storage nets. The other decks
set their state with ``.ic`` without ``uic``. The 36 dummy cells are not set,
because their storage nets carry no names in the extraction, and they start
from the symmetric operating point with both nodes near 0.14 V (signoff/pending,
elmsize:dummy_state).

In array_cim, the vector 11101111 holds row 3 low while its neighbours rise, and
11001100 and 00110011 hold every row low once while the rows two away rise,
whose tracks couple most to it in the bus (3.7 to 4.1 fF, against about 1 fF to
the adjacent rows, loads/cim4t2t.toml).

Results
-------

The tables below hold, for each row, the worst value at each corner or
mismatch sample and its margin to the limit, with the row's worst marked.
Values counts the distinct values that signoff recorded there. Every row is
met but array_cim_delay, which stays in signoff/pending with its figure.

.. include:: array_results_table.rst

The post scripts and the decks print more figures that no row judges. In
that run, array_pattern's least right-sign split was 87.78 mV (ss_1p08_m40), and
its residue between BL and BLB at each precharge release was at most 4.93 mV
(ss_1p08_m40). The worst
CIM delays come from cells (4,5) and (7,6) in the vectors 11001100 and
00110011, in which the product tracks beside a rising line stay low; in the
vector of all ones, where they rise with it, no cell takes more than 234 ps at
ss_1p08_m40. array_hold_mc_hot held in both samples, with 78.47 and 91.59 mV as
the worst of 128 nodes each. The probe of the architecture put about 1.6 % of
cells over 120 mV at fs_1p32_85, so two samples of 64 cells pass in about a
quarter of seed sets, and the study's acceptance on 4000 new seeds
(elmsize:hold_acceptance) still decides the hold yield.

Corners outside the lists
-------------------------

Each array row runs at typical and at the two corners of least margin that the
plan's probes found for it. Two cell rows have their least margin at corners
that the array rows leave out: qb_drift at ff_1p32_85 (65.75 mV) and cim_delay
at ss_1p08_27 (224.5 ps). array_cim was run once at those two corners with
``signoff sim signoff/cim.toml array_cim --corner ff_1p32_85,ss_1p08_27`` on
the same decks. At ff_1p32_85 it gave qb_mv 113.32 mV for a stored 1, over the
100 mV limit, with no product error, and at ss_1p08_27 a CIM delay of
258.61 ps. Both stay in signoff/pending (elmsize:array_drift_ff,
cim:spec:array_cim_delay) until the crossing run covers every corner.

Array against the cell rows
---------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Array, worst
     - Cell row, worst
     - Difference and its cause
   * - hold move
     - 17.26 mV, fs_1p32_85
     - 17.20 mV, fs_1p32_85
     - none
   * - hold move with mismatch
     - 91.59 mV, 2 samples of 64 cells
     - 67.84 mV, 40 samples of one cell
     - 35 % higher, because the array draws 128 cells against the cell row's 40; no load is involved
   * - read disturb
     - 0.1120 V, sf_1p08_85
     - 0.2176 V, sf_1p08_85
     - about half. The disturb is a transient peak as the access devices open (0.17 ns after the WL edge in the cell bench). In the array the WL pin falls over about 0.7 ns through its driver and its 505 fF, against the cell bench's 100 ps ideal ramp, and a cell bench run at sf_1p08_85 with a 500 ps ramp gave 0.183 V. The rest is put down to the bitline, whose 71 fF the cell bench lumps at the cell's pin while the array spreads it along the column's resistance; that part was not simulated on its own
   * - read split
     - 87.78 mV, ss_1p08_m40 (array_pattern's least)
     - 88.01 mV, ss_1p08_m40
     - none
   * - write delay
     - 0.0946 ns, ss_1p08_m40
     - 0.0892 ns, ss_1p08_27
     - within a tenth
   * - CIM delay
     - 258.23 ps, ss_1p08_m40
     - 224.5 ps, ss_1p08_27
     - 15 % longer. Each restorer output in the array carries up to 5.5 fF of strip wiring (PN_7_1 to PN_7_7) besides its 5 fF load, which the cell bench's restorer and loads/cim4t2t.toml lack
   * - QB drift, stored 1
     - 86.66 mV, tt_1p20_27 (113.32 mV at ff_1p32_85, outside the row's corners)
     - 52.83 mV at tt_1p20_27, 65.75 mV at ff_1p32_85
     - 64 % higher at tt_1p20_27. The array's IN edges are 38 ps at ss_1p08_m40 against the cell bench's 100 ps ramp, and with 150 ps edges at the IN drivers' inputs array_cim gave 73.1 mV against 86.3 mV at tt_1p20_27. The rest is put down to the extracted coupling of the IN and product wiring onto QB, which was not simulated on its own

Solver and step
---------------

Every array deck sets ``.options klu``. At its binding corner each of the cell
benches read, write and cim (ss_1p08_m40) and hold (fs_1p32_85), run on the
extracted cell with and without ``.options klu``, printed the same figures to
all seven printed digits. The array decks were run with KLU only. The
machine's notes give 11.7 CPU-minutes for the first nanosecond of the extracted
array with the default solver, which was not rerun here. The decks give ngspice a largest step of 0.5 ns (1 ns for array_pattern
and 200 ns for array_hold), and the step is set by ngspice's error control
elsewhere. Each kind of figure was compared once with a run capped at 20 ps,
with ``ngspice -b`` on signoff's run folder:

.. list-table::
   :header-rows: 1

   * - Run
     - With the largest step
     - With a 20 ps cap
   * - array_rw, sf_1p08_85, without forced time points
     - disturb 0.093 to 0.098 V, split 202.6 to 210.3 mV
     - disturb 0.106 to 0.112 V, split 202.6 to 209.6 mV
   * - array_rw, sf_1p08_85, 48 time points forced 25 ps apart after each read's WL edge
     - disturb 0.105 to 0.112 V, write delay 0.079 to 0.086 ns
     - disturb 0.106 to 0.112 V, write delay 0.074 to 0.079 ns
   * - array_rw, ss_1p08_m40, a first form of the deck
     - write delay 0.093 to 0.099 ns, disturb within 1 %, split 86.9 to 89.2 mV
     - write delay 0.086 to 0.089 ns, split 88.8 to 90.3 mV
   * - array_cim, ss_1p08_m40, the eight vectors and four drift pulses
     - delay 258.18 ps, qb_mv 71.97 and 14.18 mV, no error
     - delay 256.24 ps, qb_mv 73.17 and 13.85 mV, no error

Without forced time points ngspice stepped over the disturb's peak, which
comes about 0.7 ns after the WL driver's input at sf_1p08_85, and read it about
15 % low, so array_rw forces time points there. The other figures lie within
2 % of the capped runs or on the side of less margin.

Run time
--------

The table Run times, the last of the results above, gives the wall-clock time
of each single-threaded ngspice run in that run, taken from the run folders
(the time from a run's deck to its log). Seven runs shared the eight cores with the cell benches, so they include
some slowing. In ``signoff sim signoff/cim.toml array_pattern array_rw -j 6``,
six runs at a time, array_pattern took 659 to 663 s a corner and array_rw 75 to
81 s before its forced time points, and in ``signoff sim signoff/cim.toml
array_cim --corner tt_1p20_27`` array_cim took 599 s.

The array benches of one variant took 5,275 s in that run, about 88 CPU-minutes,
against the 22 CPU-minutes of the budget and the 35 that it allows at most.
The least costly form found is the one described above. In a profiled
array_rw run, 88 % of the analysis time went to the factorisation of the
extracted array's matrix (72 ms a Newton iteration, about 3.5 iterations a
time point), so the cost follows the number of time points, which every
switching edge raises by about 20. Input edges of 150 ps in place of 50 ps
left array_cim's time unchanged (604 against 599 s at tt_1p20_27), and
ngspice's gear integration and a looser trtol (15) gave 10 % more and 8 %
fewer time points on a probe of the extracted array with ideal IN pulses. No
corner, row or limit was changed to fit, and the row elmsize:ci_budget stays
in signoff/pending.

Fault twin
----------

The spec twin of the Q/QB short (q_qb_short_pattern in signoff/cim.4t2t.toml)
plants the short in cell (3,4) and reruns array_pattern on the re-extracted
array. Its runs are made one corner after the other. In a run of ``signoff run
signoff/cim.toml --release -j 8`` on the same tree, the shorted cell read
-1.3 mV in cycle 4 at ss_1p08_m40, so errors = 1 and the row fails there. That
corner took 13 minutes of one core while the machine was loaded with other
runs, and the faults check of that run passed 5 of 5 faults in 2,213 s, of which
the other four take about 70 s. The three corners thus take about 35 CPU-minutes, more than the
planted-fault budget of 10 CPU-minutes for every fault together. The entry
therefore has release = true, and its lvs form, q_qb_short, runs on every
landing.
