* writing 1: Q and QB cross 200 ps after WL's 50 % point at 1.55 ns
.subckt fake_w1 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1.73n 0 1.77n {vdd})
vqb qb VSS pwl(0 {vdd} 1.73n {vdd} 1.77n 0)
.ends fake_w1

* writing 0: 450 ps
.subckt fake_w0 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 1.98n {vdd} 2.02n 0)
vqb qb VSS pwl(0 0 1.98n 0 2.02n {vdd})
.ends fake_w0
