# Primitives

The primitives are drawn with klayout.db from their arguments, and each one writes its SPICE subcircuit from the same arguments, apart from the drawing. Every transistor primitive sits in its own guard ring, a p-tap ring on VSS for NMOS and an n-tap ring in n-well on VDD for PMOS. Matched rows end in a dummy finger whose gate and outer diffusion are tied to the ring.

All figures below come from the extracted netlists of `signoff run signoff/primitives.toml`, at the corners of the primitives' limits file (tt, ss_cold and ff_hot). The tables between the figure markers are written by `python3 -m clampedramp.datasheet build/signoff/primitives/spec/values.csv --doc doc/primitives.md`, which also holds each kind of figure to its hand calculation and fails when the two differ by more than a factor of 1.5. The characterisation rows are stretch rows, so they are printed by every signoff run and gate nothing.

## Current mirror

A mirror is a single row of unit finger pairs (S g D g S), so neighbouring units share a source strip. The units are ordered symmetrically about the row centre. A symmetric order needs at most one odd unit count, so a ratio such as 1:3 is drawn as 2:6. The reference is diode connected, and one dummy finger closes each end of the row.

| Cell | Device | Unit W x L (um) | Ratio | Units drawn |
| --- | --- | --- | --- | --- |
| mirror_nfet_sink | nfet_01v8 | 2 x 2, two fingers | 1:30 | 1 + 30 |
| mirror_pfet_charge | pfet_01v8 | 2 x 2, two fingers | 1:3 | 2 + 6 |
| mirror_nfet_long | nfet_01v8 | 2 x 8, two fingers | 1:1 | 2 + 2 |
| mirror_pfet_min | pfet_01v8 | 0.42 x 0.15, two fingers | 1:1 | 2 + 2 |

The ramp uses the 1:30 sink for I_DCH and the 1:3 source for I_CH, both from I_REF = 1.1 uA. The benches force I_REF into the reference and hold the output at 0.9 V (sink) or 1.05 V (source), which is mid-ramp. The sink's systematic error of about +3% comes from its output sitting 0.37 V above the reference drain. Both loops of the ramp absorb a slope error of this size.

The hand value is Pelgrom's law with the kit's vth0 mismatch slope (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 in the kit's mismatch corner files), each finger varying on its own, multiplied by the reference's gm/Id. The bench finds gm/Id from a second operating point at 2% more reference current. The kit also varies voff of nfet_01v8, which adds in weak inversion, so the NMOS figure lies above the vth0-only estimate.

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

`moscap_1p5` is C_HMOS and C_LMOS of the ramp, biased in inversion at 0.9 V to 1.2 V. The bench (benches/moscap_cv.sp) measures the small-signal capacitance from G to VSS at 100 kHz with the gate held at V_G. From 0.9 V to 1.2 V the capacitance stays within 3% of 1.5 pF at all three corners. At 0.6 V, about 60 mV above the threshold of a unit, it is 13% to 20% lower than at 1.2 V.

The hand value is Cox W L with toxe = 4.148 nm, the value of every bin of the kit's nfet_01v8 model, which gives 8.32 fF/um2. The inversion-layer capacitance (the model's charge centroid) takes about 8% of it, and overlap and wiring add back about 3%. For `moscap_small` the overlap and wiring are as large as the gate itself, so the oxide estimate does not apply there and is not held.

## Figures

<!-- BEGIN FIGURES: written by python3 -m clampedramp.datasheet from signoff's spec/values.csv -->

Figures from `signoff run signoff/primitives.toml` on the extracted netlists.

| Mirror | Ratio error sigma, tt, 30 seeds (%) | Systematic error, tt (%) | Systematic error, ss_cold (%) | Systematic error, ff_hot (%) |
| --- | --- | --- | --- | --- |
| mirror_nfet_sink (1:30) | 2.64 | 3.16 | 2.88 | 3.45 |
| mirror_pfet_charge (1:3) | 2.01 | -0.414 | -0.571 | -0.189 |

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

| Figure | Simulated | Hand | Unit | Ratio | Hand formula |
| --- | --- | --- | --- | --- | --- |
| moscap_1p5 capacitance at V_G = 1.2 V, tt | 1.51 | 1.6 | pF | 0.95 | Cox W L, toxe 4.148 nm |
| 1:30 sink mirror ratio error sigma | 2.64 | 2.34 | % | 1.13 | Pelgrom, vth0 only, gm/Id 19.4 /V |
| 1:3 charge mirror ratio error sigma | 2.01 | 2.52 | % | 0.80 | Pelgrom, vth0 only, gm/Id 14.9 /V |

<!-- END FIGURES -->
