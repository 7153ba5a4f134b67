* res_two, extracted by Magic
.subckt res_two R1 R2 B
XR0 mid R2 B sky130_fd_pr__res_xhigh_po_0p69 w=0.69
XR1 R1 mid B sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=26
C0 R1 B 1.2e-15
.ends res_two
