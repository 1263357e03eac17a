
[process]
un_cox = 0.0001
up_cox = 3.3333333333e-05   # 1/30000, which the sheet displays as 3.33E-05
vtn = 0.75
vtp = -0.75
lambda = 0.01
avtn0 = 0.025
avtp0 = 0.025
lmin = 0.6
lsf = 4.0

# The parameters region also prints A1 = 400 um2 and A3 = 400 um2; each design row enters its own gate areas.

[[design]]
name = "1"
vdd = 2.5
vss = -2.5
veb1 = 1.0
veb3 = 1.0
veb5 = 1.0
veb6 = 1.0
it = 0.001   # A, the sheet's 1 mA
i2 = 0.001   # A, the sheet's 1 mA
ibias = 0.001   # A, the sheet's 1 mA
a1 = 200.0
a3 = 200.0

[[design]]
name = "2"
vdd = 2.5
vss = -2.5
veb1 = 0.5
veb3 = 0.5
veb5 = 0.5
veb6 = 0.5
it = 0.001   # A, the sheet's 1 mA
i2 = 0.001   # A, the sheet's 1 mA
ibias = 0.001   # A, the sheet's 1 mA
a1 = 100.0
a3 = 100.0
