* p-channel common-centroid pair of two-finger segments at a ring length that broke li.5
.subckt ccpair_plvt_w3040_l1910_nf2_2x8 DA GA DB GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=6.08 L=1.91 nf=2 m=8
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=6.08 L=1.91 nf=2 m=8
.ends
