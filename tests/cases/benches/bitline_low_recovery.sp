* stored 1: Q dips 121 mV while BL is low and comes within 10 mV of its reference at 4.02 us,
* 3 us after BL's return
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS pwl(0 {vdd} 10n {vdd} 200n {vdd-0.121} 1.02u {vdd-0.121} 4u {vdd-0.02} 4.04u {vdd})
vqb qb VSS 0
.ends fake_one

.subckt fake_one_ref WL BL BLB IN PL VDD VSS
vq q VSS {vdd}
vqb qb VSS 0
.ends fake_one_ref

* stored 0: QB dips 119 mV and is back within 5 mV before BLB returns
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS pwl(0 {vdd} 10n {vdd} 200n {vdd-0.119} 1u {vdd-0.119} 1.01u {vdd-0.005} 1.5u {vdd})
.ends fake_zero

.subckt fake_zero_ref WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS {vdd}
.ends fake_zero_ref
