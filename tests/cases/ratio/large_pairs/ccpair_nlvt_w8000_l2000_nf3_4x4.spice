* deliberate test case: m of XMA scaled by 1.012 (8 to 8.096), XMB as drawn
.subckt ccpair_nlvt_w8000_l2000_nf3_4x4 DA GA DB GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=2 nf=3 m=8.096
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=2 nf=3 m=8
.ends
