* deliberate test case: m of XMB scaled by 1.015 (8 to 8.12), XMA as drawn
.subckt ccpair_nlvt_w6000_l2000_nf1_2x8 DA GA DB GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 m=8
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 m=8.12
.ends
