# Sizing study of the ramp

The requirements ask that the ramp be sized by an optimiser driving batch
ngspice, which minimises the supply current subject to the amplitude rows, and
that its chosen point be simulated again independently. `make size` does this
on the schematic:

1. `python3 -m clampedramp.ramp.study run` reads ramp/study.toml (parameters and
   their choices, corners, delays, targets, trial count and seed) and asks
   Optuna's TPE sampler, seeded, for trials until its journal file holds the
   trial count. Each trial writes its sizing file, netlist and decks into a
   folder of its own under build/study, runs one ngspice thread a run with at
   most as many runs at once as there are cores, and reads the figures with
   clampedramp.ramp.measure. A run that fails, or prints no figure that the targets
   need, makes its trial infeasible with the reason in the table below.
2. `python3 -m clampedramp.ramp.study choose` writes the feasible trial of least
   worst supply current into ramp/sizing.toml.
3. `signoff run signoff/ramp.toml` simulates that point again with
   signoff's own decks at every place of the ramp's rows (the seven corners,
   0, 1 and 2 ns, the 40 Monte Carlo samples and the power-up bench) and runs
   its planted faults.
4. `python3 -m clampedramp.ramp.study doc` writes the block below and sizing.svg.

Another worker, on this machine or on one that shares the folder, joins the
same study by running `make size` on it; the trial count is then shared.

## Study

<!-- BEGIN STUDY: written by python3 -m clampedramp.ramp.study doc -->

### Search space

| Parameter | Choices |
| --- | --- |
| comparator.tail_units | 2, 3 |
| comparator.second_sink.fingers | 1, 2 |
| comparator.second_sink.l | 0.5, 0.75, 1.0 |
| comparator.second.fingers | 1, 2, 3, 4 |
| comparator.inverter_n.l | 0.25, 0.35, 0.5 |
| comparator.inverter_p.l | 0.25, 0.35, 0.5 |

Each trial runs the settle deck at tt, ss_cold, ff_hot, ff_cold with 0, 2 ns of extra delay, and the conventional deck at ss_cold. Targets: peak and valley within 6.7 mV of VH and VL in every measured period, and within 3.0 mV as the rows peak_centred and valley_centred hold, growth_mv at least 45 mV, charge_step_mv at most 3 mV, growth_ratio 0.8 to 1.2, startup at most 20 us and supply at most 45 uA. Trial 0 is the hand-sized design. 20 trials, seed 20261223.

### Trials

![Supply current against amplitude error](sizing.svg)

| Trial | tail_units | second_sink.fingers | second_sink.l | second.fingers | inverter_n.l | inverter_p.l | Supply (uA) | Peak (mV) | Valley (mV) | Growth (mV) | Charge step (mV) | Frequency (MHz) | Verdict |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 3 | 2 | 0.5 | 4 | 0.25 | 0.25 | 37.00 | 2.76 | 2.47 | 46.0 | 0.25 | 8.66 to 15.52 | feasible |
| 1 | 3 | 2 | 0.5 | 1 | 0.5 | 0.25 | 35.83 | 3.20 | 4.69 | 45.8 | 0.25 | 8.66 to 15.50 | misses centred_mv |
| 2 | 3 | 2 | 0.5 | 3 | 0.5 | 0.25 | 36.24 | 2.72 | 3.19 | 45.7 | 0.25 | 8.66 to 15.51 | misses centred_mv |
| 3 | 3 | 2 | 0.75 | 3 | 0.25 | 0.35 | 36.26 | 2.86 | 3.53 | 45.2 | 0.26 | 8.66 to 15.52 | misses centred_mv |
| 4 | 3 | 2 | 0.75 | 3 | 0.5 | 0.25 | 36.30 | 2.84 | 3.36 | 45.7 | 0.27 | 8.66 to 15.51 | misses centred_mv |
| 5 | 3 | 1 | 1.0 | 4 | 0.25 | 0.35 | 37.01 | 11.84 | 4.80 | 45.1 | 0.22 | 8.65 to 15.53 | misses peak_mv, centred_mv |
| 6 | 3 | 1 | 0.5 | 3 | 0.35 | 0.5 | 36.07 | 18.87 | 5.17 | 43.7 | 0.22 | 8.65 to 15.52 | misses peak_mv, centred_mv, growth_mv |
| 7 | 2 | 1 | 0.5 | 2 | 0.25 | 0.35 | 33.61 | 13.82 | 6.31 | 44.8 | 0.22 | 8.65 to 15.51 | misses peak_mv, centred_mv, growth_mv |
| 8 | 3 | 2 | 0.5 | 3 | 0.5 | 0.25 | 36.24 | 2.72 | 3.19 | 45.7 | 0.25 | 8.66 to 15.51 | misses centred_mv (the point of trial 2, not run again) |
| 9 | 3 | 1 | 0.5 | 4 | 0.25 | 0.25 | 38.18 | 9.00 | 4.70 | 45.9 | 0.21 | 8.65 to 15.53 | misses peak_mv, centred_mv |
| 10 | 2 | 1 | 1.0 | 2 | 0.25 | 0.35 | 33.51 | 12.40 | 6.14 | 44.7 | 0.23 | 8.66 to 15.51 | misses peak_mv, centred_mv, growth_mv |
| 11 | 3 | 2 | 0.75 | 1 | 0.25 | 0.5 | 35.68 | 3.42 | 4.96 | 43.9 | 0.27 | 8.66 to 15.50 | misses centred_mv, growth_mv |
| 12 | 2 | 2 | 0.75 | 4 | 0.25 | 0.25 | 34.51 | 18.58 | 6.70 | 45.5 | 0.29 | 8.66 to 15.51 | misses peak_mv, centred_mv |
| 13 | 3 | 2 | 1.0 | 4 | 0.25 | 0.25 | 36.97 | 2.60 | 2.32 | 46.1 | 0.27 | 8.66 to 15.52 | feasible |
| 14 | 3 | 2 | 0.5 | 4 | 0.25 | 0.5 | 36.37 | 6.87 | 4.62 | 43.6 | 0.24 | 8.66 to 15.51 | misses peak_mv, centred_mv, growth_mv |
| 15 | 3 | 2 | 0.5 | 2 | 0.25 | 0.25 | 36.43 | 3.06 | 4.21 | 46.1 | 0.25 | 8.66 to 15.52 | misses centred_mv |
| 16 | 3 | 2 | 0.75 | 4 | 0.35 | 0.25 | 36.74 | 2.65 | 2.82 | 45.9 | 0.26 | 8.66 to 15.52 | chosen |
| 17 | 3 | 2 | 1.0 | 4 | 0.25 | 0.25 | 36.97 | 2.60 | 2.32 | 46.1 | 0.27 | 8.66 to 15.52 | feasible (the point of trial 13, not run again) |
| 18 | 3 | 2 | 1.0 | 4 | 0.25 | 0.25 | 36.97 | 2.60 | 2.32 | 46.1 | 0.27 | 8.66 to 15.52 | feasible (the point of trial 13, not run again) |
| 19 | 2 | 2 | 1.0 | 3 | 0.25 | 0.25 | 34.40 | 4.97 | 5.50 | 45.7 | 0.28 | 8.66 to 15.51 | misses centred_mv |

### Chosen point

Trial 16: comparator.tail_units = 3, comparator.second_sink.fingers = 2, comparator.second_sink.l = 0.75, comparator.second.fingers = 4, comparator.inverter_n.l = 0.35, comparator.inverter_p.l = 0.25.

Worst figure at each place: the study's run of the chosen point beside `signoff run signoff/ramp.toml` on the sizing file that holds it (the schematic).

| Place | Figure | Study | Signoff | Difference |
| --- | --- | --- | --- | --- |
| ff_cold 0 | charge_step_mv | 0.260 | 0.260 | -0.000 |
| ff_cold 0 | freq_mhz | 15.413 |  |  |
| ff_cold 0 | peak_mv | 2.112 | 2.110 | +0.002 |
| ff_cold 0 | supply_ua | 32.078 | 32.078 | -0.000 |
| ff_cold 0 | valley_mv | 2.287 | 2.287 | +0.000 |
| ff_cold 2 | charge_step_mv | 0.235 | 0.235 | -0.000 |
| ff_cold 2 | peak_mv | 2.649 | 2.650 | -0.001 |
| ff_cold 2 | supply_ua | 32.506 |  |  |
| ff_cold 2 | valley_mv | 2.301 | 2.301 | -0.000 |
| ff_hot 0 | charge_step_mv | 0.162 | 0.162 | -0.000 |
| ff_hot 0 | freq_mhz | 15.516 | 15.516 | +0.000 |
| ff_hot 0 | peak_mv | 0.855 | 0.850 | +0.005 |
| ff_hot 0 | supply_ua | 36.597 | 36.597 | -0.000 |
| ff_hot 0 | valley_mv | 1.672 | 1.672 | +0.000 |
| ff_hot 2 | charge_step_mv | 0.179 | 0.179 | -0.000 |
| ff_hot 2 | peak_mv | 0.945 | 0.940 | +0.005 |
| ff_hot 2 | supply_ua | 36.740 |  |  |
| ff_hot 2 | valley_mv | 2.821 | 2.821 | -0.000 |
| ss_cold | growth_mv | 45.893 | 45.894 | -0.000 |
| ss_cold 0 | charge_step_mv | 0.176 | 0.176 | +0.000 |
| ss_cold 0 | freq_mhz | 8.658 | 8.658 | +0.000 |
| ss_cold 0 | peak_mv | 1.762 | 1.760 | +0.002 |
| ss_cold 0 | supply_ua | 21.915 | 21.915 | +0.000 |
| ss_cold 0 | valley_mv | 1.161 | 1.161 | -0.000 |
| ss_cold 2 | charge_step_mv | 0.197 | 0.197 | -0.000 |
| ss_cold 2 | peak_mv | 2.225 | 2.220 | +0.005 |
| ss_cold 2 | supply_ua | 21.976 |  |  |
| ss_cold 2 | valley_mv | 1.235 | 1.235 | +0.000 |
| tt 0 | charge_step_mv | 0.183 | 0.183 | -0.000 |
| tt 0 | freq_mhz | 11.420 | 11.420 | +0.000 |
| tt 0 | peak_mv | 0.937 | 0.940 | -0.003 |
| tt 0 | supply_ua | 26.669 | 26.669 | -0.000 |
| tt 0 | valley_mv | 0.746 | 0.746 | -0.000 |
| tt 2 | charge_step_mv | 0.185 | 0.185 | +0.000 |
| tt 2 | peak_mv | 1.304 | 1.300 | +0.004 |
| tt 2 | supply_ua | 26.859 |  |  |
| tt 2 | valley_mv | 0.682 | 0.682 | -0.000 |

A blank in the Signoff column is a figure that no row of signoff's configuration reads at that place.

Written by `python3 -m clampedramp.ramp.study doc --values build/signoff/ramp/spec/values.csv` on 2026-12-23, from the journal of the study ramp-supply-ff-cold.

<!-- END STUDY -->


