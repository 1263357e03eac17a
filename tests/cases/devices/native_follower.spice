* opamp_cd with its native follower M9 at the kit's least length, above a thin-oxide device
.subckt opamp_cd VDD VSS IN OUT
XM5_1 IN IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=3 nf=1
XM9_1 VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
XM9_2 VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
.ends
