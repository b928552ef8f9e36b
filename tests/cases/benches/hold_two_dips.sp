* stored 1: the smaller move first
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1n 0 1.2n {vdd} 2u {vdd} 2.1u {vdd-0.1} 2.2u {vdd} 6u {vdd} 6.1u {vdd-0.13} 6.2u {vdd})
vqb qb VSS pwl(0 {vdd} 1n {vdd} 1.2n 0 3u 0 3.1u 0.03 3.2u 0 7u 0 7.1u 0.06 7.2u 0)
.ends fake_one

* stored 0: the larger move first
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 1n {vdd} 1.2n 0 3u 0 3.1u 0.06 3.2u 0 7u 0 7.1u 0.03 7.2u 0)
vqb qb VSS pwl(0 0 1n 0 1.2n {vdd} 2u {vdd} 2.1u {vdd-0.13} 2.2u {vdd} 6u {vdd} 6.1u {vdd-0.1} 6.2u {vdd})
.ends fake_zero
