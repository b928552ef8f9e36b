* a: 10 fF switched to VDD while IN is high and to ground while it is low, 3 fF the other way round and
* 2 fF at the IN pin, 15 fF x VDD^2 drawn in one evaluation
.subckt fake_a WL BL BLB IN PL VDD VSS
.model switch sw vt=0.8 vh=0 ron=10k roff=1e15
cin IN VSS 2f
srise_charge VDD rise IN VSS switch
srise_discharge rise VSS VDD IN switch
crise rise VSS 10f
sfall_charge VDD fall VDD IN switch
sfall_discharge fall VSS IN VSS switch
cfall fall VSS 3f
vq q VSS {vdd}
vqb qb VSS 0
.ends fake_a

* b: 6 fF charged while IN is high, 4 fF while it is low, 3 fF at the IN pin, 13 fF x VDD^2
.subckt fake_b WL BL BLB IN PL VDD VSS
.model switch sw vt=0.8 vh=0 ron=10k roff=1e15
cin IN VSS 3f
srise_charge VDD rise IN VSS switch
srise_discharge rise VSS VDD IN switch
crise rise VSS 6f
sfall_charge VDD fall VDD IN switch
sfall_discharge fall VSS IN VSS switch
cfall fall VSS 4f
vq q VSS 0
vqb qb VSS {vdd}
.ends fake_b

* restorers that draw nothing from the cells' supplies; a falls 250 ps after IN
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 1.7918n {vdd} 1.8018n {vdd/2} 1.8118n 0 4.1n 0 4.2n {vdd})
.ends fake_inv_a

.subckt fake_inv_b Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS {vdd}
.ends fake_inv_b
