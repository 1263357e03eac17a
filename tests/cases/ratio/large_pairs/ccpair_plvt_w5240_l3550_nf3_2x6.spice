* deliberate test case: m of XMA scaled by 1.004 (6 to 6.024), XMB as drawn
.subckt ccpair_plvt_w5240_l3550_nf3_2x6 DA GA DB GB S VDD
XMA DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=15.72 L=3.55 nf=3 m=6.024
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt W=15.72 L=3.55 nf=3 m=6
.ends
