Operating conditions of cim4t2t
===============================

The storage part of cim4t2t has no load devices. Two cross-coupled NMOS
drivers hold the low node, and the subthreshold current of the PMOS access
devices, with WL at VDD and both bitlines at VDD, holds the high node. WL is
active low. The multiplier reads QB, so PL = IN·W with W = not QB. At -40 C
the high node settles well below VDD over a long hold, because the access
devices' off current no longer outweighs the node's other leakage.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - WL
     - BL, BLB
     - IN
     - PRST
   * - Hold
     - VDD
     - VDD
     - 0
     - 1
   * - Write
     - 0 V
     - one of each pair driven to 0 V, in every column of the row
     - 0
     - 1
   * - Read
     - VWLR = VDD - read offset
     - precharged to VDD, then floating
     - 0
     - 1
   * - CIM evaluate
     - VDD
     - VDD
     - vector
     - 0

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
     - Checked by
   * - Read offset VDD - VWLR
     - sized by the search, in sizes/cim4t2t.toml (operation.read_offset_v)
     - read rows
   * - Read sense time, from WL at VWLR
     - 5 ns
     - read_split and read_split_mc (at least 50 mV of the right sign for a cell
       read with its high node at VDD; see below)
   * - Precharge of each bitline
     - a 2.0/0.13 um sg13_lv_pmos to VDD, released before WL starts to fall (0.05 ns before in a read); the array's precharge is drawn to match
     - read and write benches (device mpc of sizes/cim4t2t.toml)
   * - Longest time a bitline may be held at 0 V
     - 1 us
     - bitline_low
   * - Columns driven in a write
     - all eight of the row
     - the Verilog model sets the bits of undriven columns to X
   * - Order at the end of a write
     - WL back at VDD before any driven bitline returns to VDD
     - the Verilog model sets the written bits to X otherwise

The 50 mV of the read holds for a cell whose high node is at VDD, as the read
bench starts it (.ic at the rails) or as a write leaves it, when WL's edge
leaves the high node above VDD. A cell whose high node has settled below VDD
in a long hold at -40 C gives less than 50 mV at the ss corners and at fs at
1.20 and 1.32 V, with the right sign. This was seen in a probe of the
extracted cim4t2t_column8_full with two more extracted cells on its bitlines
and the array's loads, each cell started at the levels that the lone
extracted cell reaches after 10 s of hold and sensed 5 ns after the WL driver
switched. No bench reads a cell from its hold levels.

A write must drive every column of its row, because a full-swing word line
on a column whose bitlines are held at VDD pulls both storage nodes to the
same level and the cell loses its data. For the same reason a driven bitline
must stay at 0 V until WL is off. A bitline held low takes the feed away from
the high nodes of the unselected cells of its column, so the time it may stay
low is bounded. The bitline_low bench measures the move of the high node and
the time it needs with the bitline back at VDD to return within 10 mV of a
cell held normally. With the sizes of the sizing study the row is met at every corner (doc/sizing_study.rst).

The plain-schematic probes behind these values are reported in
doc/probes/results.rst, and their figures are not sign-off results.
