* ring_ptap, extracted by Magic
.subckt ring_ptap VSS
.ends ring_ptap
