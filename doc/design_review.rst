Design review of the ramp
=========================

The delay-compensated ramp follows the ramp generator of "A 10/30 MHz Fast
Reference-Tracking Buck Converter With DDA-Based Type-III Compensator"
(section 3). Its plan was reviewed once before design work by reviewers who
had no part in it and saw only the requirements and the plan. One looked for
faults in ordinary operation, one at limits, errors and mode changes, and one
against the budgets.

Each finding was worked as a concrete failing case, by hand or with small
ngspice probes on the kit models, and the plan was changed to remove it. No
requirement was eased. The table lists the seven serious and nine minor
findings, with the test or run that covers each one.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 32 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - S_LS closed on the rising edge of DCH before S_HS had opened, and both
       sampling capacitors sat on RAMP at once. C_LS at 0.9 V pulled RAMP down
       by about 22 mV (0.3 V x 0.1/1.35) and the held peak settled near 1.22 V
       against the specification's 1.21 V limit, with the mirror case at the
       valley edge.
     - serious
     - A phase generator drives the switches in a fixed, non-overlapping order
       at each edge.
     - The settle bench, which prints each held sample minus the RAMP
       extreme of its period (held_peak_error_mv, held_valley_error_mv) in
       every run; doc/ramp_schematic.md gives the tt figures
   * - DR2
     - The valley column of the error budget summed to 8.3 mV, not 6 mV. With
       3.5 mV offset sigma for a 10 um2 pair (vth0 and voff both varied, about
       7.8 mV um) and 2 to 3.6 mV of finite-gain offset in a 5T Gm, about 25 of
       40 Monte Carlo samples pass, and a true 90% yield passes 36 of 40 only
       63% of the time.
     - serious
     - The budget now has signed terms, the Gm input devices are at least
       30 um2, S_LS opens 0.3 to 0.5 ns after the sink stops, and the design
       targets at least 97.5% yield on each edge. The plan also asks for a
       high-gain Gm load. The load built so far is a plain PMOS mirror with a
       gain near 130, so that part is still open.
     - ``ramp:spec:mismatch_yield`` and ``review:DR2`` (Gm zero-current
       offset sweep at seven corners)
   * - DR3
     - The bench load, the samplers and the wiring add about 0.27 pF to a
       1 pF C_T. At ss_cold, with 2300 Ohm per square and the MIM 13% high,
       the conventional growth came to 35 to 41 mV against the specification's
       40 mV minimum, and the untrimmed frequency spans about 6.5 to 14 MHz.
     - serious
     - C_T is sized for 1.0 pF on the whole RAMP node, and a growth_ratio row
       holds the growth to the slope sum times the added delay. The sizing
       study is to hold growth_mv above 45 mV at ss_cold, but it is not
       written yet (``study:sizing``). The frequency row is expected to stay
       unmet without trim.
     - ``ramp:spec:delay_sensitivity``, ``ramp:spec:delay_mechanism`` and
       ``review:DR3``
   * - DR4
     - With a 2 uA first-stage tail in a 6 uA comparator, a fourfold tail in
       the shared cell gives 38.4 uA at tt and about 48.5 uA at ff_hot, and
       only ff_hot catches it, by about 3 uA. Patched in one instance only,
       the fault escapes at all corners, and each microamp that the optimiser
       saves widens the gap.
     - serious
     - The fault patches the first-stage tail of the comparator cell shared by
       CMP_H and CMP_L. Where it escapes it is listed as a miss, and no
       current is added to catch it. The sizing study is to print the patched
       current at each corner, and it is not written yet.
     - The fault entry comparator_tail of signoff/ramp.toml, which CI runs
   * - DR5
     - The locked rows imply about 82 runs. A stand-in of 165 transistors and
       2,700 parasitic elements took 8 s to load and 4 to 28 s per simulated
       microsecond, which puts a 6 us run at 57 to 177 s and CI at 52 to 131
       minutes against the 60 minute limit.
     - serious
     - The settle run lasts 30 periods, about 3 us, at reltol 1e-4 and
       trtol 1 with a 2 ns maximum step (DR12), and only the measured nets
       are saved. The
       thresholds still start from the EN preset, because an .ic at the
       settled value would hide the Gm_L open fault. The ramp schematic writes
       the parallel units of a kit transistor as one instance with mult and m,
       the benches use KLU, and at 0 ns the comparators drive the latch
       straight. In design runs at tt on one core these took a settle run
       from about 290 to about 80 CPU seconds with the same figures to
       0.5 mV, against the 45 s target. The
       budget counts as met only after a timed extracted run on a two-core
       machine.
     - ``review:DR5`` (timed signoff run of the extracted ramp)
   * - DR6
     - A 12/0.15 transmission gate at ss_cold has 1.65 kOhm at 0.9 V from a
       1.8 V supply but 92 kOhm from 1.62 V, a 9 ns time constant in the 10 ns
       discharge phase. The valley settled near 0.81 V at 1.62 V and near
       0.87 V at 1.71 V.
     - serious
     - S_HS and S_LS have bootstrapped gates.
     - ``review:DR6`` (crossing run at ss_cold, 1.71 V and 1.62 V)
   * - DR7
     - C_LS was not preset and carried RAMP from near 0 V into C_LH at the
       first share, which put 0.45 V on C_LH and sent Gm_L slewing. V_L' also
       starts 0.1 to 0.2 V away from its settled value.
     - serious
     - All four sampling and hold capacitors are preset while EN is low, and
       both loops must settle within 15 cycles at all corners and delays.
     - The stretch row startup of the settle bench, which prints every valley
       from EN rising, and ``review:DR7``
   * - M1
     - The loop polynomial carried one cycle too much delay. The corrected
       polynomial ``z^2 - (1.5 - 0.5 k) z + 0.5`` is stable for k below 6.
     - minor
     - The loop is analysed with the corrected polynomial and k is designed
       near 1 at tt. The fitted share and gain put the measured settling
       against the polynomial's prediction at tt, ss_cold and ff_hot; the
       loops take longer than it predicts, because the Gm's output lags its
       held input by about a period, which the polynomial leaves out.
     - ``python3 -m clampedramp.ramp.settling`` (doc/ramp_schematic.md, Loop
       settling)
   * - M2
     - R_B was sized at 410 squares, which the kit models at 893 kOhm instead
       of 820 kOhm, and I_REF came out about 8% low.
     - minor
     - R_B is about 377 squares for 820 kOhm.
     - The cell res_rb (ten 26 um strips of res_xhigh_po_0p69, 820 kOhm at
       tt in doc/primitives.md), which the ramp's bias uses
   * - M3
     - The ngspice model of res_xhigh_po in the kit applies no temperature
       coefficient, and simulation cannot show the drift of I_REF between
       -40 C and 125 C that silicon will have.
     - minor
     - None is possible in simulation. The datasheet states the limitation.
     - ``review:M3`` (datasheet note and the run that shows it)
   * - M4
     - Switching current came to about 5.5 uA rather than 4 uA, and crowbar in
       the slow comparator outputs adds about 1 uA more.
     - minor
     - The supply budget carries both, for 29.1 uA at tt against the
       specification's 45 uA.
     - ``ramp:spec:supply_current``
   * - M5
     - An 8/0.5 PMOS second stage takes CMP_L to 7.9 ns at ss_cold, which with
       2 ns of extra delay breaks the 10 ns discharge phase.
     - minor
     - The comparators are sized with the real 30 mV/ns overdrive, not at DC.
     - ``ramp:spec:valley_delayed``
   * - M6
     - The peak sampler lags RAMP by about 1.5 mV with a plain 4/0.15 gate.
     - minor
     - The samplers are bootstrapped. The one run so far, the settle bench
       at tt and 0 ns, gives a held peak 1.08 mV above the RAMP extreme,
       against the 0.7 mV that the error budget carries.
     - The settle bench (held_peak_error_mv)
   * - M7
     - When LOOPEN falls, V_L' dumps about 0.3 pC onto VL through the 10 kOhm
       of the testbench and disturbs I_REF for about 100 ns.
     - minor
     - None, because it is a mode change in a test mode. The datasheet records
       it as a test-mode transient.
     - ``review:M7``
   * - M8
     - The V/R bias has a stable state at zero current, in which I_REF, I_CH
       and I_DCH stay at 0 uA and the oscillator does not start.
     - minor
     - A start-up leg of about 0.2 uA is added, and a VDD ramp from 0 V with
       uic is part of the crossing run.
     - ``review:DR6``
   * - M9
     - The kit models split channel charge evenly between source and drain,
       and simulation shows almost no injection residual against the 1 mV
       injection line of the budget.
     - minor
     - None in simulation. The injection line is kept as margin for silicon,
       not as a simulated figure.
     - ``review:M9``

Later findings
--------------

The characterisation of the sampling switch and the first schematic of the
ramp turned up points that the review did not list. N1 and N2 stay open
until their runs exist. N3 to N5 changed the design as described in
doc/ramp_schematic.md.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 32 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - A bootstrapped sampler holds its gate about VDD above RAMP, so at a
       1.2 V peak the gate of the 1.8 V sampler sits near 3.0 V. The oxide
       itself sees only VDD while the channel is on, but the boost capacitor's
       switches and any well tied to the boosted node must also keep every
       pair of terminals within the 1.8 V rating, and signoff does not judge
       voltages across devices.
     - minor
     - The settle bench is to print the largest voltage across each pair of
       terminals of every device in the bootstrap circuits, with a row that
       holds it to the rating. Exceeded in both circuits, most across XM5 at
       ff_hot, and still open.
     - ``review:N1``
   * - N2
     - The extracted switch_tg_hold has 3.2 fF from IN to OUT while it is off,
       3% of a 0.1 pF hold capacitor, so the RAMP swing on C_HS couples into
       the held sample.
     - minor
     - Open. The settle bench will show the effect on the held sample before
       the layout is changed.
     - ``review:N2``
   * - N3
     - The plan's V/R bias puts an NMOS follower under a pfet_01v8 diode. At
       1.1 uA the diode needs about 1.04 V, which leaves 0.76 V for a source
       that must sit at VL = 0.9 V, so I_REF came out at 0.92 uA.
     - serious
     - The OTA drives a PMOS pass device whose gate is PBIAS, with Miller
       compensation across it.
     - The settle bench (supply_ua and freq_mhz) and the hand comparison in
       doc/ramp_schematic.md
   * - N4
     - A series-switched sink leaves its output in triode while it is off. At
       turn-on its channel charge kicked the shared NBIAS up by 63 mV, every
       tail current rose and the discharge ran at about 130 mV/ns.
     - serious
     - The sink has a reference leg of its own with decoupling, and narrow
       units. The discharge near the valley still runs at about 40 mV/ns
       at tt rather than 30 mV/ns.
     - The conventional bench (discharge_slope_mv_ns)
   * - N5
     - While EN is low the ramp sits near ground with DCH high. When EN
       rises the first discharge ends at once, and S_LS would sample ground
       and carry it into C_LH.
     - serious
     - Sampling starts only at the first peak after EN rises, and the four
       capacitors stay on their presets until then.
     - The settle bench (every_valley_v from EN rising)

Second round: the changed design after the first schematic
------------------------------------------------------------

The first schematic missed the valley at ss_cold, both delayed rows and the
Monte Carlo row. A second round on a copy of that schematic (DR8 to DR12),
two cases from a second reading of the plan (S1 and S2) and the work on the
schematic since (M10, N6 to N9) found the cases below. Each entry says what
changed, or that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 32 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR8
     - With 2 ns of extra delay V_L' must sit 250 to 280 mV above the valley.
       At ff_hot it crossed V_H' in period 6 and stayed there, because the
       reset-dominant latch then holds the discharge off until RAMP passes
       V_L', the samplers stop and V_H' runs down to 0.69 V.
     - serious
     - A guard in the control logic: RAMP above V_H' and below V_L' while
       the latch is charging can only mean that the thresholds have
       crossed, and it is meant to close the preset switch from VL onto
       V_L' until RAMP is above V_L' again. The guard cannot fire, because
       qb is low whenever S and R are both high, so the tail change alone
       answers this case. The first-stage tail of the comparators went from
       two to three units, and the sink's kick came down (DR9), so the
       normal distance of V_L' from V_H' grew.
     - ``ramp:spec:peak_delayed`` and ``ramp:spec:valley_delayed`` at every
       corner. A design run on a copy of the schematic at tt forced 1.5 uA
       into V_L' for 300 ns: V_L' rose to 1.26 V, 40 mV above V_H', the peak
       reached 1.296 V while they were crossed, and both came back within
       about 1.2 us. That run does not separate the guard's part from the
       loop's own recovery.
   * - DR9
     - The sink's reference rose by 25 to 37 mV at every turn-on, because
       the triode gate charge of the 60 output devices could not be taken
       up by 0.8 pF, so the discharge ran at 44 to 68 mV/ns instead of
       30 mV/ns.
     - serious
     - The sink units are 0.42 x 0.5 um instead of 0.42 x 2 um, a quarter
       of the gate area. The plan's current steering was not built,
       because it draws I_DCH (about 33 uA at tt) for the whole period
       against the specification's 45 uA.
     - The conventional bench (discharge_slope_mv_ns) at every corner
   * - DR10
     - With EN tied high and VDD ramped in 1 us, RUN powered up set and
       C_LH fell to 0.13 to 0.19 V at ss_cold, and the valley came back
       within 10 mV only after about 4 us.
     - serious
     - The block counts as enabled only when EN is high, the bias's
       start-up node has fallen and PSOURCE is at its level (READY, N10), so
       RUN is held clear until the bias is up.
     - The row ``powerup`` of signoff/ramp.toml (benches/powerup.sp) at tt
       and ss_cold
   * - DR11
     - The Gm input gates load each hold node as much as its 0.1 pF MIM, so
       the hold share was 0.35 to 0.37 and the loop decayed by about 0.85
       a period. At ss_cold the valley was still 18 mV low when the
       measured window began.
     - serious
     - The hold MIMs are left out, so the Gm input gates alone hold C_HH and
       C_LH. The sampling capacitors later grew to 0.3 pF (N8), which raises
       the share further.
     - ``ramp:spec:valley`` at ss_cold and the stretch row startup
   * - DR12
     - With a 0.5 ns maximum step the valley moved by up to 16 mV from period
       to period at tt, and three mismatch samples that failed at 0.5 ns
       passed at 0.1 ns.
     - serious
     - The settle, conventional and power-up decks run at reltol 1e-4 and
       trtol 1 with a 2 ns maximum step. With the analog default trtol at
       0 ns, single valleys jumped by up to 14 mV (doc/ramp_schematic.md,
       bench accuracy). A valley read to 1 mV needs the comparators' trip
       to about 30 ps on the discharge slope, which the default tolerance
       does not give at any maximum step that was tried. At reltol 3e-4 single
       valleys moved by up to 1.8 mV with the delay bridges in the path and by
       up to 11 mV without them (design runs at tt and ss_cold), so the
       tolerance stays at 1e-4.
     - ``make reference``, whose table in doc/ramp_schematic.md compares
       every value at tt and ss_cold, 0 and 2 ns, with a 0.05 ns step. On
       commit 5ec5fc5 no peak or valley moved by more than 0.37 mV, the growth
       by more than 0.11 mV and neither step by more than 0.02 mV.
   * - S1
     - Reconnecting C_HS to RAMP after the valley, and C_LS after the peak,
       steps RAMP by the charge that the capacitor and the bootstrap's
       bottom plate draw. On the schematic the step was about 24 mV after the
       valley and 48 mV after the peak, and with 0.3 pF sampling capacitors
       it was 58 to 68 mV, so RAMP was not straight near the valley and a PWM
       comparator could not resolve control voltages there.
     - serious
     - Fixed for the charge phase, open at the reconnections. C_HS now
       lets go at the peak, shares its sample with C_HH from one to three
       taps after it, and rejoins RAMP at the fourth tap, with C_LS, while
       the sink is still on. Both steps then fall in the discharge, whose end
       CMP_L sets, and no switch touches RAMP in the charge phase. The
       charge phase is straight within 0.16 to 0.36 mV (settle figure
       charge_step_mv, CI runs of commits e166110 and 6faf4d2),
       and the charge source has four units instead of three, since the
       charge now covers the whole swing. Both capacitors now slow the
       discharge, which took the conventional growth at ss_cold to 38.6 mV,
       under the specification's 40 mV (CI run of commit 27491ef), so the
       sink's reference has five PBIAS fingers instead of four. The steps at the reconnections
       stay at 53.5 to 63.9 mV against the 3 mV of the row step, and three
       attempts did not bring them down (design runs on copies of the
       schematic): precharging the capacitors from buffers of VH and VL,
       which loads those inputs with about 0.3 uA; a pair of capacitors that
       trade roles, which puts the switches' own charge on RAMP at the
       peak; and three capacitors that take turns, so that each rejoins
       RAMP at the voltage it holds. The last one left a step of about
       -36 mV at 0.86 V, and -17 mV with a MIM boost capacitor, because the
       bootstrapped switch draws the charge of its gate and boost
       capacitor's parasitics, some 20 to 50 fF times RAMP's voltage, from
       RAMP as it turns on.
     - ``ramp:spec:charge_step``; ``ramp:spec:step`` stays missed with its
       figure (doc/ramp_schematic.md)
   * - S2
     - With EN low, a closed S_LS would tie VL through the preset switch to
       RAMP and the sink, and drag a shared reference ladder down.
     - serious
     - Already handled since N5: the samplers are gated by RUN, which is
       low while EN is low, so S_HS and S_LS are open and the sink sees
       only RAMP.
     - The row ``preset`` of signoff/ramp.toml (VL and C_LS at 0.9 V before
       EN rises)
   * - M10
     - The turn-off of S_LS steps C_LS by -6.5 to -7.3 mV after the moment
       at which the held error was read.
     - minor
     - The held errors are read where the hold switch closes, which is the
       value the share transfers.
     - The settle bench (held_peak_error_mv, held_valley_error_mv)
   * - N6
     - Half-size dummies on a bootstrapped gate swing VDD, while the switch's
       gate swings from VDD above RAMP to ground, so the dummies do not take
       back the switch's charge. The peak sample ends 5 to 7 mV low, so the
       peak settles that much high.
     - serious
     - The sampling capacitors are 0.3 pF (mim_0p3) instead of 0.1 pF, so
       the same charge moves the sample a third as far, and the peak settled
       3.0 to 7.2 mV above VH. A PMOS peak sampler, which cancels the
       charge, made the reconnection step grow in a design run. Since N14 a
       PMOS on C_HS, which turns off just after S_HS, gives the charge back.
     - ``ramp:spec:peak``, ``peak_centred`` and ``ramp:spec:mismatch_yield``
   * - N7
     - The folded cascode first had PMOS sources of 2 x 2 um and an NMOS
       mirror of 2 x 4 um, and in a design run its offset sigma came to
       3.3 mV over 30 seeds at tt, above the 2.2 mV that the error budget
       carries.
     - serious
     - Long sources (2 x 8 um) from a diode of the same size and a long
       mirror (2 x 16 um), all at half a bias unit, bring it to 1.15 mV over
       30 seeds in a design run on a copy of the schematic.
     - ``ramp:spec:mismatch_yield``
   * - N8
     - The loop's pole radius follows from the share a and the gain k as
       z^2 - (2 - a) z + (1 - a) + a k = 0, so with a near 0.5 and k near 1
       the loop is marginal. The folded cascode, which does not leak like a
       gain of 130, made this visible: the valley rang with a period of about
       16 cycles and did not settle in 30.
     - serious
     - The Gm runs on half a bias unit. With 0.3 pF sampling capacitors the
       share a grows well above 0.5, and 2 pF threshold capacitors
       (moscap_2p0) put k near a/4, where the two poles meet. Design runs of
       0.2 pF with 1.5 pF or 2.5 pF and of 0.3 pF with 2 pF at tt and
       ss_cold (2 ns) chose the last: from EN rising, the peak and valley stay
       within 10 mV after 0.63 to 1.50 us at every corner and delay (CI runs
       of commits e166110 and 6faf4d2).
     - The stretch row startup and every valley from EN rising
   * - N9
     - SPICE names are not case sensitive, so a net en beside the port EN,
       and sb beside SB, were one net, and the latch fought the bench's
       source.
     - serious
     - Internal nets renamed, and a test holds every subcircuit free of
       names that differ only by case.
     - tests/test_ramp_schematic.py
   * - N10
     - With EN tied high and VDD ramped from 0 V in 1 us, READY rises with
       VDD, because the start-up node cannot rise while the supply is low,
       and RUN starts the loops at once. The bias of the Gm sources
       (PSOURCE), about 1.3 pF of long PMOS gates fed by half a bias unit,
       settles only about 0.8 us after VDD is up, and until then neither Gm
       drives its V' node. At tt the peak then overshot to 1.26 V and the
       ramp settled only about 3.3 us after the ramp began; at ss_cold it had
       not settled at 4 us (design runs of the power-up bench, on this design
       and on commit 7c46501).
       With PSOURCE pulled to its level, each Gm's mirror gates (about 2 pF of
       long NMOS on a quarter of a bias unit) still took about 1.5 us to
       come up from 0 V, and the peak overshot by about 70 mV.
     - serious
     - Fixed. READY also waits for PSOURCE: a copy of its diode must carry
       more than two NBIAS fingers in series. Until then a leg of two bias
       units pulls PSOURCE down, and a weak PMOS in each Gm, gated by
       READY, lifts the mirror gates, which then fall to their level on the
       mirror's own current. In design runs of the power-up bench the last
       10 periods then lay within 1.2015 to 1.2079 V and 0.8939 to 0.9019 V
       at ss_cold, and 1.2035 to 1.2044 V and 0.8943 to 0.8955 V at tt; the
       settle bench at ss_cold moved by at most 0.06 mV and drew 0.25 uA
       more.
     - The row ``powerup`` of signoff/ramp.toml at tt and ss_cold

Third round: centred edges and the bench budget
-----------------------------------------------

One reviewer read the requirements, the plan with the first form of its third
revision (replica sampling chains for the Gm reference inputs) and the closed
schematic with its figures, and ran short design runs of the sampler cells.
DR13 to DR17 are that round's findings. N11 and N12 are the changes made
for the bench budget (DR16, DR17) since.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 32 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - A replica sampler on VL, clocked like S_LS, tracks for only 5 to 7 ns
       a period and draws about 31 fC at each closing. Behind the bench's
       10 kOhm it held 14 mV low at tt and 24 mV low at ff_hot, and 17 to
       18 mV low with 1.2 pF on the pin, so Gm_L would put the valley 12 to
       22 mV below VL.
     - serious
     - No replica chain is built. The edges are centred by sampling at the
       turn-over (N13), by a PMOS that gives the channel charge of S_HS back
       (N14) and by a wider S_LS (N15).
     - ``peak_centred``, ``valley_centred`` and ``ramp:spec:mismatch_yield``
       at every corner and delay and over the 40 samples
   * - DR14
     - At tt S_HS opens about 0.03 ns before DCH crosses mid-rail, while RAMP
       still rises. C_HS lags RAMP by about 1.5 mV, the turn-off kicks C_HS
       down by about 3 mV and RAMP by about 4 mV, and the held peak ends
       about 4.4 mV below the true maximum. S_LS opens about 0.7 ns after
       DCH falls, when RAMP is already about 8 mV above its minimum. A
       replica cancels none of these timing terms.
     - serious
     - Each sampler opens where RAMP turns over (N13). The bootstrapped
       dummies were built and gave back only about half of the step, so a
       PMOS on C_HS takes the charge back instead (N14), and S_LS is wider
       (N15). On the schematic the peaks lie within 1.2000 to 1.2027 V and
       the valleys within 0.8980 to 0.9025 V at every corner and delay.
     - ``peak_centred``, ``valley_centred`` and the sampler openings table
       with the held errors at tt, ss_cold and ff_hot
       (doc/ramp_schematic.md)
   * - DR15
     - The schematic draws 42.4 uA at ff_hot with 2 ns, 2.6 uA under the
       limit. One bootstrap leaks about 0.5 uA at ff_hot, mostly through a
       W 0.84 / L 0.15 PMOS that is off, and each added sampling chain would
       cost about 1.9 uA at 14.7 MHz.
     - serious
     - Longer channels on gates that are idle most of the period and on the
       comparators' output inverters (N16). The schematic draws 36.9 uA at
       ff_hot with 0 ns and 37.0 uA with 2 ns, and the comparator_tail fault
       is still caught.
     - ``supply_current`` at ff_hot with 0 and 2 ns, the fault margins
       (doc/ramp_schematic.md) and ``make supply``
   * - DR16
     - A settle run cost 88 CPU-s at tt on one quiet core and CI made about
       92 runs, so the ramp alone needed about 135 CPU-minutes, 67 minutes on
       two cores before DRC, LVS and extraction. The run lasted a fixed
       3.05 us, 45 periods at ff_hot, because the ff_hot loop was slow.
     - serious
     - Loops that settle in fewer periods at every corner (N11), runs counted
       in periods and step controls chosen by the reference comparison (N12).
     - ``make cost`` (doc/ramp_schematic.md, Cost of the benches): on
       commit cb1e5c8 one settle run at tt took 42.4 CPU-s on a quiet core,
       44.9 CPU-s on the review's scale against the 45 CPU-s target, and the
       ramp's simulations come to 70.8 CPU-minutes. ``CI=true taskset -c 0,1
       bash .ci/run`` on a clean clone of commit 30343b6 exited 0 in 38.2
       minutes and 74.5 CPU-minutes. The extracted block's budget stays open
       under ``review:DR5``
   * - DR17
     - Valleys jumped by about 14 mV at ff_hot with high passives and in two
       Monte Carlo samples, but the reference comparison ran only tt and
       ss_cold, so a looser step control could pass there and fail at ff.
     - serious
     - ``make reference`` also runs ff_hot at 0 and 2 ns and the first
       Monte Carlo samples at tt, all against a 0.05 ns step at reltol 1e-4.
       The numbers of the two samples that jumped in the CI run of commit
       30e7ea7 were not recorded, so that exact sample is not in the run.
     - ``make reference`` (doc/ramp_schematic.md, Bench accuracy)
   * - N11
     - In each Gm the NMOS mirror's gates (2 x 16 um, four fingers on each
       side, about 2 pF) hang on a quarter of a bias unit, a pole near two
       periods. With the 2 pF threshold capacitors the loops then rang for
       about 20 periods at tt, and at ff_hot, where k is near 0.2, the valley
       took about 40 periods to reach its final value with 2 ns of delay.
       Threshold capacitors of 1 pF alone made the ringing larger
       (design runs at tt, ss_cold and ff_hot).
     - serious
     - The mirror is 2 x 4 um, a quarter of the gate area, and the
       threshold capacitors are 1 pF (moscap_1p0). In design runs every peak
       and valley stayed within 1 mV of its final value from about the 13th
       period on at tt, ss_cold and ff_hot with 0 and 2 ns. A 2 x 2 um mirror
       settled about one period sooner for twice the mirror's mismatch, and
       1.5 pF left a slow tail at ff_hot with 2 ns. The mirror's smaller
       area adds to the Gm offset (N7): over the 40 samples at tt the spread
       of peak and valley rose from 1.6 and 1.8 mV to 1.9 mV each, and 39 of
       40 held both windows, sample 13 missing by a peak of 1.2101 V
       (clean-clone CI run of commit 007ad24).
     - The stretch row startup, ``ramp:spec:mismatch_yield`` and the loop
       settling table (doc/ramp_schematic.md, Loop settling, review M1)
   * - N12
     - The settle and conventional decks ran at reltol 1e-4 for a fixed
       3.05 us and 3 x 1.4 us, and at 0 ns the comparators still drove the
       event-driven delay path, whose bridges add a time point at every
       crossing.
     - minor
     - The decks pause at every DCH edge and end 25 ns after the 23rd
       (settle without extra delay), 24th (settle with it) or 9th
       (conventional) rising edge. The 23 edges follow from the loop
       settling table: every peak and valley at tt, ss_cold and ff_hot lies
       within 1 mV of its final value from the 12th period on, and the
       measured window then runs from the 13th to the 22nd. One settle run
       at tt then took 43.4 CPU-s against 45.6 with 24 edges, and the
       deck of commit b7dfd26 took 88.1 beside it (design runs on a quiet
       machine). At 0 ns the delay path
       sees a grounded input; ngspice's .if could not leave it out, because
       any .if in the deck left parameters of the kit's model files
       undefined. At 0 ns reltol is 2e-4: at 5e-4 single valleys jumped by
       up to 5 mV at tt_hot and in Monte Carlo sample 31 of a signoff run,
       and 2e-4 and 3e-4 held both within 0.2 mV of 1e-4 (design runs of
       those two places). With the delay path in use 5e-4 moved single
       valleys by up to 6 mV and ss_hot missed its valley at 2 ns, so those
       runs keep 1e-4. Each delay tap of the phase generator is one pair of
       inverters with 0.7 um channels instead of two pairs with 0.5 um, for
       about the same delay with half the edges: peaks and valleys moved by
       at most 0.2 mV at tt, ss_cold and ff_hot with 0 and 2 ns, the time
       points fell by 12% and the supply by about 0.5 uA. A single pair
       with 1 um channels was twice as slow and broke the switch order at
       ff_hot (peak 1.2103 V).
     - ``make reference`` and ``make cost``

Centred edges and current at ff_hot
-----------------------------------

The changes below build the fixes of DR13 to DR15. Each was found with design
runs of the settle bench on copies of the schematic at 0 ns, at up to seven
corners, before the whole configuration was run. The figures of the chosen
design are those of the CI run named in doc/ramp_schematic.md.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 32 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N13
     - Opening S_HS from the sink's tap alone, four taps as before, put the
       peak at 1.2064 to 1.2069 V at tt, 2.3 mV higher than before: S_HS
       then lets go while RAMP falls at 150 to 170 mV/ns and its channel
       charge still steps C_HS down by about 3.5 mV. With the share cut to
       one tap so that S_HH still closed after S_HS opened, the fitted hold
       share of the peak loop fell from 0.74 to 0.36 at ss_cold and the peak
       still rang by 0.8 mV in the measured window.
     - serious
     - Five taps. The sink turns on at the first, S_HS opens from the first
       through gates of the sink's speed, S_HH shares from the second to the
       fourth tap, and both samplers rejoin RAMP at the fifth. S_LS opens
       from the latch output one gate after the sink turns off, not from the
       first tap: with slower idle logic (N16) a tap-timed S_LS at ff_hot saw
       the fifth tap's reconnection land on the valley (0.8905 V), until the
       taps were shortened to 0.5 um channels.
     - The stretch rows ``peak_centred`` and ``valley_centred``, and the
       sampler openings table (doc/ramp_schematic.md)
   * - N14
     - The half-size dummies of S_HS are driven from PHIB and form no
       channel at 1.2 V. Dummies on a bootstrapped complementary gate of
       their own (the plan's form) gave back 2.7 mV of the step at tt, but
       the peaks stayed at 1.2041 to 1.2073 V over seven corners, because
       the bootstrap's turn-off lifts RAMP by about 1.5 mV within 50 ps
       before S_HS opens (through its bottom plate) and no sampler follows
       that, and the second booster drew 1.1 uA more at ff_hot (44.0 uA).
     - serious
     - A PMOS on C_HS, on while S_HS is and off two gates after S_HS's gate
       falls, gives the charge back. With L = 0.5 um the peak moved by
       -7.6 mV per um2 of gate at tt. W = 1.26 um gave 1.2006 to 1.2040 V
       and W = 1.68 um 1.1986 to 1.2034 V over tt, ss_cold, ss_hot and
       ff_hot at 0 and 2 ns, cold peaks highest, and a short wide PMOS
       (3 x 0.15 um) spread them further (1.1970 to 1.2021 V at 0 ns). W = 1.47 um with the logic of N16
       is built. The booster for the dummies is not.
     - ``peak_centred``
   * - N15
     - S_LS of 1 um follows the 30 to 50 mV/ns discharge about 12 mV behind,
       so the held valley lies about 5 mV above the true minimum and the
       loop put the valley up to 7.3 mV low (ss_hot).
     - serious
     - A wider S_LS: four fingers of 0.5 um put the valleys at 0.8979 to
       0.8994 V and six at 0.8998 to 0.9013 V over four corners, where its
       larger channel charge cancels part of the lag. Six fingers of
       0.42 um (switch_nfet_boot_wide, a new primitive cell) are built.
     - ``valley_centred``
   * - N16
     - The supply at ff_hot was 41.6 uA before and 42.9 to 44.3 uA with the
       changes above. By sub-block (make supply) the control logic leaked
       2.7 uA and each comparator drew about 2.6 uA above its bias, mostly
       through its output inverters while the second stage's output slews.
     - serious
     - Gates that are idle most of the period have 0.3 um channels, and
       the gates that time the sink and the samplers keep 0.15 um. The
       comparators' output inverters have 0.25 um channels. The logic saved
       1.7 uA, the PMOS of N14 in place of the second booster 1.6 uA, and
       the inverters 3.6 uA more, for 36.9 uA at 0 ns.
     - ``supply_current`` at ff_hot, 0 and 2 ns, and ``make supply``
       (doc/ramp_schematic.md, Supply current by sub-block)

Sizing study
------------

``make size`` (doc/sizing.md) searched the comparators' sizes for the least
supply current at tt, ss_cold and ff_hot with 0 and 2 ns. Its trials are design
runs on the schematic; the chosen point's figures are those of the signoff run
named in doc/sizing.md.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 32 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N17
     - A first study of 24 trials held the plan's design target alone, peak
       and valley within 6.7 mV of VH and VL. Its best point, two tail units
       and a second stage of two fingers, drew 33.92 uA against 37.00 uA,
       but put the valley 3.72 mV below VL at ff_hot with 2 ns, outside the
       stretch row valley_centred that the hand-sized design meets (3 mV),
       and so gave up the room that the centred edges had won for the
       layout. One tail unit missed the peak by 27 to 49 mV in every trial.
     - serious
     - The study holds the centring of peak_centred and valley_centred as a
       target of its own (centred_mv = 3.0 in ramp/study.toml), the tail
       keeps two or three units, and the output inverters' channel lengths
       join the search.
     - ``make size``, ``peak_centred`` and ``valley_centred``
   * - N18
     - The second study, 28 trials at tt, ss_cold and ff_hot with the
       centring target, chose trial 25: the second stage's PMOS of one
       finger and the output inverters' NMOS of 0.5 um, 35.83 uA against
       37.00 uA. signoff's run of that point at all seven corners put the
       peak at 1.2032 V and the valley at 0.9047 V at ff_cold with 2 ns,
       outside peak_centred and valley_centred, a corner the study did not
       run. In that study each of the ten trials with a second-stage sink of
       one finger missed the peak by 9.0 to 27.0 mV.
     - serious
     - ff_cold joins the study's corners, and the third study (20 trials)
       first tries the five feasible points of the second, every one of
       which missed the centring at ff_cold with 2 ns (valley 3.19 to
       4.69 mV from VL). It chose trial 16: the second stage's sink of
       0.75 um instead of 0.5 um and the output inverters' NMOS of 0.35 um
       instead of 0.25 um, 36.74 uA at its worst place against 37.00 uA.
     - ``supply_current``, ``peak_centred``, ``valley_centred``,
       doc/sizing.md

Fourth round: the layout and the extracted budget
-------------------------------------------------

One reviewer read the requirements, the plan with the first form of its fourth
revision, the projection of the extracted primitives and the project's
configuration. DR18 to DR23 are that round's findings. DR21 to DR23 are
answered on the schematic, part of DR18 as well, and DR19 and DR20 wait for
the layout steps of the plan's fourth revision. N19 and N20 are what closing
the schematic again with junctions found, N21 to N23 what steps 2 and 3 of
the layout found.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 32 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR18
     - CI on two quiet cores took 44.5 minutes on the closed schematic, 42.9
       of them in the ramp's 89 runs, and the delayed, conventional and
       power-up runs already cost 1.4 to 2.3 times the settle run at tt. A
       gate on one extracted run cannot hold the whole suite within 60
       minutes once the block's DRC, LVS and extraction are added.
     - serious
     - Partly done. Each spec fault reads a row of our own with the
       specification's limits at the corner where it fails (supply_ff_hot
       and valley_tt), which took the ramp from 89 runs to 77. Open: the
       gate is the whole CI on two quiet cores, predicted by ``make cost``
       on the extracted block and then timed.
     - Layout step 5 (``make cost`` on the projection) and step 7 (timed
       CI); until then the two-core timing in each closing note
   * - DR19
     - A reduction that shorts the VDD, VSS and ring meshes hides about
       100 Ohm in series with the sink's sources. That raises I_DCH by about
       7% and moves growth_mv at ss_cold by about 3 mV, while the loops keep
       the edges in place, so a comparison of peak, valley and supply alone
       passes it. A doubled CMP_L delay would pass as well.
     - serious
     - Open. Nodes of R and C alone are eliminated with their conductances
       redistributed, never shorted, and the comparison with the full
       netlist covers edges, thresholds, slopes, frequency, supply and the
       conventional swings.
     - Layout step 5, with a doubled CMP_L load and a 10% wider sink as
       cases that must fail the comparison
   * - DR20
     - A fault's build is ``make gds``, while the reduction runs after the
       extraction, so the spec faults would simulate a stale reduced netlist
       and escape.
     - serious
     - Open. The reduced netlist is a make target that depends on the GDS
       and is the build of every fault that reaches a spec row.
     - Layout step 5
   * - DR21
     - Fewer, wider sink fingers put the output in another bin of the model
       than the 0.42 um reference, and a 5 mV threshold difference moves
       I_DCH by about 8%, with both loops off in the conventional bench.
     - serious
     - The sink's output units are identical to its reference
       (mirror_nfet_sink, 0.42 x 0.5 um on both sides), and the layout
       keeps them so.
     - ``delay_mechanism`` and ``delay_sensitivity``, the cell
       mirror_nfet_sink; layout step 4
   * - DR22
     - Both netlist writers gave W, L and nf alone, so the kit took every
       junction as zero. Extraction would then add junction capacitance that
       no layout mend can take away, also in the gates that time S_HS and
       S_LS against the sink.
     - serious
     - Fixed. Every finger carries AD, AS, PD and PS from the strips that
       draw it (a primitive's from its rows, every other device from a row
       of its own), and the ramp was closed again on that schematic (N19,
       N20).
     - tests/test_junctions.py, test_every_transistor_has_its_junctions,
       and every row of signoff/ramp.toml
   * - DR23
     - With seed 20261224, sample 612240007 at tt printed an overflow error
       of a res_xhigh_po expression during dynamic gmin stepping. Seed
       20261223 did the same in one sample, so the fixed seeds passed by
       chance. On the schematic with junctions fixed-seed sample 39 did it
       too (``make test`` on commit f1215fc).
     - serious
     - Fixed. The settle and conventional decks let Newton take up to 5000
       iterations before gmin stepping starts. Sample 39 then converges by
       Newton alone, and in design runs of the first operating point none of
       the 120 samples of the three seeds printed an error or took the
       transient operating point.
     - ``mismatch_yield`` with the fixed seeds, and the draws with seeds
       20261223 and 20261224 in doc/ramp_schematic.md
   * - N19
     - With junctions, and the sizing study's comparator (a second stage of
       four fingers), ff_hot and ff_cold with 2 ns no longer settled: peaks
       1.1881 to 1.2177 V in the measured periods (design runs of the settle
       bench on commit 045bb84). At 2 ns V_L' sits about 0.23 V
       above VL there, and CMP_L let go of R about 15 ns after RAMP rose
       through V_L', by when CMP_H had already tripped. The reset-dominant
       latch then held the discharge off until R fell, and the peak ran
       25 to 40 mV above V_H'.
     - serious
     - CMP_L's release is the edge that the second stage's sink drives
       against its PMOS, so the PMOS has two fingers instead of four, and
       the latch's reset gate has 0.15 um channels, which lowers V_L' by
       about 7 mV for each 0.1 ns it saves. The hand-sized second-stage sink
       (0.5 um) alone, or a sink of four fingers, did not settle ff_hot with
       2 ns; a tail of four units did, at 3 uA more (design runs).
     - ``peak_delayed``, ``valley_delayed``, ``peak_centred``
   * - N20
     - The junctions moved S_HS's opening onto a steeper part of the
       discharge (46 against 27 mV/ns at tt) and deepened the held peak
       error by 0.8 to 1 mV at tt, ss_cold and ff_hot, so the peak sat up to
       3.7 mV above VH at ff_cold.
     - minor
     - The PMOS that gives back S_HS's channel charge is 1.89 um wide
       instead of 1.47 um, which lowered the peaks at tt and ff_cold by 0.9 to
       1.1 mV. The
       valley at ff_hot with 2 ns still overshoots to 5.6 mV above VL in
       the measured periods and is 1.3 mV above it at the end of the run.
       Its other levers, each tried in design runs at ff_hot and ff_cold
       with 2 ns, did no better: the reset gate at 0.3 um (7.2 mV), a second
       stage of three fingers (6.8 mV), a second-stage sink of three
       fingers (5.7 mV) and 1.5 pF threshold capacitors (12.2 mV below VL).
     - ``valley_centred``, a stretch row, listed in the closing note
   * - N21
     - The reset in the settle deck's operating-point fallback also dropped
       its reltol, so the runs at tt_cold with 1 and 2 ns went on at
       ngspice's default of 1e-3. Their peaks jumped by up to 2.7 mV from
       period to period, and once the logic cells gave their junctions to
       the schematic the peak at tt_cold with 2 ns reached 4.3 mV above VH
       (1.2016 V at most with a 0.05 ns step at reltol 1e-4).
     - serious
     - Fixed. The deck sets reltol again after the reset, which gave peaks of
       1.2012 to 1.2026 V there (design runs).
     - ``peak_delayed``, ``peak_centred``
   * - N22
     - Extraction slows the comparator by 1.0 to 1.3 ns on the 30 mV/ns
       falling input, about 0.4 ns for each fF on o1 or o2.
     - minor
     - The floorplan of doc/ramp_layout.md brings o1 and o2 down on narrow
       met1 inside one ring, which took the falling delay at ss_cold from
       4.02 to 3.61 ns after extraction against 4 ns. The valley loop moves
       V_L' to take up the rest.
     - ``cmp_falling`` of signoff/ramp_blocks.toml
   * - N23
     - With the comparator's junctions and dummies taken from its drawing
       the peak loop rang at ff_hot with 2 ns, and its measured peaks ran
       from 3.95 mV below to 1.5 mV above VH (``make test`` on commit
       0a78f8b), past the 3 mV of ``peak_centred``.
     - minor
     - The second stage's sink has three fingers instead of two, which
       settled that loop in design runs (peaks 1.3 to 1.0 mV below VH there),
       and the PMOS on C_HS is 2.1 um instead of 1.89 um to lower the peaks
       at ff_cold by about 0.4 mV. A settle run at all seven corners and 0,
       1 and 2 ns on that design gave peaks of 1.1972 to 1.2026 V and
       valleys of 0.8979 to 0.9066 V, so the valley at ff_hot with 2 ns
       moved from 5.7 to 6.6 mV above VL. A second stage of three fingers
       or output inverters with 0.35 um PMOS settled the peak loop less well
       (up to 8.0 and 7.1 mV above VH there), and a 1.68 um PMOS on C_HS
       left the ff_cold peak 3.4 mV high (design runs).
     - ``peak_centred``, ``valley_centred``, listed

An entry of the Covered by column in literal type is a row of the
specification, a row of the project's own configuration or a row of
signoff/pending. Each of the ramp's rows stays open under its own pending row
(``ramp:spec:ROW``) until the layout exists, and CI prints them. Its item on the
schematic (ROW/schematic) fails CI when missed, unless it is listed as well, as
step and powerup are. The other entries name a test, bench or cell that exists
and runs in CI.
