# Ramp schematic

The delay-compensated ramp is written as SPICE subcircuits of kit devices by `python3 -m clampedramp.ramp.schematic build/spice/ramp.spice`, from the sizes in `ramp/sizing.toml`. The layout script will read the same file. Every device inside the block is a kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po), and the primitives that the layout will use (the Gm input pair, the sink mirror, the MOS and MIM capacitors, R_B and the switches) enter the schematic as their own signed-off subcircuits. The only ideal elements are in the benches.

Every transistor carries its drain and source junctions (AD, AS, PD and PS), taken from the diffusion strips that draw it: a primitive's fingers from the rows of its layout, and every other device from a row of its own with source strips at both ends, as the row drawer would place it. A strip between two gates is split between them, and each perimeter takes in the gate edge. Without them the kit takes the junction areas and perimeters as zero.

## Blocks

| Block | Circuit |
| --- | --- |
| V/R bias | 5T OTA holding the top of R_B (res_rb, 820 kOhm) at VL through a PMOS pass device whose gate is PBIAS, Miller compensated by 1 pF of MIM with a res_xhigh_po nulling resistor, a start-up leg, and the gate voltages of the Gm's long sources and cascodes |
| Charge source | four PBIAS units into RAMP, I_CH = 4 I_REF |
| Sink | mirror_nfet_sink (1:30, units of 0.42 x 0.5 um) on a reference leg of its own, fed by five PBIAS fingers (1.25 I_REF, so I_DCH = 37.5 I_REF) and decoupled by a 0.8 pF nfet capacitor, switched in series by an nfet |
| CMP_H, CMP_L | one comparator cell: NMOS pair on a tail of three bias units with a PMOS mirror, a PMOS second stage of two fingers whose pull-up makes the trip edge, on a sink of three fingers, and two inverters, drawn as ramp_comparator (doc/ramp_layout.md) |
| Latch and phases | reset-dominant NOR latch, five delay taps and the ordered phases, gated by RUN; EN counts only once the bias's start-up node has fallen and PSOURCE is at its level (READY). The gates that time the sink and the samplers, and the latch's reset gate, have 0.15 um channels, every other gate 0.3 um |
| Power-on | a copy of the PSOURCE diode against two NBIAS fingers in series tells when PSOURCE is at its level; until then a leg of two bias units pulls PSOURCE down and a weak PMOS in each Gm lifts the mirror gates |
| Threshold guard | gates meant to close the preset switch from VL onto V_L' when RAMP is above V_H' and below V_L' while charging. They never fire, because the latch holds qb low whenever S and R are both high. |
| Samplers | bootstrapped nfet with half-size dummies, S_HS 1 um wide (switch_nfet_boot) and S_LS 2.52 um (switch_nfet_boot_wide), on C_HS and C_LS (mim_0p3, 0.3 pF); a PMOS of 2.1 x 0.5 um on C_HS returns the channel charge of S_HS |
| Hold switches | switch_tg_hold onto C_HH and C_LH, which are the Gm input gates alone |
| Gm_H, Gm_L | folded cascode: pair_nfet_quad_gm (32 um2 per side) on half a bias unit, long PMOS sources (2 x 8 um) and a cascoded NMOS mirror (2 x 4 um), into the V' capacitor (moscap_1p0, 1 pF), drawn as ramp_gm (doc/ramp_layout.md) |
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

The tables below are written by `make doc` from the spec/values.csv of the `signoff run signoff/ramp.toml` that CI made, on the schematic at the seven corners of the specification. Peak and valley are the range over the ten measured periods of each run. The peak is searched from 10 ns before DCH rises until the first sampling capacitor rejoins RAMP after it, because RAMP steps there, and the valley from 5 ns before to 5 ns after DCH falls. signoff records no value for a row when any of its runs gives none; in the run behind the tables below (CI on commit bf7749e, the schematic that takes the logic cells, the comparator and the Gm stage from their drawings) every run gave its values.

<!-- BEGIN TABLES: written by python3 -m clampedramp.ramp.tables from signoff's spec/values.csv -->

Figures from `signoff run signoff/ramp.toml` on the schematic, judged against `signoff/ramp.limits.toml` and the own rows of `signoff/ramp.toml`. A range runs from the least to the greatest value at that place.

Rows of the limits file with no value in the csv: area.

Rows with values that no table shows: preset, powerup, peak_centred, valley_centred, supply_ff_hot, valley_tt.

| Corner | Extra delay (ns) | Peak (V) | Valley (V) | Supply (uA) | Frequency (MHz) | Start-up (us) | Charge step (mV) | Reconnection step (mV) | Rows missed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 1.200 to 1.200, met | 0.900 to 0.900, met | 27.3, met | 11.3, met | 0.83, met | 0.22, met | 76.3, missed | step |
| tt | 1 | 1.200 to 1.200, met | 0.899 to 0.900, met | not measured | not measured | not measured | 0.21, met | not measured | none |
| tt | 2 | 1.200 to 1.201, met | 0.900 to 0.902, met | not measured | not measured | not measured | 0.21, met | not measured | none |
| tt_cold | 0 | 1.200 to 1.201, met | 0.900 to 0.901, met | 26.7, met | not measured | not measured | 0.23, met | 77.2, missed | step |
| tt_cold | 1 | 1.201 to 1.202, met | 0.900 to 0.900, met | not measured | not measured | not measured | 0.25, met | not measured | none |
| tt_cold | 2 | 1.201 to 1.202, met | 0.899 to 0.901, met | not measured | not measured | not measured | 0.23, met | not measured | none |
| tt_hot | 0 | 1.198 to 1.199, met | 0.899 to 0.900, met | 28.7, met | not measured | not measured | 0.32, met | 74.6, missed | step |
| tt_hot | 1 | 1.199 to 1.199, met | 0.900 to 0.900, met | not measured | not measured | not measured | 0.31, met | not measured | none |
| tt_hot | 2 | 1.199 to 1.199, met | 0.900 to 0.901, met | not measured | not measured | not measured | 0.32, met | not measured | none |
| ss_cold | 0 | 1.200 to 1.202, met | 0.898 to 0.899, met | 22.4, met | 8.5, met | 0.95, met | 0.22, met | 75.3, missed | step |
| ss_cold | 1 | 1.200 to 1.202, met | 0.898 to 0.899, met | not measured | not measured | not measured | 0.24, met | not measured | none |
| ss_cold | 2 | 1.200 to 1.202, met | 0.898 to 0.899, met | not measured | not measured | not measured | 0.24, met | not measured | none |
| ss_hot | 0 | 1.199 to 1.200, met | 0.898 to 0.898, met | 23.6, met | not measured | not measured | 0.83, met | 73.1, missed | step |
| ss_hot | 1 | 1.200 to 1.200, met | 0.898 to 0.898, met | not measured | not measured | not measured | 0.83, met | not measured | none |
| ss_hot | 2 | 1.200 to 1.200, met | 0.898 to 0.898, met | not measured | not measured | not measured | 0.81, met | not measured | none |
| ff_cold | 0 | 1.201 to 1.202, met | 0.900 to 0.902, met | 32.8, met | not measured | not measured | 0.29, met | 78.5, missed | step |
| ff_cold | 1 | 1.201 to 1.202, met | 0.901 to 0.903, met | not measured | not measured | not measured | 0.27, met | not measured | none |
| ff_cold | 2 | 1.201 to 1.203, met | 0.900 to 0.902, met | not measured | not measured | not measured | 0.23, met | not measured | none |
| ff_hot | 0 | 1.198 to 1.198, met | 0.901 to 0.902, met | 37.1, met | 15.4, missed | 0.49, met | 0.20, met | 75.4, missed | step |
| ff_hot | 1 | 1.198 to 1.199, met | 0.902 to 0.902, met | not measured | not measured | not measured | 0.17, met | not measured | none |
| ff_hot | 2 | 1.197 to 1.198, met | 0.900 to 0.907, met | not measured | not measured | not measured | 0.21, met | not measured | none |

| Corner | growth_mv (mV) | growth_ratio |
| --- | --- | --- |
| tt | 59.7, met | 0.954, met |
| tt_cold | 60.3, met | 0.953, met |
| tt_hot | 59.2, met | 0.958, met |
| ss_cold | 45.1, met | 0.939, met |
| ss_hot | 44.9, met | 0.956, met |
| ff_cold | 82.4, met | 0.966, met |
| ff_hot | 80.0, met | 0.962, met |

| Corner | Extra delay (ns) | In window | Yield | Least passing count | P(pass) |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 40 of 40 | 1.000, met | 36 of 40 | 1.000 |

P(pass) is the chance that a design whose true yield equals the measured yield y meets the row's min 0.9 again in a fresh draw of n samples. It is the sum over k from m to n of C(n, k) y^k (1 - y)^(n - k), where m is the least passing count.

<!-- END TABLES -->

What the schematic meets and misses, from the same run:

- Every binding row holds on the schematic at the seven corners, 0, 1 and 2 ns. Peaks lie from 1.8 mV below to 3.0 mV above VH and valleys from 2.3 mV below to 5.6 mV above VL. The stretch row peak_centred (3 mV) holds everywhere, and valley_centred is missed at ff_hot with 2 ns alone, where the valley loop overshoots after start-up and is still 5.6 mV above VL when the measured periods begin, and 1.3 mV above it at the end of the run (design review N20).
- The supply current is at most 36.86 uA at 0 ns (ff_hot), under the specification's 45 uA.
- All 40 Monte Carlo samples at tt hold both windows, against the row's 36, and 39 of 40 hold 6 mV. Sample 36 peaked at 1.2068 V. Over the samples, peaks span 1.1944 to 1.2068 V and valleys 0.8950 to 0.9038 V; the mean errors are -0.1 mV and 0.0 mV, and the spread 1.9 and 1.9 mV (one sigma). The draws with seeds 20261223 and 20261224 are in the section on bench accuracy.
- From EN rising, peak and valley stay within 10 mV after 0.48 to 1.10 us at every corner and delay (N8, N11).
- The charge phase is straight: no change of RAMP over 2 ns departs from the median change by more than 0.81 mV (row charge_step, S1).
- The steps where C_HS and C_LS rejoin RAMP, at the fifth tap after the peak and inside the discharge, are 73.2 to 78.6 mV, far from the 3 mV of the project's row step (S1).
- The conventional bench grows the swing by 44.9 mV (ss_hot) to 82.8 mV from 0 to 2 ns, with growth ratios of 0.947 to 0.969.
- The untrimmed frequency spans 8.54 to 15.40 MHz, so the stretch row frequency is missed at ff_hot, as the design review expected.
- After a 1 us VDD ramp with EN tied high, the last 10 periods of the 4 us hold the window at tt (peaks 1.2000 to 1.2003 V, valleys 0.9001 to 0.9002 V) and at ss_cold (1.1984 to 1.2024 V, 0.8985 to 0.8997 V) (row powerup, N10).
- The crossings hold their rows: peaks 1.1967 to 1.2046 V, valleys 0.8998 to 0.9023 V and a supply of at most 34.5 uA (ff_hot at 1.62 V) (doc/ramp_crossings.md).

## Loop settling

We compare the settling of each loop after EN rises with the second-order model of its sampled loop, z^2 - (2 - h - k h) z + (1 - h), whose share h and integrator gain k are fitted to the hold, sampling and threshold nodes of the same settle run. The tables give the fitted figures, the model's dominant pole, and the periods that the measured and the predicted peak or valley take to stay within 1 mV of its final value.

<!-- BEGIN SETTLING: written by python3 -m clampedramp.ramp.settling -->

Figures from `python3 -m clampedramp.ramp.settling` on the settle runs in `build/signoff/ramp/spec/settle/tt_extra_ns_0`, `build/signoff/ramp/spec/settle/ss_cold_extra_ns_0`, `build/signoff/ramp/spec/settle/ff_hot_extra_ns_0`. We fit h and k over the periods from n0, the first period after the first whose peak or valley lies within 20 mV of its final value, and the second table gives the deviation from that final value in mV, measured/predicted, over the 10 periods from n0.

| Corner | Extra delay (ns) | Loop | h | k | k residual (mV) | Pole radius | Pole angle (deg) | Periods to 1 mV, measured | Periods to 1 mV, predicted |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | peak | 0.777 | 0.575 | 0.57 | 0.472 | 35 | 5 | 2 |
| tt | 0 | valley | 0.722 | 0.666 | 1.71 | 0.528 | 41 | 9 | 4 |
| ss_cold | 0 | peak | 0.367 | 0.792 | 0.06 | 0.796 | 32 | 14 | 6 |
| ss_cold | 0 | valley | 0.740 | 0.867 | 2.39 | 0.510 | 53 | 10 | 4 |
| ff_hot | 0 | peak | 0.687 | 0.415 | 0.17 | 0.560 | 23 | 9 | 5 |
| ff_hot | 0 | valley | 0.700 | 0.579 | 0.90 | 0.548 | 35 | 8 | 5 |

| Corner | Extra delay (ns) | Loop | n0 | At n0 | n0+1 | n0+2 | n0+3 | n0+4 | n0+5 | n0+6 | n0+7 | n0+8 | n0+9 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | peak | 1 | -1.7/-1.7 | 1.9/-1.3 | 3.3/-0.6 | 2.9/-0.2 | 1.9/0.0 | 0.7/0.0 | -0.3/0.0 | -0.7/0.0 | -0.7/0.0 | -0.5/0.0 |
| tt | 0 | valley | 3 | -0.8/-0.8 | 11.1/6.0 | 13.0/5.0 | 9.4/2.3 | 4.3/0.5 | 0.3/-0.3 | -1.7/-0.4 | -1.9/-0.2 | -1.3/-0.1 | -0.5/0.0 |
| ss_cold | 0 | peak | 1 | 2.7/2.7 | 5.1/0.6 | 5.2/-0.8 | 3.8/-1.5 | 1.6/-1.5 | -0.3/-1.1 | -1.6/-0.5 | -2.0/0.0 | -1.7/0.4 | -0.7/0.5 |
| ss_cold | 0 | valley | 2 | -5.9/-5.9 | 15.5/8.4 | 17.7/6.7 | 9.0/2.0 | -0.1/-0.5 | -4.3/-0.8 | -3.8/-0.4 | -1.3/0.0 | 0.6/0.1 | 1.2/0.1 |
| ff_hot | 0 | peak | 1 | -15.1/-15.1 | -10.3/-10.8 | -4.8/-6.4 | -0.9/-3.2 | 1.4/-1.3 | 2.4/-0.3 | 2.3/0.1 | 1.8/0.2 | 1.1/0.2 | 0.4/0.1 |
| ff_hot | 0 | valley | 4 | -7.5/-7.5 | 1.4/0.8 | 5.7/3.0 | 6.8/2.4 | 6.0/1.3 | 4.4/0.4 | 2.7/0.0 | 1.3/-0.1 | 0.4/-0.1 | -0.2/-0.1 |

<!-- END SETTLING -->

The fitted shares of 0.70 to 0.77 are higher than the plan's 0.5, because the Gm input gates alone hold C_HH and C_LH. Every loop takes longer than the model predicts, 5 to 9 periods from n0 against 2 to 5, and overshoots further. A trial fit of the new design's runs at tt, ss_cold and ff_hot that also took the previous period's held error, as a second term beside the present one, cut the residual from 0.2 to 1.8 mV to about 0.02 mV (a design run, not part of the tool). So the Gm's output keeps moving for about a period after its held input steps, the loop is third order, and the polynomial leaves that lag out. Every peak and valley at these corners stays within 1 mV of its final value from the 12th period on, and the measured window opens at the 14th.

## Sampler openings

Each sampler opens where RAMP turns over, so that the kick of its turn-off lands on the slope that leaves the extreme. The table gives, at tt, ss_cold and ff_hot with 0 and 2 ns, the time from each extreme to its sampler's opening and the slope of RAMP just before it. S_HS opens 0.04 to 0.05 ns after the peak, on the first steep part of the discharge, where RAMP already falls at 35 to 64 mV/ns. The junctions of the sink's switch and of the gates that time it made that slope steeper than the 17 to 42 mV/ns before them, and the wider PMOS on C_HS makes up for the deeper held error (design review N20). S_LS opens 0.08 to 0.11 ns before the lowest point of RAMP, while the sink's current is still dying away and RAMP falls at 5 to 24 mV/ns. C_LS lags RAMP there by a few millivolts, its channel charge then steps it down by about as much, and the valleys settle from 2.3 mV below to 2.4 mV above VL at every corner and delay but ff_hot with 2 ns.

What is left of each held error comes from three terms. A sampler follows RAMP through its own resistance into 0.3 pF, with a time constant near 0.4 ns for S_HS and, being 2.5 times as wide, about 0.16 ns for S_LS, so the held sample misses a sharp extreme by the slope times that constant. Its channel charge leaves electrons on the capacitor as it opens, which at the valley cancels much of the first term and at the peak adds to it. The PMOS on C_HS, which turns off just after S_HS, gives that charge back. At the peak the bootstrap's own turn-off also lifts RAMP by about 1.5 mV within 50 ps before the switch opens, through its bottom plate, and no sampler follows that.

<!-- BEGIN OPENINGS: written by python3 -m clampedramp.ramp.openings -->

Figures from `python3 -m clampedramp.ramp.openings` on the settle runs in `build/signoff/ramp/spec/settle/tt_extra_ns_0`, `build/signoff/ramp/spec/settle/tt_extra_ns_2`, `build/signoff/ramp/spec/settle/ss_cold_extra_ns_0`, `build/signoff/ramp/spec/settle/ss_cold_extra_ns_2`, `build/signoff/ramp/spec/settle/ff_hot_extra_ns_0`, `build/signoff/ramp/spec/settle/ff_hot_extra_ns_2`, each the range over the measured periods. An opening is the moment its control crosses half the supply, and the slope is taken over the 0.2 ns before it. A held error is the sampling capacitor's voltage where its share begins, less the extreme of RAMP.

| Corner | Extra delay (ns) | S_HS opens after the peak (ns) | RAMP slope there (mV/ns) | Held peak error (mV) | S_LS opens after the valley (ns) | RAMP slope there (mV/ns) | Held valley error (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | +0.04 to +0.05 | -48.8 to -48.5 | -5.0 to -4.8 | -0.09 | -13.8 to -13.4 | -3.0 |
| tt | 2 | +0.04 to +0.05 | -48.7 to -48.5 | -4.5 | -0.10 to -0.09 | -13.9 to -13.8 | -3.1 to -2.6 |
| ss_cold | 0 | +0.04 to +0.05 | -38.6 to -38.4 | -6.5 to -6.1 | -0.11 | -5.9 to -5.5 | -2.1 to -2.0 |
| ss_cold | 2 | +0.05 | -38.4 to -38.3 | -6.6 to -6.3 | -0.11 | -6.0 to -5.9 | -1.7 to -1.5 |
| ff_hot | 0 | +0.04 to +0.05 | -65.8 to -65.6 | -2.1 to -1.3 | -0.09 to -0.08 | -24.1 to -24.0 | -4.2 to -4.0 |
| ff_hot | 2 | +0.04 to +0.05 | -65.9 to -65.6 | -2.1 to -1.5 | -0.09 to -0.08 | -24.4 to -23.9 | -4.0 to -3.6 |

<!-- END OPENINGS -->

Before these changes (commit a9c06cb) S_HS opened with the latch, about 0.7 ns before the sink turned RAMP over, and S_LS one tap after the latch reset. The same figures for that design follow, from `python3 -m clampedramp.ramp.openings` on design runs of `signoff sim signoff/ramp.toml settle --schematic --samples 0` at those corners and delays on that commit, measured again by the present `clampedramp.ramp.measure`. The held peak error is larger there than the 4 to 7 mV by which the peak then sat above VH, because C_HS was still being stepped down as the sink turned on when its share began.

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

The table is from `make supply` on commit 3737f5a, the schematic with junctions. Against the design of commit 04aca0f (36.90 uA, before the sizing study and the junctions), each comparator draws about 0.4 uA less with its second stage of two fingers and its longer sink, the control logic about 0.6 uA more and each bootstrap about 0.1 uA more, which the junctions that their switching now charges would explain (not split further). The idle logic's 0.3 um channels keep its leakage near 0.6 uA (design review N16).

<!-- BEGIN SUPPLY: written by python3 -m clampedramp.ramp.supply -->

| Sub-block | Average (uA) | Median (uA) |
| --- | --- | --- |
| V/R bias | 6.427 | 6.416 |
| Charge source | 5.155 | 5.101 |
| Sink | 1.620 | 1.614 |
| CMP_H | 5.449 | 4.270 |
| CMP_L | 5.381 | 4.407 |
| Power-on | 0.334 | 0.334 |
| Control logic | 7.711 | 0.621 |
| Bootstrap H | 1.068 | 0.096 |
| Bootstrap L | 1.072 | 0.371 |
| Gm_H | 1.318 | 1.317 |
| Gm_L | 1.318 | 1.317 |
| Hold and preset switches | 0.001 | -0.035 |
| Sum of the sub-blocks | 36.854 |  |
| Supply, i(Vsupply) | 36.854 | 26.603 |

Figures from a design run, not a sign-off. Made by `python3 -m clampedramp.ramp.supply build/supply/spec/settle/ff_hot_extra_ns_0.0 --out build/supply/split --doc doc/ramp_schematic.md` on the settle run in `build/supply/spec/settle/ff_hot_extra_ns_0.0` (ff, 1.8 V, 125 C, res low, cap low), over the last 10 periods of DCH, where the sub-blocks add up to i(Vsupply) within 0.05 uA.

<!-- END SUPPLY -->

## Bench accuracy

The settle and conventional decks count their runs in periods of DCH: a settle run ends 25 ns after the 23rd rising edge of DCH after EN rises (the 24th with extra delay), and each of the conventional bench's three runs after the 9th, so every corner simulates the same number of periods. The thresholds start from their EN presets, and the measure reads the ten periods before the last. With 1 pF threshold capacitors and a 2 x 4 um Gm mirror the loops stay within 1 mV of their final values from the 12th period on at tt, ss_cold and ff_hot (design review N11, and the loop settling table), so the measured window opens at the 13th period. The decks run with trtol 1 and a 2 ns maximum step. At 0 ns the comparators drive the latch straight and reltol is 2e-4, and with 1 or 2 ns of extra delay an event-driven delay path, whose bridges set trtol to 1 and see a crossing only at an analog time point, drives the latch and reltol is 1e-4, because at 5e-4 that path moved single valleys by up to 6 mV. At 0 ns, 5e-4 let single valleys jump by up to 5 mV at tt_hot and in one Monte Carlo sample, and 2e-4 held them within 0.2 mV of 1e-4 (design review N12). With the analog default trtol of 7 at 0 ns, single valleys jumped by about 14 mV every ten periods or so at a 2 ns step, at the crossing ff_hot with high passives and in two of the 40 Monte Carlo samples of the CI run of commit 30e7ea7. `make reference` runs the settle deck at tt, ss_cold and ff_hot with 0 and 2 ns and at the nominal point and the first two Monte Carlo samples of tt, and the conventional deck at tt, ss_cold and ff_hot, each again with a 0.05 ns maximum step at reltol 1e-4, and compares the value of every period. The numbers of the two samples that jumped in that run were not recorded, so `make reference` takes Monte Carlo sample 31 instead, whose valleys jumped by up to 5 mV at reltol 5e-4 in a signoff run of this design, from the deck of the last `signoff run`. The power-up deck keeps a fixed 4.05 us at reltol 1e-4. The table below is from `make reference` on commit 3062430, with sample 31's deck from the `make test` run of commit 5399005, whose circuit and decks are the same. Every value lies within its tolerance, and the largest change is 0.36 mV, a peak at ff_hot with 2 ns.

The first operating point of the settle and conventional decks is found the usual way (Newton, then ngspice's dynamic gmin stepping), except where the top of R_B does not come out between 0.5 and 1.3 V: such a run takes ngspice's transient operating point instead (optran, with the sources held). In the CI run of commit e166110 gmin stepping put Monte Carlo sample 3's R_B top at -2469 V, where the voltage coefficient of the res_xhigh_po model makes the resistance negative, and the run ran into signoff's 30-minute time-out. The transient operating point gave that sample's R_B top within 0.1 mV of a Newton solution with gmin raised to 1e-9 (design runs of all 40 samples' first nanosecond), but used alone it diverged on the comparator_tail netlist at ss_hot, ff_cold and ff_hot and on the gm_l_open netlist at ff_cold (CI run of commit c455538), hence the fallback. signoff notes that a run used the transient operating point.

Once the devices carried their junctions, dynamic gmin stepping in fixed-seed sample 39 overflowed a kit resistor expression on its way to the right point, and ngspice reported that as an error, which voids the run (`make test` on commit f1215fc). Seeds 20261223 and 20261224 had each done the same in one sample on the design before (design review DR23). Newton now takes up to 5000 iterations before gmin stepping starts, and sample 39 then converges by Newton alone. At tt_cold with 1 and 2 ns of extra delay those iterations end on R_B's top near -2.3 kV, and the transient operating point failed there (`make test` on commit 3ec27f5), so a run whose R_B top is out of range first resets and solves again with the default 100 iterations, which finds the point, and only then takes the transient operating point. The reset also dropped the deck's reltol, so those two runs went on at ngspice's default of 1e-3 and their peaks jumped by up to 2.7 mV from period to period (1.1990 to 1.2043 V at tt_cold with 2 ns on commit e295db1, against 1.2003 to 1.2016 V with a 0.05 ns step at reltol 1e-4). The deck now sets reltol again after the reset, which gave 1.2012 to 1.2026 V there (design runs, `signoff sim signoff/ramp.toml settle --schematic --corner tt_cold`).

Three draws of 40 Monte Carlo samples at tt with 0 ns on commit 3737f5a, the fixed seeds of `make test` and `signoff sim signoff/ramp.toml settle --schematic --samples 40 --seed S --corner tt --at extra_ns=0` for the other two, gave every run its values, none printed an ngspice error, and none took the transient operating point. A sample counts as within a window when all ten of its measured peaks and valleys are.

| Draw | Runs with values | Within 10 mV | Within 6 mV | Peaks (V) | Valleys (V) |
| --- | --- | --- | --- | --- | --- |
| fixed seeds | 40 of 40 | 40 | 39 | 1.1944 to 1.2068 | 0.8950 to 0.9038 |
| seed 20261223 | 40 of 40 | 40 | 39 | 1.1936 to 1.2054 | 0.8965 to 0.9047 |
| seed 20261224 | 40 of 40 | 40 | 40 | 1.1958 to 1.2045 | 0.8955 to 0.9048 |

<!-- BEGIN REFERENCE: written by python3 -m clampedramp.ramp.reference -->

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
| comparator_tail | the first-stage tail of the comparator cell that CMP_H and CMP_L share, three bias units widened to twelve in ramp/sizing.toml | the row supply_ff_hot, the specification's supply limit at ff_hot |
| gm_l_open | the output of Gm_L opened from the V_L' node in clampedramp/ramp/schematic.py, so V_L' stays at its EN preset | the row valley_tt, the specification's valley window at tt |

`signoff run signoff/ramp.toml` plants each patch in a copy and simulates its row alone, and the fault items of that run's report say whether the row failed. The tail fault adds 2 x 9 I_REF, about 20 uA at tt by the branch count below, so the supply reaches about 46 uA at tt, just over the specification's 45 uA, and about 63 uA at ff_hot.

Until commit 3737f5a each fault read the specification's row at all seven corners. The table below is from `make test` on that commit, the schematic with junctions, and gives for each fault and corner the faulted figure's worst value in the measured periods and how far it lies past the limit. comparator_tail escapes at ss_cold and ss_hot, where the whole block draws least, and is caught at tt by 1.2 uA and at ff_hot by 15.0 uA. gm_l_open is caught everywhere by 55 to 62 mV. Each fault now reads a row of our own with the specification's limits at one corner, supply_ff_hot and valley_tt, which takes the ramp's CI from 89 runs to 77 (design review DR18).

| Fault | Row | Place | Worst value | Limit | Past the limit | Caught |
| --- | --- | --- | --- | --- | --- | --- |
| comparator_tail | supply_current | ff_cold_extra_ns_0 | 54.78 uA | max 45 | +9.78 uA | yes |
| comparator_tail | supply_current | ff_hot_extra_ns_0 | 59.99 uA | max 45 | +14.99 uA | yes |
| comparator_tail | supply_current | ss_cold_extra_ns_0 | 38.48 uA | max 45 | -6.522 uA | no |
| comparator_tail | supply_current | ss_hot_extra_ns_0 | 40.33 uA | max 45 | -4.673 uA | no |
| comparator_tail | supply_current | tt_cold_extra_ns_0 | 45.31 uA | max 45 | +0.3107 uA | yes |
| comparator_tail | supply_current | tt_extra_ns_0 | 46.23 uA | max 45 | +1.227 uA | yes |
| comparator_tail | supply_current | tt_hot_extra_ns_0 | 48 uA | max 45 | +3.002 uA | yes |
| gm_l_open | valley | ff_cold_extra_ns_0 | 0.8292 V | min 0.89 and max 0.91 | +0.06079 V | yes |
| gm_l_open | valley | ff_hot_extra_ns_0 | 0.8346 V | min 0.89 and max 0.91 | +0.05545 V | yes |
| gm_l_open | valley | ss_cold_extra_ns_0 | 0.8319 V | min 0.89 and max 0.91 | +0.05806 V | yes |
| gm_l_open | valley | ss_hot_extra_ns_0 | 0.8285 V | min 0.89 and max 0.91 | +0.06152 V | yes |
| gm_l_open | valley | tt_cold_extra_ns_0 | 0.8304 V | min 0.89 and max 0.91 | +0.05963 V | yes |
| gm_l_open | valley | tt_extra_ns_0 | 0.8285 V | min 0.89 and max 0.91 | +0.06152 V | yes |
| gm_l_open | valley | tt_hot_extra_ns_0 | 0.829 V | min 0.89 and max 0.91 | +0.06102 V | yes |

The generated table below gives the same figures for the rows that the faults read now, from the fault runs of the last `signoff run signoff/ramp.toml`.

<!-- BEGIN MARGINS: written by python3 -m clampedramp.ramp.margins -->

| Fault | Row | Place | Worst value | Limit | Past the limit | Caught |
| --- | --- | --- | --- | --- | --- | --- |
| comparator_tail | supply_ff_hot | ff_hot_extra_ns_0 | 60.09 uA | max 45 | +15.09 uA | yes |
| gm_l_open | valley_tt | tt_extra_ns_0 | 0.8243 V | min 0.89 and max 0.91 | +0.06573 V | yes |

Written by `python3 -m clampedramp.ramp.margins` from the planted faults' runs of the last `signoff run`. A positive margin is how far the faulted figure lies past the limit at that place, a negative one how far inside.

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

The table below was made on commit 980f772, the schematic with junctions, with two runs at once on eight cores and nothing else busy. One settle run at tt took 47.3 CPU-s. An earlier pass of the same command on commit 333b600, with the same circuit and decks, gave 44.5 CPU-s, so two passes on this machine differ by about 6%. Against the centred design of commit cb1e5c8 (42.4 CPU-s) the junctions cost 5 to 12% a run. The planted faults now run once each, at the corner of the row they read, so the ramp makes 77 runs instead of 89.

`CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit d37f3de, the schematic with junctions and 77 ramp runs, with nothing else running on the machine, exited 0 in 2025 s (33.7 minutes) of wall time and 3951 CPU-s (65.8 CPU-minutes, user and system time of the run and its children). Of that, signoff's run of the ramp took 1770 s for its rows, 52 s for its two planted faults and 112 s for the crossings, 32.2 minutes against the 35.6 minutes that the table below predicts for the ramp's simulations on two cores. The same command on commit 30343b6, with 89 runs before the junctions, had taken 38.2 minutes. On commit c7bb642, with the logic cells laid out and signoff/ramp_blocks.toml in CI, it exited 0 in 38.4 minutes and 75.0 CPU-minutes (light design work ran beside it), with 2000 s for the ramp's rows. On commit e4359c7, whose schematic takes the comparator and the Gm stage from their drawings and which adds their benches, it exited 0 in 55.4 minutes and 107.1 CPU-minutes with nothing else running: the ramp's rows took 2601 s, the crossings 194 s and the blocks 328 s, most of it the 40 Monte Carlo samples of the extracted Gm. The 8-core runs of the ramp's rows grew in step, from 487 s on c7bb642 to 594 s with the Gm's netlist (4c16810) and 657 s with the comparator's as well (0a78f8b); the cause of that growth is not yet found.

Step controls tried on the same deck at tt with 0 ns (design runs, the simulator alone, five at once on eight cores): reltol 3e-4 took 36.7 CPU-s against 41.1 and moved the peaks by up to 0.41 mV, so 2e-4 stays until the reference comparison is run with it; Gear integration took 53.8 CPU-s, with 14,141 time points against 14,353 but 75,561 Newton iterations against 58,608; itl4 = 30 left every count the same, and abstol 1e-10 took 41.2 CPU-s. A third of the time points are rejected (4,276 of 14,353), and three quarters of the time goes into loading the device models.

<!-- BEGIN COST: written by python3 -m clampedramp.ramp.cost -->

| Bench | CPU-s at tt | CPU-s at ss_cold | CPU-s at ff_hot | Runs in CI | CPU-minutes |
| --- | --- | --- | --- | --- | --- |
| settle | 47.3 | 53.8 | 49.2 | 47 | 39.3 |
| settle, delayed | 68.1 | 71.9 | 60.2 | 14 | 15.6 |
| conventional | 69.1 | 68.8 | 65.1 | 7 | 7.9 |
| powerup | 83.3 | 61.0 | 101.0 | 2 | 2.7 |
| settle, planted faults | 47.3 | 53.8 | 49.2 | 2 | 1.7 |
| settle, crossings | 47.3 | 53.8 | 49.2 | 5 | 4.2 |
| Total | | | | 77 | 71.3 |

The ramp's simulations in CI come to 71.3 CPU-minutes, or 35.6 minutes on 2 cores, against the 45 minutes in which the whole of CI must end.

Made by `python3 -m clampedramp.ramp.cost --jobs 2 --doc doc/ramp_schematic.md` on commit 980f772, 2026-12-24. Each run is `signoff sim signoff/ramp.toml BENCH --schematic --samples 0 --corner CORNER -j 1`, with `--at extra_ns=0` for settle, `--at extra_ns=2` for settle, delayed, timed as the CPU seconds of signoff and its children. The Monte Carlo samples, the planted faults and the crossings are costed at the mean of the three corners, and the runs at 1 ns as those at 2 ns.

<!-- END COST -->
