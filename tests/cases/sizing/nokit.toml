[process]
name = "nokit"
lmin = 0.35
lsf = 4

[[design]]
name = "case"
vdd = 1.2
vss = 0.0
veb1 = 0.15
veb3 = 0.2
veb5 = 0.15
veb6 = 0.15
it = 6e-6
i2 = 30e-6
ibias = 3e-6
a1 = 100
a3 = 100
