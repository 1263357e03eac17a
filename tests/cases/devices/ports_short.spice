* a transistor line that lost its body node
.subckt top D G S B
XM1 D G S sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends
