* the native device as M9 of opamp, which has no follower
.subckt opamp VDD VSS IN OUT
XM9_1 VDD IN OUT VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
.ends
