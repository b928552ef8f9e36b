* a: falls to 1 mV above 10 % of VDD
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 1.79n {vdd} 1.81n {0.1*vdd+0.001} 4.1n {0.1*vdd+0.001} 4.2n {vdd})
.ends fake_inv_a
