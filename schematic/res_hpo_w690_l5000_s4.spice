* poly resistor of 0.69 um strips, four segments in series
.subckt res_hpo_w690_l5000_s4 A B VSS
XR1 A J1 VSS sky130_fd_pr__res_high_po_0p69 L=5
XR2 J1 J2 VSS sky130_fd_pr__res_high_po_0p69 L=5
XR3 J2 J3 VSS sky130_fd_pr__res_high_po_0p69 L=5
XR4 J3 B VSS sky130_fd_pr__res_high_po_0p69 L=5
.ends
