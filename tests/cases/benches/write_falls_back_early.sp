* writing 1: crosses at 100 ps, falls back at 300 ps and stays in the old state
.subckt fake_w1 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1.63n 0 1.67n {vdd} 1.83n {vdd} 1.87n 0)
vqb qb VSS pwl(0 {vdd} 1.63n {vdd} 1.67n 0 1.83n 0 1.87n {vdd})
.ends fake_w1

.subckt fake_w0 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 1.73n {vdd} 1.77n 0)
vqb qb VSS pwl(0 0 1.73n 0 1.77n {vdd})
.ends fake_w0
