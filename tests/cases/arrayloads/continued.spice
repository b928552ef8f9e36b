* lines continued with +, and values with scale letters

.subckt continued WL_0 BL_0 VDD
+ VSS
X0 x_0_0_q WL_0 BL_0
* a comment inside the continued line
+ VDD sg13_lv_pmos
+ w=5.85u l=0.34u
Cw0 BL_0 VSS
+ 2f
Cw1 BL_0 VDD 0.5fF
Rw0 WL_0 WL_0__a 1.5k
.ends continued
.end
