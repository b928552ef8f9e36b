* stored 1: QB rises to 0.301 V, BLB at most 49 mV below BL, at the sense time
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS {vdd}
vqb qb VSS pwl(0 0 2n 0 3n 0.301 4n 0)
rbl BL bl_drive 1
vbl bl_drive VSS {vdd}
rblb BLB blb_drive 1
vblb blb_drive VSS pwl(0 {vdd} 1.2n {vdd} 6.2n {vdd-0.049} 7n {vdd})
.ends fake_one

* stored 0: Q rises to 0.299 V, BL at most 51 mV below BLB
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 2n 0 3n 0.299 4n 0)
vqb qb VSS {vdd}
rbl BL bl_drive 1
vbl bl_drive VSS pwl(0 {vdd} 1.2n {vdd} 6.2n {vdd-0.051} 7n {vdd})
rblb BLB blb_drive 1
vblb blb_drive VSS {vdd}
.ends fake_zero
