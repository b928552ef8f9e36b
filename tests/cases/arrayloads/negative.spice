* a negative resistor
.subckt negative BL_0 VSS
Rw0 BL_0 BL_0__a 5
Rw1 BL_0__a BL_0__b -5
.ends negative
