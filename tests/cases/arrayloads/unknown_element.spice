* an inductor, which no extraction writes
.subckt unknown BL_0 VSS
Cw0 BL_0 VSS 1e-15
L0 BL_0 VSS 1n
.ends unknown
