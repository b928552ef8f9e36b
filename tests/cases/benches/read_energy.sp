* stored 1: 20 fF switched to VDD while WL is low and to ground while it is at VDD, 3 fF the other way
* round, 23 fF x VDD^2 drawn in one read
.subckt fake_one WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=10k roff=1e15
.model at_rail sw vt=-0.1 vh=0 ron=10k roff=1e15
sfall_charge VDD fall VDD WL below
sfall_discharge fall VSS WL VDD at_rail
cfall fall VSS 20f
srise_charge VDD rise WL VDD at_rail
srise_discharge rise VSS VDD WL below
crise rise VSS 3f
vq q VSS {vdd}
vqb qb VSS 0
.ends fake_one

* stored 0: 8 fF charged while WL is low, 5 fF while it is at VDD, 13 fF x VDD^2
.subckt fake_zero WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=10k roff=1e15
.model at_rail sw vt=-0.1 vh=0 ron=10k roff=1e15
sfall_charge VDD fall VDD WL below
sfall_discharge fall VSS WL VDD at_rail
cfall fall VSS 8f
srise_charge VDD rise WL VDD at_rail
srise_discharge rise VSS VDD WL below
crise rise VSS 5f
vq q VSS 0
vqb qb VSS {vdd}
.ends fake_zero

* restorers that draw nothing from the cells' supplies
.subckt fake_inv_one Y A VDD VSS
vy Y VSS {vdd}
.ends fake_inv_one

.subckt fake_inv_zero Y A VDD VSS
vy Y VSS {vdd}
.ends fake_inv_zero
