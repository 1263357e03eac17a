* 8 kohm poly resistor at the size of the op amp's Rz, two segments in series
.subckt res_hpo_w350_l3050_s2 A B VSS
XR1 A J1 VSS sky130_fd_pr__res_high_po_0p35 L=3.05
XR2 J1 B VSS sky130_fd_pr__res_high_po_0p35 L=3.05
.ends
