* n-channel common-centroid pair of two-finger segments at a ring length that broke li.5
.subckt ccpair_nlvt_w6050_l3660_nf2_2x8 DA GA DB GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=12.1 L=3.66 nf=2 m=8
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=12.1 L=3.66 nf=2 m=8
.ends
