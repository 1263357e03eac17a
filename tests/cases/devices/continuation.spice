* a transistor line carried over two continuations
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt
+ W=1 L=0.75
+ nf=1
.ends
