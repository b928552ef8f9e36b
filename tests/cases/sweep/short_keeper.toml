variant = "4t2t"
kit = "ihp-sg13g2"
source = "the device sizes of the sizing study's attempt area_2, written for the generator sweep test: a keeper of 0.25 x 2 um, whose drain row lands 0.1 um below the strip's upper line, not a design point"

[device]
mn1 = { w = 0.2, l = 0.13 }
mn2 = { w = 0.2, l = 0.13 }
mp1 = { w = 2.95, l = 0.16 }
mp2 = { w = 2.95, l = 0.16 }
mpm = { w = 1.45, l = 0.13 }
mnm = { w = 0.2, l = 0.13 }
mnr = { w = 0.3, l = 0.13 }
mnk = { w = 0.25, l = 2 }
mpc = { w = 2, l = 0.13 }

[operation]
read_offset_v = 0.51
