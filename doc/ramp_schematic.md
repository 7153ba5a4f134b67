# Ramp schematic

The delay-compensated ramp is written as SPICE subcircuits of kit devices by `python3 -m clampedramp.ramp build/spice/ramp.spice`, from the sizes in `ramp/sizing.toml`. The layout script will read the same file. Every device inside the block is a kit device (nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po), and the primitives that the layout will use (the Gm input pair, the sink mirror, the MOS and MIM capacitors, R_B and the switches) enter the schematic as their own signed-off subcircuits. The only ideal elements are in the benches.

## Blocks

| Block | Circuit |
| --- | --- |
| V/R bias | 5T OTA holding the top of R_B (res_rb, 820 kOhm) at VL through a PMOS pass device whose gate is PBIAS, Miller compensated by 1 pF of MIM with a res_xhigh_po nulling resistor, and a start-up leg |
| Charge source | three PBIAS units into RAMP, I_CH = 3 I_REF |
| Sink | mirror_nfet_sink (1:30) on a reference leg of its own with a 0.8 pF nfet decoupling capacitor, switched in series by an nfet |
| CMP_H, CMP_L | one comparator cell: NMOS pair at 2.2 uA with a PMOS mirror, a PMOS second stage whose pull-up makes the trip edge, and two inverters |
| Latch and phases | reset-dominant NOR latch, four delay taps and the ordered phases of the plan, gated by RUN |
| Samplers | bootstrapped nfet (switch_nfet_boot, W = 1 um) with half-size dummies on C_HS and C_LS (mim_0p1) |
| Hold switches | switch_tg_hold onto C_HH and C_LH (mim_0p1) |
| Gm_H, Gm_L | pair_nfet_quad_gm (32 um2 per side) at a 1.1 uA tail with a PMOS mirror of L = 4 um, into moscap_1p5 |
| Presets | transmission gates from VH and VL onto V_H', V_L' and the four sampling and hold capacitors |

Three points differ from the plan, each because the plan's form failed in simulation.

- The plan's NMOS follower under a PMOS diode cannot hold R_B at 0.9 V. A pfet_01v8 diode at 1.1 uA needs about 1.04 V, which leaves 0.76 V for a source that must sit at 0.9 V. The pass device is therefore a PMOS driven by the OTA, and the PBIAS units mirror it.
- A series-switched sink leaves its output device in triode while it is off. At each turn-on the channel charge kicked the shared NBIAS up by 63 mV and the discharge ran at about 130 mV/ns. The sink now has its own reference leg and decoupling, and units of 0.42 x 2 um, so the kick is about 29 mV on the sink's own reference. The discharge slope near the valley is 40 mV/ns at tt rather than 30 mV/ns.
- EN low holds DCH high, so the ramp sits near ground. Sampling starts only at the first peak after EN rises (the RUN latch), and until then all four sampling and hold capacitors stay on their presets. Without this, S_LS would sample the ramp near ground during the first discharge after EN and carry it into C_LH, which is the failure of DR7.

## Figures at the schematic level

The figures come from `signoff sim signoff/ramp.toml settle --schematic --samples 0` and `signoff sim signoff/ramp.toml conventional --schematic`, on the schematic at the seven corners of the specification. Peak and valley are the range over the ten measured periods. The peak is searched from 10 ns before DCH rises until S_LS reconnects, and the valley from 5 ns before DCH falls until S_HS reconnects, because RAMP steps by several mV when a sampling capacitor reconnects just after each extreme.

| Corner | Extra delay (ns) | Peak (V) | Valley (V) | Supply (uA) | Frequency (MHz) | Start-up (us) | In window |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 | 1.200 to 1.203 | 0.889 to 0.902 | 21.0 | 10.41 | 2.39 | 0 |
| tt_cold | 0 | 1.199 to 1.202 | 0.887 to 0.902 | 20.1 | 10.44 | 2.85 | 0 |
| tt_hot | 0 | 1.202 to 1.204 | 0.888 to 0.904 | 23.3 | 10.33 | 2.68 | 0 |
| ss_cold | 0 | 1.195 to 1.201 | 0.881 to 0.903 | 16.7 | 8.00 | 2.19 | 0 |
| ss_hot | 0 | 1.200 to 1.203 | 0.888 to 0.902 | 18.2 | 7.99 | 2.45 | 0 |
| ff_cold | 0 | 1.200 to 1.203 | 0.882 to 0.906 | 25.4 | 13.77 | not settled | 0 |
| ff_hot | 0 | 1.202 to 1.204 | 0.891 to 0.902 | 33.5 | 13.66 | 2.03 | 1 |
| tt | 1 | 1.201 to 1.203 | 0.886 to 0.902 | 21.1 | 10.37 | 2.89 | 0 |
| tt_cold | 1 | 1.199 to 1.203 | 0.883 to 0.909 | 20.3 | 10.46 | 2.68 | 0 |
| tt_hot | 1 | 1.202 to 1.204 | 0.889 to 0.905 | 23.5 | 10.36 | 2.23 | 0 |
| ss_cold | 1 | 1.195 to 1.202 | 0.876 to 0.903 | 16.8 | 8.00 | 2.21 | 0 |
| ss_hot | 1 | 1.201 to 1.202 | 0.882 to 0.900 | 18.3 | 7.99 | 2.35 | 0 |
| ff_cold | 1 | 1.199 to 1.203 | 0.889 to 0.903 | 25.6 | 13.76 | 2.69 | 0 |
| ff_hot | 1 | 1.201 to 1.205 | 0.892 to 0.895 | 33.8 | 13.57 | 1.62 | 1 |
| tt | 2 | 1.192 to 1.231 | 0.877 to 0.920 | 21.2 | 10.44 | 3.01 | 0 |
| tt_cold | 2 | 1.192 to 1.208 | 0.877 to 0.932 | 20.4 | 10.51 | 2.70 | 0 |
| tt_hot | 2 | 1.178 to 1.206 | 0.885 to 0.901 | 23.8 | 10.39 | 2.94 | 0 |
| ss_cold | 2 | 1.196 to 1.201 | 0.866 to 0.911 | 16.9 | 7.98 | not settled | 0 |
| ss_hot | 2 | 1.200 to 1.203 | 0.890 to 0.897 | 18.4 | 7.96 | not settled | 1 |
| ff_cold | 2 | 1.197 to 1.206 | 0.891 to 0.898 | 26.3 | 13.62 | 2.27 | 1 |
| ff_hot | 2 | 1.231 to 1.242 | 0.891 to 0.901 | 30.1 | 12.42 | not settled | 0 |

The start-up column of this table was computed before the start-up figure was restricted to the measured periods, so a "not settled" entry there may read as a time in the next run.

| Corner | Swing at 0, 1 and 2 ns (mV) | Charge slope (mV/ns) | Discharge slope (mV/ns) | growth_mv | growth_ratio |
| --- | --- | --- | --- | --- | --- |
| tt | 430, 470, 514 | 3.27 | 40.6 | 83.9 | 0.956 |
| tt_cold | 440, 480, 516 | 3.28 | 40.6 | 75.4 | 0.860 |
| tt_hot | 404, 446, 495 | 3.26 | 40.9 | 90.7 | 1.025 |
| ss_cold | 431, 463, 491 | 2.51 | 30.6 | 59.5 | 0.897 |
| ss_hot | 410, 441, 468 | 2.51 | 30.9 | 58.1 | 0.870 |
| ff_cold | 444, 493, 550 | 4.39 | 54.9 | 105.9 | 0.892 |
| ff_hot | 398, 456, 518 | 4.35 | 55.8 | 119.4 | 0.992 |

What the schematic meets and misses:

- The peak holds its window at 0 ns at every corner, and the supply current (at most 33.5 uA at ff_hot) and both conventional rows (growth 58 to 119 mV, ratio 0.86 to 1.03) are met everywhere.
- The valley sits about 7 mV low on average and moves by up to ±12 mV from period to period, so the valley rows are missed at every corner. Two systematic terms add up: the held valley settles 2 to 3 mV below VL because of the Gm offset below, and RAMP falls a further 3 to 6 mV when S_LS opens. The bootstrap circuit couples its gate discharge into RAMP through the boost capacitor before the bottom-plate switch lets go.
- With 2 ns of extra delay the peak loop loses hold at tt and ff_hot (up to 1.242 V).
- The untrimmed frequency spans 8.0 to 13.8 MHz, so the stretch row frequency is missed at ss and ff, as the design review expected.

## Hand comparisons

The supply current at tt is compared with the sum of its branches. The operating point with EN low gives I_REF = 0.9 V / 820 kOhm = 1.098 uA (`v(x1.x1.rb)`). The static branches are 13 I_REF: R_B, the OTA tail, the NBIAS leg, the sink reference, two comparator tails of 2 I_REF, two Gm tails and I_CH = 3 I_REF. That gives 14.3 uA, and the same operating point draws 13.4 uA from VDD. The comparators' second stages conduct only while tripped, about 0.5 uA on average, and the plan's switching estimate for 300 fF at 1.8 V and 10 MHz is 5.4 uA. The sum of 20.2 uA lies 4% under the simulated 21.0 uA.

The frequency at tt is compared with I_CH over C_RAMP times the swing. The conventional bench measures a charge slope of 3.27 mV/ns, so C_RAMP = 3 x 1.098 uA / 3.27 mV/ns = 1.01 pF, against the plan's 1.0 pF. The charge phase then takes 0.3 V / 3.27 mV/ns = 91.7 ns and the discharge 0.3 V / 40.6 mV/ns = 7.4 ns, which gives 10.1 MHz against the simulated 10.4 MHz.

## Design review runs

| Finding | Run | Result |
| --- | --- | --- |
| DR1 | settle at tt, 0 ns, held sample minus the RAMP extreme of its period | peak -1.29 mV, valley +5.5 mV |
| DR2 | `signoff sim signoff/ramp.toml gm_offset --schematic`, zero-current offset of Gm at output 0.9, 1.0, 1.1 and 1.2 V | see the table below |
| DR3 | conventional at ss_cold on the schematic | growth 59.5 mV, ratio 0.90; the extracted run waits for the layout |
| DR5 | one settle run of 30 periods (3.05 us), one ngspice process at tt | 1 min 50 s wall time on this machine; the target is 45 s |
| DR7 | every valley from EN rising, 0 ns | see below |

Zero-current offset of the Gm cell, V(INN) - V(INP) in mV, from the run above:

| Corner | 0.9 V | 1.0 V | 1.1 V | 1.2 V |
| --- | --- | --- | --- | --- |
| tt | -1.58 | -2.32 | -3.04 | -3.76 |
| tt_cold | -2.31 | -3.03 | -3.73 | -4.43 |
| tt_hot | -0.47 | -1.27 | -2.04 | -2.80 |
| ss_cold | -2.38 | -3.10 | -3.80 | -4.49 |
| ss_hot | -0.57 | -1.36 | -2.12 | -2.88 |
| ff_cold | -2.23 | -2.96 | -3.67 | -4.37 |
| ff_hot | -0.37 | -1.17 | -1.95 | -2.72 |

The finite-gain part is about 0.75 mV per 100 mV of output, a gain near 130, where the plan asks for less than 1 mV over the whole V' range. A cascoded load is the next step.

Every valley from EN rising at 0 ns, in V:

- tt: 0.767 0.812 0.849 0.874 0.907 0.921 0.930 0.928 0.922 0.908 0.890 0.886 0.882 0.886 0.890 0.893 0.900 0.902 0.897 0.889 0.889 0.901 0.901 0.900 0.895 0.897 0.895 0.890
- ss_cold: 0.785 0.822 0.869 0.898 0.921 0.931 0.929 0.919 0.906 0.885 0.882 0.881 0.882 0.888 0.899 0.903 0.903 0.903 0.893 0.891 0.894
- ff_hot: 0.781 0.813 0.821 0.860 0.883 0.900 0.911 0.921 0.919 0.913 0.916 0.903 0.899 0.900 0.898 0.897 0.890 0.896 0.896 0.894 0.896 0.884 0.885 0.886 0.901 0.902 0.903 0.891 0.896 0.891 0.900 0.891 0.901 0.902 0.891 0.899 0.898 0.900

The first valley lies 0.12 to 0.13 V low, because V_L' starts from its EN preset at VL and the comparator path delay carries the first discharge past it. The valley loop then overshoots to about 0.93 V by the sixth period and is within 10 mV from about the tenth, which matches the loop's pole radius of 0.71.
