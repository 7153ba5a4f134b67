* mim_0p1 capacitance TOP to BOT at 100 kHz, from the current into BOT alone
Vtop top 0 DC 0 AC 1
Vbot bot 0 DC 0
X1 top bot 0 mim_0p1

.control
ac lin 1 100k 100k
let c = imag(i(Vbot)) / (2 * pi * 100e3) * 1e15
echo "c_ff = $&c"
.endc
.end
