kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "idd"
figure = "conv.idd_ma"
limit = 4
unit = "mA"
