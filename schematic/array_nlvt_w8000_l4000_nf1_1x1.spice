* the bias generator's MB5 and MB15, one segment in its dummy ring
.subckt array_nlvt_w8000_l4000_nf1_1x1 DA GA S VSS
XMB5 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 m=1
.ends
