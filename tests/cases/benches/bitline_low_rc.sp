* stored 1: Q between 1 Mohm to VDD and 11 Mohm to BL with 100 fF, 100 mV below VDD while BL is low;
* it returns with 1 Mohm || 11 Mohm x 100 fF = 91.67 ns once BL is back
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

* stored 0: QB between 1 Mohm to VDD and 79 Mohm to BLB with 100 fF, 15 mV below VDD while BLB is
* low; it returns with 98.75 ns
.subckt fake_zero WL BL BLB IN PL VDD VSS
rup VDD qb 1meg
rblb qb BLB 79meg
cqb qb VSS 100f
vq q VSS 0
.ends fake_zero

.subckt fake_zero_ref WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS {vdd}
.ends fake_zero_ref
