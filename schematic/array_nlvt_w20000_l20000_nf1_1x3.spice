* nfet_01v8_lvt 20/20 one-device array, three segments in their dummy ring with two tap rows
.subckt array_nlvt_w20000_l20000_nf1_1x3 DA GA S VSS
XA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 nf=1 m=3
.ends
