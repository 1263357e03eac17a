* second stage of the op amp, M5 of 8 segments, in its dummy ring
.subckt array_plvt_w8000_l1000_nf1_2x4 DA GA S VDD
XM5 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 m=8
.ends
