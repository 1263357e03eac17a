* bias mirror of the op amp at its drawn size, M8:M7:M6 = 4:8:40
.subckt mirror_nlvt_w4000_l3000_nf1_r4_8_40_4x13 DA DB DC G VSS
XM8 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4
XM7 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=8
XM6 DC G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=40
.ends
