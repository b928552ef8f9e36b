* array, two rows of two cells, a dummy row, one dummy of the dummy column, precharge rows and strips;
* rc on WL_0, IN_0 and pl_1_0, the rest c only
.subckt array WL_0 WL_1 IN_0 IN_1 BL_0 BL_1 BLB_0 BLB_1 PN_0_0 PN_1_0 PN_0_1 PN_1_1 PCH_N PRST VDD VSS
* x_0_0, its BL access device in two fingers
X0 x_0_0_q WL_0__a BL_0 VDD sg13_lv_pmos w=2.9u l=0.34u
X1 BL_0 WL_0__a x_0_0_q VDD sg13_lv_pmos w=2.9u l=0.34u
X2 x_0_0_qb WL_0__a BLB_0 VDD sg13_lv_pmos w=5.85u l=0.34u
X3 x_0_0_q x_0_0_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X4 VSS x_0_0_q x_0_0_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X5 VSS x_0_0_qb pl_0_0 VSS sg13_lv_nmos w=0.2u l=0.13u
X6 IN_0__b x_0_0_qb pl_0_0 VDD sg13_lv_pmos w=1.9u l=0.15u
* x_0_1
X7 x_0_1_q WL_0__b BL_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X8 x_0_1_qb WL_0__b BLB_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X9 x_0_1_q x_0_1_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X10 VSS x_0_1_q x_0_1_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X11 VSS x_0_1_qb pl_0_1 VSS sg13_lv_nmos w=0.2u l=0.13u
X12 IN_0 x_0_1_qb pl_0_1 VDD sg13_lv_pmos w=1.9u l=0.15u
* x_1_0
X13 x_1_0_q WL_1 BL_0 VDD sg13_lv_pmos w=5.85u l=0.34u
X14 x_1_0_qb WL_1 BLB_0 VDD sg13_lv_pmos w=5.85u l=0.34u
X15 x_1_0_q x_1_0_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X16 VSS x_1_0_q x_1_0_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X17 VSS x_1_0_qb pl_1_0__b VSS sg13_lv_nmos w=0.2u l=0.13u
X18 IN_1 x_1_0_qb pl_1_0__a VDD sg13_lv_pmos w=1.9u l=0.15u
* x_1_1
X19 x_1_1_q WL_1 BL_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X20 x_1_1_qb WL_1 BLB_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X21 x_1_1_q x_1_1_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X22 VSS x_1_1_q x_1_1_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X23 VSS x_1_1_qb pl_1_1 VSS sg13_lv_nmos w=0.2u l=0.13u
X24 IN_1 x_1_1_qb pl_1_1 VDD sg13_lv_pmos w=1.9u l=0.15u
* dummy row over both columns: WL at VDD, IN and PL at VSS
X25 d_0_1_q VDD BL_0 VDD sg13_lv_pmos w=5.85u l=0.34u
X26 d_0_1_qb VDD BLB_0 VDD sg13_lv_pmos w=5.85u l=0.34u
X27 d_0_1_q d_0_1_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X28 VSS d_0_1_q d_0_1_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X29 VSS d_0_1_qb VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X30 VSS d_0_1_qb VSS VDD sg13_lv_pmos w=1.9u l=0.15u
X31 d_0_2_q VDD BL_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X32 d_0_2_qb VDD BLB_1 VDD sg13_lv_pmos w=5.85u l=0.34u
X33 d_0_2_q d_0_2_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X34 VSS d_0_2_q d_0_2_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X35 VSS d_0_2_qb VSS VSS sg13_lv_nmos w=0.2u l=0.13u
X36 VSS d_0_2_qb VSS VDD sg13_lv_pmos w=1.9u l=0.15u
* dummy column: bitlines at VDD
X37 d_1_0_q VDD VDD VDD sg13_lv_pmos w=5.85u l=0.34u
X38 d_1_0_qb VDD VDD VDD sg13_lv_pmos w=5.85u l=0.34u
X39 d_1_0_q d_1_0_qb VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X40 VSS d_1_0_q d_1_0_qb VSS sg13_lv_nmos w=0.25u l=0.13u
X41 VSS d_1_0_qb VSS VDD sg13_lv_pmos w=1.9u l=0.15u
* precharge rows
X42 BL_0 PCH_N VDD VDD sg13_lv_pmos w=2u l=0.13u
X43 VDD PCH_N BLB_0 VDD sg13_lv_pmos w=2u l=0.13u
X44 BL_1 PCH_N VDD VDD sg13_lv_pmos w=2u l=0.13u
X45 VDD PCH_N BLB_1 VDD sg13_lv_pmos w=2u l=0.13u
* strip of column 0 in devices, strip of column 1 with the kit inverter as an instance
X46 PN_0_0 pl_0_0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X47 PN_0_0 pl_0_0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X48 pl_0_0 PRST VSS VSS sg13_lv_nmos w=0.85u l=0.13u
X49 pl_0_0 PN_0_0 VSS VSS sg13_lv_nmos w=0.15u l=2.15u
X50 PN_1_0 pl_1_0__c VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X51 PN_1_0 pl_1_0__c VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X52 pl_1_0__c PRST VSS VSS sg13_lv_nmos w=0.85u l=0.13u
X53 pl_1_0__c PN_1_0 VSS VSS sg13_lv_nmos w=0.15u l=2.15u
X54 pl_0_1 VDD VSS PN_0_1 sg13g2_inv_1
X55 pl_0_1 PRST VSS VSS sg13_lv_nmos w=0.85u l=0.13u
X56 pl_0_1 PN_0_1 VSS VSS sg13_lv_nmos w=0.15u l=2.15u
X57 pl_1_1 VDD VSS PN_1_1 sg13g2_inv_1
X58 pl_1_1 PRST VSS VSS sg13_lv_nmos w=0.85u l=0.13u
X59 pl_1_1 PN_1_1 VSS VSS sg13_lv_nmos w=0.15u l=2.15u
* WL_0: 30 ohm to a, 60 ohm from a to b, 90 ohm straight to b; IN_0: 20 ohm, b joined to a at zero ohm
Rw0 WL_0 WL_0__a 30
Rw1 WL_0__a WL_0__b 60
Rw2 WL_0 WL_0__b 90
Rw3 IN_0 IN_0__a 20
Rw4 IN_0__a IN_0__b 0
Rw5 pl_1_0__a pl_1_0__b 100
Rw6 pl_1_0__b pl_1_0__c 200
Cw0 BL_0 VSS 5e-15
Cw1 BL_0 WL_0 0.5e-15
Cw2 BL_0 BLB_0 0.2e-15
Cw3 BLB_0 VSS 4e-15
Cw4 BL_1 VSS 3e-15
Cw5 BLB_1 VSS 3.5e-15
Cw6 WL_0__a VSS 6e-15
Cw7 WL_0__b VDD 4e-15
Cw8 WL_0__a WL_0__b 0.2e-15
Cw9 WL_1 VSS 12e-15
Cw10 IN_0__a VSS 2e-15
Cw11 IN_0__a pl_0_0 0.6e-15
Cw12 IN_0 pl_0_1 0.6e-15
Cw13 IN_1 VSS 5e-15
Cw14 IN_1 pl_1_0__a 0.6e-15
Cw15 IN_1 pl_1_1 0.6e-15
Cw16 pl_0_0 VSS 2e-15
Cw17 pl_0_0 pl_1_0__b 1.2e-15
Cw18 pl_1_0__a VSS 4e-15
Cw19 pl_1_0__b pl_0_1 0.5e-15
Cw20 pl_1_0__c pl_1_1 0.4e-15
Cw21 pl_0_1 VSS 2.5e-15
Cw22 pl_0_1 pl_1_1 1e-15
Cw23 pl_1_1 VSS 3e-15
.ends array
