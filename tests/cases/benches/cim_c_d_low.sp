* c and d: 1 mV below 90 % of VDD
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 1.79n {vdd} 1.81n 0 4.1n 0 4.2n {vdd})
.ends fake_inv_a

.subckt fake_inv_c Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS {0.9*vdd-0.001}
.ends fake_inv_c

.subckt fake_inv_d Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS {0.9*vdd-0.001}
.ends fake_inv_d
