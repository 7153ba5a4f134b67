.subckt ring_ptap VSS
.ends ring_ptap
