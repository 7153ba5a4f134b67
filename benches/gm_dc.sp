* zero-current offset of the Gm stage over its input and output levels, and its DC gain

.param vref=0.9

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
Vout out 0 1.0
X1 inp inn out nbias psource pcas ncas vdd vdd 0 ramp_gm

* The offset is the input difference at which the output current crosses
* zero on a DC sweep. The gain is the transconductance there times the
* output resistance, both from small steps about that point.
.control
let low = 1
let high = -1
foreach reference 0.9 1.2
  alterparam vref = $reference
  reset
  foreach level 0.9 1.05 1.2
    alter Vout dc = $level
    dc Vdiff -15m 15m 0.25m
    meas dc zero when i(Vout)=0
    let offset = zero * 1000
    echo "offset_mv = $&offset"
    if offset < low
      let low = offset
    end
    if offset > high
      let high = offset
    end
  end
end
let span = high - low
echo "offset_span_mv = $&span"

alterparam vref = 1.05
reset
alter Vout dc = 1.05
dc Vdiff -15m 15m 0.25m
meas dc zero when i(Vout)=0
let centre = zero * 1000
echo "centre_offset_mv = $&centre"
let transconductance = abs(deriv(i(Vout)))
set zero = $&zero
meas dc gm find transconductance at=$zero
set gm = $&gm
alter Vdiff dc = $zero
dc Vout 1.0 1.1 1m
let conductance = abs(deriv(i(Vout)))
meas dc go find conductance at=1.05
let gain_db = 20 * log10($gm / go)
let gm_us = $gm * 1e6
echo "gm_us = $&gm_us"
echo "gain_db = $&gain_db"
.endc
.end
