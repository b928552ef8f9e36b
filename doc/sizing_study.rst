Sizing study of cim4t2t
=======================

The loadless cell holds its high node only by the subthreshold current of
its PMOS access device, which with WL at VDD and the bitline at VDD must
supply what the off driver below the node leaks. Hold therefore asks for wide
and leaky access devices, while the read (a disturb of the low node), the
bitline-low row (an unselected high node on a bitline at 0 V for 1 us) and
the area row ask for narrow or weak ones. This study measures that window on
the drawn and extracted cell, sizes the cell with the project's search, and
shows which row loses. All rows keep WL at VDD when the cell is off. A standby
word-line level and a separate NWell bias are reported as options only.

The chosen sizing
-----------------

``elmsize size --trials 320 --jobs 7 --full 3 --seed 1`` was run from the
sizes of the second search (below) within sizes/cim4t2t.bounds.toml and wrote
sizes/cim4t2t.toml. It screened 321 candidates, ran the best three at all 45
corners and in the Monte Carlo, and kept the one of least area among those
that met every first-tier row with the search's guard band. Two of the three
finalists met every row, and the third moved 242 mV in its worst sample of
hold_mc_hot.

.. list-table:: Committed sizes (sizes/cim4t2t.toml)
   :header-rows: 1

   * - Device
     - W/L (um)
     - First sizing (um)
   * - MN1, MN2 (drivers)
     - 0.25/0.13
     - 0.15/0.13
   * - MP1, MP2 (access)
     - 11.7/0.34
     - 3.0/0.13
   * - MPM (multiplier pass device)
     - 1.9/0.15
     - 0.3/0.13
   * - MNM (multiplier pull-down)
     - 0.2/0.13
     - 0.15/0.13
   * - MNR (product-line reset, restorer strip)
     - 0.85/0.13
     - 0.3/0.13
   * - MNK (keeper, restorer strip)
     - 0.15/2.15
     - none
   * - read offset, VWLR = VDD - offset
     - 0.57 V
     - 0.50 V

The cell draws to a 5.36 x 7.88 um pitch and a 43.20 um2 bounding box, with
two access fingers of 5.85 um each. The loads derived for it put 66.4 fF on
each bitline, 500 fF on the word line and a product track of 78.8 um with
5.67 fF to each neighbour (loads/cim4t2t.toml before commit dbe4c45). Every
row of the table but area is met, and it still is with the loads of the
extracted array (doc/cell_results.rst). The figures below are those of ``make attempt-area_3`` on commit
44f48ab, signoff run on this sizing in a copy of the project; its rerun as
``make attempt ATTEMPT=cim4t2t/area_3`` on commit 2c608c3, with the strip, the
precharge row and the full column listed, printed the same table, and so did
the reruns of area_1 and area_2.

.. list-table:: Worst figures of the chosen sizing, signoff on the extracted cell (doc/attempts/cim4t2t/area_3.md)
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - hold
     - at most 120 mV
     - 17.2 mV
     - fs_1p32_85
   * - hold_mc_hot (own)
     - at most 120 mV
     - 67.8 mV
     - fs_1p32_85, sample 21
   * - bitline_low (own)
     - at most 120 mV
     - 115.3 mV
     - ff_1p32_85
   * - read_disturb
     - at most 0.3 V
     - 0.211 V
     - sf_1p08_85
   * - read_flip
     - 0
     - 0
     - every corner
   * - read_split (own)
     - at least 50 mV
     - 87.1 mV
     - ss_1p08_m40
   * - read_split_mc (own)
     - at least 50 mV
     - 144.3 mV
     - tt_1p08_27, sample 11
   * - write_delay
     - at most 0.5 ns
     - 0.089 ns
     - ss_1p08_27
   * - cim_delay
     - at most 250 ps
     - 206.3 ps
     - ss_1p08_27
   * - cim_levels
     - 0 errors
     - 0
     - every corner, victim case included
   * - qb_drift
     - at most 100 mV
     - 71.2 mV
     - ff_1p32_85
   * - area
     - at most 6.5 um2
     - 43.20 um2
     - out of reach (Area, below)

The Monte Carlo twins at tt_1p08_27 all pass in signoff: hold 0.78 mV, read
disturb 0.138 V, no flips, write 0.079 ns, CIM delay 176.8 ps, no level errors
and QB drift 57.9 mV. The search's own full run gave the same figures within
3 ps and 0.6 mV.

The worst sample of hold_mc_hot (sample 21 at fs_1p32_85) does not lose its
data: its high node settles 77 mV below VDD and never falls 120 mV below it
within 200 us (``elmsize size`` runs the hold bench of that sample for 200 us
after choosing, and records it in the sizes file). This is the retention
figure for the datasheet. With the first sizing the worst sample (sample 9)
fell 120 mV in 1.05 us.

How the search works
--------------------

Each candidate is drawn by the layout generator, extracted with
``signoff extract signoff/search.toml`` (rc, as signoff extracts for its own
runs), given the loads that an 8x8 array of such cells would put on it (below)
and simulated on the bench decks of signoff/cim.toml, every corner of one
bench in one ngspice process. The screen runs the least-margin corner of every
bench from the last signoff run, the binding corner of each hand ratio, the
least-margin corners that the start sizes file records, and one hold run at
fs_1p32_85 in which the high side's drivers have their threshold lowered by
2.3 sigma of the kit's local mismatch (an ``alter`` of delvto in the kit's own
model, printed back and checked). That run stands for hold_mc_hot in the
screen.

Candidates are ranked by the number of first-tier rows that fail (every
binding row but area, their Monte Carlo twins and the own rows), then by the
worst normalised margin, and only when nothing fails by the drawn area, which
the generator gives without drawing. A row with a limit of zero counts minus
one for each error. In the ranking a row counts as met only with 2 % of its
limit to spare (below). The best three are run at all 45 corners and 40
samples at each Monte Carlo corner, and the best of them is written. A row
whose out_of_reach names three recorded attempts, in the locked limits or in
signoff/cim.toml, leaves the ranking, and the search prints its figure beside
the best attempt's.

Loads follow the cell
^^^^^^^^^^^^^^^^^^^^^

The benches carry the loads of the array, and these grow with the cell. The
bitline holds nine more cells' access junctions, the word line their access
gates, the IN line their multipliers and product tracks, and the product
track runs the height of ten rows. ``elmsize loads`` derives them from the
extracted cell's pin charges at tt_1p20_27 and from its pitch, with the
product track's capacitance and resistance per um taken from the extraction
of the drawn column, and the search derives them so for each candidate.
loads/cim4t2t.toml was written so until commit dbe4c45. Since then it holds
the loads of the extracted array (doc/layout.rst, Loads of the array on one
cell), which ``make build`` writes again for signoff's rebuilt check. For the first sizing this
gives the loads of the earlier file within 9 % (tests/test_cellloads.py).

A first search of 320 trials kept the loads of the first sizing for every
candidate and chose a 40.27 um2 cell with 10.95 um access devices that met
every row in its own runs and in signoff. With the loads derived for that
cell its BL pin grew from 2.37 to 6.96 fF, its WL pin from 7.4 to 61 fF and
its product track from 35.3 to 75.1 um, and in the screen it then missed the
read disturb (0.454 V at sf_1p08_85) and the CIM delay (256.5 ps). Every
candidate of the search now carries the loads derived from its own extraction
and pitch.

A guard band for the search's own runs
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The second search, with derived loads, chose a 40.22 um2 cell whose QB drift
was 99.61 mV at ff_1p32_85 in its full run. Signoff, running the same deck on
its own extraction of the same layout, read 100.12 mV and failed the row.
The search's figures agree with signoff's to a fraction of a percent, but a
ranking that pushes the area down leaves every binding row at its limit. The
search therefore counts a row as met only with 2 % of its limit to spare
(elmsize.sizing.rows.GUARD); the sizes file records each row against the
specification's own limit.

The stand-in for the Monte Carlo is not conservative at the limit either. In
a 160-trial run of the first search one finalist passed the 2.3-sigma run
with 100.5 mV and moved 178.7 mV in one of the 40 samples, so it was not
chosen, and in the committed search a finalist moved 242 mV in one sample. The full runs
of the best three are what make the choice safe.

The three searches of this study, each ``--trials 320 --jobs 7 --full 3
--seed 1``:

.. list-table::
   :header-rows: 1

   * - Search
     - Loads
     - Guard
     - Access devices
     - Area (um2)
     - Signoff on the chosen sizes
   * - first, from the first sizing
     - fixed, of the first sizing
     - none
     - 10.95/0.31 um
     - 40.27
     - every row but area met, but with loads that belong to a smaller cell
   * - second, from the first's choice
     - derived for each candidate
     - none
     - 11.05/0.30 um
     - 40.22
     - qb_drift missed with 100.12 mV
   * - third, from the second's choice (committed)
     - derived for each candidate
     - 2 %
     - 11.7/0.34 um
     - 43.20
     - every row but area met

The guard band and the derived loads cost 3 um2 against the first search.
In the committed search the best screened candidate fell from 55.9 um2 after
56 trials to 49.0 um2 after 203 and 43.2 um2 after 312; more trials may
still find a smaller cell.

Hand equations
--------------

``elmsize size --hand`` characterises the drivers and the access devices at
their own widths with ngspice operating points at all 45 corners and forms
three ratios. Each is compared with an operating point of the two devices in
the cell's own arrangement in tests/test_hand.py, within 25 %.

.. list-table:: Hand ratios, least over the corners (hold over the 85 C corners)
   :header-rows: 1

   * - Ratio
     - Target
     - First sizing
     - Chosen sizing
   * - hold: access off current at a 120 mV drop over driver off current
     - 3
     - 1.10 at fs_1p32_85
     - 2.78 at fs_1p32_85
   * - read: driver current at a 0.3 V disturb over access current at VWLR
     - 1.5
     - 1.20 at ff_1p08_85
     - 0.54 at sf_1p08_85
   * - write: access current fully on over driver current at VDD/2
     - 1.5
     - 5.44 at fs_1p08_m40
     - 7.39 at fs_1p20_85

The search ended near the hand hold ratio's target of 3, the margin chosen for
driver mismatch, and the chosen cell's hold_mc_hot (67.8 mV) shows that this
target is about right for 40 samples.

The hold ratio is taken at the hottest corners only, because below 85 C the
leakage is too slow for the high node to reach its DC level within the row's
10 us, and at -40 C the ratio is least (0.38 with the first sizing) while the
row passes. The read ratio is a DC figure with the bitline held at VDD. In
the bench the bitline floats and falls, so the measured disturb stays well
inside the row while the hand ratio is far below its target; the hand read
ratio is therefore only a start point. From the first sizing, the hand start
point asks for 8.75/0.13 um access devices and a read offset of 0.40 V, and
cannot meet the read target inside the bounds.

The window and its levers
-------------------------

Each row below changes one parameter of the chosen sizing and gives the
screen's worst figures (the 16 screen points of the committed search,
extracted cell, each candidate with the loads derived for it), from
``elmsize size --screen-only --candidates doc/study/levers.toml -v`` on the
working tree that became commit b4ed0a9. The rows marked half take the loads of a restorer strip
in the middle of the array (``--loads doc/study/loads_half_track.toml``: the
committed loads with the product track, its coupling and its share of the IN
line halved). The hold figure with 2.3 sigma is the screen's stand-in for
hold_mc_hot.

.. list-table:: One lever at a time from the chosen sizing, screen corners, extracted cell
   :header-rows: 1

   * - Lever
     - Track
     - hold 2.3 sigma (mV)
     - hold (mV)
     - bitline_low (mV)
     - disturb (V)
     - split (mV)
     - write (ns)
     - CIM delay (ps)
     - QB drift (mV)
     - area (um2)
   * - chosen sizing
     - full column
     - 111.6
     - 17.2
     - 115.3
     - 0.211
     - 87.1
     - 0.0888
     - 209.4
     - 70.8
     - 43.20
   * - access_w = 8
     - full column
     - 248.3
     - 28.0
     - 126.2
     - 0.165
     - 93.2
     - 0.0878
     - 192.9
     - 78.7
     - 33.29
   * - access_w = 10
     - full column
     - 160.5
     - 20.9
     - 119.4
     - 0.19
     - 89.5
     - 0.0879
     - 201.9
     - 74.1
     - 38.65
   * - access_w = 11
     - full column
     - 129.4
     - 18.6
     - 116.9
     - 0.203
     - 88.0
     - 0.0881
     - 206.3
     - 72.1
     - 41.33
   * - access_w = 12.5
     - full column
     - 94.9
     - 15.9
     - 113.7
     - 0.22
     - 86.2
     - 0.0892
     - 212.9
     - 69.2
     - 45.35
   * - access_w = 14
     - full column
     - 73.2
     - 13.9
     - 111.1
     - 0.237
     - 84.8
     - 0.0917
     - 219.4
     - 66.6
     - 49.37
   * - access_w = 16
     - full column
     - 55.3
     - 11.9
     - 108.4
     - 0.259
     - 83.2
     - 0.0932
     - 228.0
     - 63.4
     - 54.73
   * - access_l = 0.18
     - full column
     - 59.4
     - 12.4
     - 150.4
     - 0.328
     - 97.8
     - 0.0561
     - 209.0
     - 71.4
     - 38.04
   * - access_l = 0.26
     - full column
     - 80.6
     - 14.5
     - 125.7
     - 0.253
     - 93.8
     - 0.0702
     - 209.2
     - 71.1
     - 40.62
   * - access_l = 0.42
     - full column
     - 143.0
     - 20.2
     - 109.0
     - 0.182
     - 80.0
     - 0.111
     - 209.6
     - 70.5
     - 45.78
   * - driver_w = 0.15
     - full column
     - 252.5
     - 16.0
     - 119.9
     - 0.223
     - 87.0
     - 0.0879
     - 209.6
     - 76.0
     - 43.20
   * - driver_w = 0.35
     - full column
     - 163.3
     - 27.0
     - 124.5
     - 0.164
     - 87.2
     - 0.0886
     - 206.8
     - 58.0
     - 43.47
   * - driver_w = 0.45
     - full column
     - 234.2
     - 42.2
     - 135.6
     - 0.13
     - 87.4
     - 0.0886
     - 205.5
     - 48.0
     - 44.01
   * - driver_l = 0.15
     - full column
     - 264.4
     - 29.9
     - 132.2
     - 0.21
     - 87.1
     - 0.0889
     - 209.8
     - 74.6
     - 43.20
   * - read_offset = 0.5
     - full column
     - 111.6
     - 17.2
     - 115.3
     - 0.122
     - 47.2
     - 0.0888
     - 209.4
     - 70.8
     - 43.20
   * - read_offset = 0.65
     - full column
     - 111.6
     - 17.2
     - 115.3
     - 0.377
     - 131.4
     - 0.0888
     - 209.4
     - 70.8
     - 43.20
   * - read_offset = 0.75
     - full column
     - 111.6
     - 17.2
     - 115.3
     - 0.662
     - 185.7
     - 0.0888
     - 209.4
     - 70.8
     - 43.20
   * - mpm_w = 0.8
     - full column
     - 111.8
     - 17.1
     - 115.4
     - 0.212
     - 87.1
     - 0.086
     - 334.8
     - 27.9
     - 43.20
   * - mpm_w = 1.4
     - full column
     - 111.6
     - 17.1
     - 115.3
     - 0.211
     - 87.1
     - 0.0876
     - 241.5
     - 50.9
     - 43.20
   * - mpm_w = 2.6
     - full column
     - 111.5
     - 17.3
     - 115.2
     - 0.211
     - 87.1
     - 0.0902
     - 188.3
     - 95.1
     - 43.20
   * - mnk_l = 1
     - full column
     - 111.6
     - 17.2
     - 115.3
     - 0.211
     - 87.1
     - 0.0888
     - 200.0
     - 70.9
     - 43.20
   * - mnk_l = 3
     - full column
     - 111.6
     - 17.2
     - 115.3
     - 0.211
     - 87.1
     - 0.0888
     - 217.7
     - 70.5
     - 43.20
   * - chosen sizing
     - half
     - 111.6
     - 17.2
     - 115.3
     - 0.211
     - 87.1
     - 0.0888
     - 173.1
     - 79.7
     - 43.20
   * - mpm_w = 0.8
     - half
     - 111.8
     - 17.1
     - 115.4
     - 0.212
     - 87.1
     - 0.0863
     - 260.0
     - 30.7
     - 43.20
   * - mpm_w = 1.4
     - half
     - 111.6
     - 17.1
     - 115.3
     - 0.211
     - 87.1
     - 0.0875
     - 195.2
     - 57.0
     - 43.20
   * - mpm_w = 2.6
     - half
     - 111.5
     - 17.3
     - 115.2
     - 0.211
     - 87.1
     - 0.0903
     - 158.9
     - 107.1
     - 43.20

What each lever does, as measured:

* Access width sets hold with mismatch: the 2.3-sigma figure falls from
  248 mV at 8 um to 55 mV at 16 um, and each um costs 2.7 um2. A wider access
  device lowers bitline_low a little (its drain capacitance grows with its
  leakage), and through the taller cell it lengthens the product track (CIM
  delay 193 ps at 8 um, 228 ps at 16 um) and loads the bitline, which raises
  the read disturb.
* Access length trades hold against bitline_low and the read disturb. A short
  access device leaks more at a small drop (hold: 59 mV with 2.3 sigma at
  0.18 um) and much more at the full drop of a bitline at 0 V (150 mV at
  0.18 um against 109 mV at 0.42 um), because of its DIBL, and it is stronger
  in a read (0.328 V of disturb at 0.18 um). A long one holds worse (143 mV
  with 2.3 sigma at 0.42 um) and writes more slowly.
* The drivers are best at the least length. Their off current per um rises
  with length in these models (reverse short-channel effect: at fs_1p32_85,
  1.16 nA/um at 0.13 um and 11 nA/um at 0.5 um for a 0.15 um device), and
  0.15 um long drivers move the 2.3-sigma hold to 264 mV. A width of 0.25 um
  is the best compromise between their leakage, which grows with the width,
  and their mismatch, which falls with it (253 mV at 0.15 um, 163 mV at
  0.35 um).
* The read offset moves only the read: 0.50 V leaves a split of 47 mV at
  ss_1p08_m40, 0.65 V gives a disturb of 0.377 V at sf_1p08_85. At this
  access size both read rows hold only between about 0.51 and 0.62 V, and the
  search took 0.57 V.
* MPM's width sets the CIM delay (335 ps at 0.8 um, 188 ps at 2.6 um) and the
  QB drift of a stored 0 (28 mV at 0.8 um, 95 mV at 2.6 um), because IN
  couples into QB through its gate. The keeper's length does not change the
  level of the victim case, which every row above meets, and a shorter keeper
  is faster (200 ps at 1.0 um against 218 ps at 3.0 um), because its gate
  loads the restorer output.
* Halving the product track (a restorer strip in the middle of the array)
  takes 36 ps off the CIM delay of the chosen sizing and would allow MPM of
  1.4 um at 195 ps, but raises the QB drift by 9 mV. It is not used, because
  the array and its strip are not drawn yet.
* The access devices' contacts (doc/layout.rst) are a lever of the layout:
  with a contact column along each finger, bitline_low of candidate t0070
  (14.45/0.37 um access, fixed loads) was 134.4 mV, with the contacts at
  opposite ends 106.1 mV, because the bitline's fall no longer couples 97 mV
  into the node.

Standby word line and NWell bias (options)
------------------------------------------

Both options raise the access devices' leakage without width, so a
narrower access device holds. Neither is used for the table's rows, whose WL
off is VDD. ``python -m elmsize.sizing.options`` sweeps the access width of
the chosen sizing under each option on the schematic, with the access devices
in the layout's fingers, the other devices as chosen and the committed loads
(those of the chosen cell, not of each width), and takes the least width on
its list at which that width and every wider one hold at fs_1p32_85 within
120 mV, nominal and with the 2.3-sigma driver. The areas are those of the
generator for each width. The table below is its output on commit e37fd12.

.. include:: study/options_table.rst

Every option that lets the cell shrink fails bitline_low: the same leakage
that feeds the high node from a bitline at VDD drains it into a bitline at
0 V. A standby level of 0.1 V allows 1 um access devices and a 17.9 um2 cell,
but bitline_low reads 360 mV at ff_1p32_85; 0.2 V allows 0.5 um with 500 mV.
An NWell bias of 0.2 V allows 4 um and 24.3 um2 with 191 mV, and 0.3 V
allows 2 um and 18.4 um2 with 267 mV. Either option would therefore need a
shorter longest bitline-low time than the 1 us of the operating conditions,
as well as a word-line or NWell supply of its own. Without either, the
schematic needs 12 um access devices on this list (44.0 um2), in line with the
11.7 um of the extracted, chosen cell.

Area
----

The area row (at most 6.5 um2) is out of reach, shown by three recorded
attempts, each a sizes file and its signoff result with the loads derived for
that cell (``make attempt ATTEMPT=cim4t2t/NAME``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sizing
     - Area (um2)
     - Rows that fail besides area
   * - doc/attempts/cim4t2t/area_1
     - every device at the kit's least size, the floor of the floor plan
     - 10.63
     - hold 1099 mV, hold_mc 264 mV, hold_mc_hot 1320 mV, bitline_low 1315 mV, cim_delay 618 ps, cim_delay_mc 482 ps
   * - doc/attempts/cim4t2t/area_2
     - the search with the access devices held to at most 3 um (doc/attempts/cim4t2t/area_2.bounds.toml, 63 trials from doc/attempts/cim4t2t/area_2.start.toml)
     - 18.72
     - hold_mc_hot 527 mV, bitline_low 206 mV
   * - doc/attempts/cim4t2t/area_3
     - the chosen sizing
     - 43.20
     - none

The analysis: with every device at its least size this floor plan draws
10.63 um2 under logic rules (doc/layout.rst), so no sizing reaches 6.5 um2.
Beyond that floor, hold with mismatch at fs_1p32_85 sets the access width.
Held to 3 um, the best cell misses hold_mc_hot by a factor of 4.4 and
bitline_low by 72 %. The access devices that meet hold_mc_hot (about 11 to
12 um) make the PMOS band 5.9 um tall, which is where the 43 um2 come from.
The area row therefore loses against the functional rows. The locked row's
out_of_reach names the three records (doc/attempts/cim4t2t/area_1.md to
area_3.md), and signoff/pending keeps the row with its best figure.

Search time
-----------

Whole-process times on this machine (8 cores), taken with a benchmark runner
that times a command from outside, medians of the counted runs, on the
working tree that became commit b4ed0a9:

.. list-table::
   :header-rows: 1

   * - Command
     - Runs
     - CPU (s)
     - Wall (s)
   * - ``elmsize size --screen-only --jobs 8`` (hand ratios and the start's screen)
     - 3 after a warm-up
     - 29.9
     - 11.7
   * - the same with one fixed candidate more
     - 3 after a warm-up
     - 50.9
     - 13.6
   * - ``elmsize size --trials 28 --jobs 7 --full 1 --seed 1``
     - 1
     - 1153
     - 231

One trial of the search therefore costs about 21 CPU-s (its draw, its
extraction, its loads and 16 screen points), and one full run with the
retention run about 540 CPU-s (510 points). The committed search, 320 trials
with three full runs, took 1631 s of wall time on 7 jobs while another
search shared the machine, and about 140 CPU-minutes by these rates. The
trial budget is a count, and nothing in CI runs the search except the scorer
fault's screen of three candidates.
