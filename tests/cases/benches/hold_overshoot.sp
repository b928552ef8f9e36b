* high nodes kicked above VDD when WL returns, and never back down to it
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1n 0 1.2n {vdd} 2n {vdd} 2.1n {vdd+0.2} 5u {vdd+0.2} 10.1u {vdd+0.1})
vqb qb VSS pwl(0 {vdd} 1n {vdd} 1.2n 0)
.ends fake_one

.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 1n {vdd} 1.2n 0)
vqb qb VSS pwl(0 0 1n 0 1.2n {vdd} 2n {vdd} 2.1n {vdd+0.15} 5u {vdd+0.15} 10.1u {vdd+0.05})
.ends fake_zero
