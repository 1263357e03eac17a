* a call of a subckt with one node too many
.subckt top D G S B
XA D G S B B half
.ends

.subckt half D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends
