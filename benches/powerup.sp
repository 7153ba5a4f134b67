* power-up bench of the delay-compensated ramp, EN tied high while VDD ramps from 0 V in 1 us

Vsupply vdd 0 PWL(0 0 1u {vdd})
Vvh vh_ideal 0 1.2
Rvh vh_ideal vh 10k
Vvl vl_ideal 0 0.9
Rvl vl_ideal vl 10k
Ven en vdd 0
Vloop loopen vdd 0
Cramp ramp 0 100f
Cdch dch 0 20f

X1 vdd 0 vh vl en loopen ramp dch cmph_out cmph_in cmpl_out cmpl_in ramp

* COMPARATORS STRAIGHT TO THE LATCH
Vhwire cmph_in cmph_out 0
Vlwire cmpl_in cmpl_out 0

.save v(ramp) v(dch) i(Vsupply) v(x1.chs) v(x1.cls) v(x1.chh) v(x1.clh) v(x1.vhp) v(x1.vlp) v(x1.hs) v(x1.ls) v(en) v(x1.lh) v(x1.hh) v(vl)

* the ramp from 0 V and 30 periods of 101 ns after it
* A valley read to 1 mV needs the comparators' trip to 30 ps on a 33 mV/ns
* discharge, which the default tolerance does not give.
.option reltol=1e-4

* KLU takes about a quarter off the CPU time of the default sparse solver on
* this block, with the same peaks and valleys to 0.5 mV.
.option klu num_threads=1

* trtol 1 as in the settle bench, where the analog default of 7 moved single
* valleys by 1 to 3 mV at a 0.5 ns step and by up to 14 mV at 2 ns.
.option trtol=1

.control
tran 0.1n 4.05u 0 2n
wrdata powerup.txt v(ramp) v(dch) i(Vsupply) v(x1.chs) v(x1.cls) v(x1.chh) v(x1.clh) v(x1.vhp) v(x1.vlp) v(x1.hs) v(x1.ls) v(en) v(x1.lh) v(x1.hh) v(vl)
.endc
.end
