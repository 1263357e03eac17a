* MOS capacitor MB10 of the bias generator, 3 segments in its dummy ring
.subckt array_nlvt_w20000_l20000_nf1_1x3 DA GA S VSS
XMB10 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=20 nf=1 m=3
.ends
