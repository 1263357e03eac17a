* deliberate test case: m of XMA scaled by 1.005 (4 to 4.02), XMB as drawn
.subckt ccpair_plvt_w2000_l1000_nf1_2x4 DA GA DB GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 m=4.02
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 m=4
.ends
