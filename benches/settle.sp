* settle bench of the delay-compensated ramp, EN rising from the presets

.param extra_ns=0
.param max_step_ns=2
* DCH rising edges after EN, of which the measure reads the ten before the last,
* from the 13th period on (the 14th with extra delay).
.param periods={extra_ns > 0 ? 24 : 23}

Vsupply vdd 0 {vdd}
Vvh vh_ideal 0 1.2
Rvh vh_ideal vh 10k
Vvl vl_ideal 0 0.9
Rvl vl_ideal vl 10k
Ven en 0 PWL(0 0 20n 0 21n {vdd})
Vloop loopen 0 {vdd}
Cramp ramp 0 100f
Cdch dch 0 20f

X1 vdd 0 vh vl en loopen ramp dch cmph_out cmph_in cmpl_out cmpl_in ramp

* IDEAL DELAYS FROM EACH COMPARATOR TO THE LATCH
* At 0 ns each comparator drives its latch input straight, and the input of
* the event-driven path is held at ground, since its bridges would force a
* time point at every crossing. ngspice's .if cannot leave the path out,
* because any .if in the deck leaves parameters of the kit's models undefined.
Ehsense h_sense 0 cmph_out 0 {extra_ns > 0 ? 1 : 0}
Ahin [h_sense] [h_in] to_digital
Ahdelay h_in h_out extra_delay
Ahout [h_out] [h_delayed] to_analog
Rhdelayed h_delayed cmph_in {extra_ns > 0 ? 1 : 1e12}
Rhdirect cmph_out cmph_in {extra_ns > 0 ? 1e12 : 1}
Elsense l_sense 0 cmpl_out 0 {extra_ns > 0 ? 1 : 0}
Alin [l_sense] [l_in] to_digital
Aldelay l_in l_out extra_delay
Alout [l_out] [l_delayed] to_analog
Rldelayed l_delayed cmpl_in {extra_ns > 0 ? 1 : 1e12}
Rldirect cmpl_out cmpl_in {extra_ns > 0 ? 1e12 : 1}
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model extra_delay d_buffer(rise_delay={max(extra_ns * 1e-9, 1e-12)} fall_delay={max(extra_ns * 1e-9, 1e-12)})
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* Newton steps in the first operating point can overflow the kit's resistor
* expressions, and ngspice reports that as an error even when it recovers.
* Every bias node starts near its value: with the four above alone, gmin
* stepping found R_B's top at -2.5 kV in Monte Carlo sample 30 at tt.
.nodeset v(x1.x1.rb)=0.9 v(x1.x1.zero)=0.9 v(x1.x1.d1)=0.75 v(x1.x1.tail)=0.3 v(x1.pbias)=0.75
+ v(x1.nbias)=0.6 v(x1.nsink)=0.7 v(x1.psource)=0.6 v(x1.pcas)=0.45 v(x1.ncas)=0.85 v(x1.starting)=0

.save v(ramp) v(dch) i(Vsupply) v(x1.chs) v(x1.cls) v(x1.chh) v(x1.clh) v(x1.vhp) v(x1.vlp) v(x1.hs) v(x1.ls) v(en) v(x1.lh) v(x1.hh) v(vl) v(x1.x1.rb)

* A valley read to 1 mV needs the comparators' trip to 30 ps on a 33 mV/ns
* discharge. At 0 ns reltol 2e-4 keeps every period's peak and valley within
* 0.1 mV of reltol 1e-4 with 22% fewer time points, at tt_hot and in the
* Monte Carlo sample 31 where 5e-4 let single valleys jump by up to 5 mV.
* The event-driven delay path sees a crossing only at an analog time point,
* and at 5e-4 it moved single valleys by up to 6 mV, so with extra delay
* the runs keep 1e-4.
.param reltol={extra_ns > 0 ? 1e-4 : 2e-4}

* KLU takes about a quarter off the CPU time of the default sparse solver on
* this block, with the same peaks and valleys to 0.5 mV.
.option klu num_threads=1

* The delay bridges set trtol to 1, and every run keeps it. With the analog
* default of 7, single valleys moved by 1 to 3 mV at a 0.5 ns step and by up
* to 14 mV at 2 ns against a 0.05 ns reference.
.option trtol=1

* the reference runs of make reference set a finer step
.csparam max_step={max_step_ns * 1e-9}
.csparam reltol={reltol}
.csparam half={vdd / 2}
.csparam periods={periods}

.control
option reltol=$&reltol

* The first operating point. Newton fails first in every Monte Carlo sample
* at tt, and ngspice's dynamic gmin stepping ended sample 3 on a nonphysical
* point, R_B's top at -2469 V, where the res_xhigh_po voltage coefficient
* makes the resistance negative. The transient operating point (optran,
* 100 ns steps for up to 10 us with the sources held) finds that sample's
* point, R_B's top within 0.1 mV of a Newton solution at gmin 1e-9, but it
* diverged on two faulted netlists. So the usual way runs first, and where
* R_B's top is not near VL the run takes the transient operating point.
* Dynamic gmin stepping takes gmin down by 3 at a step instead of 10: at 10
* one step of Monte Carlo sample 10 of commit 04aca0f overflowed a kit
* resistor expression, which ngspice reports as an error although it
* recovers, and at 3 every settle run of that commit's CI run, its planted
* faults included, found its point without one (design runs of the
* operating point alone).
* Newton may also take up to 5000 iterations before gmin stepping starts.
* At the default 100, dynamic gmin stepping overflowed a kit resistor
* expression in Monte Carlo sample 39 once the devices carried their
* junctions. At 5000 that sample converges by Newton alone, and none of the
* 120 samples of the fixed seeds and of seeds 20261223 and 20261224 at tt
* printed an error or needed the transient operating point, with R_B's top
* within 9 uV of the points found before (design runs of the operating point
* alone).
option gminfactor=3
option itl1=5000
op
let rb_top = v(x1.x1.rb)

* At tt_cold with extra delay the 5000 iterations end on R_B's top near
* -2.3 kV, and the default 100 from a fresh start find the point. The reset
* also drops the reltol set above, so it is set again: at the default 1e-3
* single peaks at tt_cold with 2 ns moved by up to 2.7 mV against a 0.05 ns
* step at reltol 1e-4.
if (rb_top < 0.5) or (rb_top > 1.3)
  reset
  option reltol=$&reltol
  option itl1=100
  op
  let rb_top = v(x1.x1.rb)
end
if (rb_top < 0.5) or (rb_top > 1.3)
  echo "the top of R_B at $&rb_top V in the first operating point: the run takes the transient one"
  optran 1 0 0 100n 10u 0
end

* RUN COUNTED IN PERIODS
* The transient pauses at each edge of DCH and ends 25 ns after its last
* rising edge, so that every corner runs the same number of periods. DCH is
* high while EN is low, so the count starts where it first falls.
stop when v(dch) < $&half
tran 0.1n 10u 0 $&max_step
let rises = 0
while rises < $&periods
  if time[length(time) - 1] > 9.9u
    break
  end
  delete all
  stop when v(dch) > $&half
  resume
  let rises = rises + 1
  delete all
  if rises < $&periods
    stop when v(dch) < $&half
  else
    let tend = time[length(time) - 1] + 25n
    stop when time > $&tend
  end
  if time[length(time) - 1] > 9.9u
    break
  end
  resume
end
wrdata settle.txt v(ramp) v(dch) i(Vsupply) v(x1.chs) v(x1.cls) v(x1.chh) v(x1.clh) v(x1.vhp) v(x1.vlp) v(x1.hs) v(x1.ls) v(en) v(x1.lh) v(x1.hh) v(vl)
.endc
.end
