* ring_ntap, extracted by Magic
.subckt ring_ptap VSS
Cw0 VSS untied_substrate 3.75643e-15
Rfloat0 untied_substrate 0 1e15
.ends ring_ptap
