* second stage of opamp_cd, M5 of 4 segments, in its dummy ring
.subckt array_plvt_w8000_l3000_nf1_1x4 DA GA S VDD
XM5 DA GA S VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=3 nf=1 m=4
.ends
