* large p-channel common-centroid pair, tap rows inside the ring
.subckt ccpair_plvt_w6420_l3400_nf1_2x6 DA GA DB GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=6.42 L=3.4 nf=1 m=6
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=6.42 L=3.4 nf=1 m=6
.ends
