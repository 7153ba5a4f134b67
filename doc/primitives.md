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

<!-- BEGIN FIGURES: written by python3 -m clampedramp.datasheet from signoff's spec/values.csv -->

Figures from `signoff run signoff/primitives.toml` on the extracted netlists.

| Mirror | Ratio error sigma, tt, 30 seeds (%) | Systematic error, tt (%) | Systematic error, ss_cold (%) | Systematic error, ff_hot (%) |
| --- | --- | --- | --- | --- |
| mirror_nfet_sink (1:30) | 2.64 | 3.16 | 2.88 | 3.45 |
| mirror_pfet_charge (1:3) | 2.01 | -0.414 | -0.571 | -0.189 |

| Figure | Simulated | Hand | Unit | Ratio | Hand formula |
| --- | --- | --- | --- | --- | --- |
| 1:30 sink mirror ratio error sigma | 2.64 | 2.34 | % | 1.13 | Pelgrom, vth0 only, gm/Id 19.4 /V |
| 1:3 charge mirror ratio error sigma | 2.01 | 2.52 | % | 0.80 | Pelgrom, vth0 only, gm/Id 14.9 /V |

<!-- END FIGURES -->
