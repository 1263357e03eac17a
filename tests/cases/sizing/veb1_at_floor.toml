[process]
un_cox = 1.0e-4
up_cox = 3.0e-5
vtn = 0.7
vtp = -0.8
lambda = 0.02
avtn0 = 0.01
avtp0 = 0.02
lmin = 0.5
lsf = 4

[[design]]
name = "case"
vdd = 1.2
vss = 0.0
veb1 = 0.1
veb3 = 0.2
veb5 = 0.15
veb6 = 0.15
it = 6e-6
i2 = 30e-6
ibias = 3e-6
a1 = 100
a3 = 100
