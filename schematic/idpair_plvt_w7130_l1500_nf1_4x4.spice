* interdigitated p-channel pair, four rows alternating A and B, at a ring length that broke li.5
.subckt idpair_plvt_w7130_l1500_nf1_4x4 DA GA DB GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=7.13 L=1.5 nf=1 m=8
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=7.13 L=1.5 nf=1 m=8
.ends
