.subckt ring_ntap VSS
.ends ring_ntap
