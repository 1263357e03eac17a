* p-channel mirror at 1:2, common centroid with dummy ring
.subckt mirror_plvt_w2000_l1000_nf1_r2_4_2x3 DA DB G VDD
XMA DA G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 m=2
XMB DB G VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 m=4
.ends
