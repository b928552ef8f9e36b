* a: falls 250 ps before IN rises
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 1.29n {vdd} 1.31n 0 4.1n 0 4.2n {vdd})
.ends fake_inv_a
