* input offset of the Gm input pair at a 1 uA tail

.param vcm=0.9 tail=1u gain=1e10

Vdrain vd 0 1.2
Vd1 vd d1 0
Vd2 vd d2 0
Vg1 g1 0 {vcm}
Bg2 g2 0 V = {vcm} + {gain} * (i(Vd1) - i(Vd2))
Itail s 0 {tail}
Rdummy vdd 0 1meg
Vsupply vdd 0 {vdd}

X1 d1 d2 g1 g2 s 0 pair_nfet_quad_gm

.control
op
let offset = (v(g2) - v(g1)) * 1000
let current = (i(Vd1) + i(Vd2)) * 1e6
echo "offset_mv = $&offset"
echo "tail_ua = $&current"
.endc
.end
