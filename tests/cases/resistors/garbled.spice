.subckt res_two R1 R2 B
XR1 R1 mid B sky130_fd_pr__res_xhigh_po_0p69 L=26
not a spice line
