* the native device as M5 of opamp_cd, which is not its follower
.subckt opamp_cd VDD VSS IN OUT
XM9_1 VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
XM5_1 OUT IN VSS VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
.ends
