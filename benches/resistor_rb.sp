* resistance of res_rb from R1 to R2 at 10 mV, body and R2 at ground

Vforce r1 0 DC 0.01
Vsense r2 0 DC 0
X1 r1 r2 0 res_rb

.control
op
let r_kohm = 0.01 / i(Vsense) / 1000
echo "r_kohm = $&r_kohm"
.endc
.end
