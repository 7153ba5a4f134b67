* ramp top level for the supply split, with one gate cell and each kind of element

.subckt ramp_inv A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
.ends ramp_inv

.subckt ramp VDD VSS VH VL EN LOOPEN RAMP DCH CMPH_OUT CMPH_IN CMPL_OUT CMPL_IN
X1 VL pbias nbias psource pcas ncas starting VDD VSS ramp_bias
X23 nsink sinkd VSS VSS mirror_nfet_sink
X30 RAMP VSS VSS mim_ct
X31 RAMP vhp CMPH_OUT nbias VDD VSS ramp_comparator
X32 vlp RAMP CMPL_OUT nbias VDD VSS ramp_comparator
X37 psok psokb VDD VSS ramp_inv
X43 starting psokb ready VDD VSS ramp_nor2
X44 CMPH_IN CMPL_IN EN ready LOOPEN DCH sink hs hsb ls lsb hh hhb lh lhb pre preb prev prevb
+ prel prelb conn connb VDD VSS ramp_control
X45 RAMP chs hs hsb VDD VSS ramp_bootstrap
X47 chs chh hh hhb VDD VSS switch_tg_hold
X48 VH chh gmh nbias psource pcas ncas ready VDD VSS ramp_gm
X50 vhp VSS moscap_1p0
X51 RAMP cls ls lsb VDD VSS ramp_bootstrap
X54 VL clh gml nbias psource pcas ncas ready VDD VSS ramp_gm
X62 VL clh pre preb VDD VSS switch_tg_hold
XM2 RAMP pbias VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 mult=16 m=16
XM18 nsink pbias VDD VDD sky130_fd_pr__pfet_01v8 l=2 w=2 nf=1 mult=5 m=5
XM24 VSS nsink VSS VSS sky130_fd_pr__nfet_01v8 l=5 w=5 nf=1 mult=4 m=4
XM28 RAMP sink sinkd VSS sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 mult=2 m=2
XM33 psok psource VDD VDD sky130_fd_pr__pfet_01v8 l=8 w=2 nf=1 mult=2 m=2
XM42 boost psokb VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
.ends ramp
