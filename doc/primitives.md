# Primitives

The primitives are drawn with klayout.db from their arguments, and each one writes its SPICE subcircuit from the same arguments, apart from the drawing. Every transistor primitive sits in its own guard ring, a p-tap ring on VSS for NMOS and an n-tap ring in n-well on VDD for PMOS. Matched rows end in a dummy finger whose gate and outer diffusion are tied to the ring.

The characterisation figures below come from the extracted netlists of `signoff run signoff/primitives.toml`, at the corners of the primitives' limits file (tt, ss_cold and ff_hot). The switch thresholds that the hand formula uses are the exception, because they come from schematic runs of the switch_vth bench, as the sampling switch section says. The tables between the figure markers are written by `python3 -m clampedramp.datasheet build/signoff/primitives/spec/values.csv --doc doc/primitives.md`, which also holds each kind of figure to its hand calculation and fails when the two differ by more than a factor of 1.5. The characterisation rows are stretch rows, so they are printed by every signoff run and gate nothing.

## Current mirror

A mirror is a single row of unit finger pairs (S g D g S), so neighbouring units share a source strip. The units are ordered symmetrically about the row centre. A symmetric order needs at most one odd unit count, so a ratio such as 1:3 is drawn as 2:6. The reference is diode connected, and one dummy finger closes each end of the row.

| Cell | Device | Unit W x L (um) | Ratio | Units drawn |
| --- | --- | --- | --- | --- |
| mirror_nfet_sink | nfet_01v8 | 0.42 x 0.5, two fingers | 1:30 | 1 + 30 |
| mirror_pfet_charge | pfet_01v8 | 2 x 2, two fingers | 1:3 | 2 + 6 |
| mirror_nfet_long | nfet_01v8 | 2 x 8, two fingers | 1:1 | 2 + 2 |
| mirror_pfet_min | pfet_01v8 | 0.42 x 0.15, two fingers | 1:1 | 2 + 2 |

The ramp uses the 1:30 sink for I_DCH and the 1:3 source for I_CH, both from I_REF = 1.1 uA. The benches force I_REF into the reference and hold the output at 0.9 V (sink) or 1.05 V (source), which is mid-ramp. The sink's systematic error of +3 to +5% comes from its output sitting above the reference drain, which the short units feel more than long ones would. Both loops of the ramp absorb a slope error of this size.

The hand value is Pelgrom's law with the kit's vth0 mismatch slope (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 in the kit's continuous model), each finger varying on its own, multiplied by the reference's gm/Id. The nfet_01v8 subcircuit scales its vth0 shift, mismatch included, by a factor of W and L, which is 2.19 for the sink's 0.42 x 0.5 um fingers, and the hand value carries it. The hand comparison reads each mirror's W, L and finger counts from the cell itself. The bench finds gm/Id from a second operating point at 2% more reference current. The sink uses narrow, short units so that its output leaves triode with little channel charge at each turn-on in the ramp, at the price of a ratio error sigma near 20%, which the ramp's loops absorb.

## MOS capacitor array

`moscap()` draws rows by columns of nfet_01v8 gates of W x L between G (the top plate) and VSS. Source, drain and body are all on VSS, and the array sits in a p-tap ring on VSS. The units of a row share diffusion, the gate buses of the rows are joined by met1 risers, and each row's VSS bus is strapped to the ring. LVS keeps these devices, because their gate is a net of its own, and compares their summed W. An array whose narrower side would put its middle more than 15 um from the ring (lu.2) is refused.

| Port | Role |
| --- | --- |
| G | top plate, the gate of every unit |
| VSS | source, drain, body and ring |

| Cell | Unit W x L (um) | Array | Outline (um) |
| --- | --- | --- | --- |
| moscap_1p5 | 4 x 4 | 4 columns by 3 rows | 19.96 x 21.13 |
| moscap_small | 0.42 x 0.15 | 2 columns by 1 row | 3.06 x 4.31 |

`moscap_1p5` is C_HMOS and C_LMOS of the ramp, biased in inversion at 0.9 V to 1.2 V. The bench (benches/moscap_cv.sp) measures the small-signal capacitance from G to VSS at 100 kHz with the gate held at V_G. From 0.9 V to 1.2 V the capacitance lies between 1.454 pF (ff_hot, 0.9 V) and 1.522 pF (ss_cold, 1.2 V), within 3.1% of 1.5 pF at all three corners. At 0.6 V, about 60 mV above the threshold of a unit, it is 13% to 20% lower than at 1.2 V.

The hand value is Cox W L with toxe = 4.148 nm, the value of every bin of the kit's nfet_01v8 model, which gives 8.32 fF/um2. The inversion-layer capacitance (the model's charge centroid) takes about 8% of it, and overlap and wiring add back about 3%. For `moscap_small` the overlap and wiring are as large as the gate itself, so the oxide estimate does not apply there and is not held.

## Sampling switch

`switch(name, kind, w, l, fingers, w_p, ring)` draws a switch between IN and
OUT with a dummy of half its gate area on each side. The switch has `fingers`
fingers of width `w`, and each dummy is a diffusion island of its own with
`fingers / 2` fingers of the same W and L. The IN dummy has both diffusions on
IN and the OUT dummy both on OUT, and their gates take the inverted phase. The
finger count must be even. A transmission gate puts its NMOS and PMOS halves
in rings of their own, side by side, and joins IN, OUT, PHI and PHIB on met2
across both rings. `w_p` sets the PMOS finger width of a tg and defaults to `w`.

| Kind | Switch gate | Dummy gate | Ring | Ports |
| --- | --- | --- | --- | --- |
| nfet | PHI | PHIB | p-tap on VSS | IN OUT PHI PHIB VSS |
| pfet | PHIB | PHI | n-tap in n-well on VDD | IN OUT PHI PHIB VDD |
| tg | PHI (NMOS), PHIB (PMOS) | PHIB (NMOS), PHI (PMOS) | one of each | IN OUT PHI PHIB VDD VSS |

| Cell | Kind | W x L per finger (um) | Switch fingers | Use |
| --- | --- | --- | --- | --- |
| switch_nfet_sampler | nfet | 3 x 0.15 | 4 (W = 12 um) | plain sampler, the case for bootstrapping (DR6) |
| switch_tg_hold | tg | 2 x 0.15 in each half | 2 (W = 4 um each) | hold switch |
| switch_pfet_wide | pfet | 6 x 0.5 | 8 (W = 48 um) | the wide end of the range |

The benches `benches/switch_ron.sp` and `benches/switch_ron_tg.sp` hold the
switch on with PHI at VDD and PHIB at 0, put IN at vin and force a current
into OUT. A first pass at 100 nA sets the current for about 1 mV across the
switch, so that a switch that is nearly off is also measured at small VDS. The
sampler's stretch rows ask for at most 1 kOhm, which with 0.1 pF is a 0.1 ns
time constant, ten of them in a 1 ns sampling window. The hold rows ask for at
most 10 kOhm, because the hold switch shares 0.1 pF onto 0.1 pF (0.05 pF in
series) within the 10 ns discharge phase.

Only the sampler at 0.9 V at tt meets 1 kOhm. With its gate at VDD, the NMOS
source at 0.9 V raises the threshold to 0.857 V by the body effect, which
leaves 43 mV of overdrive, and at 1.2 V the NMOS is off. In the tg at 0.9 V the
PMOS is 15 mV below its threshold of 0.915 V. Both results agree with the
design review's case for bootstrapped gates on S_HS and S_LS (DR6).

The hand values come from `ron_hand()` in `clampedramp/switch.py`. The
thresholds are ngspice's vth of one finger at the bench's bias at tt
(`VTH_TT`), from `signoff sim signoff/primitives.toml switch_vth --schematic
--corner tt --at vin=0.9` and the same at vin=1.2. Mobility and oxide thickness
come from u0 and toxe of the kit's bins nshort_model.32 and pshort_model.32,
binned at the finger's Leff and Weff. The square law
`1 / (u0 Cox W/L (VGS - Vth))` reads 73% high for the sampler at 0.9 V and
more than twice the simulated value for the hold switch, and not because
of velocity saturation, which plays no part at a VDS of 1 mV. The overdrive is
about one n kT/q, so the channel is in moderate inversion and carries 42% more
charge than `Cox (VGS - Vth)`. The effective channel (lint, wint) is also 17%
wider for its length than drawn. The corrected formula,
`ron_moderate_inversion()`, uses BSIM4's effective overdrive

    Vgsteff = n phit ln(1 + exp(Vgst / (2 n phit)))
              / (1/2 + n Cox sqrt(2 phis / (q eps_si Ndep)) exp(-(Vgst/2 - voff') / (n phit)))
    n = 1 + nfactor eps_si / (Xdep Cox)

with the model's mobility `u0 / (1 + (ua + uc Vbs) E + ub E^2)` at
`E = (Vgsteff + 2 Vth) / toxe`, and the series resistance of rdsw and the
diffusion in each finger:

    Ron = 1 / sum over fingers of 1 / (Leff / (Weff mu Cox Vgsteff) + rdsw / Weff + 2 rsh 0.14 / W)

The mobility term matters most for the PMOS. The bin's negative ua makes the
mobility there 3 times u0, and for the NMOS 1.2 times u0. The corrected values
stay 4% to 20% below the simulation. We have not traced the remainder. The
formula leaves out BSIM4's charge-centroid oxide capacitance, which would
lower the channel charge and raise the hand value in that direction.

The corrected formula is the one held in the figures below.

## MIM capacitor array

`mim()` draws columns by rows of sky130_fd_pr__cap_mim_m3_1 units of W x L um on one met3 bottom plate, surrounded by one ring of dummy units at the same 0.84 um pitch (capm.2a). Each top plate is contacted by via3 along its two centre lines, and met4 lines along those centres join the active units to TOP. The units are not covered with met4, because Magic takes met4 over capm for met4 over the bottom plate and would add 6% to each unit. The dummies share the plate, so their top plates are tied to BOT, and LVS drops them as shorted devices. A met2 plane on VSS under the whole plate shields BOT from wiring below, and a p-tap ring on VSS ties the substrate. Unrelated met3 must stay 0.91 um from the plate edge (capm.11 in Magic's rules).

| Port | Role |
| --- | --- |
| TOP | top plates of the active units, met4 |
| BOT | shared bottom plate, met3 |
| VSS | met2 shield and p-tap ring |

| Cell | Array of active units | Units with dummies | Outline (um) | Use |
| --- | --- | --- | --- | --- |
| mim_0p1 | 2 x 1 | 12 | 25.45 x 19.76 | C_HS, C_LS, C_HH and C_LH |
| mim_ct | 5 x 3 | 35 | 42.52 x 31.14 | the timing capacitor C_T |
| mim_large | 10 x 8 | 120 | 70.97 x 59.59 | the large end of the range |

All three cells use one unit of 4.85 x 4.85 um, about 0.05 pF, so the timing capacitor and the sampling capacitors match in ratio. The bench drives TOP at 100 kHz and takes the current in BOT's source alone. The hand value, `mim_capacitance()`, is the kit's area and fringe model camimc Wc Lc + cpmimc 2 (Wc + Lc) with Wc = W + m3_dw + tol_m3, read from the kit's rescap files for each corner, and it is held within 5% of the extracted figure. The continuous model that signoff simulates agrees with it within 1% at this unit size. The extracted wiring adds about 1.75 fF per unit from TOP to BOT, about 3.5%, so the comparison has little margin left and a unit much smaller than 4.85 um would fail it. The bottom plate, dummies included, sits over the shield and carries 42 fF (mim_0p1), 112 fF (mim_ct) and 361 fF (mim_large) to VSS, so BOT should go to the low-impedance side of the circuit.

## Poly resistor array

`resistor()` draws straight res_xhigh_po strips of one of the kit's widths (0p35, 0p69, 1p41, 2p85, 5p73) with a body of `length` um between the contact heads. The units are joined through met1 at alternating ends in series, or by a met1 bar at each end in parallel. The dummy strips at each end of the row have both heads tied to the p-tap ring by li, so they sit at the substrate's potential and load neither end. LVS drops them as shorted devices, and the netlist lists them on B because Magic extracts them and the body check counts them. The shortest body is 0.51 um, because Magic's width rule for the resistor falls on the body less 80 nm at each end, and a 0.50 um body fails it.

| Port | Role |
| --- | --- |
| R1, R2 | the two ends |
| B | body, the p-tap ring |

| Cell | Strip | Units | Outline (um) |
| --- | --- | --- | --- |
| res_rb | 0p69, 26 um | 10 in series | 15.63 x 32.19 |
| res_wide | 5p73, 20 um | 4 in parallel | 38.85 x 26.19 |
| res_min | 0p35, 0.51 um | 1 | 4.08 x 6.70 |

`res_rb` is R_B of the ramp's V/R bias. The benches `benches/resistor_*.sp` apply 10 mV from R1 to R2. The hand value in `clampedramp/resistor.py` uses the terms of the model that signoff simulates, `rsheet (L - 0.0592) / weff` for the body with `weff = W - 0.056` less a crowding term below 0.69 um, plus `188.2 / (weff + 1.41)` for each head. The sheet resistance and the head factor come from the kit's passive corner files (2000, 2300 and 1700 Ohm per square, and 1, 1.125 and 0.875). It is held within 5% of the extracted figure at every corner.

Signoff's lvs merges a series string before it compares sizes, so a string of five 52 um units passes against ten 26 um units, and one unit drawn 1% short moves the merged length by only 0.1%. `make check-resistors CELL=res_rb` holds each extracted body (`signoff extract`) to its schematic within 0.1% or one grid step. The fault `resistor_unit_short` draws one unit 1% short, passes DRC and LVS, and is caught by this check.

The kit's ngspice model of res_xhigh_po applies no temperature coefficient to the body, because ngspice does not apply a model's tc1 and tc2 to a resistor whose value is an expression. `signoff sim signoff/primitives.toml resistor_rb --corner tt --at temp=-40,27,125` gives 820.1, 820.2 and 819.8 kOhm on the extracted netlist. The spread between ss_cold and ff_hot is therefore the sheet corner alone. With the body's tc1 of about -2.5e-3 per K from the model card, R_B would be about 17% higher at -40 C and 22% lower at 125 C, so the ramp's untrimmed frequency will drift in silicon where simulation shows none.

## Figures

<!-- BEGIN FIGURES: written by python3 -m clampedramp.datasheet from signoff's spec/values.csv -->

Figures from `signoff run signoff/primitives.toml` on the extracted netlists.

| Mirror | Ratio error sigma, tt, 30 seeds (%) | Systematic error, tt (%) | Systematic error, ss_cold (%) | Systematic error, ff_hot (%) |
| --- | --- | --- | --- | --- |
| mirror_nfet_sink (1:30) | 21.2 | 4.06 | 3.13 | 4.87 |
| mirror_pfet_charge (1:3) | 2.01 | -0.414 | -0.571 | -0.189 |

| Switch | V_IN (V) | tt (kOhm) | ss_cold (kOhm) |
| --- | --- | --- | --- |
| switch_nfet_sampler | 0.9 | 0.76 | 2.5 |
| switch_nfet_sampler | 1.2 | 945 | 97,235 |
| switch_tg_hold | 0.9 | 2.19 | 8.44 |
| switch_tg_hold | 1.2 | 2.26 | 4.45 |

| Resistor | tt (kOhm) | ss_cold (kOhm) | ff_hot (kOhm) |
| --- | --- | --- | --- |
| res_rb | 820 | 943 | 697 |
| res_wide | 1.77 | 2.04 | 1.5 |
| res_min | 3.55 | 4.07 | 2.99 |

| MIM array | tt (fF) | ss_cold (fF) | ff_hot (fF) |
| --- | --- | --- | --- |
| mim_0p1 | 104 | 119 | 89.3 |
| mim_ct | 776 | 895 | 669 |
| mim_large | 4,138 | 4,770 | 3,564 |

| V_G (V) | moscap_1p5, tt (pF) | moscap_1p5, ss_cold (pF) | moscap_1p5, ff_hot (pF) |
| --- | --- | --- | --- |
| 0.6 | 1.273 | 1.214 | 1.307 |
| 0.7 | 1.375 | 1.365 | 1.377 |
| 0.8 | 1.434 | 1.442 | 1.423 |
| 0.9 | 1.468 | 1.479 | 1.454 |
| 1.0 | 1.490 | 1.500 | 1.476 |
| 1.1 | 1.504 | 1.513 | 1.491 |
| 1.2 | 1.514 | 1.522 | 1.502 |
| 1.3 | 1.522 | 1.530 | 1.511 |

| Figure | Simulated | Hand | Unit | Simulated / hand | Band | Hand formula |
| --- | --- | --- | --- | --- | --- | --- |
| switch_nfet_sampler on-resistance at 0.9 V, tt | 0.76 | 0.665 | kOhm | 1.142 | 0.67 to 1.5 | BSIM4 effective overdrive and mobility, kit Vth |
| switch_tg_hold on-resistance at 1.2 V, tt | 2.26 | 2.18 | kOhm | 1.040 | 0.67 to 1.5 | BSIM4 effective overdrive and mobility, kit Vth |
| moscap_1p5 capacitance at V_G = 1.2 V, tt | 1.51 | 1.6 | pF | 0.947 | 0.67 to 1.5 | Cox W L, toxe 4.148 nm |
| 1:30 sink mirror ratio error sigma | 21.2 | 20.5 | % | 1.035 | 0.67 to 1.5 | Pelgrom, vth0 only, gm/Id 17.7 /V |
| 1:3 charge mirror ratio error sigma | 2.01 | 2.52 | % | 0.796 | 0.67 to 1.5 | Pelgrom, vth0 only, gm/Id 14.9 /V |
| res_rb resistance, tt | 820 | 820 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_rb resistance, ss_cold | 943 | 943 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_rb resistance, ff_hot | 697 | 697 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_wide resistance, tt | 1.77 | 1.77 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_wide resistance, ss_cold | 2.04 | 2.04 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_wide resistance, ff_hot | 1.5 | 1.5 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_min resistance, tt | 3.55 | 3.55 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_min resistance, ss_cold | 4.07 | 4.07 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| res_min resistance, ff_hot | 2.99 | 2.99 | kOhm | 1.000 | 0.95 to 1.05 | sheet and head terms of the kit's model |
| mim_0p1 capacitance, tt | 104 | 100 | fF | 1.032 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_0p1 capacitance, ss_cold | 119 | 115 | fF | 1.036 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_0p1 capacitance, ff_hot | 89.3 | 85.5 | fF | 1.044 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_ct capacitance, tt | 776 | 753 | fF | 1.030 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_ct capacitance, ss_cold | 895 | 865 | fF | 1.035 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_ct capacitance, ff_hot | 669 | 641 | fF | 1.043 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_large capacitance, tt | 4,138 | 4,018 | fF | 1.030 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_large capacitance, ss_cold | 4,770 | 4,612 | fF | 1.034 | 0.95 to 1.05 | area and fringe terms of the kit's model |
| mim_large capacitance, ff_hot | 3,564 | 3,421 | fF | 1.042 | 0.95 to 1.05 | area and fringe terms of the kit's model |

<!-- END FIGURES -->
