* a native device inside a subckt that opamp_cd calls as M9
.subckt opamp_cd VDD VSS IN OUT
XM9 VDD IN OUT VSS follower
.ends

.subckt follower D G S B
XM1 D G S B sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1
.ends
