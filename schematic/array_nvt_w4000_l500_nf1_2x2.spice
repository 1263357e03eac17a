* opamp_cd's follower M9 at its drawn size: four native 4/0.5 segments in their dummy ring, body on the substrate
.subckt array_nvt_w4000_l500_nf1_2x2 DA GA S VSS
XM9 DA GA S VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 nf=1 m=4
.ends
