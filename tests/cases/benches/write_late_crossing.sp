* writing 1: crosses at 100 ps, falls back at 300 ps, crosses again at 800 ps
.subckt fake_w1 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1.63n 0 1.67n {vdd} 1.83n {vdd} 1.87n 0 2.33n 0 2.37n {vdd})
vqb qb VSS pwl(0 {vdd} 1.63n {vdd} 1.67n 0 1.83n 0 1.87n {vdd} 2.33n {vdd} 2.37n 0)
.ends fake_w1

* writing 0: crosses at 100 ps, falls back at 300 ps, crosses again at 600 ps
.subckt fake_w0 WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 1.63n {vdd} 1.67n 0 1.83n 0 1.87n {vdd} 2.13n {vdd} 2.17n 0)
vqb qb VSS pwl(0 0 1.63n 0 1.67n {vdd} 1.83n {vdd} 1.87n 0 2.13n 0 2.17n {vdd})
.ends fake_w0
