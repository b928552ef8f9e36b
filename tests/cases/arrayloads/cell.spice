* cell, a small rc extraction written by hand
.subckt cell WL BL BLB IN PL VDD VSS
X0 q__a WL__a BL__a VDD sg13_lv_pmos w=5.85u l=0.34u
X1 qb__a WL__b BLB__a VDD sg13_lv_pmos w=5.85u l=0.34u
X2 VSS qb PL__b VSS sg13_lv_nmos w=0.2u l=0.13u
X3 q qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X4 VSS q qb VSS sg13_lv_nmos w=0.25u l=0.13u
X5 IN__a qb PL__a VDD sg13_lv_pmos w=1.9u l=0.15u
Rw0 WL WL__a 10
Rw1 WL WL__b 10
Rw2 BL BL__a 5
Rw3 BLB BLB__a 5
Rw4 IN IN__a 5
Rw5 PL PL__a 4
Rw6 PL__a PL__b 20
Rw7 q q__a 8
Rw8 qb qb__a 8
Cw0 BL__a VSS 0.6e-15
Cw1 BL__a WL__a 0.2e-15
Cw2 BLB__a VSS 0.5e-15
Cw3 BLB__a WL__b 0.2e-15
Cw4 WL__a VDD 1.0e-15
Cw5 IN__a PL__a 0.6e-15
Cw6 IN__a VSS 0.3e-15
Cw7 PL__a VSS 0.2e-15
Cw8 PL__b VDD 0.1e-15
Cw9 q__a qb 0.3e-15
.ends cell
