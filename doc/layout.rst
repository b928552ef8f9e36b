Layout of cim4t2t
=================

The layout is drawn in gdstk by elmsize/layout/cim4t2t.py from the same sizes
file as the schematic, with the kit's layer numbers and ordinary logic rules.
Every gate is vertical. The cell has three bands: a p-type band at the bottom
with the NMOS devices, an NWell band with the PMOS devices, and a p-type band
at the top that holds only the substrate tie. Rows are stacked by translation,
so the top band of one row and the bottom band of the next form one p region.

Ties and supplies
-----------------

Substrate ties run along the bottom and top edges, centred on the edge, under
a Metal1 VSS rail, so that each is shared with the row below or above. NWell
ties sit on the left and right edges, centred on the edge, and are shared with
the neighbouring columns. The NWell extends 0.39 um beyond the side edges to
enclose them. VDD joins the NWell ties on Metal2. Vertical Metal3 straps join
VSS (both rails) and VDD from row to row.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Band
     - Left to right
   * - NWell
     - MPM (PL, gate QB, IN); MP1 as two fingers (BL, WL, Q, WL, BL); MP2 as two fingers (BLB, WL, QB, WL, BLB)
   * - bottom p band
     - MNM (PL, gate QB, VSS); MN1 (VSS, gate QB, Q); MN2 (QB, gate Q, VSS)

NMOS devices narrower than a contact are drawn with contact tabs (dog-bone),
each tab 0.07 um from the gate. MPM and MNM share one vertical gate line, aligned
on its left edge when their lengths differ. A polysilicon run above the NMOS
diffusions joins that line and MN1's gate to a contact over MN2's drain, which
closes the QB side of the latch without a Metal1 crossing. MN2's gate is
contacted below its diffusion and joined to Q on Metal1 under the strips. MNM
and MN1 must fit between MPM's gate and the end of MP1, and the generator
refuses longer devices with the length that was free.

The PMOS row is at least 1.46 um high, so that the staircase of the product
bus and the three Metal2 tracks (IN, VDD and the bitline straps) fit when the
access devices are narrow. Wider access devices make the row, and the cell,
taller.

Checks of the drawn cell
------------------------

The abutment test is the 3x3 tile, cim4t2t_tile3x3: nine cells placed by
translation, as the array places them (rows and columns are not mirrored, see
Product bus), with every port of the tile labelled in the top cell (WL_r and
IN_r along row r, BL_c and BLB_c down column c, PL_r_c for each cell, VDD and
VSS). It is a listed cell of signoff/cim.toml with a schematic that
``elmsize build`` generates from the same tiling (build/cells/), so
``signoff run signoff/cim.toml`` runs the kit's DRC across every edge that a
cell shares with a neighbour, LVS that shows which nets abutment joins (54
devices and 23 ports matched in the CI run of 2026-12-24 on a clean clone),
and pex on it. The project runs no DRC deck of its own
and reads no DRC report.

The generator sweep is judged the same way. ``make sweep`` draws the five
sizings of tests/cases/sweep (access devices from 0.5 to 5.0 um, drivers up to
0.5/0.2 um, unequal lengths) into build/sweep/CASE and calls
``signoff run signoff/sweep.toml -D case=CASE --only drc,lvs`` on the cell and
its tile; tests/test_sweep.py runs it and reads only each run's report.json.
In the CI run of 2026-12-24 on a clean clone (.ci/run, make test) all five
cases passed drc and lvs.

A planted spacing error shows that the tile is judged: with the generator's
active spacing lowered from 0.21 to 0.15 um (tests/faults/tile_activ_spacing.patch
applied to a copy of the project), ``signoff run signoff/cim.toml --only drc``
failed drc on the tile with 36 Act.b, 18 pSD.c and 9 M2.b markers, and on the
lone cell with 4, 2 and 1, in the run of 2026-12-24 on a clone of commit
7c79954.

Signals
-------

.. list-table::
   :header-rows: 1

   * - Net
     - Layer and direction
   * - WL
     - Metal1, horizontal, above the access devices
   * - IN
     - Metal2, horizontal
   * - VDD
     - Metal2, horizontal, and a vertical Metal3 strap
   * - VSS
     - Metal1 rails on the bottom and top edges, and a vertical Metal3 strap
   * - BL, BLB
     - Metal3, vertical, over the middle of MP1 and MP2
   * - product bus
     - Metal4 (even positions) and Metal5 (odd positions), vertical

Product bus
-----------

Each column carries eight product tracks at a pitch of one eighth of the cell
width (0.575 um for the first sizing). The cell's own PL is brought up to
position 0 near the bottom edge. A track that enters the top edge at position
j jogs to position j + 1 and changes layer through Via4 at a height of its own,
so the jogs form a staircase of 0.46 um steps. Top position 7 does not exist,
and at the bottom of the lowest row position k carries the product of row k.
Because the bus rotates, rows are never mirrored about a row edge. Columns are
not mirrored either, because a mirrored column would put position 7 of two
columns side by side on Metal5.

The first sizing draws to a pitch of 4.60 x 3.77 um (17.34 um2), as printed
by ``elmsize build``. The bounding box of the lone cell, with the well and rail
overhang, is 22.92 um2, the figure cim4t2t.area_um2 of
``signoff run signoff/cim.toml`` that the area row judges.
