kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "conv.gain_db"
min = -10

[[spec]]
name = "gain"
figure = "conv_choke.gain_db"
min = -10
