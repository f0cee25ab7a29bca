Design review
=============

The plan was reviewed before any design work, and the first table below keeps
each finding with its failing case, its severity, the change made in the plan
and the test or run that covers it. No part of the LDO is built yet, so every
covering test or run is still open.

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
     - Rows vout_max and iq at ff_hot and VIN 1.95 V, a schematic table of
       pass current against gate level at that corner, and the same point with
       res high (open).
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
     - The two-node model as product code with its tests and one comparison
       with a transistor-level run, and row undershoot at all seven corners
       and both VIN on the schematic and after extraction (open).
   * - DR3
     - pm_light at ff, 125 C, VIN 1.95 V. The pass device gives 1.4 to
       1.8 mS at 0.1 mA instead of the 3 mS assumed, and the p2 expression
       lacked the C_gate C_OUT term. CC 10 pF, C_OUT 100 pF and 150 uS then
       leave only 35 to 45 deg before extraction.
     - high
     - The plan, section Loop, uses the corrected p2 and starts from C_OUT
       40 pF, CC 10 to 15 pF and gm_ea near 100 uS, with a schematic target
       of 55 deg at every corner.
     - Rows pm_light and pm_heavy at seven corners and both VIN, and the
       comp_cap_quarter fault (open).
   * - DR4
     - With the feedback wired to VOUT inside the cell, no loop probe can be
       inserted into the flat extracted netlist, so pm_light, pm_heavy,
       gain_heavy and two faults cannot be measured after extraction.
     - high
     - The amplifier's feedback input becomes the SENSE pin (the plan,
       section The regulator). The loop bench closes SENSE on VOUT through a
       Tian probe, and a user ties it to VOUT at the load.
     - The loop bench run by the sign-off command on the extracted netlist
       (open).
   * - DR5
     - The widest pfet_01v8 bin at L = 0.18 um ends at 1010 um, and ngspice
       finds no model at 1020 um. A single wide device and 5 um fingers also
       differ by 8% near threshold, so OPW on the whole pass device either
       stops or misleads.
     - medium
     - The plan, section Operators, sizes one finger at its drawn width
       against I_D / m and bounds the iteration to the model's width range,
       with an error that names the bound.
     - A test at a bin edge, and the plain .op re-check of the pass finger
       and of the finger array (open).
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
       divergence test (open).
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
     - The mirror_missized fault entry in the sign-off run (open).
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
     - The pass_half_width fault entry, and a schematic record of gain_heavy
       at both widths (open).
   * - DR9
     - About 180 ngspice runs with roughly 4 s of model loading each turn the
       45 min estimate made for 8 cores into 69 to 140 min on a 2-core
       machine, beyond the 60 min limit.
     - medium
     - The plan, section CI time, budgets on 2 cores, moves PSRR into the
       loop bench, lets the operator re-checks of a plan share one .op deck,
       and times a whole CI run under taskset -c 0,1 against 50 min once the
       LDO sign-off lands.
     - The timed 2-core CI run, recorded with its date in the design
       description (open).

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
     - not built yet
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
     - not built yet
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
     - not built yet

The booster result also contradicts the plan's statement in section Load step
that the booster does not touch the loop's small-signal margins. With its
standing current it adds 0.12 mS from VOUT to the gate, and with both paths
opened the margin falls from 71.2 to 57.9 deg at 0.1 mA and from 27.5 to
11.9 deg at no load. Coupling the booster to SENSE changes only what the probe
sees, because SENSE is tied to VOUT in the closed loop, so it does not recover
this margin.
