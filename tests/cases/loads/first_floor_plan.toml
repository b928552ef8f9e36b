# the loads file of commit f4034ad (the first floor plan), kept as a fixed input of the bench tests
# loads that the 8x8 array puts on one cim4t2t, for the cell benches
# estimates until the array is extracted; the array's extraction step will then write this file

variant = "4t2t"
status = "estimate"

[product_track]
# every track is straight and runs the column: 8 core rows and the dummy rows above and below,
# 10 x 3.53 um = 35.3 um, 0.2 um wide, Metal4 at even positions and Metal5 at odd, pitch 0.565 um.
# Scaled by 10/8 from the rc extraction of cim4t2t_column8 (signoff extract signoff/cim.toml
# cim4t2t_column8) less the lone cell's own product-line wiring (0.93 fF, signoff extract of cim4t2t).
# Metal5 track 3: 1.60 fF to each Metal5 track two positions away and 0.43 fF to each Metal4 track
# one position away, 2.03 fF a side over 28.2 um; 0.3 fF to static lines. The Metal4 tracks couple
# 1.97 fF a side with 0.75 fF to static lines. The Metal5 figures are taken, because the victim case
# of the cim bench is decided by the share of the track's capacitance that its neighbours hold; one
# neighbour in the bench stands for both tracks on its side.
length_um = 35.3
c_ground_ff = 0.4
c_neighbour_ff = 2.54
r_ohm = 19.0

[victim_track]
# the product track serves the victim case too
c_ground_ff = 0.4
c_neighbour_ff = 2.54
r_ohm = 19.0

[bitline]
# 9 more cells on the bitline (7 core rows and 2 dummy rows) at 2.60 fF each, the BL port capacitance of the
# extracted cim4t2t near VDD at tt_1p20_27 (doc/probes/port_loads.sp, BL ramped from VDD to VDD - 0.2 V);
# the bench's own cell, its precharge PMOS and its write driver are in the bench as devices
c_ff = 23.4

[in_line]
# 7 more cells on the row's IN line; each takes 1.73 fF at its IN pin with W = 1, its own product line
# following (1.15 fF with W = 0; doc/probes/port_loads.sp), and behind it 5.5 fF of product track and
# 2.9 fF of restorer input; Metal3, 8 x 4.52 um = 36.2 um, 0.2 um wide, 0.103 ohm/sq
c_ff = 70.8
r_ohm = 19.0

[wl_line]
# 7 more cells on the row's word line at 7.49 fF each, the full-swing WL port charge of the extracted cim4t2t
# over VDD at tt_1p20_27 (doc/probes/port_loads.sp); Metal1, 36.2 um, 0.16 um wide, 0.135 ohm/sq
c_ff = 52.4
r_ohm = 31.0
