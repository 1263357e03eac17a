* the bias generator's PTAT mirror, MB4:MB3:MB11 = 2:2:20, common centroid with dummy ring
.subckt mirror_plvt_w2000_l8000_nf1_r2_2_20_2x12 DA DB DC G VDD
XMB4 DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 m=2
XMB3 DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 m=2
XMB11 DC G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 m=20
.ends
