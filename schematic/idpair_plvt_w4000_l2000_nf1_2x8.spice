* interdigitated p-channel pair, rows alternating A and B, with dummy ring
.subckt idpair_plvt_w4000_l2000_nf1_2x8 DA GA DB GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 m=8
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 m=8
.ends
