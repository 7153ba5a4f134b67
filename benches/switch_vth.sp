* operating point of one finger of each switch, held on at vin with no current

.param vin=0.9

Vsupply vdd 0 {vdd}
Vphi phi 0 {vdd}
Vphib phib 0 0
Vin in 0 {vin}
Vinh inh 0 {vin}

X1 in out phi phib 0 switch_nfet_sampler
X2 inh outh phi phib vdd 0 switch_tg_hold
Rout out in 1meg
Routh outh inh 1meg

.control
op
let n_vth = @m.x1.xsn1.msky130_fd_pr__nfet_01v8[vth]
let n_gds = @m.x1.xsn1.msky130_fd_pr__nfet_01v8[gds]
let n_vgsteff = @m.x1.xsn1.msky130_fd_pr__nfet_01v8[vgsteff]
let hn_vth = @m.x2.xsn1.msky130_fd_pr__nfet_01v8[vth]
let hn_gds = @m.x2.xsn1.msky130_fd_pr__nfet_01v8[gds]
let hn_vgsteff = @m.x2.xsn1.msky130_fd_pr__nfet_01v8[vgsteff]
let hp_vth = @m.x2.xsp1.msky130_fd_pr__pfet_01v8[vth]
let hp_gds = @m.x2.xsp1.msky130_fd_pr__pfet_01v8[gds]
let hp_vgsteff = @m.x2.xsp1.msky130_fd_pr__pfet_01v8[vgsteff]
echo "n_vth = $&n_vth"
echo "n_gds = $&n_gds"
echo "n_vgsteff = $&n_vgsteff"
echo "hn_vth = $&hn_vth"
echo "hn_gds = $&hn_gds"
echo "hn_vgsteff = $&hn_vgsteff"
echo "hp_vth = $&hp_vth"
echo "hp_gds = $&hp_gds"
echo "hp_vgsteff = $&hp_vgsteff"

.endc
.end
