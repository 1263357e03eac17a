* the bias generator's MOS capacitor MB10, twelve 10/10 segments in their dummy ring
.subckt array_nlvt_w10000_l10000_nf1_3x4 DA GA S VSS
XMB10 DA GA S VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=10 nf=1 m=12
.ends
