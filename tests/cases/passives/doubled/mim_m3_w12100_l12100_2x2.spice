* stand-in for the bench's tests: eight unit plates in place of four, so twice the capacitance
.subckt mim_m3_w12100_l12100_2x2 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=8
.ends
