* smaller n-channel pair with a third device, XMC, whose gate and drain nets no segment joins
.subckt ccpair_nlvt_w3000_l1000_nf1_2x4 DA GA DB GB S VSS
XMA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=4
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=4
XMC DB GA S VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 m=4
.ends
