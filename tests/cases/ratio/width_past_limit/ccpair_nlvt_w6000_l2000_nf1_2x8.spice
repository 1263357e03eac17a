* deliberate test case: W of XMA scaled by 1.0102 (6 to 6.0612 um), XMB as drawn
.subckt ccpair_nlvt_w6000_l2000_nf1_2x8 DA GA DB GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=6.0612 L=2 nf=1 m=8
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 m=8
.ends
