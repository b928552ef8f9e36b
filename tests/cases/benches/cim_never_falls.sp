* a: stays high through the evaluation, as a pass device too weak for the keeper leaves it
* b, c and d 1 mV above 90 % of VDD
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS {vdd}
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
