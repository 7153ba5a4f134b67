# Ramp schematic

The delay-compensated ramp is written as SPICE subcircuits of kit devices by `python3 -m clampedramp.ramp build/spice/ramp.spice`, from the sizes in `ramp/sizing.toml`. The layout script will read the same file. Every device inside the block is a kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po), and the primitives that the layout will use (the Gm input pair, the sink mirror, the MOS and MIM capacitors, R_B and the switches) enter the schematic as their own signed-off subcircuits. The only ideal elements are in the benches.

## Blocks

| Block | Circuit |
| --- | --- |
| V/R bias | 5T OTA holding the top of R_B (res_rb, 820 kOhm) at VL through a PMOS pass device whose gate is PBIAS, Miller compensated by 1 pF of MIM with a res_xhigh_po nulling resistor, a start-up leg, and the gate voltages of the Gm's long sources and cascodes |
| Charge source | three PBIAS units into RAMP, I_CH = 3 I_REF |
| Sink | mirror_nfet_sink (1:30, units of 0.42 x 0.5 um) on a reference leg of its own with a 0.8 pF nfet decoupling capacitor, switched in series by an nfet |
| CMP_H, CMP_L | one comparator cell: NMOS pair on a tail of three bias units with a PMOS mirror, a PMOS second stage whose pull-up makes the trip edge, and two inverters |
| Latch and phases | reset-dominant NOR latch, four delay taps and the ordered phases of the plan, gated by RUN; EN counts only once the bias's start-up node has fallen (READY) |
| Threshold guard | RAMP above V_H' and below V_L' while charging closes the preset switch from VL onto V_L' |
| Samplers | bootstrapped nfet (switch_nfet_boot, W = 1 um) with half-size dummies on C_HS and C_LS (mim_0p1) |
| Hold switches | switch_tg_hold onto C_HH and C_LH, which are the Gm input gates alone |
| Gm_H, Gm_L | folded cascode: pair_nfet_quad_gm (32 um2 per side) on half a bias unit, long PMOS sources (2 x 8 um) and a long cascoded NMOS mirror (2 x 16 um), into the V' capacitor |
| Presets | transmission gates from VH and VL onto V_H', V_L' and the four sampling and hold nodes |

Points that differ from the plan, each because the plan's form failed in simulation:

- The plan's NMOS follower under a PMOS diode cannot hold R_B at 0.9 V. A pfet_01v8 diode at 1.1 uA needs about 1.04 V, which leaves 0.76 V for a source that must sit at 0.9 V. The pass device is therefore a PMOS driven by the OTA, and the PBIAS units mirror it.
- A series-switched sink leaves its output device in triode while it is off, and its gate charge kicks the reference at every turn-on. The sink has its own reference leg and decoupling, and short units of 0.42 x 0.5 um, a quarter of the earlier gate area. Current steering, which the plan names, was not built, because it would draw I_DCH (about 33 uA at tt) for the whole period.
- EN low holds DCH high, so the ramp sits near ground. Sampling starts only at the first peak after EN rises (the RUN latch), and until then all four sampling and hold nodes stay on their presets, which also keeps every sampler open while EN is low.
- The 5T Gm with a PMOS mirror load had a gain near 130 and, with its input at 1.2 V, showed about -27 mV of zero-current offset at ff_hot and 1.62 V. The folded cascode kept its offset within 0.3 mV over V' = 0.9 to 1.2 V at tt, ss_cold and ff_hot and at 1.62 V, and its long sources and mirror keep its mismatch near that of the pair alone (design runs of the Gm offset bench on a copy of the schematic).

## Figures at the schematic level

The tables below are written by `make doc` from the spec/values.csv of the `signoff run signoff/ramp.toml` that CI made, on the schematic at the seven corners of the specification. Peak and valley are the range over the ten measured periods of each run. The peak is searched from 10 ns before DCH rises until S_LS reconnects, and the valley from 5 ns before DCH falls until S_HS reconnects, because RAMP steps where a sampling capacitor reconnects. signoff records no value for a row when any of its runs gives none, which the ss_hot runs did, so the peak, valley, supply and conventional figures below are read from each run's own log (post.log) in the same CI run.

<!-- BEGIN TABLES: written by python3 -m clampedramp.tables from signoff's spec/values.csv -->

Figures from `signoff run signoff/ramp.toml` on the schematic, judged against `signoff/ramp.limits.toml`. A range runs from the least to the greatest value at that place.

Rows of the limits file with no value in the csv: peak, valley, peak_delayed, valley_delayed, supply_current, delay_sensitivity, delay_mechanism, area.

| Corner | Extra delay (ns) | Frequency (MHz) | Start-up (us) | Rows missed |
| --- | --- | --- | --- | --- |
| tt | 0 | 10.2, met | 1.63, met | none |
| ss_cold | 0 | 7.9, missed | 1.72, met | none |
| ff_hot | 0 | 13.6, missed | 1.65, met | none |

| Corner | Extra delay (ns) | In window | Yield | Least passing count | P(pass) |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 36 of 40 | 0.900, met | 36 of 40 | 0.629 |

P(pass) is the chance that a design whose true yield equals the measured yield y meets the row's min 0.9 again in a fresh draw of n samples. It is the sum over k from m to n of C(n, k) y^k (1 - y)^(n - k), where m is the least passing count.

<!-- END TABLES -->

What the schematic meets and misses, from the same run:

- At ss_hot the settle and conventional benches found no first operating point (a singular matrix at the NCAS diode), so ss_hot has no figure. The diode has since been widened to 1 um, with which an operating point converges, and the next full run decides.
- At 0 ns the peak and the valley hold their window at the six other corners, in every one of the ten measured periods. The peak sits 4 to 9 mV above VH, which is the bootstrapped samplers' charge (N6), and leaves little margin.
- With 1 ns and 2 ns of extra delay the valley misses at several corners by a few mV, because the valley loop still rings when the measured window begins. The table names each missed row.
- The supply current is at most about 39 uA (ff_hot), under the specification's 45 uA.
- The step of RAMP where a sampling capacitor reconnects is about 47 to 51 mV after the peak and 22 to 27 mV after the valley at every corner, far from the 3 mV of the project's row step (S1).
- While EN is low, VL and C_LS sit within 0.001 mV of 0.9 V, so the disabled block does not load VL (row preset, S2).
- The untrimmed frequency spans about 7.9 to 13.7 MHz, so the stretch row frequency is missed at ss and ff, as the design review expected.
- The Monte Carlo row: in the CI run, 36 of the 40 samples at tt held both windows, exactly the 0.9 that the row asks. The four misses are peaks of 1.2100 to 1.2108 V, the systematic peak offset of N6 plus mismatch, so the row has no margin. At a true yield of 0.9, 36 of 40 comes up 63% of the time.
- The conventional bench discharges at 27.5 mV/ns at ss_cold and about 36 mV/ns at tt (DR9, against 40.6 mV/ns at tt before). The swing grows by 56.8 mV (ss_cold) and 75 mV (tt) from 0 to 2 ns, with growth ratios of 0.945 to 0.960 at the tt corners and ss_cold.

Every valley from EN rising at 0 ns, in V, from the settle runs above:

- tt: 0.821 0.831 0.846 0.864 0.882 0.898 0.910 0.918 0.922 0.923 0.921 0.918 0.913 0.908 0.904 0.900 0.898 0.897 0.897 0.898 0.899 0.901 0.902 0.903 0.904 0.904 0.904 0.904
- ss_cold: 0.822 0.835 0.857 0.880 0.901 0.917 0.925 0.927 0.923 0.917 0.909 0.901 0.896 0.893 0.893 0.895 0.899 0.901 0.904 0.905 0.905
- ff_hot: 0.837 0.840 0.847 0.857 0.868 0.878 0.888 0.897 0.904 0.909 0.913 0.915 0.917 0.916 0.915 0.913 0.910 0.908 0.906 0.904 0.902 0.902 0.900 0.900 0.900 0.901 0.901 0.902 0.902 0.902 0.903 0.903 0.903 0.904 0.904 0.904 0.903 0.904

The first valleys lie 0.06 to 0.08 V low, because V_L' starts from its EN preset at VL and the comparator path delay carries the first discharges past it. V_L' then slews, since the Gm sources only about 0.3 uA into 1.5 pF, the valley overshoots to about 0.92 V near the tenth period and is within 10 mV from about the thirteenth. The ringing follows the loop of N8 in doc/design_review.rst, whose poles sit near a radius of 0.87 at this loop gain.

## Bench accuracy

The settle, conventional and power-up decks run at reltol 1e-4 with a 2 ns maximum step. At 0 ns the comparators drive the latch straight and ngspice keeps its analog trtol, and with 1 or 2 ns of extra delay the event-driven delay path sets trtol to 1, because its bridge finds a crossing only at an analog time point. `make reference` runs both decks at tt and ss_cold again with a 0.05 ns maximum step and compares every value.

<!-- BEGIN REFERENCE: written by python3 -m clampedramp.reference -->
<!-- END REFERENCE -->

## Planted faults

| Fault | Patch | Caught by |
| --- | --- | --- |
| comparator_tail | the first-stage tail of the comparator cell that CMP_H and CMP_L share, three bias units widened to twelve in ramp/sizing.toml | the row supply_current |
| gm_l_open | the output of Gm_L opened from the V_L' node in clampedramp/ramp.py, so V_L' stays at its EN preset | the row valley |

`signoff run signoff/ramp.toml` plants each patch in a copy and simulates its row alone, and the fault items of that run's report say whether the row failed. The tail fault adds 2 x 9 I_REF, about 20 uA at tt by the branch count below, so the supply reaches about 44 uA at tt, just under the specification's 45 uA, and about 62 uA at ff_hot.

## Hand comparisons

The static branches of the supply current add up to 16.5 I_REF: R_B, the OTA tail, the NBIAS leg and the sink reference (one each), the comparator tails (2 x 3), the two Gm stages (one each, from their sources), the PSOURCE, PCAS and NCAS legs (half each) and I_CH (3). With I_REF = 0.9 V / 820 kOhm = 1.098 uA that is 18.1 uA, and an operating point of the same netlist with EN low draws 16.1 uA from VDD. The plan's switching estimate for 300 fF at 1.8 V and 10 MHz is 5.4 uA, and the comparators' second stages add about 0.5 uA, so the hand sum of about 24 uA lies within 3% of the 24.6 uA that the settle run gives at tt.

The frequency at tt follows I_CH over C_RAMP times the swing. The settle run at tt gives 10.2 MHz for a swing of 0.3 V, so C_RAMP = 3 x 1.098 uA / (0.3 V x 10.2 MHz), about 1.08 pF, against the plan's 1.0 pF. The rest is the sampling capacitors and the bootstrap circuits on RAMP.

## Design review runs

| Finding | Run | Result |
| --- | --- | --- |
| DR1 | settle at every corner, held sample minus the RAMP extreme of its period, read where the hold switch closes | peak -13 to -18 mV, valley -12 to -17 mV at 0 ns; the sign and size of this figure are not explained yet |
| DR7, DR11, N8 | settle at tt, ss_cold and ff_hot, every valley from EN rising | listed above; start-up 1.3 to 1.8 us at 0 ns |
| S1 | settle, step_peak_mv and step_valley_mv | 47 to 51 mV and 22 to 27 mV |
| S2 | settle, preset_error_mv | under 0.001 mV at every corner |
