Design review
=============

The plan was reviewed before any design work, and the first table below keeps
each finding with its failing case, its severity, the change made in the plan
and the test or run that covers it. The regulator now exists as a schematic and
as a layout. The covering runs below name the sign-off run
(``signoff run signoff/ldo.toml``, figures in the regulator design description),
on the schematic unless the entry says that a figure is extracted, or the
amplifier benches (``python -m jurycell.amplifier_benches``, figures in the
error amplifier benches document).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - DR1
     - At ff, 125 C, VIN 1.95 V and no load, 2000 um of pass device with its
       gate 0.2 V below VIN conducts 20.8 uA, more than the 15 uA string
       takes, so VOUT climbs to about 1.25 V and vout_max fails. A plain
       folded-cascode output reaches only about VIN - 0.29 V there, where the
       pass device carries about 60 uA, and a 42 uA string would break iq.
     - high
     - The plan, section The regulator, sets a no-load rule. The pass current
       with the gate at the amplifier's highest level is at most half the
       string current with res high. The schematic study chooses an output
       leg that reaches VIN - 0.1 V or a longer pass device, and the budget in
       section Quiescent current is rebuilt from measured currents with the
       1.43 bias spread.
     - Rows vout_max and iq at ff_hot and VIN 1.95 V on the schematic (1.2037 V
       and 25.6 uA at worst). The folding sources carry the full tail current,
       so the output reaches the no-load level. The table of pass current
       against gate level and the res-high point are in the amplifier benches'
       DR1 section. The same rows on the extracted netlist give 1.2037 V and
       25.6 uA.
   * - DR2
     - A 0.1 to 10 mA load step in 100 ns at ff, 125 C, VIN 1.95 V needs the
       gate to fall 0.40 V. A folded cascode sinks no more than its folding
       current, and with the kit's pass device and a 100 uS behavioural
       amplifier VOUT fell 369 mV against the 200 mV limit.
     - high
     - The plan, section Load step, adds a transient booster. A common-gate
       detector coupled to VOUT has its current mirrored onto the gate at a
       gain of 30 to 100, and its standing current is balanced by a matched
       pull-up (154 to 165 mV in the same check). Adaptive bias, if used,
       scales every branch. The booster is sized in the two-node model before
       the amplifier's current is fixed.
     - The two-node model (``jurycell.sizing.step_model``, compared with a
       transistor-level deck within 4.1%), and rows undershoot and
       undershoot_cload_max on the schematic. They miss at ss_hot, VIN 1.5 V
       with 206.0 and 200.7 mV, and with 228.1 and 230.8 mV on the extracted
       netlist, and stay pending.
   * - DR3
     - pm_light at ff, 125 C, VIN 1.95 V. The pass device gives 1.4 to
       1.8 mS at 0.1 mA instead of the 3 mS assumed, and the p2 expression
       lacked the C_gate C_OUT term. CC 10 pF, C_OUT 100 pF and 150 uS then
       leave only 35 to 45 deg before extraction.
     - high
     - The plan, section Loop, uses the corrected p2 and starts from C_OUT
       40 pF, CC 10 to 15 pF and gm_ea near 100 uS, with a schematic target
       of 55 deg at every corner.
     - Rows pm_light and pm_heavy on the schematic (81.9 and 88.8 deg at
       worst). The comp_cap_quarter fault is caught by pm_no_load_cload_max
       (30.7 deg at worst on the schematic, 30.0 to 36.7 deg over the corners
       extracted), because pm_light keeps 64.2 deg at a quarter of CC.
   * - DR4
     - With the feedback wired to VOUT inside the cell, no loop probe can be
       inserted into the flat extracted netlist, so pm_light, pm_heavy,
       gain_heavy and two faults cannot be measured after extraction.
     - high
     - The amplifier's feedback input becomes the SENSE pin (the plan,
       section The regulator). The loop bench closes SENSE on VOUT through a
       Tian probe, and a user ties it to VOUT at the load.
     - The loop bench closes SENSE on VOUT through the Tian probe and runs on
       the schematic, where a loop broken at SENSE agrees within 0.5 deg
       (``tests/test_ldo_benches.py``). On the extracted netlist the margins
       are 81.4 and 88.4 deg at worst and gain_heavy 75.9 dB.
   * - DR5
     - The widest pfet_01v8 bin at L = 0.18 um ends at 1010 um, and ngspice
       finds no model at 1020 um. A single wide device and 5 um fingers also
       differ by 8% near threshold, so OPW on the whole pass device either
       stops or misleads.
     - medium
     - The plan, section Operators, sizes one finger at its drawn width
       against I_D / m and bounds the iteration to the model's width range,
       with an error that names the bound.
     - A test at the widest bin's bound, a test that refuses a length on a
       bin edge, and the plain .op re-check of the pass finger in the
       regulator's plan (within 0.3%).
   * - DR6
     - The damped step used g without defining it. Read as I_D / I_DT - 1,
       the step from W_min = 0.42 um lands at -0.64 um, and an undamped test
       started at W_min reaches a negative width, which ngspice rejects
       instead of showing a divergence.
     - medium
     - The plan, section Operators, defines g(W) = W + I_D / I_DT - 1 in um,
       as in equation 13 of the sizing paper. The undamped test starts near
       the answer and shows the distance growing over a fixed count inside
       the model's range.
     - A unit test on a device whose current is linear in W, and the undamped
       divergence test (``tests/test_operators.py``).
   * - DR7
     - With 5 uA branches and about 150 uS, a mirror error of fraction e
       shifts VOUT by about 33 e mV. A 2 to 1 error moves it only 18 to 31 mV
       over temperature, inside the 36 mV half-window, and the fault named two
       rows where a fault entry names one.
     - medium
     - The plan, section Planted faults against the design, widens the
       output-side NMOS device of the folding mirror four times (36 to
       62 mV), names spec:vout_max alone and confirms the catch on the
       schematic before layout.
     - The mirror_missized fault entry on the schematic, caught by vout_max
       (1.245 to 1.282 V at the 14 corner points).
   * - DR8
     - At ss, -40 C, VIN 1.5 V and 10 mA, halving the pass width moves the
       gate only from 0.36 to 0.29 V and costs about 3 dB of pass-stage gain,
       so gain_heavy can fail only through the amplifier's gain floor at that
       corner.
     - medium
     - The amplifier's gain against its output level is measured at ss,
       -40 C, and the width is chosen with the full-width gate 40 mV above
       that floor and the half-width gate 30 mV below it. If no width does
       so without weakening the design, the fault stays in and its miss is
       listed.
     - The amplifier benches measure the gain against the output level at ss,
       -40 C. The gain holds down to about 0.25 V, and the pass gate sits at
       0.335 V at full width. Half the width leaves gain_heavy at 69.4 dB
       against 75.9 dB, so the pass_half_width fault is not caught without a
       weaker amplifier and is listed in ``signoff/pending``.
   * - DR9
     - About 180 ngspice runs with roughly 4 s of model loading each turn the
       45 min estimate made for 8 cores into 69 to 140 min on a 2-core
       machine, beyond the 60 min limit.
     - medium
     - The plan, section CI time, budgets on 2 cores, moves PSRR into the
       loop bench, lets the operator re-checks of a plan share one .op deck,
       and times a whole CI run under taskset -c 0,1 against 50 min once the
       LDO sign-off lands.
     - A whole CI run on a clean clone of commit 1238812 took 1666 s under
       taskset -c 0,1 on 2026-12-25, with the regulator judged on its
       extracted netlist at every corner and its five faults run (design
       description, section Sign-off time).

Cases from a second reading
---------------------------

Three further cases were found by reading the plan. Each was then run once as
a small ngspice deck at ff, 125 C and VIN 1.95 V, with the kit's pfet_01v8
pass device (2000 um at L = 0.18 um), a behavioural 100 uS amplifier of 40 dB
gain, CC 10 pF, C_OUT 40 pF, the 80 kΩ string and a Tian probe at SENSE. The
decks and their printed numbers are kept under ``tests/cases/review2``. They
leave out the folding-node pole and the extracted gate net, which both take
further phase. All three cases held.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 30 26 10

   * - id
     - failing case
     - severity
     - simulation
     - rule for the LDO design
     - status
   * - R2-1
     - At no load the pass device carries only the 15 uA string, so its
       transconductance falls to about a quarter of a millisiemens and p2
       drops below the crossover. The locked loop and step rows start at
       0.1 mA and never see this point.
     - high
     - ``no_load_margin.cir`` printed gm_pass 0.225 mS, C_gate 1.25 pF, p2
       4.86 Mrad/s and the right-half-plane zero at 22.5 Mrad/s, with
       crossover at 0.95 MHz and a phase margin of 27.5 deg without the
       booster. The estimate in the case was about 25 deg.
     - A binding project row for the loop-gain phase margin at no load, at
       least 45 deg at every corner and both VIN, and a no-load settling
       transient for a small load step. Both run with the booster at its
       standing current.
     - pm_no_load and settling_no_load on the schematic: 73.1 deg and
       1.06 us at worst
   * - R2-2
     - The booster senses VOUT through its coupling capacitor, so a probe
       between VOUT and SENSE opens only the amplifier path and leaves the
       booster's path closed inside the loop that it measures.
     - high
     - ``booster_probe.cir`` (0.12 mS from VOUT to the gate, mirror gain 30,
       2 pF) printed 125.1 deg at 0.1 mA and 122.0 deg at no load with the
       amplifier path opened alone, against 57.9 and 11.9 deg with both paths
       opened. The closed-loop poles of the same circuit are
       -14.8 ± j22.0 Mrad/s and -1.45 ± j10.5 Mrad/s (damping 0.56 and 0.14),
       which agree with the figures for both paths.
     - The booster's coupling capacitor is connected to SENSE, so the loop
       probe opens both paths, and every loop bench runs with the booster
       biased at its standing current.
     - the booster capacitor's bottom plate is on SENSE in the schematic, and
       its dead zone leaves the booster out of every small-signal path
   * - R2-3
     - Neither the requirements nor the port table give a load capacitance.
       200 pF of on-chip load beside C_OUT at 0.1 mA moves p2 from about 30 to
       about 5 Mrad/s, below the crossover.
     - medium
     - ``load_capacitance.cir`` printed p2 30.3 Mrad/s and 71.2 deg at
       1.40 MHz with C_OUT alone, and p2 5.19 Mrad/s and 40.5 deg at
       0.97 MHz with 200 pF added, without the booster. The estimate in the
       case was about 36 deg.
     - A load-capacitance range is stated in the port table and in the
       datasheet, and the loop and step benches run at both ends of it.
     - the locked rows for 100 pF: 56.7, 72.2 and 88.6 deg and 200.7 mV at
       worst on the schematic

The booster result also contradicts the plan's statement in section Load step
that the booster does not touch the loop's small-signal margins. With its
standing current it adds 0.12 mS from VOUT to the gate, and with both paths
opened the margin falls from 71.2 to 57.9 deg at 0.1 mA and from 27.5 to
11.9 deg at no load. Coupling the booster to SENSE changes only what the probe
sees, because SENSE is tied to VOUT in the closed loop, so it does not recover
this margin.

Findings on the changed plan
----------------------------

The plan was changed after the second reading (booster on SENSE, a load
capacitance of 0 to 100 pF, the crossover following the load). The change was
reviewed for faults that it introduced or left, by running behavioural decks of
the amplifier and booster around the kit's pass device.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - DR10
     - At no load the booster's standing current makes it a capacitance
       K C_b from SENSE to the gate, and the margin stays below 45 deg for
       any gm_ea (11 to 41 deg in the review's behavioural model).
     - high
     - The booster's standing current scales with the load, and K C_b is kept
       below CC.
     - The schematic's booster subtracts its standing current ahead of the
       gain (section Booster with a dead zone of the design description), so
       it has no small-signal path and the K C_b rule does not apply. Rows
       pm_no_load and pm_no_load_cload_max on the schematic: 73.1 and
       56.7 deg at worst. The change was reviewed in its own round (section
       Review of the booster's dead zone).
   * - DR11
     - A lower fixed gm_ea keeps the no-load margin but settles a 0 to 0.1 mA
       step with 100 pF in 7 to 11 us against 5 us.
     - high
     - The adaptive bias must follow a 0 to 0.1 mA step within about 1 us.
     - Row settling_no_load on the schematic (1.06 us at worst) and the
       adaptive bias's response in the amplifier benches.
   * - DR12
     - A 3 us step run reads 0.3 to 0.6 us for designs that settle in 6 to
       11 us, because the final value is the last sample.
     - high
     - The settling run lasts at least 15 us past the step, its final value is
       the operating point at 0.1 mA, and a run still outside the band reports
       a figure above the limit.
     - The step bench runs 16 us past the step. Its final value is the mean
       of VOUT from 28 to 30 us of a power-up transient held at 0.1 mA, since an
       op of the regulator can reach the string's second solution, and ``tests/test_measure.py`` holds a slow case outside the
       band at the end (reported at ten times the run's length) and one just
       inside.
   * - DR13
     - The CI budget summed to 57 min against 50 min with five load points and
       3 us transients.
     - medium
     - Recount with six load points, shared decks and the long settling run.
     - The loop points of a corner share one deck and the step transients
       another. The extracted netlist merges parallel fingers, which cut a
       5 us start-up from 11.7 to 13.9 s to 5.6 to 6.0 s on one core
       (layout description, section Extraction for simulation). The whole
       CI run took 1666 s under taskset -c 0,1 on 2026-12-25, 1035 s of it
       in the regulator's spec stage, which now holds the release and eight
       trains, and 100 s in its faults (design description, section
       Sign-off time).
   * - DR14
     - SENSE rising 1.2 V at power-up turns the detector off, and the matched
       pull-up alone holds VOUT near 1.15 V for 15 to 125 us.
     - medium
     - The detector's source is clamped, and the amplifier's sink current
       exceeds the booster's standing current twice at every corner and load.
     - detector_clamp is a diode on the detector's source, and the dead zone
       leaves no standing current or pull-up at the gate. Row startup on the
       schematic: 9.96 us at worst, and the sink ratio in the amplifier
       benches.

Review of the booster's dead zone
---------------------------------

The dead zone replaces the plan's balanced booster, so it had a review round
of its own, with no part in the change. It was reviewed by reading the
requirements, the plan, this record and the design description, and by running
decks of the schematic netlist in the kit's compatibility mode, with every
operating point taken from a power-up transient. The decks are not kept in the project. Five other hunted
cases held: the booster carries at most 1.9 nA at rest at every corner, VIN and
load, steps of 5 uA to 2 mA at 100 pF show no limit cycle, a 10 to 0 mA release
leaves no latch and the detector's source is back within 0.1 mV by 3 us, a
release followed by a new step is never worse than the single step, and the
undershoot grows steadily with the step's size.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - status
   * - B1
     - A load switching between 0.1 and 10 mA with 100 ns edges at 2 MHz and
       100 pF, ff, 125 C, VIN 1.95 V. The booster fires on every rise of the
       load, even with VOUT far above 1.2 V, and pulls some 500 uA from the
       gate against the amplifier's 6 to 8 uA pull-up, so charge ratchets onto
       the gate. VOUT averaged 1.853 V (1.246 V with booster_output removed),
       1.483 V at 1 MHz, and 1.336 V at tt, 1.5 V, 1 MHz.
     - high
     - A drive of the gate that is symmetric or aware of the level, such as a
       rise detector with a PMOS pull-up of its own dead zone, or a pull-down
       enabled only while SENSE is below VREF.
     - not fixed; the load_train row of the step bench now holds the case
       (746.2 mV at worst after extraction) and is listed in
       ``signoff/pending``
   * - B2
     - The dead zone's width over the detector's rest current runs from 1.15
       (ff, 125 C, VIN 1.95 V, no load) to 3.14 (ss, -40 C, 1.5 V, 10 mA),
       because booster_copy runs at a drain voltage near VIN that its diode
       does not see, and the detector has little headroom at ss, -40 C. At
       ff, 125 C, VIN 1.95 V the margin against a standing booster current is
       13 to 15%. A sink of 0.78 times its width gave VOUT 1.246 V there, and
       a replica current five fourths of the design's gave 1.2267 V on the
       schematic's dc bench.
     - medium
     - Match the copy's drain voltage to its diode's (a cascode) and give the
       detector the replica's headroom, then set one ratio of about 1.5 to 2.
     - not fixed; 0 of 80 kit mismatch samples failed at ff and tt, 125 C,
       VIN 1.95 V with mismatch per finger; listed in ``signoff/pending``
   * - B3
     - The schematic's netlist gives a multi-finger device ``m = N`` without
       ``mult = N``, and the kit divides mismatch by the square root of
       w l mult, so each device gets one finger's mismatch. Simulated so, 29
       of 80 samples at tt, 125 C, VIN 1.95 V left the window at no load.
     - low
     - Write ``mult`` beside ``m`` for kit devices, or compare with the
       extracted netlist, where each finger is its own device.
     - fixed: the schematic generator writes ``mult`` beside ``m`` on every
       kit device, and 80 samples at tt, 125 C, VIN 1.95 V keep VOUT in the
       window with a spread of 2.07 mV at no load (9.6 mV and one sample
       outside before); figures in the design description's Monte Carlo
       paragraph
   * - B4
     - A 10 to 0 mA release in 100 ns at ff, 125 C, VIN 1.95 V peaks at
       1.666 V (1.622 V with 100 pF) and stays outside 3% for 4 to 8 us,
       because only the amplifier's 6 to 8 uA pulls the gate up. Start-up at
       1.95 V without load peaks at 1.556 V, and a VIN step from 1.5 to
       1.95 V in 1 us reaches 1.47 V.
     - medium
     - The pull-up path of B1.
     - not fixed; the overshoot rows of the step bench now hold the release
       (472.8 and 429.0 mV at worst after extraction), and the start-up peak,
       which no row covers, is listed in ``signoff/pending``
   * - B5
     - Steps from no load with 100 pF, where the adaptive bias sits at about
       a quarter. 0 to 0.1 mA dips to 1.111 V at ss, -40 C, 1.5 V, and 0 to
       1 mA to 1.002 V at ss, 125 C, 1.5 V, without the booster firing.
     - low
     - None in this release. The settling row holds only the time.
     - listed in ``signoff/pending`` for the datasheet

Findings on transient paths in both directions
----------------------------------------------

After the layout the undershoot rows missed, and the booster's review showed a
pumped VOUT and a high release peak. The plan then added a pull-up on the gate,
the overshoot, overshoot_cload_max and load_train rows, and the levers of its
section Load step. The change was reviewed, with no part in it, by reading the
requirements, the plan, the lock and the design description, and by running the
built schematic with its dead-zone booster in ngspice in the kit's
compatibility mode. The pull-up did not exist then, so its thresholds were
worked by hand on the assumption that it copies the booster's rule and sizes.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run that covers it
   * - DR15
     - A 10 to 0 mA release in 100 ns at ff, 125 C, VIN 1.95 V peaks at
       1.669 V, and while VOUT falls back the booster fires, because it
       reacts to any fall of SENSE. Its mirror node bx rises from 0.078 V to
       0.33 V, the gate is held near 1.69 V, and VOUT is back within 6 mV only
       after about 8 us.
     - high
     - Each path acts only on the sign of the error, and the paths' bias and
       sink currents have a floor from I_FIX.
     - The overshoot rows of the step bench (478.5 and 434.4 mV at worst on
       the reduced RC netlist). ``test_release_recovers_with_the_booster_at_rest``
       in ``tests/test_ldo_benches.py`` fails today (bx up 278 and 289 mV,
       back within 6 mV after 8.3 and 9.6 us with 0 and 100 pF) and is a
       listed miss until the paths are rebuilt.
   * - DR16
     - The first edge of a 0.1 to 10 mA step at ff, 125 C, VIN 1.95 V with
       100 pF. VOUT falls to 1.012 V, rebounds 142 mV in 18 ns and dips again
       to 1.080 V, and a pull-up with the booster's thresholds would fire on
       the rebound against the step.
     - high
     - The sign rule of DR15, and a loop through an active path that crosses
       below the path's mirror pole.
     - The undershoot rows. ``test_step_dips_once`` in
       ``tests/test_ldo_benches.py`` counts two dips today (1.017 V at 26 ns,
       1.081 V at 100 ns) and is a listed miss until the paths are rebuilt.
   * - DR17
     - The load_train row as first written (0.1 to 10 mA at 1 MHz) is the
       mildest train. At ff, 125 C, VIN 1.95 V with 100 pF the dead-zone
       booster pumped the peak 432 mV above the start there, but 740 mV from
       0 mA at 1 MHz and 742 mV from 0.1 mA at 2 MHz.
     - medium
     - The row takes the worst of low currents 0 and 0.1 mA, 1 and 2 MHz, and
       0 and 100 pF, measured from the level at the low current.
     - The step bench runs all eight trains and prints their worst as
       train_mv (746.4 mV on the reduced RC netlist, from 0 mA at 2 MHz at
       ss, -40 C, VIN 1.95 V).

Findings on the loop probe and the cascode compensation
-------------------------------------------------------

The load-step study chose combo_4, which moves CC from the gate onto the
cascode nodes of both output branches. Its loop gain was then measured with the
loop bench's Tian method at SENSE, at the pass device's gate terminal and at its
drain, on combo_4 and on the signed-off schematic (finding DR18). The plan was
changed so that every element that carries the output back into the cell takes
it from SENSE, and a second review with no part in the change read the
requirements, the plan, the design description with its study and the chosen
netlist, worked its cases by hand, and ran one case with a probe that splits the
whole gate net (DR19 to DR24).

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - DR18
     - combo_4 at ff, 125 C, VIN 1.95 V, 10 mA, 100 pF. The SENSE probe read
       87.8 deg at 1.06 MHz, the gate and drain probes 13.3 deg at 58.9 MHz,
       and the step rang seven times 20 ns apart, because CC on VOUT closes a
       loop through a cascode, the gate and the pass device that never passes
       SENSE. The signed-off design carried CC from VOUT to the gate in the
       same way.
     - high
     - CC's plate moved from VOUT to SENSE in the topology, the schematics and
       the layout, where SENSE's trunk now takes it. No capacitor of the
       regulator's netlist joins VOUT to anything but VSS.
     - ``tests/test_two_probe.py``: at tt and at ff, 125 C, VIN 1.95 V both
       probes read the same margin and crossover at 10 mA, and a planted copy
       with CC on VOUT shows the gate-net probe at 279 MHz against 0.598 MHz
       at SENSE. combo_4 with its capacitors on SENSE reads 13.4 deg at
       59.2 MHz there, with its dips spaced within 25% of that period. After
       extraction the six margin rows hold 58.0 deg at worst (design
       description, section Results after extraction).
   * - DR19
     - With CC on the cascode nodes the inner loop crosses near
       sqrt(sum gm_c gm_pass / (C_gate (C_OUT + C_L))), 52 to 62 MHz with
       100 pF and 108 MHz without for combo_4, whatever CC is, so fewer units
       and a series resistor cannot give 45 deg.
     - high
     - The plan names a Miller part from SENSE to the gate, with its zero at
       or below that crossover, as the lever.
     - Not run in this release. The next study's attempts on the inner loop
       carry it. The signed-off design keeps CC on the gate, where this loop
       does not arise, and the study's margins with every loop opened are in
       the design description's section Load-step study (13.0 to 13.3 deg
       for bias_5 to combo_4).
   * - DR20
     - The study spent iq to 52 uA for the trains, but every current but the
       string follows I_FIX through the bias resistor, so at res low with
       the plan's 14% of tc1 a nominal 52 uA becomes about 70 uA at ff,
       125 C, VIN 1.95 V.
     - high
     - The iq target is the nominal figure that keeps that crossing under
       60 uA, about 44 uA for today's bias.
     - Not run in this release. The corner crossings study
       (``study:crossings`` in ``signoff/pending``) and each next study
       attempt's iq at that crossing.
   * - DR21
     - GATE drives load_sense, whose current sets the cascodes' bias, and
       both reach the gate again, so a loop closes on the gate net alone that
       neither a SENSE probe nor a probe at the pass device's gate terminal
       opens. combo_4 with its capacitors on SENSE read 53.3 deg with the gate
       net split where SENSE read 37.1 deg at ff, 125 C, VIN 1.95 V, no load,
       100 pF.
     - high
     - The two-probe test splits the whole gate net, between its drivers with
       CC and every transistor gate on it.
     - ``tests/test_two_probe.py`` at tt and at ff, 125 C, VIN 1.95 V: at 0
       and 0.1 mA, without and with 100 pF, both probes keep 45 deg (61.3
       and 62.1 deg at worst at tt, 64.9 and 65.9 deg at ff, 125 C).
   * - DR22
     - With CC and the booster capacitor on SENSE, SENSE carries tens of
       microamperes in a step, and a resistance from VOUT to SENSE at the
       load makes a pole inside the loop that no bench had.
     - medium
     - The loop and step benches run with a resistance in series with SENSE,
       and the design description states the largest one that keeps every
       row.
     - The loop and step benches with 200, 500 and 1000 Ohm in series with
       SENSE at every corner (``tests/cases/sense_resistance``). 200 Ohm
       keeps every row and 57.9 deg of margin. 500 Ohm takes one undershoot
       point over 200 mV and 1 kOhm takes pm_heavy to 42.0 deg.
   * - DR23
     - A comparator of the sign rule trips at n UT ln 2, 18 mV at -40 C,
       against some 20 mV of offset per sigma by estimate, so some parts
       would run a release sink at rest, which only iq sees.
     - medium
     - Two locked rows hold iq at no load in every one of 40 mismatch
       samples, and the comparator's offset stays below a quarter of its
       threshold.
     - Rows iq_mc and iq_mc_cold, with the mc bench printing iq in each
       sample, 27.3 and 24.7 uA at worst after extraction. The signed-off
       design has no comparator yet.
   * - DR24
     - Sizes on bin edges in combo_4: release_sink and clamp_pull at W = 1 um
       and L = 0.5 um, four comparator loads at W = 1 um, booster_disable and
       cascode_sink_bias as nfets of W = 0.42 um.
     - low
     - The sizing table's reader refuses a width or length on an edge of
       either of the kit's libraries, hand-chosen sizes included.
     - ``tests/test_regulator.py`` refuses W = 1 um on both devices and an
       nfet of W = 0.42 um, an edge of the kit's binned library only. The
       study's README lists the 19 trial sizes on an edge, which stay as they
       were run.
