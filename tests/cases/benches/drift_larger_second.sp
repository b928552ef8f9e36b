* stored 1: QB rises 60 mV, then 101 mV
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS {vdd}
vqb qb VSS pwl(0 0 10n 0 10.5n 0.06 11n 0 40n 0 40.5n 0.101 41n 0)
.ends fake_one

* stored 0: QB dips 20 mV, then 50 mV
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS pwl(0 {vdd} 10n {vdd} 10.5n {vdd-0.02} 11n {vdd} 40n {vdd} 40.5n {vdd-0.05} 41n {vdd})
.ends fake_zero
