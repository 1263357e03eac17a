* Rz of opamp_cd, two 10 um strips
.subckt res_hpo_w350_l10000_s2 A B VSS
XR1 A J1 VSS sky130_fd_pr__res_high_po_0p35 L=10
XR2 J1 B VSS sky130_fd_pr__res_high_po_0p35 L=10
.ends
