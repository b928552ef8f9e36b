* stored 1: Q is written to VDD through a switch while WL is low and then decays through 949 Mohm into
* 100 fF (94.9 us), 120 mV below VDD 10.0 us after WL returns and about 228 mV below at 20 us
.subckt fake_one WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=1k roff=1e15
swrite VDD q VDD WL below
cq q VSS 100f
rleak q VSS 949meg
vqb qb VSS 0
.ends fake_one

* stored 0: QB is written the same way and settles 50 mV below VDD between 1 Mohm to VDD and 23 Mohm
* to ground
.subckt fake_zero WL BL BLB IN PL VDD VSS
.model below sw vt=0.3 vh=0 ron=1k roff=1e15
swrite VDD qb VDD WL below
cqb qb VSS 10f
rup VDD qb 1meg
rdown qb VSS 23meg
vq q VSS 0
.ends fake_zero
