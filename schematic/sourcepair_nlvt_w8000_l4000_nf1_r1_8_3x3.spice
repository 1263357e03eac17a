* 1:8 pair of the bias generator, MB1 in the centre of MB2's eight segments, with a source each
.subckt sourcepair_nlvt_w8000_l4000_nf1_r1_8_3x3 DA GA SA DB GB SB VSS
XMB1 DA GA SA VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 m=1
XMB2 DB GB SB VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=1 m=8
.ends
