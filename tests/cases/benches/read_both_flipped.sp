* stored 1: BLB 70 mV below BL, then the cell flips
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 8n {vdd} 8.2n 0)
vqb qb VSS pwl(0 0 8n 0 8.2n {vdd})
rbl BL bl_drive 1
vbl bl_drive VSS {vdd}
rblb BLB blb_drive 1
vblb blb_drive VSS pwl(0 {vdd} 1.2n {vdd} 5n {vdd-0.07} 7n {vdd-0.07} 7.5n {vdd})
.ends fake_one

* stored 0: BLB 40 mV below BL, then the cell flips
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 8n 0 8.2n {vdd})
vqb qb VSS pwl(0 {vdd} 8n {vdd} 8.2n 0)
rbl BL bl_drive 1
vbl bl_drive VSS {vdd}
rblb BLB blb_drive 1
vblb blb_drive VSS pwl(0 {vdd} 1.2n {vdd} 5n {vdd-0.04} 7n {vdd-0.04} 7.5n {vdd})
.ends fake_zero
