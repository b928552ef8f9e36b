* stored 1: BL 30 mV below BLB, then the cell flips after the read
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 8n {vdd} 8.2n 0)
vqb qb VSS pwl(0 0 8n 0 8.2n {vdd})
rbl BL bl_drive 1
vbl bl_drive VSS pwl(0 {vdd} 1.2n {vdd} 5n {vdd-0.03} 7n {vdd-0.03} 7.5n {vdd})
rblb BLB blb_drive 1
vblb blb_drive VSS {vdd}
.ends fake_one

* stored 0: a good read, BL 60 mV below BLB
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS {vdd}
rbl BL bl_drive 1
vbl bl_drive VSS pwl(0 {vdd} 1.2n {vdd} 5n {vdd-0.06} 7n {vdd-0.06} 7.5n {vdd})
rblb BLB blb_drive 1
vblb blb_drive VSS {vdd}
.ends fake_zero
