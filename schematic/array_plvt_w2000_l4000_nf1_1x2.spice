* the bias generator's VSG sensor MB6, two segments in their dummy ring
.subckt array_plvt_w2000_l4000_nf1_1x2 DA GA S VDD
XMB6 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 m=2
.ends
