.subckt ring_ptap VSS VDD
.ends ring_ptap
