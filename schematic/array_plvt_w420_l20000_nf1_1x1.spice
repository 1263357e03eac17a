* the bias generator's start-up pull-up MB13 and MB14, one segment in its dummy ring
.subckt array_plvt_w420_l20000_nf1_1x1 DA GA S VDD
XMB13 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 m=1
.ends
