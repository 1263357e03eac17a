kit = "sky130A"

[[cell]]
primitive = "poly_res"
w = 0.35
l = 3.05
segments = 2

[[cell]]
primitive = "poly_res"
w = 0.69
l = 3.05
segments = 2

[[cell]]
primitive = "poly_res"
w = 1.41
l = 3.05
segments = 2

[[cell]]
primitive = "poly_res"
w = 2.85
l = 3.05
segments = 2

[[cell]]
primitive = "poly_res"
w = 5.73
l = 3.05
segments = 2
