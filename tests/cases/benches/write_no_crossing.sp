* writing 1: Q and QB come within 120 mV of each other and fall back
.subckt fake_w1 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1.6n 0 1.8n 0.54 2.0n 0)
vqb qb VSS pwl(0 {vdd} 1.6n {vdd} 1.8n 0.66 2.0n {vdd})
.ends fake_w1

.subckt fake_w0 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 1.73n {vdd} 1.77n 0)
vqb qb VSS pwl(0 0 1.73n 0 1.77n {vdd})
.ends fake_w0
