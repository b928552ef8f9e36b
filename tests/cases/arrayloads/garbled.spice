* garbled: a capacitor without its value
.subckt garbled BL_0 VSS
X0 x_0_0_q WL_0 BL_0 VDD sg13_lv_pmos w=5.85u l=0.34u
Cw0 BL_0 VSS
.ends garbled
