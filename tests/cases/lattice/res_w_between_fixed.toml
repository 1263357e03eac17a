kit = "sky130A"

[[cell]]
primitive = "poly_res"
w = 1.0
l = 3.05
segments = 2
