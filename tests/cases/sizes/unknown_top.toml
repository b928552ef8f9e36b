colour = "red"
variant = "4t2t"
kit = "ihp-sg13g2"
source = "first sizing from the plain-schematic probes that the architecture gives as starting points (drivers 0.15/0.13, access 3.0/0.13, MPM 0.3/0.13, MNM 0.15/0.13) and the read offset of the design review (VWLR = VDD - 0.5 V); the start point of the sizing study, not a search result"

[device]
mn1 = { w = 0.15, l = 0.13 }
mn2 = { w = 0.15, l = 0.13 }
mp1 = { w = 3.0, l = 0.13 }
mp2 = { w = 3.0, l = 0.13 }
mpm = { w = 0.3, l = 0.13 }
mnm = { w = 0.15, l = 0.13 }
mnr = { w = 0.3, l = 0.13 }
mnk = { w = 0.15, l = 1.0 }
mpc = { w = 2, l = 0.13 }

[operation]
read_offset_v = 0.50
