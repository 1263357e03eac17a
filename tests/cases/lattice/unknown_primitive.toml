kit = "sky130A"

[[cell]]
primitive = "varactor"
w = 2.0
l = 2.0
