kit = "sky130A"

[[cell]]
primitive = "mim"
w = 30.0
l = 30.005
rows = 1
columns = 2
