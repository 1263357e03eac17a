kit = "sky130A"

[[cell]]
primitive = "poly_res"
w = 0.355
l = 3.05
segments = 2
