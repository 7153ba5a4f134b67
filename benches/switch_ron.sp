* on-resistance of the valley sampling switch, held on, at a small current about vin

.param vin=0.9

Vphi phi 0 {vdd}
Vphib phib 0 0
Vin in 0 {vin}
Iforce out 0 0

X1 in out phi phib 0 switch_nfet_sampler

.control
* A first pass at 100 nA estimates ron, then the current is set for 1 mV
* across the switch, so that an off switch is also measured at small VDS.
dc Iforce -100n 100n 200n
let current = 1m / abs((v(out)[0] - v(out)[1]) / 200n)
let low = -current
let step = 2 * current
let stop = 1.5 * current
set low = $&low step = $&step stop = $&stop
dc Iforce $low $stop $step
let ron_kohm = (v(out)[0] - v(out)[1]) / $step / 1000
echo "ron_kohm = $&ron_kohm"
.endc
.end
