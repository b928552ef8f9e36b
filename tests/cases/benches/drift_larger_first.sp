* stored 1: QB rises 99 mV, then 60 mV
.subckt fake_one WL BL BLB IN PL VDD VSS
vq q VSS {vdd}
vqb qb VSS pwl(0 0 10n 0 10.5n 0.099 11n 0 40n 0 40.5n 0.06 41n 0)
.ends fake_one

* stored 0: QB dips 80 mV, then 30 mV
.subckt fake_zero WL BL BLB IN PL VDD VSS
vq q VSS 0
vqb qb VSS pwl(0 {vdd} 10n {vdd} 10.5n {vdd-0.08} 11n {vdd} 40n {vdd} 40.5n {vdd-0.03} 41n {vdd})
.ends fake_zero
