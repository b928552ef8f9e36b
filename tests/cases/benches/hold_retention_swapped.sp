* the states of hold_retention the other way round, with other values: stored 1 settles 30 mV below VDD
* between 1 Mohm to VDD and 39 Mohm to ground; stored 0 decays through 474.5 Mohm into 100 fF (47.45 us)
.subckt fake_one WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=1k roff=1e15
swrite VDD q VDD WL below
cq q VSS 10f
rup VDD q 1meg
rdown q VSS 39meg
vqb qb VSS 0
.ends fake_one

.subckt fake_zero WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=1k roff=1e15
swrite VDD qb VDD WL below
cqb qb VSS 100f
rleak qb VSS 474.5meg
vq q VSS 0
.ends fake_zero
