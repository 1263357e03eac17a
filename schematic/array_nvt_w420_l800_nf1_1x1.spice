* the native device at the kit's W 0.42 / L 0.8 bin, one segment in its dummy ring, body on the substrate
.subckt array_nvt_w420_l800_nf1_1x1 DA GA S VSS
XMN1 DA GA S VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.8 nf=1 m=1
.ends
