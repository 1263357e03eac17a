kit = "sky130A"

[[cell]]
primitive = "mim"
w = 30.005
l = 30.0
rows = 1
columns = 2
