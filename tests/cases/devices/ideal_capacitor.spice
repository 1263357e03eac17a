* an ideal capacitor beside the kit's MIM capacitor
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XC1 D S sky130_fd_pr__cap_mim_m3_1 W=10 L=10
C1 D S 1p
.ends
