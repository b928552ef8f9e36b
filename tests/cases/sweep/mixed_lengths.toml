variant = "4t2t"
kit = "ihp-sg13g2"
source = "a sizing written for the generator sweep test, not a design point"

[device]
mn1 = { w = 0.15, l = 0.15 }
mn2 = { w = 0.2, l = 0.13 }
mp1 = { w = 3.0, l = 0.2 }
mp2 = { w = 3.0, l = 0.2 }
mpm = { w = 0.3, l = 0.15 }
mnm = { w = 0.15, l = 0.15 }
mnr = { w = 0.3, l = 0.13 }
mnk = { w = 0.15, l = 1.0 }
mpc = { w = 2, l = 0.13 }

[operation]
read_offset_v = 0.50
