# loads that the 8x8 array puts on one cim4t2t, for the cell benches
# estimates until the array is extracted; the array's extraction step will then write this file

variant = "4t2t"
status = "estimate"

[product_track]
# the top row's track runs the column: 8 core rows and the lower dummy row, 9 x 3.77 um = 34 um,
# 0.2 um wide on Metal4 or Metal5, with position pitch 0.455 um.
# kit Magic extraction coefficients (ihp-sg13g2-extract.tech): about 76 aF/um to static lines and substrate
# (area 0.2 um x 30 aF/um2 over mixed lower metal, two fringes of 35 aF/um), 69 aF/um to the same-layer track
# two positions away (sidewall 49.5 aF um / 0.71 um gap) and 13 aF/um of fringe to the other-layer track one
# position away; one neighbour in the bench stands for both tracks on its side
length_um = 34.0
c_ground_ff = 2.6
c_neighbour_ff = 2.8
r_ohm = 18.0

[victim_track]
# the product track serves the victim case too
c_ground_ff = 2.6
c_neighbour_ff = 2.8
r_ohm = 18.0

[bitline]
# 9 more cells on the bitline (7 core rows and 2 dummy rows) at 3.85 fF each, the BL port capacitance of the
# extracted cim4t2t near VDD at tt_1p20_27 (ramp from VDD to VDD - 0.2 V); the bench's own cell, its
# precharge PMOS and its write driver are in the bench as devices
c_ff = 34.6

[wl_line]
# 7 more cells on the row's word line at 8.0 fF each, the full-swing WL port charge of the extracted cim4t2t
# over VDD at tt_1p20_27; Metal1, 37 um, 0.16 um wide, 0.135 ohm/sq
c_ff = 56.0
r_ohm = 31.0
