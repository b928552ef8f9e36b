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
the column, against 0.3 fF to static lines. At commit 4caba2b
loads/cim4t2t.toml scaled these to the 35.3 um that a track then ran in the
array with its dummy rows, and with them the victim case of the cim bench
failed, so the bus as drawn did not close design review finding R1 by
itself. The sizing study added the restorer's keeper, and with the victim
track of the extracted array the victim case gives no level error
(doc/cell_results.rst).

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

Restorer strip
--------------

elmsize/layout/strip.py draws the eight restorers of one column below its
bottom edge. The dimensions in this section and the next are those that
``elmsize build --variant 4t2t`` drew for sizes/cim4t2t.toml on the working
tree that became commit 2c608c3. Each restorer has a kit row of its own, 3.78 um high, with the
kit's VSS and VDD rails (Metal1, 0.44 um) drawn across the column's width so
that the strips of neighbouring columns abut. Rows are mirrored in pairs and
share their rails. The top row has its VDD rail on top, and restorer 7 is in
the top row, restorer 0 in the bottom one.

Each row holds the kit's sg13g2_inv_1, placed as a reference to the cell read
from the kit's GDS at x = 0.24 um, so that its NWell starts on the column's
left edge. Beside it, in the substrate and 0.31 um clear of the inverter's
NWell (NW.d), stand the keeper MNK and the reset device MNR, both drawn with
vertical diffusion and their sources on the VSS rail. The keeper's long gate
runs up the row, which limits its length to 2.285 um (the search's bound is
2.25 um). The keeper's gate contact on its left is joined in Metal1 to the
inverter's output Y, and the reset's gate contact on its right lands on a
Metal2 PRST strap. The drains of both devices are joined on a Metal1 line
0.545 um below the VDD rail's centre. A substrate tie (Activ and pSD with
contacts) runs under the whole VSS rail, beside the kit cell's own.

The product tracks come down from the column on their own positions and
layers. Track k ends in restorer k's row in a via stack down to a Metal3 line,
which a Metal2 jog joins to the inverter's input A and a second one to the
drains. Below that line, the restorer's output leaves on a second Metal3 line
to position k and runs down to the strip's bottom edge on the track's layer.
Above its restorer a position carries PL_k, below it PN_k, so the strip's
bottom edge presents PN_0 to PN_7 at the bus positions. In a mirrored row the
input takes the lower of the two Metal3 lines, so that in the strip the input
always lies above the output that leaves on the same position. Every track
runs the column's full height, so the order of the restorers decides only
which product line runs furthest into the strip: PL_0, 30.0 um.

The strip continues the cell's Metal2 VDD and VSS straps. Where a strap of
the cell would meet the restorer's jogs or the PRST strap, it is jogged in
Metal2 across the gap above the first row to the nearest free place. A Metal3
PRST line runs across the column on the bottom rail's centre line. The top
row's NWell keeps 0.62 um (NW.b) from the strip's top edge and the strip is
31.25 um tall (0.62 + 0.39 + 8 x 3.78 um). The same clearance serves below a
core row, whose edge carries its substrate tie, and below a mirrored dummy row,
whose edge carries an NWell.

The strip needs room beside the inverter for the keeper, the reset device and
the reset strap: 4.27 um of column with the committed sizes. The generator
refuses a narrower column with the width it needs. Of the sweep cases only
narrow_access (3.72 um) is refused.

Precharge row
-------------

elmsize/layout/precharge.py draws one PMOS on each bitline above the column's
top edge, of the size of mpc in the sizes file, which the read bench uses too
(2.0/0.13 um). Each device has horizontal diffusion with its drain contact
column at the bitline's x, so the Metal2 bitline comes straight up and drops a
Via1 on it. The generator points the two devices away from each other where
the column allows. Their gates reach down to contacts on a Metal1 PCH_N line
across the column, 0.41 um above the edge. The sources rise in Metal1 to a
VDD rail over an NWell tie at the top, where the cell's VDD strap lands. The
NWell starts 0.62 um above the edge, for the same reason as the strip's, and
the row is 3.80 um tall.

Layers of the strip and the precharge row
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Direction
   * - VDD, VSS
     - Metal1 rails, and Metal2 straps that continue the cell's
     - horizontal, and vertical
   * - PL_k into the strip, PN_k out of it
     - Metal4 at even positions, Metal5 at odd positions, on the bus's positions
     - vertical
   * - a restorer's input and output
     - Metal3 lines in its row, Metal2 jogs to the pins
     - horizontal, and vertical jogs
   * - PRST
     - Metal2 strap down the strip, Metal3 line on the bottom rail
     - vertical, and horizontal
   * - PCH_N
     - Metal1 line across the precharge row
     - horizontal
   * - BL, BLB
     - Metal2, continuing the cell's, up to the precharge drains
     - vertical

Ports of the full column
------------------------

cim4t2t_column8_full stacks the precharge row, the eight rows with their bus
and taps, and the strip. Every port is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
   * - WL_0 to WL_7
     - input
     - Metal1, row k's word line
   * - IN_0 to IN_7
     - input
     - Metal3, row k's input line
   * - BL, BLB
     - inout
     - Metal2, the bitlines
   * - PCH_N
     - input
     - Metal1, the precharge row's gate line (active low)
   * - PRST
     - input
     - Metal3, the strip's bottom line
   * - PN_0 to PN_7
     - output
     - Metal4 or Metal5 at bus position k, the strip's bottom edge; the restored product of row k, active low
   * - VDD, VSS
     - supply
     - Metal1 rails

Array
-----

elmsize/layout/array.py tiles the cell into cim4t2t_array8x8: 8 by 8 core
cells inside one ring of dummy cells, 10 by 10 bitcell positions at the
cell's pitch, with a precharge row on top of each core column and a restorer
strip under it. Core cell (r, c) sits at position (r + 1, c + 1). Position
rows with an even index are mirrored in y, so core row r is mirrored when r is
odd, as in the 8-row column, the bottom dummy row turns its NWell edge to the
strips and the top dummy row turns its NWell edge to the precharge rows (the
pairing that cim4t2t_ends checks). Columns are placed by translation.

.. list-table:: Floor plan (``elmsize build --variant 4t2t`` on sizes/cim4t2t.toml, the working tree that became commit dbe4c45)
   :header-rows: 1

   * - Part
     - x (um)
     - y (um)
   * - dummy column 0, core columns 0 to 7, dummy column 9
     - 0 to 53.60, 5.36 each
     - 0 to 78.80
   * - bottom dummy row, core rows 0 to 7, top dummy row
     - 0 to 53.60
     - 0 to 78.80, 7.88 each
   * - precharge rows, over core columns only
     - 5.36 to 48.24
     - 78.80 to 82.60
   * - restorer strips, under core columns only
     - 5.36 to 48.24
     - -31.25 to 0

The drawn bounding box is 53.60 x 114.24 um (6123.3 um2, the
cim4t2t_array8x8.area_um2 figure of ``signoff run signoff/cim.toml --only
drc,lvs`` on the same working tree, before the fill of the next section
surrounded it), because the strip's PRST and VDD straps reach 0.39 um below
its boundary. The eight tracks of each core column run
straight from the strip's top over the bottom dummy row to the top of core
row 7, and core row r is tapped onto track r at its own strap. No tap needs
them over the top dummy row, so they end there. The dummy rows and the dummy
columns have no tap, and the dummy columns carry no tracks. The longest
product line, PL_0 of each column, runs 100.92 um from the top of core row 7
to restorer 0 at the strip's bottom.

A dummy is a second master, cim4t2t_dummy, drawn by the same generator from
the same sizes. Its devices, poly, diffusion, implants, wells, contacts and
Metal2 are those of the cell (tests/test_array.py compares them). Only its
metal ties differ. Its WL line on Metal1 and its IN line on Metal3 stop
0.18 um and 0.21 um short of both side edges, so a dummy joins no row line of
the core cell beside it. A Via1 on a 0.29 x 0.21 um Metal1 pad ties its word
line to the cell's Metal2 VDD strap, so the dummy's word line stays off.
Where the cell's NWell tie sits at the end of the PMOS row, under the VDD
strap, that Via1 would come too close to the strap's own Via1 on the tie
(V1.b), and a Metal1 jumper from the tie's pad up to the word line takes its
place. Two Via2 tie its IN line and its PL strap to the Metal2 VSS strap. The dummies of
the top and bottom rows of a core column share that column's bitlines by
abutment and load them as its ninth and tenth cell. In the dummy columns the
generator drops two Via2 in each cell where the Metal2 bitlines cross the
cell's Metal3 VDD line.

Because the dummies do not continue them, the core rows' WL and IN lines end
at the outer edges of core columns 0 and 7, inside the ring, and their ports
are labelled in core column 0. VDD and VSS run through the ring on the
cell's Metal3 VDD line, Metal1 VSS rail and Metal2 straps, and PCH_N and PRST
join across the columns on the precharge rows' Metal1 line and the strips'
Metal3 line.

.. list-table:: Ports of cim4t2t_array8x8
   :header-rows: 1

   * - Port
     - Direction
     - Layer and place
   * - WL_0 to WL_7
     - input
     - Metal1, row r's word line, labelled in core column 0 (active low)
   * - IN_0 to IN_7
     - input
     - Metal3, row r's input line, labelled in core column 0
   * - BL_c, BLB_c (c = 0 to 7)
     - inout
     - Metal2, column c's bitlines, labelled in core row 0
   * - PN_r_c (r, c = 0 to 7)
     - output
     - Metal4 or Metal5 at bus position r of column c, the strip's bottom edge; the restored product of core cell (r, c), active low
   * - PCH_N
     - input
     - Metal1, the precharge rows' gate line (active low)
   * - PRST
     - input
     - Metal3, the strips' bottom line
   * - VDD, VSS
     - supply
     - Metal3 VDD line and Metal1 VSS rail of core cell (0, 0)

Fill
----

The array is the finished tile, so elmsize/layout/fill.py draws fill around
it and drc runs the kit's density rules on it (density = true in
signoff/cim.toml). The fill is drawn flat in the array's top cell on the
kit's filler datatype (22) of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and
TopMetal2, in a ring outside the array's outline only. No bitcell position may
take fill, and the strips and the precharge rows carry the product tracks and
the bitlines, over which a floating plate would couple neighbouring tracks.
Magic's extraction with the kit's tech gives filler shapes no capacitance, so
such coupling would not reach the loads of the cell benches. Outside the
outline the fill faces only the dummy ring, the strips' bottom lines and the
precharge rows' top lines, and the loads written by ``make build`` from the
filled array equal those of the unfilled one to the file's 0.01 fF.

Each layer keeps its rule's distance from the outline: 1.2 um for Activ and
GatPoly (AFil.c, AFil.d, GFil.d and GFil.e, at most 1.1 um), 0.6 um for Metal1
to Metal5 (MFil.c 0.42 um, and the 0.6 um that the rule table gives between
fill shapes) and 3 um for the top metals (TM1Fil.c and TM2Fil.c). Squares are
packed in columns spread across the tile, and in each column from the ring's
outer edge inwards, so the outermost fill marks the tile's extent, which the
density rules take as the chip area because no boundary layer is drawn.

.. list-table:: Fill patterns
   :header-rows: 1

   * - Layers
     - Pattern
     - Rules it meets
   * - Activ and GatPoly
     - a 5 um cell: an Activ square (3.8, 3.4, 3.0, 2.6 or 2.2 um) with a 4.2 x 1.4 um GatPoly bar across it
     - AFil.a and AFil.a1 (1 to 5 um wide), AFil.b, GFil.b, GFil.c (0.8 um between bars), GFil.j (the bar reaches at least 0.2 um past the square)
   * - Metal1 to Metal5
     - 5 um squares, 0.6, 1.0, 1.5, 2.2 or 3.0 um apart
     - MFil.a2 (at most 5 um), the metal fill width and space of the extra rules
   * - TopMetal1, TopMetal2
     - 10 um squares, 3.0, 4.5 or 6.0 um apart
     - TM1Fil.a and TM1Fil.a1 (5 to 10 um), TM1Fil.b, and the same for TopMetal2

The ring grows in steps of 0.5 um until every layer has a pattern that puts
its global density inside the kit's window with 2 points of margin, and each
layer takes the pattern that lands nearest the middle of its window, so that
the sparse arrays of the generator sweep are not pushed past a window's top.
The kit's density windows of 800 um are clipped to a tile this small, so its
global rules bind. Top metal sets the ring: the array draws none, and two
rows of 10 um squares 3 um clear of the outline need 26 um. The generator
refuses, naming each layer, a sizing for which no ring up to 60 um serves
every layer.

.. list-table:: Density of cim4t2t_array8x8 before and after fill, from the kit's density deck as signoff runs it (before: a configuration listing the unfilled array with density = true, working tree of commit d8b207c; after: ``signoff run signoff/cim.toml --only drc,lvs,pex,rebuilt`` on commit 1f85553)
   :header-rows: 1

   * - Layer
     - Window (%)
     - Before, 6123.26 um2 (%)
     - After, 17554.94 um2 (%)
     - Pattern chosen
   * - Activ
     - 35 to 55
     - 43.10
     - 44.01
     - 3.8 um squares
   * - GatPoly
     - at least 15
     - 18.08
     - 21.04
     - bars across the Activ squares
   * - Metal1
     - 35 to 60
     - 14.35
     - 46.02
     - 1.5 um apart
   * - Metal2
     - 35 to 60
     - 14.40
     - 46.04
     - 1.5 um apart
   * - Metal3
     - 35 to 60
     - 6.93
     - 46.85
     - 1.0 um apart
   * - Metal4
     - 35 to 60
     - 10.86
     - 48.22
     - 1.5 um apart
   * - Metal5
     - 35 to 60
     - 10.63
     - 48.14
     - 1.5 um apart
   * - TopMetal1
     - 25 to 70
     - 0
     - 28.48
     - 3.0 um apart
   * - TopMetal2
     - 25 to 70
     - 0
     - 28.48
     - 3.0 um apart

The filled tile is 105.60 x 166.24 um (17,554.9 um2, the
cim4t2t_array8x8.area_um2 figure of the same run), 2.9 times the array's own
53.60 x 114.24 um outline. The densities that the generator computes before it
writes the layout agree with the deck's to 0.05 points in that run, and
tests/test_fill.py holds them to a second count with KLayout on the written
GDS. In a chip whose own fill meets the density rules the array would need no
ring.

Loads of the array on one cell
------------------------------

``make build`` draws the array, runs ``signoff extract signoff/cim.toml
cim4t2t cim4t2t_array8x8`` (rc) and writes build/loads/cim4t2t.toml before it
renders the cell benches (elmsize/arrayloads.py). The extracted capacitors
hold the wiring only. The other cells' devices enter through the pin
capacitance of the extracted lone cell, the charge that its pin draws over
the bench's own swing at tt_1p20_27 (BL from VDD to VDD - 0.2 V, WL full
swing, IN from 0 to VDD with W = 1). With W the sum of the array's
capacitors on a net, w the lone cell's own wiring on the pin, p its pin
capacitance and N the cells that the extraction shows on the line:

.. list-table::
   :header-rows: 1

   * - Load
     - Taken as
   * - bitline
     - W - w + (N - 1)(p - w), the largest of the 16 bitlines, with N = 10 (the two dummy rows' cells included); the bench's own cell, precharge PMOS and write driver are devices
   * - WL line
     - W - w + (N - 1)(p - w) of the largest row, N = 8; R the largest effective resistance from the port to a device terminal on the net
   * - IN line
     - W - w of the largest row, and for each of the other seven cells its pin less its IN and PL wiring, its whole product line and 2.9 fF of restorer input; R as for WL
   * - product track
     - the most wired of the 64 product lines: its capacitance to every net but the product lines, less the lone cell's own PL wiring, to ground, and half its coupling to the other product lines to each of the bench's two neighbours; R between its farthest device terminals
   * - victim track
     - the same for the product line whose neighbours hold the largest share of its capacitance; the victim case of the cim bench (W = 1, IN low between two rising neighbours) takes it

The committed loads/cim4t2t.toml is a copy of the built file, and signoff's
rebuilt check holds the two equal. Where lines are equal but for the last
bits of their sums, the first in order is taken, so the file is the same on
every run.

.. list-table:: The estimate from the lone cell (loads/cim4t2t.toml of commit 56b4c8f) and the extraction of the array (``make build`` on the working tree that became commit dbe4c45)
   :header-rows: 1

   * - Load
     - Estimate
     - Extracted
   * - product track: length, ground, each neighbour, R
     - 78.8 um, 0.893 fF, 5.67 fF, 42.4 ohm
     - 100.92 um (PL_0 of core column 1), 5.183 fF, 4.939 fF, 106.7 ohm
   * - victim track: ground, each neighbour, R
     - the product track's
     - PL_3 of core column 1, 3.092 fF, 5.029 fF, 130.9 ohm
   * - bitline
     - 66.43 fF
     - 71.12 fF (BLB_0: 16.40 fF of wiring, 6.25 fF for each other cell)
   * - IN line: C, R
     - 138.19 fF, 22.1 ohm
     - 162.35 fF, 38.1 ohm
   * - WL line: C, R
     - 500.15 fF, 36.2 ohm
     - 504.98 fF, 42.1 ohm

In the same extraction, the estimate's track is seen to leave out the 30.0 um
that PL_0 runs in the strip beside the other restorers' outputs (2.29 fF from
PL_0 of column 1 to the PN lines), and it took less for the supplies and the row lines that the
track crosses (2.67 fF to VDD and VSS, 0.83 fF to the IN lines). The
extraction gives 5.18 fF to other nets in all, against 0.89 fF, with the
lone cell's own PL wiring taken off both. The estimate's coupling was one
side's doubled. In the extraction the most wired track, PL_0, couples 4.26 fF to
the tracks on its left and 5.62 fF to those on its right, and PL_3 holds
70 % of its wiring in coupling against 61 % for PL_0.

tests/test_loads_hand.py extracts the array in a temporary copy and holds
the bitline to a hand calculation. On the working tree that became commit
dbe4c45, the extracted wire of BLB_0 (16.40 fF)
and the junction, overlap and outer fringe of its 20 access fingers from the
kit's lv PMOS card at 0.1 V reverse bias (70.68 fF) give 87.08 fF, against
78.50 fF from the loads file with the bench's own cell (within 15 %, which
catches a factor of 2 in the cells or the count).

Checks of the drawn cell
------------------------

Nine cells are listed in signoff/cim.toml, each with a schematic that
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
   * - cim4t2t_strip
     - the restorer strip alone; lvs reads the kit's inverter from the kit's own netlist
   * - cim4t2t_precharge
     - the precharge row alone
   * - cim4t2t_column8_full
     - the precharge row, eight rows and the strip, with the column's ports
   * - cim4t2t_ends
     - the strip under a mirrored row and the precharge row over an unmirrored one, the NWell edges that the array's dummy rows bring
   * - cim4t2t_array8x8
     - the 8x8 array in its ring of dummies with the precharge rows and the strips, with the array's ports, in its ring of fill; rc parasitics, as the loads are taken from its extraction, and the kit's density rules (density = true)

In the signoff run of commit 4caba2b drc, lvs and pex passed on the first
four, and in the CI run of commit 428a918 on all eight (the full column has
82 devices, 30 ports and 150.6 fF of wiring in its c extraction).
In ``signoff run signoff/cim.toml`` on the working tree that became commit
dbe4c45, drc, lvs and pex passed on all nine. The array's extraction holds
1072 devices, 100 ports and 1399 fF of wiring with 11790 resistors, and
netgen matched 972 devices and 364 nets on each side.
The generator sweep is judged the same way: ``make sweep`` draws each sizing
of tests/cases/sweep into build/sweep/CASE and calls
``signoff run signoff/sweep.toml -D case=CASE --only drc,lvs`` on the cell,
the tile, both columns, the strip, the precharge row, the full column and the
ends tile. In the CI run of commit 428a918 all six cases passed on the cell,
the tile and the columns, and five on the other four parts. The generator
refuses narrow_access's strip (above), and tests/test_sweep.py lists that case
as a miss. The test reads only each run's report.json. The project runs no DRC
deck of its own and reads no DRC report. The array joined the sweep in
commit dbe4c45. Its first drawing broke V1.b 36 times in the sweep case
minimum_devices, once in each dummy, where the word line's Via1 met the VDD
strap's Via1 on a tie at the row's end. With the Metal1 jumper in its place
drc and lvs passed on that case and on small_cell, the other case with the
tie at the row's end (``make sweep-minimum_devices`` and ``make
sweep-small_cell`` on the working tree that became commit dbe4c45). In the
CI run of commit 254c68b the array passed on every case but narrow_access,
whose array is not drawn because its strip is refused (tests/test_sweep.py
lists it as a miss).

The project also measures two of the kit's rules with KLayout Python of its
own (elmsize/rules/), on every layout that signoff/cim.toml lists:
``make rules`` reads the configuration's [[cell]] entries, and .ci/run fails
when either measurement finds a violation or cannot judge a layout (a missing
or unreadable GDS, a layer or rule missing from elmsize/kit.py, a crash).

.. list-table::
   :header-rows: 1

   * - Rule
     - What is measured
   * - LU.b
     - the farthest distance from any point of an N+ area (drawn Activ outside pSD and outside NWell) to a substrate tie (drawn Activ under pSD, outside NWell, with at least one contact), found by growing the ties by a 256-sided disc in 1 nm steps; a violation is an N+ area not wholly within 20 um (LU.b of the kit's rule table)
   * - wide-metal space
     - the space beside every part of a line wider than the rule's width, over a parallel run longer than its run, on the drawing and filler shapes of a layer together: M1.e (0.22 um, 0.3 um, 1 um) on Metal1, Mn.e (0.24 um, 0.39 um, 1 um) on Metal2 to Metal5, M1.f and Mn.f (0.6 um, 10 um, 10 um) on Metal1 to Metal5, TM2.bR (5 um, 5 um, 50 um) on TopMetal2; a space exactly at the limit passes

In ``make rules`` on commit 1f85553 both passed on all nine layouts. LU.b's
farthest distance was 0.800 um in the cell, the tile and both columns,
3.100 um in the strip, the full column, the ends tile and the array (an N+
area of the strip's bottom restorer row), and the precharge row has no N+
area outside its well. No wide-metal space was under its limit. The nearest
was 0.220 um, exactly M1.e's limit, over a 1.155 um run between two Metal1
lines of the strip's top restorer row, in the strip, the full column, the
ends tile and the array. The two measurements took 4.0 CPU-seconds (3.80 user, 0.24 sys) for the
nine layouts, timed with /usr/bin/time on the runner's Python.

The rerun of the sizing study's attempt area_2 after commit 364a332 found the
strip in breach of M1.b on that sizing: its keeper of 0.25 x 2 um puts the
drain's contact row 0.1 um below the upper line, and the riser, one contact
wide, left a notch of 0.1 um on each side between the drain's pad and the
line. The riser is now as wide as the drain's pad from the pad up to the line
(the narrow riser below the pad stays, clear of the keeper's gate contact).
The sweep gained that sizing as short_keeper; it failed drc of the strip, the
full column and the ends tile before the change and passed after it, and the
other five cases that the strip takes passed again (``make -k -j7 sweep`` on
the working tree that became commit 2c608c3, before and after the change). The
full column's c extraction held 150.6 fF of wiring in the CI run of 428a918
and 150.65 fF in ``signoff run signoff/cim.toml --only drawn`` on the working
tree that became commit 2c608c3.

Three planted faults, each a patch in tests/faults whose first lines say that
it is a deliberate test bug, were applied to copies of the project (the first
two to clones of commit 4caba2b):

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
   * - strip_crossed_inputs.patch
     - restorer 2 takes track 3 and restorer 3 takes track 2
     - lvs of the full column failed (port PN_3 joined to row 3's product line) in signoff's faults check of the CI run of commit 428a918, which runs it on every landing

tests/test_bus.py reads the connectivity of a drawn column with KLayout: an
8-row column joins row k's product line to track k and no other, a swapped or
missing tap shows in the map, two rows on one track raise an error, and
neighbouring tracks alternate between Metal4 and Metal5 at one pitch.
