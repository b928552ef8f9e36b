* stored 1: Q dips 121 mV; QB stays 20 mV below ground
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 0 1n 0 1.2n {vdd} 4u {vdd} 4.1u {vdd-0.121} 4.2u {vdd})
vqb qb VSS pwl(0 {vdd} 1n {vdd} 1.2n -0.02)
.ends fake_one

* stored 0: Q rises 35 mV; QB dips 119 mV
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 1n {vdd} 1.2n 0 5u 0 5.1u 0.035 5.2u 0)
vqb qb VSS pwl(0 0 1n 0 1.2n {vdd} 7u {vdd} 7.1u {vdd-0.119} 7.2u {vdd})
.ends fake_zero
