* a: rises where it should fall
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 0 1.79n 0 1.81n {vdd})
.ends fake_inv_a
