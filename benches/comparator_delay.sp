* delay of the comparator on the ramp's slopes through VH and VL, and its supply current

.param vh=1.2 vl=0.9

* NBIAS from one bias unit at I_REF, as the V/R bias gives it
Vsupply vdd 0 {vdd}
Iref vdd nbias 1.1u
XMb1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XMb2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* CMP_H sees RAMP rise through V_H' at 3.3 mV/ns, CMP_L sees it fall
* through V_L' at 30 mV/ns. Each has a supply of its own so that its
* current is read alone.
Vdd_h vdd_h 0 {vdd}
Vdd_l vdd_l 0 {vdd}
Vramp_h ramp_h 0 PWL(0 {vh - 0.066} 10n {vh - 0.066} 50n {vh + 0.066})
Vramp_l ramp_l 0 PWL(0 {vl + 0.3} 10n {vl + 0.3} 30n {vl - 0.3})
Vvh vhp 0 {vh}
Vvl vlp 0 {vl}
Xcmp_h ramp_h vhp out_h nbias vdd_h 0 ramp_comparator
Xcmp_l vlp ramp_l out_l nbias vdd_l 0 ramp_comparator

* LOADS
* the latch inputs that each output drives in ramp_control
Xload_h1 out_h load_h1 vdd 0 ramp_inv
Xload_h2 out_h vdd load_h2 vdd 0 ramp_nand2
Xload_l1 out_l vdd load_l1 vdd 0 ramp_and2_fast

.control
tran 5p 60n
let half = v(vdd)[0] / 2
set half = $&half
meas tran cross_h when v(ramp_h)=1.2 rise=1
meas tran trip_h when v(out_h)=$half rise=1
meas tran cross_l when v(ramp_l)=0.9 fall=1
meas tran trip_l when v(out_l)=$half rise=1
meas tran supply_h avg i(Vdd_h) from=5n to=10n
meas tran supply_l avg i(Vdd_l) from=5n to=10n
let rising_delay_ns = (trip_h - cross_h) * 1e9
let falling_delay_ns = (trip_l - cross_l) * 1e9
let supply_ua = -supply_h * 1e6
let supply_l_ua = -supply_l * 1e6
echo "rising_delay_ns = $&rising_delay_ns"
echo "falling_delay_ns = $&falling_delay_ns"
echo "supply_ua = $&supply_ua"
echo "supply_ua = $&supply_l_ua"
.endc
.end
