[[spec]]
name = "hold"
figure = "hold.move_mv"
max = 120
unit = "mV"

[[spec]]
name = "read_split"
figure = "read.split_mv"
min = 50
unit = "mV"

[[spec]]
name = "hold_mc"
figure = "hold.move_mv"
max = 120
unit = "mV"
samples = 3
corners = ["tt_1p08_27"]

[[spec]]
name = "array_hold"
figure = "array_hold.move_mv"
max = 120
unit = "mV"

[[spec]]
name = "read_energy"
figure = "read.energy_fj"
unit = "fJ"
stretch = true
