* bias mirror of opamp_cd at its drawn size, M8:M7:M6:M10 = 4:12:12:24
.subckt mirror_nlvt_w4000_l3000_nf1_r4_12_12_24_4x13 DA DB DC DE G VSS
XM8 DA G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=4
XM7 DB G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=12
XM6 DC G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=12
XM10 DE G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=3 nf=1 m=24
.ends
