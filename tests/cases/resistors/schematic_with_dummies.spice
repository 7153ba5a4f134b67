.subckt res_two R1 R2 B
XR1 R1 mid B sky130_fd_pr__res_xhigh_po_0p69 L=26 mult=1
XR2 mid R2 B sky130_fd_pr__res_xhigh_po_0p69 L=30 mult=1
XD1 B B B sky130_fd_pr__res_xhigh_po_0p69 L=26 mult=1
XD2 B B B sky130_fd_pr__res_xhigh_po_0p69 L=26 mult=1
.ends res_two
