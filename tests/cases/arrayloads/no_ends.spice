* cut short
.subckt short BL_0 VSS
Cw0 BL_0 VSS 1e-15
