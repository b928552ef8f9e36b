* x_2_0 and x_2_1, a third row for the array of array.spice, with their wiring
X60 x_2_0_q WL_2 BL_0 VDD sg13_lv_pmos w=5.85u l=0.34u
X61 x_2_0_qb WL_2 BLB_0 VDD sg13_lv_pmos w=5.85u l=0.34u
X62 x_2_0_q x_2_0_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X63 VSS x_2_0_q x_2_0_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X64 VSS x_2_0_qb pl_2_0 VSS sg13_lv_nmos w=0.2u l=0.13u
X65 IN_2 x_2_0_qb pl_2_0 VDD sg13_lv_pmos w=1.9u l=0.15u
X66 x_2_1_q WL_2 BL_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X67 x_2_1_qb WL_2 BLB_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X68 x_2_1_q x_2_1_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X69 VSS x_2_1_q x_2_1_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X70 VSS x_2_1_qb pl_2_1 VSS sg13_lv_nmos w=0.2u l=0.13u
X71 IN_2 x_2_1_qb pl_2_1 VDD sg13_lv_pmos w=1.9u l=0.15u
Cw24 BL_0 VSS 0.7e-15
Cw25 BLB_0 VSS 0.7e-15
Cw26 BL_1 VSS 0.7e-15
Cw27 BLB_1 VSS 0.7e-15
Cw28 WL_2 VSS 10e-15
Cw29 IN_2 VSS 3e-15
Cw30 IN_2 pl_2_0 0.6e-15
Cw31 IN_2 pl_2_1 0.6e-15
Cw32 pl_2_0 VSS 2e-15
Cw33 pl_2_1 VSS 2e-15
