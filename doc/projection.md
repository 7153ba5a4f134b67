# Projection of the extracted ramp

The ramp has no layout yet, but the eight primitives that it uses do. To see early what one settle run of the extracted block will cost, we replaced each of those primitives in the schematic by its extraction with parasitic R and C, and timed one settle run of that netlist beside one of the schematic. This is a projection with the primitives alone. The wiring between them, the logic, the comparators, the Gm and bias devices, and the Miller capacitor and nulling resistor of the V/R loop are still schematic, so the extracted block will cost more than this.

## What was replaced

Every cell of the ramp's sizing table of primitives has a layout in the primitives configuration, so none was left out. Magic extracted each one with R and C, and netgen matched each extraction to its schematic. The MIM arrays were extracted with R as well, although the primitives configuration keeps them at C alone because Magic's resistance extraction can fail on a cell with no MOS; here it did not. Each extraction had the schematic's port order.

| Cell | Instances in the ramp | Schematic instances | Extracted devices | R | C |
| --- | --- | --- | --- | --- | --- |
| pair_nfet_quad_gm | 2 | 3 | 12 | 220 | 57 |
| mirror_nfet_sink | 1 | 3 | 64 | 2203 | 24 |
| moscap_1p0 | 2 | 1 | 8 | 266 | 4 |
| mim_ct | 1 | 15 | 35 | 103 | 12 |
| mim_0p3 | 2 | 6 | 20 | 39 | 12 |
| res_rb | 1 | 12 | 12 | 217 | 20 |
| switch_nfet_boot | 2 | 3 | 4 | 27 | 28 |
| switch_tg_hold | 10 | 6 | 8 | 183 | 56 |

The counts are for one instance. The schematic writes the parallel units of a kit transistor as one instance with mult and m, while an extraction keeps every unit, its dummies and the MIM arrays' ring of dummy units. In the run on commit 4bd6e18 the flat netlist grew from 387 kit instances to 566, with 5,633 resistors and 818 capacitors added, so part of the extra cost is the unmerged devices and not the parasitics alone. The sink mirror, with 60 output units and 2,203 resistors, is the largest piece.

## Runs

Each run is one settle run at tt with no extra delay and no mismatch, on one ngspice thread, through signoff so that its models and corner apply. The two ran at the same time, with nothing else on the machine, and each is timed as the user and system seconds of signoff and its children. The netlists are those of the present sizing (1 pF threshold capacitors, a 2 x 4 um Gm mirror, one-pair phase taps), and the deck is the settle deck of commit 5b1d3b5, which counts 24 periods and runs at reltol 2e-4.

| | Schematic | Projected | Projected to schematic |
| --- | --- | --- | --- |
| CPU seconds | 128.2 | 323.5 | 2.52 |
| Time points | 10,697 | 10,511 | 0.98 |
| peak_v, 10 periods (V) | 1.2044 to 1.2045 | 1.2091 to 1.2095 | |
| valley_v, 10 periods (V) | 0.8956 to 0.8959 | 0.8926 to 0.8931 | |
| supply_ua (uA) | 26.26 | 26.27 | |
| freq_mhz (MHz) | 10.96 | 10.36 | |

The machine ran every deck about 2.8 times slower during this session than when the design review timed 88 CPU seconds for one settle run (Ramp schematic, Cost of the benches). On the review's scale the projected run takes about 113 CPU seconds against the plan's budget of 58 CPU seconds for the whole extracted block with both cores busy, so the primitives alone put it about twice over, before the wiring and the rest of the block are extracted.

The extraction also moves the figures. The frequency falls by 5.5%, the peaks rise by about 4.8 mV and the valleys fall by about 2.9 mV. Every row that the schematic meets in this run is still met on the projected netlist. We have not traced these shifts to a cell.

An earlier run of the same target, on the sizing and the settle deck of commit 4bd6e18 (2 pF threshold capacitors, 30 periods at reltol 1e-4) and on a loaded machine, gave 276 and 627 CPU seconds, a ratio of 2.27, with the same shifts of the figures.

Made by `make projection` on 2026-12-23. It writes the schematic, extracts the cells with `signoff extract build/projection/extract.toml`, builds the projected netlist with `python3 -m clampedramp.ramp.projection netlist build/projection`, and runs `signoff sim CONFIG settle --schematic --samples 0 --corner tt --at extra_ns=0 -j 1` on a copy of the ramp's configuration for each netlist, the two at once.
