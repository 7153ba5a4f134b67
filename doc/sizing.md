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
   worst supply current into ramp/sizing.toml. Where no trial is feasible it
   leaves the file as it is, and the document then sets trial 0, the
   hand-sized design, beside signoff's figures.
3. `signoff run signoff/ramp.toml` simulates that point again with
   signoff's own decks at every place of the ramp's rows (the seven corners,
   0, 1 and 2 ns, the 40 Monte Carlo samples and the power-up bench) and runs
   its planted faults.
4. `python3 -m clampedramp.ramp.study doc` writes the block below and sizing.svg.

Another worker, on this machine or on one that shares the folder, joins the
same study by running `make size` on it; the trial count is then shared.

## Study

The block below is from `make size` in a clean clone of commit 315acd6 on
eight cores: 20 trials in 29.9 minutes of wall time and 166 CPU-minutes. The
clone was then brought to commit 3835cb3, which lets `choose` keep the
hand-sized design, and `make size` was run again there. The journal already
held the 20 trials, so that second run simulated no trial and went on to
signoff's run of the ramp (SIGNOFF OPEN on listed rows alone). The block
was then written from that clone's journal and signoff's values by the
command named at its end, with the module at its present path.

No trial met the targets. The hand-sized design itself misses the centring
target of 3 mV, with the valley 5.6 mV above VL at ff_hot with 2 ns, which is
the listed miss of the stretch row valley_centred (doc/ramp_schematic.md).
Of the 19 other trials, 16 miss the peak or valley target of 6.7 mV or the
growth target of 45 mV at ss_cold. The three that miss the centring alone
(trials 16, 17 and 19, where 19 repeats the point of 16) draw 37.32 to
37.49 uA, no less than the 37.32 uA of the hand-sized design. The comparators
alone therefore leave no supply current to take on this schematic, and the
sizing file keeps the hand-sized design. The two studies before this one, on
the schematic without junctions, are summarised in doc/design_review.rst
(N17, N18).

Since that study the comparator's second-stage sink has three fingers and the
PMOS on C_HS is 2.1 um wide (design review N23), so the sizing file no longer
holds trial 0's point, and ramp/study.toml offers three fingers for the sink.
The study has not been run again on that design.

Trial 0 and signoff's run of the same sizing file agree within 0.005 mV on
every peak and valley and exactly on supply current, growth and charge step.
The study's deck is therefore a faithful copy of signoff's at these places.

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
| 0 | 3 | 2 | 0.75 | 2 | 0.35 | 0.25 | 37.32 | 2.67 | 5.63 | 45.3 | 0.26 | 8.54 to 15.40 | misses centred_mv |
| 1 | 3 | 1 | 1.0 | 4 | 0.25 | 0.35 | 37.97 | 25.14 | 6.17 | 44.6 | 0.28 | 8.54 to 15.41 | misses peak_mv, centred_mv, growth_mv |
| 2 | 3 | 1 | 0.5 | 3 | 0.35 | 0.5 | 37.03 | 32.73 | 5.68 | 43.4 | 0.26 | 8.54 to 15.41 | misses peak_mv, centred_mv, growth_mv |
| 3 | 2 | 1 | 0.5 | 2 | 0.25 | 0.35 | 34.56 | 28.07 | 7.22 | 44.5 | 0.32 | 8.54 to 15.41 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 4 | 3 | 2 | 0.5 | 3 | 0.5 | 0.25 | 37.23 | 14.04 | 7.62 | 44.9 | 0.24 | 8.54 to 15.40 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 5 | 3 | 1 | 0.5 | 4 | 0.25 | 0.25 | 39.23 | 22.07 | 6.13 | 45.0 | 0.27 | 8.54 to 15.41 | misses peak_mv, centred_mv, growth_mv |
| 6 | 2 | 1 | 1.0 | 2 | 0.25 | 0.35 | 34.45 | 27.06 | 7.68 | 44.3 | 0.31 | 8.54 to 15.41 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 7 | 3 | 2 | 0.75 | 1 | 0.25 | 0.5 | 36.95 | 5.00 | 6.68 | 43.7 | 0.26 | 8.54 to 15.40 | misses centred_mv, growth_mv |
| 8 | 2 | 1 | 0.75 | 3 | 0.25 | 0.25 | 35.59 | 28.32 | 6.74 | 44.8 | 0.37 | 8.54 to 15.41 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 9 | 3 | 2 | 0.75 | 3 | 0.25 | 0.35 | 37.46 | 7.22 | 6.80 | 44.6 | 0.25 | 8.54 to 15.40 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 10 | 2 | 2 | 0.5 | 4 | 0.25 | 0.25 | 35.22 | 25.39 | 7.63 | 44.6 | 0.36 | 8.54 to 15.41 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 11 | 3 | 2 | 0.75 | 4 | 0.35 | 0.25 | 37.82 | 14.28 | 6.76 | 45.0 | 0.25 | 8.54 to 15.41 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 12 | 3 | 2 | 1.0 | 1 | 0.25 | 0.5 | 36.90 | 5.67 | 7.14 | 43.7 | 0.27 | 8.55 to 15.40 | misses valley_mv, centred_mv, growth_mv |
| 13 | 3 | 2 | 0.75 | 2 | 0.35 | 0.5 | 36.87 | 12.10 | 6.92 | 43.4 | 0.26 | 8.55 to 15.40 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 14 | 3 | 2 | 0.75 | 1 | 0.5 | 0.5 | 36.62 | 15.46 | 7.52 | 43.4 | 0.26 | 8.55 to 15.40 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 15 | 3 | 2 | 0.5 | 2 | 0.35 | 0.35 | 37.05 | 7.02 | 6.73 | 44.5 | 0.25 | 8.54 to 15.40 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 16 | 3 | 2 | 0.75 | 2 | 0.25 | 0.25 | 37.49 | 2.72 | 4.73 | 45.4 | 0.26 | 8.54 to 15.40 | misses centred_mv |
| 17 | 3 | 2 | 1.0 | 2 | 0.35 | 0.25 | 37.32 | 2.59 | 5.82 | 45.2 | 0.27 | 8.55 to 15.40 | misses centred_mv |
| 18 | 3 | 2 | 0.5 | 3 | 0.35 | 0.35 | 37.08 | 13.56 | 7.44 | 44.4 | 0.24 | 8.54 to 15.40 | misses peak_mv, valley_mv, centred_mv, growth_mv |
| 19 | 3 | 2 | 0.75 | 2 | 0.25 | 0.25 | 37.49 | 2.72 | 4.73 | 45.4 | 0.26 | 8.54 to 15.40 | misses centred_mv (the point of trial 16, not run again) |

### Chosen point

No trial is feasible, so the sizing file keeps the hand-sized design, trial 0.

Worst figure at each place: the study's run of trial 0, the hand-sized design beside `signoff run signoff/ramp.toml` on the sizing file that holds it (the schematic).

| Place | Figure | Study | Signoff | Difference |
| --- | --- | --- | --- | --- |
| ff_cold 0 | charge_step_mv | 0.260 | 0.260 | -0.000 |
| ff_cold 0 | freq_mhz | 15.190 |  |  |
| ff_cold 0 | peak_mv | 2.132 | 2.130 | +0.002 |
| ff_cold 0 | supply_ua | 32.566 | 32.566 | +0.000 |
| ff_cold 0 | valley_mv | 1.875 | 1.875 | +0.000 |
| ff_cold 2 | charge_step_mv | 0.226 | 0.226 | +0.000 |
| ff_cold 2 | peak_mv | 2.667 | 2.670 | -0.003 |
| ff_cold 2 | supply_ua | 33.073 |  |  |
| ff_cold 2 | valley_mv | 2.073 | 2.073 | -0.000 |
| ff_hot 0 | charge_step_mv | 0.179 | 0.179 | -0.000 |
| ff_hot 0 | freq_mhz | 15.402 | 15.402 | +0.000 |
| ff_hot 0 | peak_mv | 1.431 | 1.430 | +0.001 |
| ff_hot 0 | supply_ua | 36.860 | 36.860 | +0.000 |
| ff_hot 0 | valley_mv | 1.645 | 1.645 | -0.000 |
| ff_hot 2 | charge_step_mv | 0.184 | 0.184 | +0.000 |
| ff_hot 2 | peak_mv | 1.775 | 1.780 | -0.005 |
| ff_hot 2 | supply_ua | 37.322 |  |  |
| ff_hot 2 | valley_mv | 5.634 | 5.634 | +0.000 |
| ss_cold | growth_mv | 45.257 | 45.257 | -0.000 |
| ss_cold 0 | charge_step_mv | 0.199 | 0.199 | +0.000 |
| ss_cold 0 | freq_mhz | 8.545 | 8.545 | -0.000 |
| ss_cold 0 | peak_mv | 1.594 | 1.590 | +0.004 |
| ss_cold 0 | supply_ua | 22.278 | 22.278 | -0.000 |
| ss_cold 0 | valley_mv | 1.475 | 1.475 | -0.000 |
| ss_cold 2 | charge_step_mv | 0.219 | 0.219 | +0.000 |
| ss_cold 2 | peak_mv | 2.309 | 2.310 | -0.001 |
| ss_cold 2 | supply_ua | 22.378 |  |  |
| ss_cold 2 | valley_mv | 1.747 | 1.747 | +0.000 |
| tt 0 | charge_step_mv | 0.200 | 0.200 | +0.000 |
| tt 0 | freq_mhz | 11.281 | 11.281 | -0.000 |
| tt 0 | peak_mv | 0.387 | 0.390 | -0.003 |
| tt 0 | supply_ua | 27.133 | 27.133 | +0.000 |
| tt 0 | valley_mv | 0.539 | 0.539 | +0.000 |
| tt 2 | charge_step_mv | 0.191 | 0.191 | -0.000 |
| tt 2 | peak_mv | 0.853 | 0.850 | +0.003 |
| tt 2 | supply_ua | 27.378 |  |  |
| tt 2 | valley_mv | 1.383 | 1.383 | +0.000 |

A blank in the Signoff column is a figure that no row of signoff's configuration reads at that place.

Written by `python3 -m clampedramp.ramp.study doc --values /tmp/tmp.U1Nt8AQ2o3/x/build/signoff/ramp/spec/values.csv` on 2026-12-24, from the journal of the study ramp-supply-ff-cold.

<!-- END STUDY -->



