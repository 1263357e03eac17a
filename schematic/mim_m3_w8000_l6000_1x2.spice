* small MIM capacitor, two 8 x 6 um unit plates in parallel
.subckt mim_m3_w8000_l6000_1x2 TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 W=8 L=6 m=2
.ends
