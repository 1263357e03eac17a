* a primitive MOSFET on the kit's model
.subckt top D G S B
M1 D G S B sky130_fd_pr__nfet_01v8_lvt__model W=1 L=1
.ends
