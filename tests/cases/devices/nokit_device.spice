* a transistor of a kit that is not on this machine
.subckt top D G S B
XM1 D G S B nokit_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends
