.subckt ring_ptap VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ring_ptap
