* the bias generator's CTAT output mirror, MB7:MB12 = 2:6, common centroid with dummy ring
.subckt mirror_plvt_w2000_l8000_nf1_r2_6_2x4 DA DB G VDD
XMB7 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 m=2
XMB12 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 m=6
.ends
