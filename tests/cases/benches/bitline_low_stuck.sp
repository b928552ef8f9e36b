* stored 1: Q stays 11 mV below its reference
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 10n {vdd} 200n {vdd-0.05} 1.02u {vdd-0.05} 2u {vdd-0.011})
vqb qb VSS 0
.ends fake_one

.subckt fake_one_ref WL BL BLB IN PL VDD VSS
vq q VSS {vdd}
vqb qb VSS 0
.ends fake_one_ref

* stored 0: QB dips 30 mV, is back within 10 mV at 2 us, slips out at 3.1 us and is back for good at 5.02 us
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS pwl(0 {vdd} 10n {vdd} 200n {vdd-0.03} 1.02u {vdd-0.03}
+ 2u {vdd-0.005} 3u {vdd-0.005} 3.1u {vdd-0.015} 5u {vdd-0.015} 5.04u {vdd-0.005})
.ends fake_zero

.subckt fake_zero_ref WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS {vdd}
.ends fake_zero_ref
