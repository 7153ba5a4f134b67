* small-signal capacitance of a MOS capacitor array, G to VSS, at a DC gate voltage

.param vg=1.2

Vg g 0 DC {vg} AC 1
X1 g 0 moscap_1p5

.control
ac lin 1 100k 100k
let c = -imag(i(Vg)) / (2 * pi * 100e3) * 1e12
echo "c_pf = $&c"
.endc
.end
