# Ramp schematic

The delay-compensated ramp is written as SPICE subcircuits of kit devices by `python3 -m clampedramp.ramp build/spice/ramp.spice`, from the sizes in `ramp/sizing.toml`. The layout script will read the same file. Every device inside the block is a kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po), and the primitives that the layout will use (the Gm input pair, the sink mirror, the MOS and MIM capacitors, R_B and the switches) enter the schematic as their own signed-off subcircuits. The only ideal elements are in the benches.

Every transistor carries its drain and source junctions (AD, AS, PD and PS), taken from the diffusion strips that draw it: a primitive's fingers from the rows of its layout, and every other device from a row of its own with source strips at both ends, as the row drawer would place it. A strip between two gates is split between them, and each perimeter takes in the gate edge. Without them the kit takes the junction areas and perimeters as zero.

## Blocks

| Block | Circuit |
| --- | --- |
| V/R bias | 5T OTA holding the top of R_B (res_rb, 820 kOhm) at VL through a PMOS pass device whose gate is PBIAS, Miller compensated by 1 pF of MIM with a res_xhigh_po nulling resistor, a start-up leg, and the gate voltages of the Gm's long sources and cascodes |
| Charge source | four PBIAS units into RAMP, I_CH = 4 I_REF |
| Sink | mirror_nfet_sink (1:30, units of 0.42 x 0.5 um) on a reference leg of its own, fed by five PBIAS fingers (1.25 I_REF, so I_DCH = 37.5 I_REF) and decoupled by a 0.8 pF nfet capacitor, switched in series by an nfet |
| CMP_H, CMP_L | one comparator cell: NMOS pair on a tail of three bias units with a PMOS mirror, a PMOS second stage of two fingers whose pull-up makes the trip edge, and two inverters |
| Latch and phases | reset-dominant NOR latch, five delay taps and the ordered phases, gated by RUN; EN counts only once the bias's start-up node has fallen and PSOURCE is at its level (READY). The gates that time the sink and the samplers, and the latch's reset gate, have 0.15 um channels, every other gate 0.3 um |
| Power-on | a copy of the PSOURCE diode against two NBIAS fingers in series tells when PSOURCE is at its level; until then a leg of two bias units pulls PSOURCE down and a weak PMOS in each Gm lifts the mirror gates |
| Threshold guard | RAMP above V_H' and below V_L' while charging closes the preset switch from VL onto V_L' |
| Samplers | bootstrapped nfet with half-size dummies, S_HS 1 um wide (switch_nfet_boot) and S_LS 2.52 um (switch_nfet_boot_wide), on C_HS and C_LS (mim_0p3, 0.3 pF); a PMOS of 1.89 x 0.5 um on C_HS returns the channel charge of S_HS |
| Hold switches | switch_tg_hold onto C_HH and C_LH, which are the Gm input gates alone |
| Gm_H, Gm_L | folded cascode: pair_nfet_quad_gm (32 um2 per side) on half a bias unit, long PMOS sources (2 x 8 um) and a cascoded NMOS mirror (2 x 4 um), into the V' capacitor (moscap_1p0, 1 pF) |
| Presets | transmission gates from VH and VL onto V_H', V_L' and the four sampling and hold nodes |

The phases follow the latch output through five delay taps, each one pair of slow inverters with 0.5 um channels. The sink turns on at the first tap, and S_HS opens from the same tap through gates of the same speed, so that it lets go as the sink turns RAMP down. S_LS opens from the latch output one gate after the sink turns off, as RAMP turns up. The table gives the order; the section on sampler openings gives the times.

| Switch | Closes | Opens |
| --- | --- | --- |
| Sink | one tap after the latch sets | as the latch resets |
| S_HS, C_HS to RAMP | five taps after the latch sets | one tap after the latch sets, after the sink turns on |
| S_HH, C_HS to C_HH | two taps after the latch sets | four taps after the latch sets |
| S_LS, C_LS to RAMP | five taps after the latch sets | as the latch resets, after the sink turns off |
| S_LH, C_LS to C_LH | three taps after the latch resets | two taps after the latch sets |

Points that differ from the plan, each because the plan's form failed in simulation:

- The plan's NMOS follower under a PMOS diode cannot hold R_B at 0.9 V. A pfet_01v8 diode at 1.1 uA needs about 1.04 V, which leaves 0.76 V for a source that must sit at 0.9 V. The pass device is therefore a PMOS driven by the OTA, and the PBIAS units mirror it.
- A series-switched sink leaves its output device in triode while it is off, and its gate charge kicks the reference at every turn-on. The sink has its own reference leg and decoupling, and short units of 0.42 x 0.5 um, a quarter of the earlier gate area. Current steering, which the plan names, was not built, because it would draw I_DCH (about 33 uA at tt) for the whole period.
- EN low holds DCH high, so the ramp sits near ground. Sampling starts only at the first peak after EN rises (the RUN latch), and until then all four sampling and hold nodes stay on their presets, which also keeps every sampler open while EN is low.
- The plan reconnects C_HS to RAMP after the valley, which stepped RAMP by tens of millivolts early in the charge phase (S1). C_HS now shares its peak with C_HH between the second and fourth taps after the peak and rejoins RAMP at the fifth, with C_LS, while the sink is still on. Both reconnection steps then fall in the discharge, which CMP_L ends, and the charge phase has no switching on RAMP. The charge source has four units, because the charge phase now covers the whole swing. Both sampling capacitors now load RAMP in the discharge, which slowed it so far that the conventional bench's growth fell to 38.6 mV at ss_cold, under the specification's 40 mV (CI run of commit 27491ef), so the sink's reference takes five PBIAS fingers instead of four.
- The 5T Gm with a PMOS mirror load had a gain near 130 and, with its input at 1.2 V, showed about -27 mV of zero-current offset at ff_hot and 1.62 V. The folded cascode kept its offset within 0.3 mV over V' = 0.9 to 1.2 V at tt, ss_cold and ff_hot and at 1.62 V, and its long sources and mirror keep its mismatch near that of the pair alone (design runs of the Gm offset bench on a copy of the schematic).

## Figures at the schematic level

The tables below are written by `make doc` from the spec/values.csv of the `signoff run signoff/ramp.toml` that CI made, on the schematic at the seven corners of the specification. Peak and valley are the range over the ten measured periods of each run. The peak is searched from 10 ns before DCH rises until the first sampling capacitor rejoins RAMP after it, because RAMP steps there, and the valley from 5 ns before to 5 ns after DCH falls. signoff records no value for a row when any of its runs gives none; in the run behind the tables below (`make test` on the commit that writes trial 16 of the sizing study into ramp/sizing.toml, doc/sizing.md) every run gave its values.

<!-- BEGIN TABLES: written by python3 -m clampedramp.tables from signoff's spec/values.csv -->

Figures from `signoff run signoff/ramp.toml` on the schematic, judged against `signoff/ramp.limits.toml` and the own rows of `signoff/ramp.toml`. A range runs from the least to the greatest value at that place.

Rows of the limits file with no value in the csv: area.

Rows with values that no table shows: preset, powerup, peak_centred, valley_centred.

| Corner | Extra delay (ns) | Peak (V) | Valley (V) | Supply (uA) | Frequency (MHz) | Start-up (us) | Charge step (mV) | Reconnection step (mV) | Rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 1.200 to 1.201, met | 0.900 to 0.901, met | 26.7, met | 11.4, met | 0.81, met | 0.18, met | 69.1, missed | step |
| tt | 1 | 1.201 to 1.201, met | 0.900 to 0.901, met | not measured | not measured | not measured | 0.18, met | not measured | none |
| tt | 2 | 1.201 to 1.201, met | 0.900 to 0.901, met | not measured | not measured | not measured | 0.19, met | not measured | none |
| tt_cold | 0 | 1.201 to 1.202, met | 0.900 to 0.901, met | 26.1, met | not measured | not measured | 0.21, met | 70.0, missed | step |
| tt_cold | 1 | 1.201 to 1.202, met | 0.900 to 0.901, met | not measured | not measured | not measured | 0.21, met | not measured | none |
| tt_cold | 2 | 1.201 to 1.202, met | 0.900 to 0.901, met | not measured | not measured | not measured | 0.21, met | not measured | none |
| tt_hot | 0 | 1.200 to 1.201, met | 0.899 to 0.900, met | 28.1, met | not measured | not measured | 0.21, met | 67.6, missed | step |
| tt_hot | 1 | 1.201 to 1.201, met | 0.899 to 0.901, met | not measured | not measured | not measured | 0.21, met | not measured | none |
| tt_hot | 2 | 1.201 to 1.201, met | 0.900 to 0.901, met | not measured | not measured | not measured | 0.20, met | not measured | none |
| ss_cold | 0 | 1.200 to 1.202, met | 0.899 to 0.900, met | 21.9, met | 8.7, met | 0.94, met | 0.18, met | 68.6, missed | step |
| ss_cold | 1 | 1.200 to 1.202, met | 0.899 to 0.900, met | not measured | not measured | not measured | 0.19, met | not measured | none |
| ss_cold | 2 | 1.200 to 1.202, met | 0.899 to 0.900, met | not measured | not measured | not measured | 0.20, met | not measured | none |
| ss_hot | 0 | 1.201 to 1.202, met | 0.898 to 0.898, met | 23.1, met | not measured | not measured | 0.49, met | 66.1, missed | step |
| ss_hot | 1 | 1.201 to 1.202, met | 0.898 to 0.899, met | not measured | not measured | not measured | 0.48, met | not measured | none |
| ss_hot | 2 | 1.202 to 1.202, met | 0.898 to 0.899, met | not measured | not measured | not measured | 0.48, met | not measured | none |
| ff_cold | 0 | 1.201 to 1.202, met | 0.901 to 0.902, met | 32.1, met | not measured | not measured | 0.26, met | 71.1, missed | step |
| ff_cold | 1 | 1.202 to 1.203, met | 0.901 to 0.902, met | not measured | not measured | not measured | 0.25, met | not measured | none |
| ff_cold | 2 | 1.202 to 1.203, met | 0.900 to 0.902, met | not measured | not measured | not measured | 0.24, met | not measured | none |
| ff_hot | 0 | 1.200 to 1.201, met | 0.901 to 0.902, met | 36.6, met | 15.5, missed | 0.47, met | 0.16, met | 68.7, missed | step |
| ff_hot | 1 | 1.200 to 1.201, met | 0.901 to 0.902, met | not measured | not measured | not measured | 0.15, met | not measured | none |
| ff_hot | 2 | 1.200 to 1.201, met | 0.901 to 0.903, met | not measured | not measured | not measured | 0.18, met | not measured | none |

| Corner | growth_mv (mV) | growth_ratio |
| --- | --- | --- |
| tt | 60.9, met | 0.949, met |
| tt_cold | 61.2, met | 0.951, met |
| tt_hot | 60.5, met | 0.948, met |
| ss_cold | 45.9, met | 0.942, met |
| ss_hot | 45.8, met | 0.945, met |
| ff_cold | 83.7, met | 0.959, met |
| ff_hot | 81.9, met | 0.952, met |

| Corner | Extra delay (ns) | In window | Yield | Least passing count | P(pass) |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 40 of 40 | 1.000, met | 36 of 40 | 1.000 |

P(pass) is the chance that a design whose true yield equals the measured yield y meets the row's min 0.9 again in a fresh draw of n samples. It is the sum over k from m to n of C(n, k) y^k (1 - y)^(n - k), where m is the least passing count.

<!-- END TABLES -->

What the schematic meets and misses, from the same run:

- Every binding row holds on the schematic at the seven corners, 0, 1 and 2 ns. Peaks lie 0.2 to 2.7 mV above VH and valleys from 1.9 mV below to 2.8 mV above VL, so the stretch rows peak_centred and valley_centred (3 mV) hold everywhere.
- The supply current is at most 36.60 uA at 0 ns (ff_hot), under the specification's 45 uA; the sizing study's run of the same point gives 36.74 uA at ff_hot with 2 ns (doc/sizing.md).
- All 40 Monte Carlo samples at tt hold both windows, against the row's 36, and 39 of 40 hold 6 mV. Sample 36 peaked at 1.2069 V. Over the samples, peaks span 1.1953 to 1.2069 V and valleys 0.8951 to 0.9041 V; the mean errors are +0.4 mV and +0.1 mV, and the spread 2.0 and 1.9 mV (one sigma).
- From EN rising, peak and valley stay within 10 mV after 0.47 to 0.94 us at every corner and delay (N8, N11).
- The charge phase is straight: no change of RAMP over 2 ns departs from the median change by more than 0.49 mV (row charge_step, S1).
- The steps where C_HS and C_LS rejoin RAMP, at the fifth tap after the peak and inside the discharge, are 66.1 to 71.1 mV, far from the 3 mV of the project's row step (S1).
- The conventional bench grows the swing by 45.8 mV (ss_cold) to 83.7 mV from 0 to 2 ns, with growth ratios of 0.94 to 0.96.
- The untrimmed frequency spans 8.66 to 15.52 MHz, so the stretch row frequency is missed at ff_hot, as the design review expected.
- After a 1 us VDD ramp with EN tied high, the last 10 periods of the 4 us hold the window at tt (peaks 1.2007 to 1.2008 V, valleys 0.9004 V) and at ss_cold (1.2004 to 1.2017 V, 0.8989 to 0.8993 V) (row powerup, N10).
- The crossings hold their rows: peaks 1.1996 to 1.2043 V, valleys from 0.8969 V (ss_cold at 1.62 V) and a supply of at most 34.0 uA (ff_hot at 1.62 V) (doc/ramp_crossings.md).

## Loop settling

We compare the settling of each loop after EN rises with the second-order model of its sampled loop, z^2 - (2 - h - k h) z + (1 - h), whose share h and integrator gain k are fitted to the hold, sampling and threshold nodes of the same settle run. The tables give the fitted figures, the model's dominant pole, and the periods that the measured and the predicted peak or valley take to stay within 1 mV of its final value.

<!-- BEGIN SETTLING: written by python3 -m clampedramp.settling -->

Figures from `python3 -m clampedramp.settling` on the settle runs in `build/signoff/ramp/spec/settle/tt_extra_ns_0`, `build/signoff/ramp/spec/settle/ss_cold_extra_ns_0`, `build/signoff/ramp/spec/settle/ff_hot_extra_ns_0`. We fit h and k over the periods from n0, the first period after the first whose peak or valley lies within 20 mV of its final value, and the second table gives the deviation from that final value in mV, measured/predicted, over the 10 periods from n0.

| Corner | Extra delay (ns) | Loop | h | k | k residual (mV) | Pole radius | Pole angle (deg) | Periods to 1 mV, measured | Periods to 1 mV, predicted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | peak | 0.748 | 0.607 | 0.33 | 0.502 | 37 | 6 | 3 |
| tt | 0 | valley | 0.729 | 0.662 | 1.68 | 0.520 | 41 | 9 | 4 |
| ss_cold | 0 | peak | 0.561 | 0.639 | 0.28 | 0.662 | 35 | 14 | 4 |
| ss_cold | 0 | valley | 0.746 | 0.861 | 2.34 | 0.504 | 53 | 10 | 4 |
| ff_hot | 0 | peak | 0.478 | 0.379 | 0.44 | 0.722 | 22 | 8 | 9 |
| ff_hot | 0 | valley | 0.704 | 0.557 | 0.88 | 0.544 | 34 | 7 | 5 |

| Corner | Extra delay (ns) | Loop | n0 | At n0 | n0+1 | n0+2 | n0+3 | n0+4 | n0+5 | n0+6 | n0+7 | n0+8 | n0+9 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | peak | 1 | -6.5/-6.5 | -1.4/-4.2 | 1.9/-1.7 | 3.2/-0.3 | 3.0/0.2 | 2.0/0.2 | 0.8/0.1 | -0.2/0.0 | -0.7/0.0 | -0.8/0.0 |
| tt | 0 | valley | 3 | -0.8/-0.8 | 11.2/5.7 | 12.9/4.7 | 8.9/2.2 | 3.6/0.4 | -0.2/-0.2 | -2.0/-0.3 | -1.9/-0.2 | -1.2/-0.1 | -0.4/0.0 |
| ss_cold | 0 | peak | 1 | 1.2/1.2 | 4.3/-0.6 | 5.2/-1.2 | 4.3/-1.0 | 2.4/-0.6 | 0.3/-0.2 | -1.2/0.1 | -1.9/0.1 | -1.6/0.1 | -0.9/0.1 |
| ss_cold | 0 | valley | 2 | -5.5/-5.5 | 15.6/8.1 | 17.3/6.3 | 8.1/1.8 | -0.8/-0.5 | -4.4/-0.8 | -3.5/-0.3 | -0.9/0.0 | 0.7/0.1 | 1.1/0.1 |
| ff_hot | 0 | peak | 3 | -13.6/-13.6 | -5.5/-6.4 | 0.2/-1.4 | 3.4/1.4 | 4.4/2.6 | 4.0/2.8 | 2.8/2.4 | 1.6/1.7 | 0.3/1.1 | -0.3/0.5 |
| ff_hot | 0 | valley | 4 | -6.6/-6.6 | 2.3/0.6 | 6.3/2.5 | 6.9/2.1 | 5.5/1.1 | 3.4/0.4 | 1.6/0.0 | 0.2/-0.1 | -0.5/-0.1 | -0.8/-0.1 |

<!-- END SETTLING -->

The fitted shares of 0.70 to 0.77 are higher than the plan's 0.5, because the Gm input gates alone hold C_HH and C_LH. Every loop takes longer than the model predicts, 5 to 9 periods from n0 against 2 to 5, and overshoots further. A trial fit of the new design's runs at tt, ss_cold and ff_hot that also took the previous period's held error, as a second term beside the present one, cut the residual from 0.2 to 1.8 mV to about 0.02 mV (a design run, not part of the tool). So the Gm's output keeps moving for about a period after its held input steps, the loop is third order, and the polynomial leaves that lag out. Every peak and valley at these corners stays within 1 mV of its final value from the 12th period on, and the measured window opens at the 14th.

## Sampler openings

Each sampler opens where RAMP turns over, so that the kick of its turn-off lands on the slope that leaves the extreme. The table gives, at tt, ss_cold and ff_hot with 0 and 2 ns, the time from each extreme to its sampler's opening and the slope of RAMP just before it. S_HS opens 0.03 to 0.05 ns after the peak, on the first steep part of the discharge. S_LS opens 0.07 to 0.10 ns before the lowest point of RAMP, while the sink's current is still dying away and RAMP falls at 9 to 30 mV/ns. C_LS lags RAMP there by a few millivolts, its channel charge then steps it down by about as much, and the valleys settle within 2.5 mV of VL at every corner and delay.

What is left of each held error comes from three terms. A sampler follows RAMP through its own resistance into 0.3 pF, with a time constant near 0.4 ns for S_HS and, being 2.5 times as wide, about 0.16 ns for S_LS, so the held sample misses a sharp extreme by the slope times that constant. Its channel charge leaves electrons on the capacitor as it opens, which at the valley cancels much of the first term and at the peak adds to it. The PMOS on C_HS, which turns off just after S_HS, gives that charge back. At the peak the bootstrap's own turn-off also lifts RAMP by about 1.5 mV within 50 ps before the switch opens, through its bottom plate, and no sampler follows that.

<!-- BEGIN OPENINGS: written by python3 -m clampedramp.openings -->

Figures from `python3 -m clampedramp.openings` on the settle runs in `build/signoff/ramp/spec/settle/tt_extra_ns_0`, `build/signoff/ramp/spec/settle/tt_extra_ns_2`, `build/signoff/ramp/spec/settle/ss_cold_extra_ns_0`, `build/signoff/ramp/spec/settle/ss_cold_extra_ns_2`, `build/signoff/ramp/spec/settle/ff_hot_extra_ns_0`, `build/signoff/ramp/spec/settle/ff_hot_extra_ns_2`, each the range over the measured periods. An opening is the moment its control crosses half the supply, and the slope is taken over the 0.2 ns before it. A held error is the sampling capacitor's voltage where its share begins, less the extreme of RAMP.

| Corner | Extra delay (ns) | S_HS opens after the peak (ns) | RAMP slope there (mV/ns) | Held peak error (mV) | S_LS opens after the valley (ns) | RAMP slope there (mV/ns) | Held valley error (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | +0.04 | -26.9 to -26.4 | -5.9 to -5.7 | -0.09 to -0.08 | -17.9 to -17.7 | -3.3 to -2.6 |
| tt | 2 | +0.03 | -26.6 to -26.5 | -5.6 to -5.5 | -0.08 | -18.0 to -17.9 | -2.9 to -2.8 |
| ss_cold | 0 | +0.03 to +0.04 | -17.9 to -17.3 | -6.7 to -6.3 | -0.10 | -9.3 to -9.0 | -1.9 to -1.8 |
| ss_cold | 2 | +0.03 to +0.04 | -18.0 to -17.8 | -6.5 to -6.4 | -0.10 | -9.4 | -1.8 |
| ff_hot | 0 | +0.04 | -41.8 to -41.4 | -4.9 to -3.7 | -0.08 to -0.07 | -29.8 to -29.7 | -4.1 to -3.9 |
| ff_hot | 2 | +0.04 | -41.7 to -41.6 | -4.5 to -4.4 | -0.08 to -0.07 | -30.0 to -29.8 | -3.9 to -3.5 |

<!-- END OPENINGS -->

Before these changes (commit a9c06cb) S_HS opened with the latch, about 0.7 ns before the sink turned RAMP over, and S_LS one tap after the latch reset. The same figures for that design follow, from `python3 -m clampedramp.openings` on design runs of `signoff sim signoff/ramp.toml settle --schematic --samples 0` at those corners and delays on that commit, measured again by the present `clampedramp.measure`. The held peak error is larger there than the 4 to 7 mV by which the peak then sat above VH, because C_HS was still being stepped down as the sink turned on when its share began.

| Corner | Extra delay (ns) | S_HS opens after the peak (ns) | RAMP slope there (mV/ns) | Held peak error (mV) | S_LS opens after the valley (ns) | RAMP slope there (mV/ns) | Held valley error (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | -0.69 | +6.0 to +6.1 | -7.3 to -7.2 | +0.63 to +0.64 | +7.9 to +8.0 | +0.8 to +1.4 |
| tt | 2 | -0.69 | +6.0 | -7.2 to -7.0 | +0.63 | +7.9 | +1.1 to +1.2 |
| ss_cold | 0 | +0.02 | +4.1 | -6.4 to -5.9 | +0.67 to +0.68 | +5.7 to +5.8 | +0.6 to +1.2 |
| ss_cold | 2 | +0.02 to +0.03 | +4.1 | -6.2 to -5.9 | +0.67 to +0.68 | +5.8 | +0.9 to +1.0 |
| ff_hot | 0 | -0.65 | +8.2 | -8.6 to -8.5 | +0.60 to +0.62 | +10.6 to +10.7 | +2.8 to +2.9 |
| ff_hot | 2 | -0.65 | +8.1 | -8.9 to -8.6 | +0.60 to +0.61 | +10.5 | +3.1 to +3.2 |

## Supply current by sub-block

The table splits the supply current of the settle run at ff_hot with 0 ns of extra delay by sub-block. `make supply` copies the run's deck and netlist, feeds every top-level instance and transistor of the ramp from VDD through a 0 V source of its sub-block, and runs the copy again with the same models and ngspice settings. Each sub-block's average over the ten measured periods is given beside its time-weighted median, which for the logic and the bootstraps is their leakage, because they switch for only a small part of the period.

The table sets the design of commit a9c06cb beside that of commit 04aca0f, whose comparators had the sizes from before the sizing study (doc/sizing.md: the second stage's sink and the output inverters' NMOS are now longer). The idle logic's longer channels took its leakage from 2.7 to 0.5 uA, and the comparators' output inverters with 0.25 um channels took about 1.5 uA off each comparator, which had drawn it while its second stage's output slewed through their threshold (design review N16). The two runs were made with `signoff sim signoff/ramp.toml settle --schematic --samples 0 --corner ff_hot --at extra_ns=0` on each commit, and `make supply` gives the present design alone.

<!-- BEGIN SUPPLY: written by python3 -m clampedramp.supply -->

| Sub-block | Average (uA), a9c06cb | Median (uA), a9c06cb | Average (uA), 04aca0f | Median (uA), 04aca0f |
| --- | --- | --- | --- | --- |
| V/R bias | 6.427 | 6.414 | 6.427 | 6.415 |
| Charge source | 5.155 | 5.115 | 5.155 | 5.118 |
| Sink | 1.620 | 1.615 | 1.620 | 1.616 |
| CMP_H | 7.452 | 4.645 | 5.913 | 4.558 |
| CMP_L | 7.191 | 4.723 | 5.756 | 4.692 |
| Power-on | 0.566 | 0.566 | 0.334 | 0.334 |
| Control logic | 8.808 | 2.710 | 7.104 | 0.509 |
| Bootstrap H | 0.693 | 0.105 | 0.961 | 0.103 |
| Bootstrap L | 0.907 | 0.371 | 0.999 | 0.371 |
| Gm_H | 1.317 | 1.317 | 1.317 | 1.317 |
| Gm_L | 1.317 | 1.317 | 1.317 | 1.317 |
| Hold and preset switches | -0.001 | -0.020 | 0.000 | -0.020 |
| Sum of the sub-blocks | 41.453 |  | 36.904 |  |
| Supply, i(Vsupply) | 41.453 | 29.361 | 36.904 | 26.630 |

Figures from a design run, not a sign-off. Made by `python3 -m clampedramp.supply /tmp/supply_base/spec/settle/ff_hot_extra_ns_0.0:a9c06cb /tmp/supply_after/spec/settle/ff_hot_extra_ns_0.0:04aca0f --out /tmp/supply_both --doc doc/ramp_schematic.md` on the settle runs in a9c06cb from `/tmp/supply_base/spec/settle/ff_hot_extra_ns_0.0` (ff, 1.8 V, 125 C, res low, cap low); 04aca0f from `/tmp/supply_after/spec/settle/ff_hot_extra_ns_0.0` (ff, 1.8 V, 125 C, res low, cap low), over the last 10 periods of DCH, where the sub-blocks add up to i(Vsupply) within 0.05 uA.

<!-- END SUPPLY -->

## Bench accuracy

The settle and conventional decks count their runs in periods of DCH: a settle run ends 25 ns after the 23rd rising edge of DCH after EN rises (the 24th with extra delay), and each of the conventional bench's three runs after the 9th, so every corner simulates the same number of periods. The thresholds start from their EN presets, and the measure reads the ten periods before the last. With 1 pF threshold capacitors and a 2 x 4 um Gm mirror the loops stay within 1 mV of their final values from the 12th period on at tt, ss_cold and ff_hot (design review N11, and the loop settling table), so the measured window opens at the 13th period. The decks run with trtol 1 and a 2 ns maximum step. At 0 ns the comparators drive the latch straight and reltol is 2e-4, and with 1 or 2 ns of extra delay an event-driven delay path, whose bridges set trtol to 1 and see a crossing only at an analog time point, drives the latch and reltol is 1e-4, because at 5e-4 that path moved single valleys by up to 6 mV. At 0 ns, 5e-4 let single valleys jump by up to 5 mV at tt_hot and in one Monte Carlo sample, and 2e-4 held them within 0.2 mV of 1e-4 (design review N12). With the analog default trtol of 7 at 0 ns, single valleys jumped by about 14 mV every ten periods or so at a 2 ns step, at the crossing ff_hot with high passives and in two of the 40 Monte Carlo samples of the CI run of commit 30e7ea7. `make reference` runs the settle deck at tt, ss_cold and ff_hot with 0 and 2 ns and at the nominal point and the first two Monte Carlo samples of tt, and the conventional deck at tt, ss_cold and ff_hot, each again with a 0.05 ns maximum step at reltol 1e-4, and compares the value of every period. The numbers of the two samples that jumped in that run were not recorded, so `make reference` takes Monte Carlo sample 31 instead, whose valleys jumped by up to 5 mV at reltol 5e-4 in a signoff run of this design, from the deck of the last `signoff run`. The power-up deck keeps a fixed 4.05 us at reltol 1e-4. The table below is from `make reference` on commit 3062430, with sample 31's deck from the `make test` run of commit 5399005, whose circuit and decks are the same. Every value lies within its tolerance, and the largest change is 0.36 mV, a peak at ff_hot with 2 ns.

The first operating point of the settle and conventional decks is found the usual way (Newton, then ngspice's dynamic gmin stepping), except where the top of R_B does not come out between 0.5 and 1.3 V: such a run takes ngspice's transient operating point instead (optran, with the sources held). In the CI run of commit e166110 gmin stepping put Monte Carlo sample 3's R_B top at -2469 V, where the voltage coefficient of the res_xhigh_po model makes the resistance negative, and the run ran into signoff's 30-minute time-out. The transient operating point gave that sample's R_B top within 0.1 mV of a Newton solution with gmin raised to 1e-9 (design runs of all 40 samples' first nanosecond), but used alone it diverged on the comparator_tail netlist at ss_hot, ff_cold and ff_hot and on the gm_l_open netlist at ff_cold (CI run of commit c455538), hence the fallback. signoff notes that a run used the transient operating point.

<!-- BEGIN REFERENCE: written by python3 -m clampedramp.reference -->

Figures from `make reference`, each period's value against the same deck with a 0.05 ns maximum step and reltol 0.0001. A figure passes where no value moves by more than a tenth of the window of its row.

| Figure | Place | Largest change of a value (mV) | Change of the worst value (mV) | Tolerance (mV) | Within |
| --- | --- | --- | --- | --- | --- |
| peak_v | ff_hot_extra_ns_0.0 | 0.17 | -0.09 | 1 | yes |
| peak_v | ff_hot_extra_ns_2.0 | 0.36 | +0.17 | 1 | yes |
| peak_v | ss_cold_extra_ns_0.0 | 0.12 | +0.05 | 1 | yes |
| peak_v | ss_cold_extra_ns_2.0 | 0.13 | +0.00 | 1 | yes |
| peak_v | tt_extra_ns_0.0 | 0.12 | -0.01 | 1 | yes |
| peak_v | tt_extra_ns_0.0_sample_1 | 0.15 | -0.11 | 1 | yes |
| peak_v | tt_extra_ns_0.0_sample_2 | 0.28 | +0.01 | 1 | yes |
| peak_v | tt_extra_ns_0_sample_31 | 0.19 | -0.01 | 1 | yes |
| peak_v | tt_extra_ns_2.0 | 0.09 | +0.05 | 1 | yes |
| valley_v | ff_hot_extra_ns_0.0 | 0.02 | -0.01 | 1 | yes |
| valley_v | ff_hot_extra_ns_2.0 | 0.30 | +0.22 | 1 | yes |
| valley_v | ss_cold_extra_ns_0.0 | 0.09 | -0.01 | 1 | yes |
| valley_v | ss_cold_extra_ns_2.0 | 0.22 | +0.03 | 1 | yes |
| valley_v | tt_extra_ns_0.0 | 0.03 | -0.03 | 1 | yes |
| valley_v | tt_extra_ns_0.0_sample_1 | 0.03 | -0.02 | 1 | yes |
| valley_v | tt_extra_ns_0.0_sample_2 | 0.06 | +0.03 | 1 | yes |
| valley_v | tt_extra_ns_0_sample_31 | 0.04 | -0.01 | 1 | yes |
| valley_v | tt_extra_ns_2.0 | 0.13 | +0.04 | 1 | yes |
| growth_mv | ff_hot | 0.04 | -0.04 | 1 | yes |
| growth_mv | ss_cold | 0.23 | +0.23 | 1 | yes |
| growth_mv | tt | 0.23 | +0.23 | 1 | yes |
| step_mv | ff_hot_extra_ns_0.0 | 0.00 | -0.00 | 0.3 | yes |
| step_mv | ff_hot_extra_ns_2.0 | 0.00 | +0.00 | 0.3 | yes |
| step_mv | ss_cold_extra_ns_0.0 | 0.12 | -0.12 | 0.3 | yes |
| step_mv | ss_cold_extra_ns_2.0 | 0.16 | -0.16 | 0.3 | yes |
| step_mv | tt_extra_ns_0.0 | 0.01 | -0.01 | 0.3 | yes |
| step_mv | tt_extra_ns_0.0_sample_1 | 0.02 | +0.02 | 0.3 | yes |
| step_mv | tt_extra_ns_0.0_sample_2 | 0.06 | -0.06 | 0.3 | yes |
| step_mv | tt_extra_ns_0_sample_31 | 0.01 | +0.01 | 0.3 | yes |
| step_mv | tt_extra_ns_2.0 | 0.02 | -0.02 | 0.3 | yes |
| charge_step_mv | ff_hot_extra_ns_0.0 | 0.00 | +0.00 | 0.3 | yes |
| charge_step_mv | ff_hot_extra_ns_2.0 | 0.00 | -0.00 | 0.3 | yes |
| charge_step_mv | ss_cold_extra_ns_0.0 | 0.00 | +0.00 | 0.3 | yes |
| charge_step_mv | ss_cold_extra_ns_2.0 | 0.00 | +0.00 | 0.3 | yes |
| charge_step_mv | tt_extra_ns_0.0 | 0.00 | +0.00 | 0.3 | yes |
| charge_step_mv | tt_extra_ns_0.0_sample_1 | 0.00 | +0.00 | 0.3 | yes |
| charge_step_mv | tt_extra_ns_0.0_sample_2 | 0.00 | +0.00 | 0.3 | yes |
| charge_step_mv | tt_extra_ns_0_sample_31 | 0.00 | +0.00 | 0.3 | yes |
| charge_step_mv | tt_extra_ns_2.0 | 0.00 | -0.00 | 0.3 | yes |

<!-- END REFERENCE -->

## Planted faults

| Fault | Patch | Caught by |
| --- | --- | --- |
| comparator_tail | the first-stage tail of the comparator cell that CMP_H and CMP_L share, three bias units widened to twelve in ramp/sizing.toml | the row supply_current |
| gm_l_open | the output of Gm_L opened from the V_L' node in clampedramp/ramp.py, so V_L' stays at its EN preset | the row valley |

`signoff run signoff/ramp.toml` plants each patch in a copy and simulates its row alone, and the fault items of that run's report say whether the row failed. The tail fault adds 2 x 9 I_REF, about 20 uA at tt by the branch count below, so the supply reaches about 46 uA at tt, just over the specification's 45 uA, and about 63 uA at ff_hot.

The table below gives, for each fault and corner, the faulted figure's worst value in the measured periods and how far it lies past the limit of the row that catches it. `make doc` writes it from the fault runs of the last `signoff run signoff/ramp.toml`.

<!-- BEGIN MARGINS: written by python3 -m clampedramp.margins -->

| Fault | Row | Place | Worst value | Limit | Past the limit | Caught |
| --- | --- | --- | --- | --- | --- | --- |
| comparator_tail | supply_current | ff_cold_extra_ns_0 | 54.3 uA | max 45 | +9.301 uA | yes |
| comparator_tail | supply_current | ff_hot_extra_ns_0 | 60.01 uA | max 45 | +15.01 uA | yes |
| comparator_tail | supply_current | ss_cold_extra_ns_0 | 38.1 uA | max 45 | -6.898 uA | no |
| comparator_tail | supply_current | ss_hot_extra_ns_0 | 39.94 uA | max 45 | -5.064 uA | no |
| comparator_tail | supply_current | tt_cold_extra_ns_0 | 44.88 uA | max 45 | -0.1168 uA | no |
| comparator_tail | supply_current | tt_extra_ns_0 | 45.77 uA | max 45 | +0.7743 uA | yes |
| comparator_tail | supply_current | tt_hot_extra_ns_0 | 47.66 uA | max 45 | +2.663 uA | yes |
| gm_l_open | valley | ff_cold_extra_ns_0 | 0.823 V | min 0.89 and max 0.91 | +0.06699 V | yes |
| gm_l_open | valley | ff_hot_extra_ns_0 | 0.837 V | min 0.89 and max 0.91 | +0.05298 V | yes |
| gm_l_open | valley | ss_cold_extra_ns_0 | 0.8285 V | min 0.89 and max 0.91 | +0.06151 V | yes |
| gm_l_open | valley | ss_hot_extra_ns_0 | 0.8283 V | min 0.89 and max 0.91 | +0.06168 V | yes |
| gm_l_open | valley | tt_cold_extra_ns_0 | 0.8254 V | min 0.89 and max 0.91 | +0.0646 V | yes |
| gm_l_open | valley | tt_extra_ns_0 | 0.8249 V | min 0.89 and max 0.91 | +0.06514 V | yes |
| gm_l_open | valley | tt_hot_extra_ns_0 | 0.8292 V | min 0.89 and max 0.91 | +0.06083 V | yes |

Written by `python3 -m clampedramp.margins` from the planted faults' runs of the last `signoff run`. A positive margin is how far the faulted figure lies past the limit at that place, a negative one how far inside.

<!-- END MARGINS -->

## Hand comparisons

The static branches of the supply current add up to 18.0 I_REF: R_B, the OTA tail and the NBIAS leg (one each), the sink reference (1.25), the comparator tails (2 x 3), the two Gm stages (one each, from their sources), the PSOURCE, PCAS and NCAS legs (half each), the power-on detector of PSOURCE (two NBIAS fingers in series, about a quarter) and I_CH (4). With I_REF = 0.9 V / 820 kOhm = 1.098 uA that is 19.8 uA, and an operating point of the same netlist at tt with EN low draws 17.8 uA from VDD (design run on commit 6faf4d2). The plan's switching estimate for 300 fF at 1.8 V and 10 MHz is 5.4 uA, and the comparators' second stages add about 0.5 uA, so the hand sum of about 25.7 uA lies within 5% of the 26.8 uA that the settle run at tt gives in CI (commit 6faf4d2).

The charge phase follows I_CH over C_RAMP. By hand, C_RAMP is C_T (753 fF) and C_HS (301 fF) from the MIM model of doc/primitives.md, and the bench's 100 fF on RAMP, 1.154 pF in all, so I_CH = 4 x 1.098 uA charges RAMP at 3.81 mV/ns. The waveform of the same settle run rises at 3.62 mV/ns over its measured charge phases, 5% less, which is the bootstrap circuits, the comparator inputs and the switches on RAMP. Its period of 93 ns is 84 ns of charge over the 0.308 V swing and 9 ns of discharge.

## Design review runs

| Finding | Run | Result |
| --- | --- | --- |
| DR1 | settle at every corner, held sample minus the RAMP extreme of its period, read where the hold switch closes | peak -8.9 to -5.9 mV, valley -1.8 to +5.7 mV at 0 to 2 ns (clean-clone CI run of commit 007ad24); the peak's share is the samplers' charge (N6) |
| DR7, DR11, N8, N11 | settle at every corner, every valley from EN rising | start-up 0.41 to 1.09 us at 0 to 2 ns (same run) |
| S1 | settle, step_mv and charge_step_mv | 54.4 to 64.5 mV where the capacitors rejoin RAMP in the discharge, 0.15 to 0.36 mV in the charge phase (same run) |
| S2 | settle, preset_error_mv | under 0.001 mV at every corner |

## Cost of the benches

CI must end within 45 minutes on a two-core machine. `make cost` times one schematic run of the settle, conventional and power-up benches at tt, ss_cold and ff_hot, and multiplies the mean by the number of runs that CI makes of each bench. That number is counted from the configurations: the distinct corners and conditions of the rows that read the bench's figures, each Monte Carlo sample of a row with samples, and for each planted fault the places of its row alone. The planted faults and the crossings run the settle deck. The table leaves out the primitives' configuration and the builds of the planted faults.

The table below was made on commit cb1e5c8, with the centred edges, on a quiet machine: two runs at once on eight cores and nothing else busy. One settle run at tt took 42.4 CPU-s, under the 45 CPU-s target. The same machine ran the settle deck of commit b7dfd26 at tt in 82.6 CPU-s just before, against the design review's 88 CPU-s, so it was about 6% faster than the review's. On the review's scale the run costs 42.4 x 88 / 83.1 = 44.9 CPU-s with signoff and its measure (the old deck's run was `signoff sim` with its children, 82.6 CPU-s of user time and 0.5 of system time, in the worktree of b7dfd26), and the simulator alone took 41.1 CPU-s.

`CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit 30343b6, with nothing else running on the machine, exited 0 in 2294 s (38.2 minutes) of wall time and 4471 CPU-s (74.5 CPU-minutes, user and system time of the run and its children). Of that, signoff's run of the ramp took 1766 s for its rows, 319 s for its planted faults and 129 s for the crossings, 36.9 minutes against the 35.4 minutes that the table below predicts for the ramp's simulations on two cores. That leaves about 7 minutes of the 45 for the extracted block.

Step controls tried on the same deck at tt with 0 ns (design runs, the simulator alone, five at once on eight cores): reltol 3e-4 took 36.7 CPU-s against 41.1 and moved the peaks by up to 0.41 mV, so 2e-4 stays until the reference comparison is run with it; Gear integration took 53.8 CPU-s, with 14,141 time points against 14,353 but 75,561 Newton iterations against 58,608; itl4 = 30 left every count the same, and abstol 1e-10 took 41.2 CPU-s. A third of the time points are rejected (4,276 of 14,353), and three quarters of the time goes into loading the device models.

<!-- BEGIN COST: written by python3 -m clampedramp.cost -->

| Bench | CPU-s at tt | CPU-s at ss_cold | CPU-s at ff_hot | Runs in CI | CPU-minutes |
| --- | --- | --- | --- | --- | --- |
| settle | 42.4 | 44.0 | 41.5 | 47 | 33.4 |
| settle, delayed | 61.2 | 65.2 | 53.7 | 14 | 14.0 |
| conventional | 64.4 | 67.0 | 56.9 | 7 | 7.3 |
| powerup | 73.5 | 58.6 | 95.9 | 2 | 2.5 |
| settle, planted faults | 42.4 | 44.0 | 41.5 | 14 | 9.9 |
| settle, crossings | 42.4 | 44.0 | 41.5 | 5 | 3.6 |
| Total | | | | 89 | 70.8 |

The ramp's simulations in CI come to 70.8 CPU-minutes, or 35.4 minutes on 2 cores, against the 45 minutes in which the whole of CI must end.

Made by `python3 -m clampedramp.cost --jobs 2` on commit cb1e5c8, 2026-12-23. Each run is `signoff sim signoff/ramp.toml BENCH --schematic --samples 0 --corner CORNER -j 1`, with `--at extra_ns=0` for settle, `--at extra_ns=2` for settle, delayed, timed as the CPU seconds of signoff and its children. The Monte Carlo samples, the planted faults and the crossings are costed at the mean of the three corners, and the runs at 1 ns as those at 2 ns.

<!-- END COST -->
