* stored 1 without its QB
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1n 0 1.2n {vdd})
.ends fake_one
