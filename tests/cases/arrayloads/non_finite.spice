* a capacitor of infinite value
.subckt infinite BL_0 VSS
Cw0 BL_0 VSS 1e-15
Cw1 BL_0 VDD inf
.ends infinite
