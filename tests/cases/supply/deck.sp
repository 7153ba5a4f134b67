* settle deck cut down for the supply split

.include cells.spice
.param vdd=1.8
Vsupply vdd 0 {vdd}
X1 vdd 0 vh vl en loopen ramp dch cmph_out cmph_in cmpl_out cmpl_in ramp
.save v(ramp) v(dch) i(Vsupply)

.control
tran 0.1n 1u
wrdata settle.txt v(ramp) v(dch) i(Vsupply)
.endc
.end
