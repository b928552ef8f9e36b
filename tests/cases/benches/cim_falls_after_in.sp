* a stays high through the evaluation and falls at 3.5 ns, after IN has fallen; b, c and d stay high
.subckt fake_inv_a Y A VDD VSS
ry Y y_drive 1
vy y_drive VSS pwl(0 {vdd} 3.45n {vdd} 3.55n 0)
.ends fake_inv_a
