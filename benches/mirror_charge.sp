* ratio error of the 1:3 charge source mirror at 1.1 uA

.param iref=1.1u vout=1.05

Vsupply vdd 0 {vdd}
Iref refin 0 {iref}
Vrefsense ref refin 0
Vout vo 0 {vout}
Vsense out vo 0

X1 ref out vdd vdd mirror_pfet_charge

.control
op
let error = (i(Vsense) / i(Vrefsense) / 3 - 1) * 100
let vref = (-v(ref))
set before = $&vref
let iref = i(Vrefsense)
echo "ratio_err_pct = $&error"

* gm/Id of the reference from a 2% step of its current
let istep = iref * 1.02
alter Iref dc = $&istep
op
let step = (-v(ref)) - $before
let gmid = ln(1.02) / step
echo "ref_gm_id = $&gmid"
.endc
.end
