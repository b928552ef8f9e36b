* stored 1 as in bitline_low_rc; stored 0: QB between 1 Mohm to VDD and 79 Mohm to ground, 15 mV below
* VDD from the start to the end, so it never comes within 10 mV of its reference
.subckt fake_one WL BL BLB IN PL VDD VSS
rup VDD q 1meg
rbl q BL 11meg
cq q VSS 100f
vqb qb VSS 0
.ends fake_one

.subckt fake_one_ref WL BL BLB IN PL VDD VSS
vq q VSS {vdd}
vqb qb VSS 0
.ends fake_one_ref

.subckt fake_zero WL BL BLB IN PL VDD VSS
rup VDD qb 1meg
rdown qb VSS 79meg
cqb qb VSS 100f
vq q VSS 0
.ends fake_zero

.subckt fake_zero_ref WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS {vdd}
.ends fake_zero_ref
