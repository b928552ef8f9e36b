* the victim's product line peaks at 0.3 V at 2 ns, inside the evaluation, and at 0.6 V at 3.5 ns,
* after IN has fallen and before the reset
.subckt fake_c WL BL BLB IN PL VDD VSS
rpl PL pl_drive 1
vpl pl_drive VSS pwl(0 0 1.9n 0 2.0n 0.3 2.1n 0 3.4n 0 3.5n 0.6 3.6n 0)
vq q VSS {vdd}
vqb qb VSS 0
.ends fake_c
