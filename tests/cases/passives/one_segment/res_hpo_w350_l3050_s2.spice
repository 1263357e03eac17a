* stand-in for the bench's tests: one segment in place of two, so half the resistance
.subckt res_hpo_w350_l3050_s2 A B VSS
XR1 A B VSS sky130_fd_pr__res_high_po_0p35 L=3.05
.ends
