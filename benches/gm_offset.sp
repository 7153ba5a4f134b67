* zero-current input offset of a Gm stage against its output voltage

.param vref=0.9

Vsupply vdd 0 {vdd}
Vref inp 0 {vref}
Vdiff inn inp 0
Vout out 0 1.0
Vvl vl 0 0.9
Xbias vl pbias nbias psource pcas ncas starting vdd 0 ramp_bias
* READY tied high: the lift of the mirror gates stays off
X1 inp inn out nbias psource pcas ncas vdd vdd 0 ramp_gm

* The whole block sits beside the stage, held off by EN, because signoff
* runs a deck only where it places the configured cell.
Vvh vh 0 1.2
X2 vdd 0 vh vl 0 0 idle_ramp idle_dch idle_h idle_h idle_l idle_l ramp

.nodeset v(xbias.rb)=0.9 v(pbias)=0.8 v(nbias)=0.6

* The offset is the input difference at which the output current crosses
* zero, found on a DC sweep, because a feedback source around a gain near
* 10^4 does not converge at every corner.
.control
foreach reference 0.9 1.2
  alterparam vref = $reference
  reset
  foreach level 0.9 1.0 1.1 1.2
    alter Vout dc = $level
    dc Vdiff -30m 30m 0.2m
    meas dc zero when i(Vout)=0
    let offset = zero * 1000
    echo "offset_mv = $&offset"
  end
end
.endc
.end
