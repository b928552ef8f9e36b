variant = "4t2t"
status = "estimate"
[product_track
length_um = 34
