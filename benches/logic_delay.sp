* delays of one delay tap and of the gates that time the sink and S_HS

Vsupply vdd 0 {vdd}
Vin qb 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd})

* q comes from a gate of the latch's size, as in ramp_control
Xdriver qb q vdd 0 ramp_inv

* CHAIN
* The first tap, the next tap as its load, the sink's and2 and the gates that
* open S_HS when t1 rises while t5 is still low and RUN is high.
Xtap q t1 vdd 0 ramp_delay
Xnext t1 t2 vdd 0 ramp_delay
Xsink q t1 sink vdd 0 ramp_and2_fast
Xhs t1 vdd hs_raw vdd 0 ramp_nand2_fast
Xrun hs_raw vdd hsb vdd 0 ramp_nand2_fast
Xdrive hsb hs vdd 0 ramp_inv_fast

* LOADS
* The sink's series switch (two fingers of 4 / 0.15) and the two fast
* inverters at the input of S_HS's bootstrap.
XMs1 0 sink 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
XMs2 0 sink 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1
Xload1 hs hs1 vdd 0 ramp_inv_fast
Xload2 hs hs2 vdd 0 ramp_inv_fast

.control
tran 2p 40n
let vhalf = v(vdd)[0] / 2
set half = $&vhalf
meas tran tap_rise trig v(q) val=$half rise=1 targ v(t1) val=$half rise=1
meas tran tap_fall trig v(q) val=$half fall=1 targ v(t1) val=$half fall=1
meas tran sink_on trig v(q) val=$half rise=1 targ v(sink) val=$half rise=1
meas tran sink_off trig v(q) val=$half fall=1 targ v(sink) val=$half fall=1
meas tran hs_open trig v(q) val=$half rise=1 targ v(hs) val=$half fall=1
let tap_rise_ns = tap_rise * 1e9
let tap_fall_ns = tap_fall * 1e9
let sink_on_ns = sink_on * 1e9
let sink_off_ns = sink_off * 1e9
let hs_open_ns = hs_open * 1e9
let hs_lead_ns = (sink_on - hs_open) * 1e9
echo "tap_rise_ns = $&tap_rise_ns"
echo "tap_fall_ns = $&tap_fall_ns"
echo "sink_on_ns = $&sink_on_ns"
echo "sink_off_ns = $&sink_off_ns"
echo "hs_open_ns = $&hs_open_ns"
echo "hs_lead_ns = $&hs_lead_ns"
.endc
.end
