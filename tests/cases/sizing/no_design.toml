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
