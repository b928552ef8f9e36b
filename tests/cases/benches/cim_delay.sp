* a: falls through VDD/2 250 ps after IN's 50 % point (1.55 ns plus the line's 1.8 ps)
* to 1 mV below 10 % of VDD; b, c and d 1 mV above 90 % of VDD
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 1.7918n {vdd} 1.8018n {vdd/2} 1.8118n {0.1*vdd-0.001} 4.1n {0.1*vdd-0.001} 4.2n {vdd})
.ends fake_inv_a

.subckt fake_inv_b Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS {0.9*vdd+0.001}
.ends fake_inv_b

.subckt fake_inv_c Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS {0.9*vdd+0.001}
.ends fake_inv_c

.subckt fake_inv_d Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS {0.9*vdd+0.001}
.ends fake_inv_d
