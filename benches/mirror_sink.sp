* ratio error of the 1:30 discharge sink mirror at 1.1 uA

.param iref=1.1u vout=0.9

Vsupply vdd 0 {vdd}
Iref vdd refin {iref}
Vrefsense refin ref 0
Vout vo 0 {vout}
Vsense vo out 0

X1 ref out 0 0 mirror_nfet_sink

.control
op
let error = (i(Vsense) / i(Vrefsense) / 30 - 1) * 100
let vref = v(ref)
set before = $&vref
let iref = i(Vrefsense)
echo "ratio_err_pct = $&error"

* gm/Id of the reference from a 2% step of its current
let istep = iref * 1.02
alter Iref dc = $&istep
op
let step = v(ref) - $before
let gmid = ln(1.02) / step
echo "ref_gm_id = $&gmid"
.endc
.end
