# clampedramp-cells

Parameterised sky130A analog layout primitives, drawn with klayout.db, and the
blocks built from them. Every primitive comes with a SPICE subcircuit written
from the same arguments as its drawing, so LVS compares two independent
descriptions of the cell.

The first block is the delay-compensated PWM ramp (10 MHz, peak 1.2 V, valley
0.9 V). Its transistor-level schematic is written by `python3 -m clampedramp.ramp.schematic`
from `ramp/sizing.toml`, which also sizes the library cells that the ramp uses.
Its settle, conventional and power-up benches run on it through
`signoff sim signoff/ramp.toml settle --schematic` and the like. In that
netlist the parallel units of a kit transistor are one instance with `mult` and
`m`, which the kit's mismatch model scales, so a transient costs about half the
CPU time. Its logic cells, comparator and Gm stage are laid out, and the rest of it is not yet. doc/ramp_schematic.md gives its figures at the seven corners and
doc/ramp_crossings.md at the crossings of process, passives and supply. What is
built and what is still open is listed in `signoff/pending`.

The code is in two parts. `clampedramp/` holds the primitives, the routing
helpers, the technology module (`tech.py`) and our own checks
(`clampedramp/checks/`). `clampedramp/ramp/` holds the ramp's own modules: the
schematic writer (`schematic.py`), the measurements and tables of its benches,
the settling, supply, openings and margins analyses, the sizing study, the
cost, reference and projection tools, and the layouts of the ramp's cells.

## Set-up and tests

On a fresh machine these two commands are the whole set-up:

```
make          # installs the package in .venv and builds every GDS and netlist into build/
make test     # unit tests, our own layout checks, and every signoff run
```

The machine must provide the sky130A PDK under `$PDK_ROOT`, Magic, Netgen,
KLayout, ngspice and the `signoff` command, which judges DRC, LVS, extraction
and the specification rows. A cell is signed off only when the last line of
`signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed
is on the pending list, which is not a sign-off.

After `make test`, `make doc` rewrites the generated tables of doc/primitives.md,
doc/ramp_schematic.md, doc/ramp_crossings.md and doc/ramp_layout.md from the
spec/values.csv of the last `signoff run` of each configuration.

## Primitives

| Primitive | Function | Drawing |
| --- | --- | --- |
| FET | `fet()` | nfet_01v8 or pfet_01v8 fingers with shared diffusion, full contact rows, gate bars |
| Differential pair | `pair()` | ABBA in one row or a two by two cross quad, one dummy at each row end |
| Current mirror | `mirror()` | unit finger pairs interdigitated by ratio about the row centre, a dummy at each end |
| Sampling switch | `switch()` | NMOS, PMOS or transmission gate, a half-size dummy on each side driven by the inverted phase |
| MOS capacitor array | `moscap()` | nfet_01v8 units in rows and columns, source, drain and body on VSS |
| MIM capacitor array | `mim()` | cap_mim_m3_1 units on one bottom plate with a ring of dummy units, shielded below |
| Resistor array | `resistor()` | res_xhigh_po strips of the kit's widths in series or parallel, dummy strips at both ends |
| Guard rings | `ring_cell()`, `wrap()` | p-tap ring for NMOS, n-tap ring in n-well for PMOS |

Transistor primitives are placed in their guard ring unless `ring=False` is
given. An argument outside its range raises `ValueError` naming the argument
and the range. Rule values are kept in `clampedramp/tech.py` under the names of
the kit's periphery rules.

The pair has the ports D1, D2, G1, G2, S and B. Device A (D1, G1) and device B
(D2, G2) are each split into two units of an even finger count, so the finger
count of each device must be a multiple of 4. The dummies have their gate and
outer diffusion on the ring net B. The other primitives, their ports and their
characterisation are described in doc/primitives.md.

## Cells of the primitives configuration

`signoff/primitives.toml` lists the cells below. The cells that the ramp uses
are sized in `ramp/sizing.toml` and the others in `clampedramp/library.py`.
`signoff run signoff/primitives.toml` ends SIGNOFF OPEN, not PASS, because its
lvs refuses the two ring cells, which hold no device. Those two items are
'tool:' rows of `signoff/pending`, and `make check-ring-ports` stands in for them.

| Cell | Primitive | Size |
| --- | --- | --- |
| pair_nfet_abba | pair, ABBA | nfet 1 x 0.15 um, 4 fingers per device |
| pair_nfet_quad_gm | pair, cross quad | nfet 4 x 2 um, 4 fingers per device (32 um2, the Gm input pair) |
| pair_pfet_abba | pair, ABBA | pfet 2 x 0.5 um, 4 fingers per device |
| mirror_nfet_sink | mirror 1:30 | nfet units of two 0.42 x 0.5 um fingers, the discharge sink |
| mirror_pfet_charge | mirror 1:3 | pfet 2 x 2 um units, the charge source |
| mirror_nfet_long | mirror 1:1 | nfet 2 x 8 um units |
| mirror_pfet_min | mirror 1:1 | pfet 0.42 x 0.15 um units |
| moscap_1p5 | MOS capacitor | 12 units of 4 x 4 um, about 1.5 pF |
| moscap_1p0 | MOS capacitor | 8 units of 4 x 4 um, about 1 pF, C_HMOS and C_LMOS |
| moscap_2p0 | MOS capacitor | 16 units of 4 x 4 um, about 2 pF |
| moscap_small | MOS capacitor | 2 units of 0.42 x 0.15 um |
| switch_nfet_sampler | switch, NMOS | W = 12 um, L = 0.15 um, the plain sampler that bootstrapping replaced in the ramp |
| switch_nfet_boot | switch, NMOS | two fingers of 0.5 x 0.15 um, the bootstrapped samplers S_HS and S_LS |
| switch_tg_hold | switch, transmission gate | 4/0.15 in each half, the hold switch |
| switch_pfet_wide | switch, PMOS | W = 48 um, L = 0.5 um |
| mim_0p1 | MIM array | 2 units of 4.85 x 4.85 um, about 0.1 pF |
| mim_0p3 | MIM array | 6 units of 4.85 x 4.85 um, about 0.3 pF, C_HS and C_LS |
| mim_ct | MIM array | 15 units, about 0.75 pF, the timing capacitor |
| mim_large | MIM array | 80 units, about 4 pF |
| res_rb | resistor | 10 strips of 0p69 x 26 um in series, about 820 kOhm, R_B |
| res_wide | resistor | 4 strips of 5p73 x 20 um in parallel |
| res_min | resistor | one 0p35 strip of the shortest body, 0.51 um |
| ring_ptap | p-tap ring | 4 x 3 um inside |
| ring_ntap | n-tap ring | 4 x 3 um inside |

## Cells of the ramp's blocks

`signoff/ramp_blocks.toml` lists the ramp's sub-blocks as they are laid out.
`python3 -m clampedramp.ramp.cells build` (part of `make`) draws each from
`ramp/sizing.toml` and writes its netlist, and the schematic writer takes each
one's subcircuit from the same drawing:

| Cells | Drawn by | Benches on the extracted cells |
| --- | --- | --- |
| ramp_inv, ramp_inv_fast, ramp_inv_slow, ramp_nand2, ramp_nand2_fast, ramp_nor2, ramp_and2, ramp_and2_fast, ramp_delay | `clampedramp/ramp/logic.py` | `benches/logic_delay.sp`: one delay tap and the gates of the sink and S_HS |
| ramp_comparator | `clampedramp/ramp/comparator.py` | `benches/comparator_delay.sp`: delay on the ramp's slopes and supply current |
| ramp_gm | `clampedramp/ramp/gm.py` | `benches/gm_dc.sp` and `benches/gm_mismatch.sp`: offset, gain and offset sigma |

The logic cells share one height and abut on VDD and VSS rails over their
taps. Rows of our own bound the bench figures. doc/ramp_layout.md describes
the cells and gives their areas, extracted elements and figures beside the
schematic's.

The routing helpers of `clampedramp/route.py` draw straight and L-shaped wires
on li and met1 to met4, via stacks between any two of those layers, and straps
onto a guard ring, at the widths and enclosures of `clampedramp/tech.py`.

The configurations are `signoff/primitives.toml`, `signoff/ramp.toml`,
`signoff/ramp_crossings.toml` and `signoff/ramp_blocks.toml`. Each includes the locked limits file of its
name. The crossings configuration runs the settle bench at the corners that
cross process, passives and supply (ss_cold with low passives, ff_hot with high
passives, and ff_hot and ss_cold at 1.62 V). `signoff/ramp.toml` also holds
rows of the project's own: the step of RAMP where a sampling capacitor
reconnects, the largest step in the charge phase, the preset of VL and C_LS
while EN is low, and the power-up bench (EN tied high while VDD ramps from
0 V in 1 us).

## Own checks

| Command | Checks |
| --- | --- |
| `make check-rings CELL=name` | every MOS gate of the cell lies inside a closed ring of the right tap type, and every ring carries licon under li along its whole length and reaches a port label through its metal |
| `make check-row-taps CELL=name` | for a logic cell, which has no ring: every NMOS gate lies within lu.2 of a contacted p-tap and every PMOS gate in an n-well within lu.2 of a contacted n-tap, each tap reaching a port label |
| `make check-implants CELL=name` | nsdm and psdm enclose every diff and tap by nsd.5a, psd.5a, nsd.5b and psd.5b, which Magic's rules do not see because Magic regenerates the implants |
| `make check-cuts CELL=name` | every licon, mcon, via, via2 and via3 is a rectangle of exactly the size of licon.1, ct.1, via.1a, via2.1a or via3.1, or of licon.1b by licon.1c for the slots of a poly resistor, which Magic does not see because it draws its own cuts, and which the kit's KLayout deck does not check for licon |
| `make check-ring-ports CELL=name` | a device-free ring cell extracts to exactly its schematic ports and no device |
| `make check-resistors CELL=name` | each extracted res_xhigh_po body has the W and L of its schematic, which signoff's lvs does not compare unit by unit |
| `python3 -m clampedramp.ramp.measure settle` | peak, valley, supply, frequency, start-up, window, held-sample and step figures of the settle bench, from its waveform |
| `python3 -m clampedramp.ramp.settling` | each loop's share and integrator gain fitted from a settle run, the poles of its second-order polynomial, and the periods to settle within 1 mV measured and predicted, written into doc/ramp_schematic.md by `make doc` |
| `python3 -m clampedramp.ramp.openings` | when each sampler opens against the extreme it samples, the slope of RAMP there and the held errors, from the settle runs at tt, ss_cold and ff_hot with 0 and 2 ns, written into doc/ramp_schematic.md by `make doc` |
| `make supply` | the settle run's supply current at ff_hot split by sub-block, each sub-block's average and time-weighted median, checked against the total, written into doc/ramp_schematic.md (not part of `make test`) |
| `python3 -m clampedramp.ramp.margins` | how far each planted fault's figure lies past the limit of the row that catches it, at each corner of the last `signoff run`, written into doc/ramp_schematic.md by `make doc` |
| `make hand` | each kind of characterised figure lies within a factor of 1.5 of its hand calculation |
| `make reference` | every period's peak, valley, step and charge step of the settle bench at tt, ss_cold and ff_hot with 0 and 2 ns and at Monte Carlo samples 1 and 31 of tt (the latter's deck from the last `signoff run`), and the conventional growth at tt, ss_cold and ff_hot, against the same decks with a 0.05 ns maximum step at reltol 1e-4, each within a tenth of its row's window, written into doc/ramp_schematic.md (not part of `make test`) |
| `make projection` | one settle run at tt with every primitive of the ramp replaced by its RC extraction, timed beside the schematic's run, written up in doc/projection.md (not part of `make test`) |
| `make size` | the sizing study: Optuna drives batch ngspice over the choices of ramp/study.toml at tt, ss_cold and ff_hot with 0 and 2 ns to the least worst supply current that holds the amplitude, growth and charge-step targets, writes the point into ramp/sizing.toml, has signoff simulate it again, and writes doc/sizing.md and doc/sizing.svg (not part of `make test`; Optuna is installed by `make`) |
| `make cost` | the CPU seconds of one schematic run of the settle, conventional and power-up benches at tt, ss_cold and ff_hot, times the runs that CI makes of each as counted from the configurations, written into "Cost of the benches" in Ramp schematic (not part of `make test`) |

The guard ring is not a design rule, so neither the kit's DRC deck nor LVS
can see a missing ring. The ring check reads the GDS with klayout.db. The port
check stands in for LVS on the ring cells alone, because signoff's lvs does not
accept a schematic without devices.
