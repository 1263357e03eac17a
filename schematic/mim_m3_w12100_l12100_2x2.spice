* 1.2 pF MIM capacitor at the size of the op amp's Cc, four unit plates in parallel
.subckt mim_m3_w12100_l12100_2x2 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 m=4
.ends
