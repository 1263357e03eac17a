* the native follower a step under its least length
.subckt opamp_cd VDD VSS IN OUT
XM9_1 VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
XM9_2 VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.49 nf=1
.ends
