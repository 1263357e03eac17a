* second stage of opamp_cd, M5 of 2 segments, in its dummy ring
.subckt array_plvt_w8000_l1000_nf1_1x2 DA GA S VDD
XM5 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=2
.ends
