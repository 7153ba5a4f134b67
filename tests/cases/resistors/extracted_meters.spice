.subckt res_two R1 R2 B
XR0 mid R2 B sky130_fd_pr__res_xhigh_po_0p69 w=0.69u l=30u
XR1 R1 mid B sky130_fd_pr__res_xhigh_po w=6.9e-07 l=2.6e-05
.ends res_two
