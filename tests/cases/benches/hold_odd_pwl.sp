* stored 1 whose Q source has a time without its value
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1n 0 1.2n)
vqb qb VSS pwl(0 {vdd} 1n {vdd} 1.2n 0)
.ends fake_one
