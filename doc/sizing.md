# Sizing study of the ramp

The requirements ask that the ramp be sized by an optimiser driving batch
ngspice, which minimises the supply current subject to the amplitude rows, and
that its chosen point be simulated again independently. `make size` does this
on the schematic:

1. `python3 -m clampedramp.study run` reads ramp/study.toml (parameters and
   their choices, corners, delays, targets, trial count and seed) and asks
   Optuna's TPE sampler, seeded, for trials until its journal file holds the
   trial count. Each trial writes its sizing file, netlist and decks into a
   folder of its own under build/study, runs one ngspice thread a run with at
   most as many runs at once as there are cores, and reads the figures with
   clampedramp.measure. A run that fails, or prints no figure that the targets
   need, makes its trial infeasible with the reason in the table below.
2. `python3 -m clampedramp.study choose` writes the feasible trial of least
   worst supply current into ramp/sizing.toml.
3. `signoff run signoff/ramp.toml` simulates that point again with
   signoff's own decks at every place of the ramp's rows (the seven corners,
   0, 1 and 2 ns, the 40 Monte Carlo samples and the power-up bench) and runs
   its planted faults.
4. `python3 -m clampedramp.study doc` writes the block below and sizing.svg.

Another worker, on this machine or on one that shares the folder, joins the
same study by running `make size` on it; the trial count is then shared.

## Study

<!-- BEGIN STUDY: written by python3 -m clampedramp.study doc -->
<!-- END STUDY -->
