* a 5 V device
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1
.ends
