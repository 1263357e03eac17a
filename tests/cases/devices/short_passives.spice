* passives at lengths under the transistors' least length
.subckt top D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XC1 D S sky130_fd_pr__cap_mim_m3_1 W=2 L=0.3
XR1 D S B sky130_fd_pr__res_high_po_0p35 L=0.2
.ends
