variant = "4t2t"
kit = "ihp-sg13g2"
[device
mn1 = { w = 0.15 }
