* mim_m3_w12100_l12100_2x2 test case, in the form of Magic's extraction
.subckt mim_m3_w12100_l12100_2x2 TOP BOT
X0 TOP__label0xt2 BOT__label8xt1 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X1 TOP__label0xt0 BOT__label8xt1 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X2 TOP__label0xt3 BOT__label8xt0 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X3 TOP__label0xt1 BOT__label8xt0 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
Rw0 TOP TOP__label0xt1 0.0055
Cw0 BOT__label8xt0 TOP__label0xn0 12e-15
Cw1 BOT__label8xt1 TOP__label0xt1 13e-15
Cw2 BOT__label8xt0 untied_substrate 6e-15
Cw3 TOP__label0xt1 untied_substrate 1e-15
Rsubstrate untied_substrate 0 1m
.ends mim_m3_w12100_l12100_2x2
