* res_two, in the form Magic writes: no w, B third, upper terminal first
.subckt res_two R1 R2 B
X0 net_8_19_28 R2 B sky130_fd_pr__res_xhigh_po_0p69 l=30
X1 B B B sky130_fd_pr__res_xhigh_po_0p69 l=26
X2 net_8_19_28 R1 B sky130_fd_pr__res_xhigh_po_0p69 l=26
X3 B B B sky130_fd_pr__res_xhigh_po_0p69 l=26
.ends res_two
