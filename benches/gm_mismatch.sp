* zero-current offset of the Gm stage at mid-range, for its mismatch

.param vref=1.05

* BIAS
* Each bias node from a diode of the V/R bias's size at the current that
* ramp_bias gives it.
Vsupply vdd 0 {vdd}
Inbias vdd nbias 1.1u
XMn1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
XMn2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
Ipsource psource 0 0.55u
XMp1 psource psource vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1
XMp2 psource psource vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1
Ipcas pcas 0 0.55u
XMc1 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=1 nf=1
Incas vdd ncas 0.55u
XMc2 ncas ncas 0 0 sky130_fd_pr__nfet_01v8 L=20 W=1 nf=1

* STAGE
* READY is high, so the lift of the mirror gates is off.
Vref inp 0 {vref}
Vdiff inn inp 0
Vout out 0 1.05
X1 inp inn out nbias psource pcas ncas vdd vdd 0 ramp_gm

.control
dc Vdiff -12m 12m 0.5m
meas dc zero when i(Vout)=0
let offset = zero * 1000
echo "offset_mv = $&offset"
.endc
.end
