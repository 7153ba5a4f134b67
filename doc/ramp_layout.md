# Ramp layout

The ramp is laid out in steps, each signed off on its own before the next one
starts. So far the logic cells, the comparator and the Gm stage are drawn.
This note describes them and gives their figures after extraction beside the
schematic's. The bias, the charge source and sink, the sampling and hold
groups and the logic group come next, and then the top cell.

## Logic cells

Every logic subcircuit that the schematic writer emits is drawn as a cell of
its own by clampedramp/ramp/logic.py (`python3 -m clampedramp.ramp.cells`, part of `make gds`), from the
sizes in the `[logic]` table of ramp/sizing.toml. The cells share one height,
so that they abut in a row:

- VSS runs along the bottom on met1 and li, over a contacted p-tap strip, and
  VDD along the top over a contacted n-tap strip in the n-well.
- The NMOS row sits above the VSS rail and the PMOS row hangs from the VDD
  rail. Each gate is one poly line across both rows, contacted between them.
- Inputs are pins on the li pads of the gate contacts. The output is joined
  on met1 and its pin is the met1 bar over the PMOS row.
- Diff, tap, well and implants stop at the cell's sides, with the spacing
  rules met across a joint between two cells.

| Cell | Function | Devices (um) |
| --- | --- | --- |
| ramp_inv | inverter | n 0.42/0.3, p 0.84/0.3 |
| ramp_inv_fast | inverter of the sampler and sink paths | n 0.42/0.15, p 0.84/0.15 |
| ramp_inv_slow | inverter of the delay taps | n 0.42/0.5, p 0.84/0.5 |
| ramp_nand2 | NAND2 | n 0.42/0.3, p 0.84/0.3 |
| ramp_nand2_fast | NAND2 of the sampler and sink paths | n 0.42/0.15, p 0.84/0.15 |
| ramp_nor2 | NOR2 | n 0.42/0.3, p 0.84/0.3 |
| ramp_and2 | ramp_nand2 and ramp_inv abutted | |
| ramp_and2_fast | ramp_nand2_fast and ramp_inv_fast abutted | |
| ramp_delay | delay tap, two ramp_inv_slow per stage abutted | |

In the abutted cells the output of each part comes down on met1 to the band of
the gate contacts and crosses to the next input in li. The preset and hold
transmission gates are the library cell switch_tg_hold, which
signoff/primitives.toml signs off.

The schematic writer takes each logic transistor's AD, AS, PD and PS from the
rows that draw it (`clampedramp.row.finger_junctions`). The diffusion between
two series gates of a NAND2 or NOR2 carries no contact and is shared, so each
of those transistors gets half of it.

The cells are listed in signoff/ramp_blocks.toml with parasitics = "rc". Each
passes drc on the kit's deck and Magic's rules, lvs with device sizes and pex,
and `make test` runs our implant and cut checks on each. The logic cells have
no guard ring, so in place of the ring check `make row-taps` requires every
NMOS gate within the latch-up distance lu.2 of a contacted p-tap that reaches
a port, and every PMOS gate in an n-well with such an n-tap.

## Delays of the sink and S_HS paths

The bench benches/logic_delay.sp drives the latch output q through a
ramp_inv into one delay tap (loaded by the next tap), the sink's and2, and the
two NAND2s and the inverter that open S_HS when t1 rises while t5 is low. The
sink's gate is loaded by its series switch (two 4/0.15 fingers) and S_HS's
phase by the two fast inverters at the input of its bootstrap. Rows of our
own in signoff/ramp_blocks.toml bound the figures:

| Row | Limit | Reason |
| --- | --- | --- |
| tap_rise, tap_fall | at most 2 ns | five taps within the 10 ns discharge phase |
| hs_lead | -0.1 to 0.5 ns | S_HS opens up to 0.5 ns before the sink turns on, and at most 0.1 ns (3 mV of RAMP at 30 mV/ns) after |
| sink_off | at most 1 ns | a fifth of the 5 ns that CMP_L, the latch and the sink turn-off share at ss_cold |

Extraction slows each path by about a fifth, and the S_HS and sink paths by
the same amount, so hs_lead stays within 10 ps of zero. The cells' own wiring
is 1.0 to 2.8 fF a cell. The ramp's rows still run on the schematic, so this
slowing reaches the ramp only once its top cell is extracted.

The bench prints every 2 ps, which also sets ngspice's largest step. The same
deck at 0.5 ps on the extracted cells (`signoff sim signoff/ramp_blocks.toml
logic_delay`, a design run) moved no figure by more than 0.05 ps at any of the
three corners, far inside a tenth of the narrowest window, the 0.6 ns of
hs_lead.

## Comparator

clampedramp/ramp/comparator.py draws ramp_comparator, the cell of
CMP_H and CMP_L, from the `[comparator]` table and the bias unit. The
schematic writer takes its subcircuit from the same rows, dummies included.

- A p-tap ring at the left holds three NMOS rows: the two output inverters on
  one diffusion, the second stage's sink, and the input pair, dummy B A A B
  dummy. INN is on the outer fingers next to d1, so o1 gets no dummy
  junction.
- An n-tap ring at the right holds the PMOS rows at the same heights: the
  inverters, the second stage and the load, dummy B A dummy.
- A p-tap ring at the top holds the tail, six separate NBIAS-unit fingers in
  two rows of three.
- Nets shared by the two rings cross on one straight met2 line each. o1 and
  o2, the two high-impedance nodes, come straight down on 0.14 um met1 inside
  their ring to the next stage's gate contact, with no spine.

The comparator is sensitive to the wiring on o1 and o2, about 0.4 ns of delay
a fF. A first floorplan with the rings stacked and met3 spines gave 4.7 ns
falling at tt, a second with the rings side by side and spines between them
3.50 ns with 3.53 fF on o1, and the floorplan above 3.15 ns with 2.35 fF on o1
and 2.76 fF on o2. With all wiring capacitance removed the extracted netlist
gives the schematic's delays (design runs of the bench on the extracted
cell).

The bench benches/comparator_delay.sp feeds each comparator from one bias
unit at I_REF. CMP_H sees RAMP rise through V_H' = 1.2 V at 3.3 mV/ns and
CMP_L sees it fall through V_L' = 0.9 V at 30 mV/ns, and each output drives
the latch inputs of ramp_control. The delay runs from the input crossing to
the output at half VDD, so the comparator's systematic offset is part of it.
The supply current of each comparator is read before it trips.

| Row | Limit | Reason |
| --- | --- | --- |
| cmp_falling | at most 4 ns | the 5 ns for CMP_L, the latch and the sink turn-off, less the 1 ns of sink_off |
| cmp_rising | at most 9 ns | the 10 ns for CMP_H and the latch, less 1 ns for the latch |
| cmp_supply | at most 6 uA | half of the 12 uA of both comparators |

Extraction adds 1.0 to 1.3 ns to the falling delay, which is 3.61 ns at
ss_cold against 2.34 ns on the schematic. The ramp's loops take up a slower
comparator by moving V_L', by about 30 mV/ns times the extra delay, so the
valley stays where it is as long as V_L' stays below V_H'. With 2 ns of extra
delay at ff_hot and ff_cold it does not stay below: with the comparator, Gm and
logic cells extracted, V_L' ends above V_H' and the peak is missed. The rising
delay is negative at ff_hot, because the offset trips CMP_H about 16 mV early
there.

## Gm stage

clampedramp/ramp/gm.py draws ramp_gm, the folded cascode used as
Gm_H and Gm_L, from the `[gm]`, `[bias]` and `[power_on]` tables. The schematic
writer takes the subcircuit from the same rows, dummies included.

- The input pair is the library cell pair_nfet_quad_gm, placed whole in its
  own p-tap ring at the lower left.
- A p-tap ring at the lower right holds the cascoded NMOS mirror (2.0/4.0,
  four fingers a side) in two rows, ABBA over BAAB with a dummy at each end,
  the tail unit and the two NMOS cascodes.
- One n-tap ring across the top holds the long PMOS sources (2.0/8.0) in one
  row, dummy ABBA dummy, with the PMOS cascodes and the power-on lift below
  them.
- n1 and OUT run straight down on met3 from the PMOS cascodes to the NMOS
  cascodes and the mirror. The ports leave on met3 at the top and bottom
  edges, and VDD and VSS are the rings' met1.

The source row's two dummies both sit beside f1, so f1 carries about 0.56 um2
more drain junction than f2, a few fF on a node that the cascode holds at low
impedance.

The bench benches/gm_dc.sp biases the stage from diodes of the V/R bias's
sizes at the currents that ramp_bias gives them. It finds the input
difference at which the output current is zero, for inputs at 0.9 and 1.2 V
and outputs at 0.9, 1.05 and 1.2 V, and the DC gain at 1.05 V from the
transconductance and the output conductance there. benches/gm_mismatch.sp
finds the same offset at 1.05 V alone, for the 40 fixed-seed mismatch samples.

| Row | Limit | Reason |
| --- | --- | --- |
| gm_offset_span | at most 1 mV | the finite-gain offset over the V' range |
| gm_gain | at least 50 dB | 1 mV of offset over the 0.3 V of the V' range |
| gm_offset_sigma | at most 2 mV, at tt | the plan's offset sigma of each Gm |

On the extracted cell the offset sigma is 1.74 mV over the 40 samples (`signoff
run signoff/ramp_blocks.toml` on commit 4c16810). A 0.25 mV sweep step gave
the same sigma within 10 nV as the 0.5 mV step of the bench. The gain is 83 to 85 dB
and the offset moves by 18 to 25 uV over the levels. The transconductance on the schematic at
tt is 6.7 uS, against about 8 uS by hand for a pair in weak inversion at
0.28 uA a side (I / n U_T with n = 1.3).

## Figures

The tables below are written by `make doc-blocks` from `signoff run
signoff/ramp_blocks.toml` and from the same benches on the schematic, both on
the cells of commit 1b5dcfe. Where a bench prints a figure twice at a corner,
as the supply current of CMP_H and CMP_L, the table gives the range.

<!-- BEGIN BLOCKS: written by python3 -m clampedramp.ramp.blocks -->

### Cells

| Cell | Area (um2) | Schematic devices | Extracted devices | Resistors | Capacitors |
| --- | --- | --- | --- | --- | --- |
| ramp_inv | 4.33 | 2 | 2 | 11 | 14 |
| ramp_inv_fast | 3.80 | 2 | 2 | 11 | 17 |
| ramp_inv_slow | 5.04 | 2 | 2 | 11 | 14 |
| ramp_nand2 | 6.39 | 4 | 4 | 35 | 39 |
| ramp_nand2_fast | 5.33 | 4 | 4 | 33 | 42 |
| ramp_nor2 | 6.39 | 4 | 4 | 36 | 36 |
| ramp_and2 | 10.72 | 6 | 6 | 75 | 53 |
| ramp_and2_fast | 9.12 | 6 | 6 | 58 | 57 |
| ramp_delay | 10.08 | 4 | 4 | 42 | 30 |
| ramp_comparator | 307.36 | 24 | 24 | 759 | 149 |
| ramp_gm | 1700.59 | 38 | 38 | 844 | 249 |

### Bench figures

| Row | Corner | Schematic | Extracted | Difference | Unit |
| --- | --- | --- | --- | --- | --- |
| tap_rise | tt | 0.388 | 0.474 | +0.086 | ns |
| tap_rise | ss_cold | 0.415 | 0.511 | +0.096 | ns |
| tap_rise | ff_hot | 0.363 | 0.440 | +0.077 | ns |
| tap_fall | tt | 0.348 | 0.428 | +0.080 | ns |
| tap_fall | ss_cold | 0.366 | 0.453 | +0.088 | ns |
| tap_fall | ff_hot | 0.338 | 0.411 | +0.073 | ns |
| hs_lead | tt | 0.006 | -0.004 | -0.010 | ns |
| hs_lead | ss_cold | 0.011 | -0.001 | -0.012 | ns |
| hs_lead | ff_hot | 0.002 | -0.006 | -0.008 | ns |
| sink_off | tt | 0.134 | 0.167 | +0.034 | ns |
| sink_off | ss_cold | 0.159 | 0.200 | +0.041 | ns |
| sink_off | ff_hot | 0.113 | 0.141 | +0.028 | ns |
| cmp_falling | tt | 2.011 | 3.154 | +1.143 | ns |
| cmp_falling | ss_cold | 2.344 | 3.614 | +1.270 | ns |
| cmp_falling | ff_hot | 1.321 | 2.332 | +1.010 | ns |
| cmp_rising | tt | -1.485 | 0.326 | +1.811 | ns |
| cmp_rising | ss_cold | 0.975 | 2.780 | +1.805 | ns |
| cmp_rising | ff_hot | -6.663 | -4.733 | +1.930 | ns |
| cmp_supply | tt | 3.256 to 3.273 | 3.250 to 3.267 | -0.006 | uA |
| cmp_supply | ss_cold | 3.181 to 3.186 | 3.174 to 3.180 | -0.007 | uA |
| cmp_supply | ff_hot | 3.615 to 4.088 | 3.611 to 4.085 | -0.003 | uA |
| gm_offset_span | tt | 0.019 | 0.019 | +0.000 | mV |
| gm_offset_span | ss_cold | 0.018 | 0.018 | +0.000 | mV |
| gm_offset_span | ff_hot | 0.025 | 0.025 | +0.000 | mV |
| gm_gain | tt | 84.691 | 84.681 | -0.009 | dB |
| gm_gain | ss_cold | 85.346 | 85.339 | -0.007 | dB |
| gm_gain | ff_hot | 82.791 | 82.783 | -0.008 | dB |

Made by `python3 -m clampedramp.ramp.blocks --run build/signoff/ramp_blocks --netlists build/spice --schematic build/blocks_schematic/logic/spec/values.csv build/blocks_schematic/comparator/spec/values.csv build/blocks_schematic/gm/spec/values.csv --cells ramp_inv ramp_inv_fast ramp_inv_slow ramp_nand2 ramp_nand2_fast ramp_nor2 ramp_and2 ramp_and2_fast ramp_delay ramp_comparator ramp_gm --rows tap_rise tap_fall hs_lead sink_off cmp_falling cmp_rising cmp_supply gm_offset_span gm_gain` from `signoff run signoff/ramp_blocks.toml` (extracted) and `signoff sim signoff/ramp_blocks.toml BENCH --schematic` (schematic).

<!-- END BLOCKS -->




