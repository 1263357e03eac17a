* a subckt that takes the name of an allowed transistor
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends

.subckt sky130_fd_pr__nfet_01v8_lvt D G S B
XR1 D S B sky130_fd_pr__res_high_po_0p35 L=1
.ends
