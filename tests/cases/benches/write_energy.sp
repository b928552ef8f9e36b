* writing 1: 20 fF switched to VDD while WL is low and to ground while it is at VDD, 3 fF the other way
* round, 23 fF x VDD^2 drawn besides the driven bitline; Q and QB cross 200 ps after WL's 50 % point
.subckt fake_w1 WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=10k roff=1e15
.model at_rail sw vt=-0.1 vh=0 ron=10k roff=1e15
sfall_charge VDD fall VDD WL below
sfall_discharge fall VSS WL VDD at_rail
cfall fall VSS 20f
srise_charge VDD rise WL VDD at_rail
srise_discharge rise VSS VDD WL below
crise rise VSS 3f
vq q VSS pwl(0 0 1.73n 0 1.77n {vdd})
vqb qb VSS pwl(0 {vdd} 1.73n {vdd} 1.77n 0)
.ends fake_w1

* writing 0: 8 fF charged while WL is low, 5 fF while it is at VDD, 13 fF x VDD^2; 450 ps
.subckt fake_w0 WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=10k roff=1e15
.model at_rail sw vt=-0.1 vh=0 ron=10k roff=1e15
sfall_charge VDD fall VDD WL below
sfall_discharge fall VSS WL VDD at_rail
cfall fall VSS 8f
srise_charge VDD rise WL VDD at_rail
srise_discharge rise VSS VDD WL below
crise rise VSS 5f
vq q VSS pwl(0 {vdd} 1.98n {vdd} 2.02n 0)
vqb qb VSS pwl(0 0 1.98n 0 2.02n {vdd})
.ends fake_w0

* restorers that draw nothing from the cells' supplies
.subckt fake_inv_w1 Y A VDD VSS
vy Y VSS {vdd}
.ends fake_inv_w1

.subckt fake_inv_w0 Y A VDD VSS
vy Y VSS {vdd}
.ends fake_inv_w0
