* smaller n-channel pair with m one over the drawn segments for XMA and one under for XMB
.subckt ccpair_nlvt_w3000_l1000_nf1_2x4 DA GA DB GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=5
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=3
.ends
