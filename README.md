# clampedramp-cells

Parameterised sky130A analog layout primitives, drawn with klayout.db, and the
blocks built from them. Every primitive comes with a SPICE subcircuit written
from the same arguments as its drawing, so LVS compares two independent
descriptions of the cell.

The first block is the delay-compensated PWM ramp (10 MHz, peak 1.2 V, valley
0.9 V). It is not drawn yet. What is built and what is still open is listed in
`signoff/pending`.

## Set-up and tests

On a fresh machine these two commands are the whole set-up:

```
make          # installs the package in .venv and builds every GDS and netlist into build/
make test     # unit tests, our own layout checks, and both signoff runs
```

The machine must provide the sky130A PDK under `$PDK_ROOT`, Magic, Netgen,
KLayout, ngspice and the `signoff` command, which judges DRC, LVS, extraction
and the specification rows. A cell is signed off only when the last line of
`signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed
is on the pending list, which is not a sign-off.

## Primitives

| Primitive | Function | Drawing |
| --- | --- | --- |
| FET | `fet()` | nfet_01v8 or pfet_01v8 fingers with shared diffusion, full contact rows, gate bars |
| Differential pair | `pair()` | ABBA in one row or a two by two cross quad, one dummy at each row end |
| Guard rings | `ring_cell()`, `wrap()` | p-tap ring for NMOS, n-tap ring in n-well for PMOS |

Transistor primitives are placed in their guard ring unless `ring=False` is
given. An argument outside its range raises `ValueError` naming the argument
and the range. Rule values are kept in `clampedramp/tech.py` under the names of
the kit's periphery rules.

The pair has the ports D1, D2, G1, G2, S and B. Device A (D1, G1) and device B
(D2, G2) are each split into two units of an even finger count, so the finger
count of each device must be a multiple of 4. The dummies have their gate and
outer diffusion on the ring net B.

## Signed-off cells

| Cell | Device | W x L per finger (um) | Fingers per device | Style |
| --- | --- | --- | --- | --- |
| pair_nfet_abba | nfet_01v8 | 1 x 0.15 | 4 | ABBA |
| pair_nfet_quad_gm | nfet_01v8 | 4 x 2 | 4 (32 um2) | cross quad |
| pair_pfet_abba | pfet_01v8 | 2 x 0.5 | 4 | ABBA |
| ring_ptap | p-tap ring | 4 x 3 inside | | |
| ring_ntap | n-tap ring | 4 x 3 inside | | |

The configurations are `signoff/primitives.toml` and `signoff/ramp.toml`. Each
includes the locked limits file of its name.

## Own checks

| Command | Checks |
| --- | --- |
| `make check-rings CELL=name` | every MOS gate of the cell lies inside a closed ring of the right tap type |
| `make check-ring-ports CELL=name` | a device-free ring cell extracts to exactly its schematic ports and no device |

The guard ring is not a design rule, so neither the kit's DRC deck nor LVS
can see a missing ring. The ring check reads the GDS with klayout.db. The port
check stands in for LVS on the ring cells alone, because signoff's lvs does not
accept a schematic without devices.
