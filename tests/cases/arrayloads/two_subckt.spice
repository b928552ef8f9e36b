* two cells in one file
.subckt first BL_0 VSS
Cw0 BL_0 VSS 1e-15
.ends first
.subckt second BL_1 VSS
Cw0 BL_1 VSS 1e-15
.ends second
