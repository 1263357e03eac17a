* load pair of the op amp at its drawn size, M3 and M4 of 16 segments each
.subckt ccpair_plvt_w4000_l2000_nf1_4x8 DA GA DB GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 m=16
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 m=16
.ends
