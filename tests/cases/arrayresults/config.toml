name = "cim"

[[spec]]
name = "read_split"
figure = "read.split_mv"
min = 50
unit = "mV"

[[spec]]
name = "array_hold"
figure = "array_hold.move_mv"
max = 120
unit = "mV"
corners = ["tt_1p20_27", "ss_1p08_m40", "fs_1p32_85"]

[[spec]]
name = "array_read_disturb"
figure = "array_rw.disturb_v"
max = 0.3
unit = "V"
corners = ["tt_1p20_27", "ss_1p08_m40", "sf_1p08_85"]

[[spec]]
name = "array_read_split"
figure = "array_rw.split_mv"
min = 50
unit = "mV"
corners = ["tt_1p20_27", "ss_1p08_m40", "sf_1p08_85"]

[[spec]]
name = "array_read_flip"
figure = "array_rw.flips"
max = 0
corners = ["tt_1p20_27", "ss_1p08_m40", "sf_1p08_85"]

[[spec]]
name = "array_hold_mc"
figure = "array_hold.move_mv"
max = 120
unit = "mV"
samples = 2
corners = ["fs_1p32_85"]
