* zero-current input offset of a Gm stage against its output voltage

.param vref=0.9 gain=1e10

Vsupply vdd 0 {vdd}
Vref inp 0 {vref}
Bin inn 0 V = {vref} + {gain} * i(Vout)
Vout out 0 1.0
Itail_ref vdd nbias 1.1u
Xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
Xbias2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

X1 inp inn out nbias vdd 0 ramp_gm

* The whole block sits beside the stage, held off by EN, because signoff
* runs a deck only where it places the configured cell.
Vvh vh 0 1.2
X2 vdd 0 vh inp 0 0 idle_ramp idle_dch idle_h idle_h idle_l idle_l ramp

.control
foreach level 0.9 1.0 1.1 1.2
  alter Vout dc = $level
  op
  let offset = (v(inn) - v(inp)) * 1000
  echo "offset_mv = $&offset"
end
.endc
.end
