.subckt res_two R1 R2 B
C0 R1 B 1.2e-15
.ends res_two
