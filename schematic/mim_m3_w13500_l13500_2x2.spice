* 1.5 pF MIM capacitor at the size of opamp_cd's Cc, four unit plates in parallel
.subckt mim_m3_w13500_l13500_2x2 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 m=4
.ends
