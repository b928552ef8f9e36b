Layout of cim4t2t
=================

The layout is drawn in gdstk by elmsize/layout/cim4t2t.py from the same sizes
file as the schematic, with the kit's layer numbers and ordinary logic rules.
Every gate is vertical. The cell has two device bands: the NMOS devices at the
bottom and the PMOS devices in an NWell that runs to the top edge. Rows of the
array are mirrored in y in pairs, so two rows share the NWell across their top
edges and the substrate tie across their bottom edges. Columns are placed by
translation. The product bus runs over the cells as eight straight tracks, one
for each row of the column, and each row taps its own track.

Bands
-----

.. list-table::
   :header-rows: 1

   * - Band, from the bottom edge
     - Holds
     - Height, and what sets it
   * - substrate tie
     - Activ, contacts and the Metal1 VSS rail, centred on the bottom edge and shared with the mirrored row below
     - 0.15 um inside the cell, 0.18 um (the tie's pSD) below the edge
   * - below the NMOS devices
     - MN2's gate contact and the Q wire to it
     - 0.65 um to the NMOS active: the gate contact keeps 0.07 um of poly space to the tie, and the Q wire 0.18 um of Metal1 space to the rail
   * - NMOS
     - MNM (PL, gate QB, VSS), MN1 (VSS, gate QB, Q), MN2 (QB, gate Q, VSS)
     - the widest NMOS device, at least the 0.30 um contact tab
   * - well gap
     - the QB poly run and its contact over MN2's drain, the Q and QB Metal1 runs, the strap's via stack
     - 0.62 um: 0.31 um from NMOS active to the NWell (NW.d) and 0.31 um from the NWell to PMOS active (NW.c)
   * - PMOS
     - MPM (PL, gate QB, IN) and the access devices MP1 and MP2, and the NWell tie
     - the widest access finger, at least the contact tab
   * - word line
     - the word-line poly contacts over the access gates and the Metal1 WL line
     - 0.46 um or more, so that the contacts of the mirrored row keep 0.18 um of poly space (Gat.b) and WL keeps 0.18 um from the access devices' Metal1

The width is the longest of three: the PMOS row (0.31 um of NWell enclosure at
each side edge, 0.21 um between devices), the NMOS row with 0.105 um to each
side edge, and the product bus, eight positions of at least 0.455 um. It is
rounded up to 0.04 um so that the bus pitch, an eighth of the width, is on the
5 nm grid.

The generator draws each plan that the sizing allows and keeps the one with the
smallest bounding box. A plan chooses the access devices in one finger (BL,
WL, Q) or in two fingers with the drains outside (Q, WL, BL, WL, Q and the
same for QB and BLB), and places the NWell tie above MPM, where the access
devices make the row taller than MPM needs, or at the right end of the PMOS
row. The QB poly contact over MN2's drain must keep 0.18 um from the end caps
of the word-line gates; where it would not, a plan either raises the PMOS row
or moves MP2 to the right, and again the smaller box is kept. MN2 is placed
clear of the rightmost Q column of MP1 so that the Q and QB runs in the well
gap never cross.

The access devices are contacted in a group of two contacts at one end of
each diffusion: their drains (Q, QB) at the bottom, next to the Q and QB runs,
and their shared sources (BL, BLB) at the top. A contact column along the
whole finger would put two Metal1 lines side by side over the finger's length,
and with the 11 um access devices that hold needs this coupled the bitline to
its storage node with 0.99 fF. A bitline driven to 0 V then pulled the high
node of an unselected cell down by 97 mV through this capacitance alone
(bitline_low at ff_1p32_m40). With the contacts at opposite ends the coupling
is 0.13 fF and the same figure is 16 mV (rc extractions of candidate t0070
of a search of the sizing study). The access devices carry only
leakage, read and write currents, so the salicided diffusion along the finger
costs no measurable write delay.

The NWell ends on the left, right and top edges of the cell. PMOS active
therefore keeps 0.31 um from each of them, and the NWell tie keeps 0.24 um
(NW.e). The kit's deck flags a tie that crosses an NWell edge (NW.d and NW.e
count an overlap as an error), so the tie cannot be shared with the mirrored
row. The pSD of the PMOS row runs to the side and top edges and is opened
0.03 um around the NWell tie.

Layers
------

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Direction
   * - WL
     - Metal1, above the access devices
     - horizontal
   * - VSS
     - Metal1 rail on the bottom edge, and a Metal2 strap
     - horizontal, and vertical
   * - BL, BLB
     - Metal2, over the source column of MP1 and MP2
     - vertical
   * - VDD
     - Metal3 line through the NWell tie, and a Metal2 strap
     - horizontal, and vertical
   * - IN
     - Metal3, 0.30 um above the bottom edge
     - horizontal
   * - PL strap
     - Metal3, 0.29 um wide, in the well gap, under every track position
     - horizontal
   * - product tracks
     - Metal4 at even positions, Metal5 at odd positions, drawn by the column
     - vertical

Metal3 carries no vertical line, so a tap can land anywhere on the strap
(design review, round 2, T4). The strap keeps 0.21 um or more from the cell's
side edges, so the straps of two columns stay apart. IN runs along the bottom
edge, away from the strap: on the Metal3 line next to the strap it coupled
1.07 fF into a product line that only MNM holds when W = 0, and along the edge
0.41 fF (``signoff extract`` of the cell, in a working build before the move
and at commit 4caba2b). The Metal2 straps of VDD and VSS are placed by the generator in the
widest free windows between the bitlines and the via pads of PL, IN and the
tie.

Product bus
-----------

Track k sits at x = p/2 + k p, with p the bus pitch (0.565 um at the committed
sizing), and runs the height of the column without a jog. Row k's tap is one
via stack at position k on its own strap: Via3 for a Metal4 track, and Via3, a
0.29 x 0.50 um Metal4 landing pad (0.145 um2, M4.d) and Via4 for a Metal5
track. The pad sits between the Metal4 tracks of the two neighbouring positions
and clears each by (2p - 0.20 - 0.29) / 2, 0.21 um at the least pitch. Because
the positions are exactly one pitch apart, the same clearance holds to the
first track of the next column. The taps are drawn by the column generator
(elmsize/layout/build.py) from one function, so one bitcell master serves
every row, and rows may be mirrored. Columns are not mirrored: two mirrored
columns would put the position-7 pads p - 0.29 um apart, under 0.21 um below a
pitch of 0.5 um.

No two neighbouring positions share a layer, but the track two positions away
is on the same layer with nothing between. In the rc extraction of
cim4t2t_column8 (``signoff extract signoff/cim.toml cim4t2t_column8``, commit
4caba2b) a Metal5 track couples 1.60 fF to each Metal5 track two positions
away and 0.43 fF to each Metal4 track one position away over the 28.2 um of
the column, against 0.3 fF to static lines. loads/cim4t2t.toml scales these to
the 35.3 um that a track runs in the array with its dummy rows. With them the
victim case of the cim bench fails (signoff/pending, cim_levels), so the bus
as drawn does not close design review finding R1. A shield on the other layer
or a keeper, each traded against the CIM delay, is left to the sizing study.

Area
----

The area row judges the bounding box of the lone cell, which is the pitch
width times the pitch height plus the 0.18 um of shared substrate tie below
the bottom edge. ``elmsize.layout.cim4t2t.area_um2`` gives the same figure
from the sizes without drawing, and tests/test_layout.py holds it to the drawn
box, exactly, for the committed sizing and every sweep case.

.. list-table:: Pitch and bounding box (``elmsize build``; the sweep cases as drawn on commit 4caba2b, whose boxes the end contacts of the access devices do not change)
   :header-rows: 1

   * - Sizing
     - Access devices
     - Pitch (um)
     - Bounding box (um2)
     - Plan
   * - sizes/cim4t2t.toml (committed, from the sizing search)
     - 11.7/0.34 um
     - 5.36 x 7.88
     - 43.20
     - two fingers, tie above MPM
   * - the first sizing (commit 4caba2b)
     - 3.0/0.13 um
     - 4.52 x 3.53
     - 16.77 (22.92 with the first floor plan)
     - two fingers, tie above MPM
   * - narrow_access
     - 1.0/0.13 um
     - 3.72 x 3.03
     - 11.94 (17.1 with the first floor plan)
     - one finger, tie above MPM, MP2 moved 0.23 um clear of the QB contact
   * - small_cell
     - 0.5/0.13 um
     - 4.00 x 2.64
     - 11.28
     - one finger, tie at the row's end, PMOS row raised 0.11 um clear of the QB contact
   * - wide_access
     - 5.0/0.13 um
     - 4.52 x 4.53
     - 21.29
     - two fingers, tie above MPM
   * - long_drivers
     - 3.0/0.13 um, drivers 0.5/0.2 um
     - 4.52 x 3.73
     - 17.67
     - two fingers, tie above MPM
   * - mixed_lengths
     - 3.0/0.2 um
     - 4.80 x 3.53
     - 17.81
     - two fingers, tie above MPM
   * - minimum_devices
     - every device 0.15/0.13 um
     - 4.12 x 2.40
     - 10.63
     - one finger, tie at the row's end, PMOS row raised 0.035 um

The committed figure is also cim4t2t.area_um2 of the signoff run of commit
4caba2b. The last row is the floor of this floor plan. At minimum devices the
width is set by the PMOS row with its tie (4.09 um before rounding, more than
the bus's 3.64 um). The height is 0.65 um below the NMOS devices, a 0.30 um
NMOS tab, the 0.62 um well gap, 0.035 um by which the PMOS row is raised clear
of the QB contact, a 0.30 um PMOS tab and 0.495 um for the word line. The
6.5 um2 row is 61 % of that floor. Even at the bus's width of 3.64 um it would
allow a box 1.79 um high, 1.61 um above the tie's overhang, while the bands
below the PMOS devices already take 1.57 um and a PMOS tab and the word line
another 0.80 um under logic rules. No sizing of this floor plan meets the area
row. The access devices that hold needs with mismatch (11.7/0.34 um, chosen
by the sizing search) make the committed cell 43.20 um2 (doc/sizing_study.rst).

Checks of the drawn cell
------------------------

Four cells are listed in signoff/cim.toml, each with a schematic that
``elmsize build`` generates from the same placement (build/cells/), so
``signoff run signoff/cim.toml`` runs the kit's DRC, LVS and pex on each:

.. list-table::
   :header-rows: 1

   * - Cell
     - What it shows
   * - cim4t2t
     - the lone cell, whose bounding box the area row judges
   * - cim4t2t_tile3x3
     - nine cells with the middle row mirrored, so that every edge the array uses appears: NWell to NWell, tie to tie, and column to column; each port is labelled in the top cell (WL_r and IN_r, BL_c and BLB_c, PL_r_c, VDD, VSS)
   * - cim4t2t_column8
     - eight rows as the array stacks them, with the eight tracks and their taps; PL_k is labelled on row k's Metal1 and on track k, so lvs shows that every row reaches its own track
   * - cim4t2t_column8x2
     - two such columns side by side, so that drc sees the bus of one column beside the next

In the signoff run of commit 4caba2b drc, lvs and pex passed on all four.
The generator sweep is judged the same way: ``make sweep`` draws each sizing
of tests/cases/sweep into build/sweep/CASE and calls
``signoff run signoff/sweep.toml -D case=CASE --only drc,lvs`` on the cell,
the tile and both columns. All six cases passed drc and lvs on commit
4caba2b, and tests/test_sweep.py reads only each run's report.json. The
project runs no DRC deck of its own and reads no DRC report.

Two planted faults, each a patch in tests/faults whose first lines say that it
is a deliberate test bug, were applied to clones of commit 4caba2b:

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - ``signoff run signoff/cim.toml --only ...``
   * - tile_activ_spacing.patch
     - active spacing lowered from 0.21 to 0.15 um
     - drc failed on every cell: Act.b 3 times in the lone cell, 27 in the tile, 24 in the column and 48 in the pair of columns
   * - column_tap_swap.patch
     - row 2 tapped onto track 5 and row 5 onto track 2
     - lvs failed on both columns (ports PL_2 and PL_5 open), while drc passed

tests/test_bus.py reads the connectivity of a drawn column with KLayout: an
8-row column joins row k's product line to track k and no other, a swapped or
missing tap shows in the map, two rows on one track raise an error, and
neighbouring tracks alternate between Metal4 and Metal5 at one pitch.
