* input pair of opamp_cd, M1 and M2, common centroid with dummy ring
.subckt ccpair_nlvt_w6000_l2000_nf1_2x12 DA GA DB GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 m=12
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1 m=12
.ends
