* p-channel pair at 4:4 with a source each, common centroid with dummy ring
.subckt sourcepair_plvt_w2000_l1000_nf1_r4_4_2x4 DA GA SA DB GB SB VDD
XMA DA GA SA VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 m=4
XMB DB GB SB VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 m=4
.ends
