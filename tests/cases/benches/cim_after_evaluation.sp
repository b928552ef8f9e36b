* every output holds its level through the evaluation and turns just after IN falls (3.1 to 3.2 ns):
* a falls through VDD/2 250 ps after IN's 50 % point and rises again, b, c and d fall to ground
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 1.7918n {vdd} 1.8018n {vdd/2} 1.8118n 0 3.1n 0 3.2n {vdd})
.ends fake_inv_a

.subckt fake_inv_b Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 3.1n {vdd} 3.2n 0)
.ends fake_inv_b

.subckt fake_inv_c Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 3.1n {vdd} 3.2n 0)
.ends fake_inv_c

.subckt fake_inv_d Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 3.1n {vdd} 3.2n 0)
.ends fake_inv_d
