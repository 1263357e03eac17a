* the bias generator's start-up switch MB16, one segment in its dummy ring
.subckt array_nlvt_w420_l1000_nf1_1x1 DA GA S VSS
XMB16 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 m=1
.ends
