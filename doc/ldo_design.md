# Regulator design

The regulator is a PMOS pass device driven by a folded-cascode error amplifier with an NMOS input pair, a load-adaptive bias and a transient booster. CC from SENSE to the pass gate splits the two loop poles, C_OUT sits on VOUT, and a res_xhigh_po string from VOUT to VSS carries the minimum load. Every size comes from the design plan of `jurycell.sizing.ldo_plan`, which writes `design/ldo.sizes.json`. `python -m jurycell.regulator` draws the schematics `xschem/ldo_amplifier.sch` and `xschem/ldo.sch` from that table, and a test fails when either differs from it.

## Ports

| port | direction | range | note |
| --- | --- | --- | --- |
| VIN | supply | 1.5 to 1.95 V | pass source, amplifier supply |
| VOUT | output | 1.2 V, 0 to 10 mA, 0 to 100 pF | pass drain, string and C_OUT |
| SENSE | input | 1.2 V | input of input_sense, bottom plates of CC and of the booster capacitor, tied to VOUT at the load |
| VREF | input | 1.2 V | input_reference and the bias follower's gate, an ideal source in the testbenches. It must be at 1.2 V before VIN rises, as in the startup bench. While VREF is absent the amplifier is unbiased, and VOUT is not regulated and can rise close to VIN. |
| VSS | ground | 0 V | one substrate ground |

## Circuit

The amplifier cell `ldo_amplifier` holds every device but the pass device, CC, C_OUT and the string. Device names below are those of the sizing table.

| block | devices | function |
| --- | --- | --- |
| bias from VREF | bias_follower, bias_resistor, bias_diode | I_FIX = (VREF - V_GS) / R, about 0.8 uA |
| adaptive bias | load_sense, limit_source, floor_source, bias_master | a 10-finger copy of a pass finger adds I_pass / 40 to the master current, clamped by limit_source at 29 / 10 of I_FIX; floor_source adds 0.1 I_FIX so the amplifier is biased before the pass device conducts |
| folded cascode | tail, input_sense, input_reference, fold_bias, fold_diode, fold_sense, fold_output, cascode_sense, cascode_output, cascode_bias, cascode_bias_sink, mirror_diode, mirror_output | SENSE on the diode side, so a rising SENSE raises the gate; the folding sources carry the tail current, so the output can pull the gate to within about 0.1 V of VIN at no load |
| booster | replica_source, replica_upper, replica_lower, detector, detector_clamp, booster capacitor, detector_load, booster_copy, booster_sink, booster_diode, booster_output | common-gate detector with its source coupled to SENSE, its current copied to node bx, where booster_sink removes about twice its rest current before booster_diode and the 16 booster_output fingers pull the gate down |

Tail, both folding sources, the bottom mirror's current and the booster's bias all follow the master current, which is set by the pass current from no load to about 0.1 mA and clamped above. At no load the master current is 0.56 to 0.65 uA against 2.2 to 3.1 uA at 10 mA (`python -m jurycell.amplifier_benches`), so gm_ea and the crossover fall with the load, as section Loop of the plan asks. The detector_clamp diode on the detector's source is the clamp of finding DR14. A rising SENSE lifts the source only until the diode conducts, and it recovers at once.

### Booster with a dead zone

The plan balances the booster's standing current with a matched pull-up at the gate. A pull-up matched in that way depends on the PMOS copy of the detector's current, which runs at a drain voltage that differs from its diode's, and the short lengths that the headroom allows have strong drain-induced barrier lowering. In the review of the dead zone (design review, section Review of the booster's dead zone) booster_copy carried 1.22 to 1.55 times the detector's current over the corners, so a pull-up matched to the detector would have left a standing error of that size at the gate. The standing current is therefore subtracted ahead of the gain instead. booster_sink is sized for twice the detector's rest current at node bx, so booster_diode and booster_output stay off at rest (at most 1.9 nA at the gate in the review's runs) and the booster adds neither offset nor any small-signal path. It acts only once SENSE has fallen far enough to raise the detector's current past the sink. Because the detector is driven at its source, that takes U_T ln F, where the sink's current over the detector's rest current F runs from 1.15 to 3.14 over the corners (4.8 to 23 mV), since booster_copy runs at a drain voltage near VIN that its diode does not see. K C_b (16 times 5.5 pF) is larger than CC, which the plan's rule forbids for a booster in the loop, but with the dead zone it no longer enters any phase margin, so findings DR10 and DR14 are met by construction.

## Design plan

The plan is evaluated at ss, -40 C, VIN 1.5 V and 10 mA, the worst corner for headroom, with the adaptive bias at its full value. It uses OPVGD for the diode references (bias_diode, bias_master, fold_diode, mirror_diode, booster_diode), OPVG for the cascodes with the cascode bias level as its result, and OPW where node voltages are given (input pair at the tail level, bias follower, replica and detector load, cascode bias device, pass finger). The pass finger is sized at 10 mA / 400 with its gate at 0.335 V, 85 mV above the amplifier's gain floor. Designer procedures compute the currents of every mirror from the finger counts, the resistor lengths from two resistor runs in ngspice, the MiM unit counts and the booster's sink ratio, which must be at least 1.5. The record [Error amplifier and regulator design plan](ldo_plan.md) is generated by the plan's run and holds its inputs, its operator results with the re-check of every one in one plain .op deck (all within 0.3%), its simulator calls and its time next to Table V of Analog Circuits Sizing Using the Fixed Point Iteration Algorithm with Transistor Compact Models.

| element | value |
| --- | --- |
| pass device | 400 fingers of 5.745 / 0.2 um, 2298 um |
| CC | 10 units of 30 x 30 um cap_mim_m3_1, 18.2 pF |
| C_OUT | 22 units, 40.1 pF |
| booster capacitor | 3 units, 5.5 pF |
| string | res_xhigh_po 0.35 x 10.88 um, 80 kOhm |
| bias resistor | res_xhigh_po 0.35 x 80.07 um, 590 kOhm |

Every length lies inside one of the kit's model bins. The bins of both transistors meet at L = 0.18, 0.25, 0.5, 1, 2, 4 and 8 um, and on such an edge ngspice takes either bin depending on how the length was written. A pass finger at L = 0.18 um carried 31% more current with its size given as parameters than as literals in the kit's HSPICE compatibility mode (the deck `tests/cases/bin_edge/literal_and_parameter.cir`). The operators therefore refuse a length on an edge. The reader of the sizing table refuses any transistor, hand-chosen ones included, whose length or width lies on an edge of the combined library that every run here loads or of the kit's binned library, which cuts widths finer (0.42 um is an nfet edge only there). Both lists are in the study's README, section Sizes on bin edges, with the trial sizes that sit on them.

## Results after extraction

`signoff run signoff/ldo.toml` judges every row on the reduced RC netlist of the layout, `build/reduced/ldo.spice` ([Regulator layout](ldo_layout.md), section Extraction for simulation), at the seven corners of the specification, with VIN 1.5 and 1.95 V where the row asks for both. The first column of figures comes from that command's run of 2026-12-25 on the tree of commit fc3b522, which moved CC's plate from VOUT to SENSE. The next three give the design with CC on VOUT: the command's run of the same day on commit c6b5983 (reduced RC netlist), the run before on the merged C extraction, and the run on the schematic before the layout. Targets are the plan's: 55 deg of margin, 150 mV of undershoot and VOUT within 2%.

| row | limit | CC on SENSE, RC | where | CC on VOUT, RC | CC on VOUT, C | schematic | target |
| --- | --- | --- | --- | --- | --- | --- | --- |
| vout_min | 1.164 V | 1.1991 V | ss_cold, 1.5 V | 1.1991 V | 1.1991 V | 1.1991 V | met |
| vout_max | 1.236 V | 1.2037 V | ff_hot, 1.95 V | 1.2037 V | 1.2037 V | 1.2037 V | met |
| iq | 60 uA | 25.6 uA | ff_hot, 1.95 V | 25.6 uA | 25.6 uA | 25.6 uA | |
| pm_light | 45 deg | 89.7 deg | ss_cold, 1.5 V | 81.4 deg | 81.4 deg | 81.9 deg | met |
| pm_heavy | 45 deg | 100.4 deg | ss_hot, 1.95 V | 88.6 deg | 88.4 deg | 88.8 deg | met |
| gain_heavy | 40 dB | 75.6 dB | ff_hot | 75.6 dB | 75.9 dB | 75.9 dB | |
| undershoot | 200 mV | 219.1 mV | ss_hot, 1.5 V | 218.5 mV | 228.1 mV | 206.0 mV | missed |
| mc_yield | 0.95 | 1.0 | ss_cold and ss_hot | 1.0 | 1.0 | 1.0 | |
| pm_no_load | 45 deg | 80.7 deg | ff_cold, 1.95 V | 72.3 deg | 72.5 deg | 73.1 deg | met |
| pm_no_load_cload_max | 45 deg | 58.0 deg | ff_cold, 1.95 V | 56.0 deg | 56.3 deg | 56.7 deg | met |
| pm_light_cload_max | 45 deg | 74.9 deg | tt, 1.95 V | 71.6 deg | 71.7 deg | 72.2 deg | met |
| pm_heavy_cload_max | 45 deg | 93.2 deg | ss_cold, 1.95 V | 88.3 deg | 88.2 deg | 88.6 deg | met |
| undershoot_cload_max | 200 mV | 217.7 mV | ss_hot, 1.5 V | 217.4 mV | 230.8 mV | 200.7 mV | missed |
| settling_no_load | 5 us | 1.07 us | ss_cold, 1.5 V | 1.07 us | 1.08 us | 1.06 us | |
| overshoot | 200 mV | 478.5 mV | ff_hot, 1.95 V | 478.7 mV | 472.8 mV | 465.5 mV | missed |
| overshoot_cload_max | 200 mV | 434.4 mV | tt_hot, 1.95 V | 434.6 mV | 429.0 mV | 421.4 mV | missed |
| load_train | 200 mV | 746.4 mV | ss_cold, 1.95 V | 746.4 mV | 746.2 mV | 746.4 mV | missed |
| iq_mc | 60 uA | 27.3 uA | ff_hot, 1.95 V, sample 14 | 26.5 uA | | | |
| iq_mc_cold | 60 uA | 24.7 uA | ss_cold, sample 14 | 23.9 uA | | | |
| psrr_1k (stretch) | 40 dB | 49.6 dB | ss_hot, 1.95 V, at 0.1 and 10 mA (no load was not measured) | 49.6 dB | 49.7 dB | 49.7 dB | |
| startup (stretch) | 20 us | 9.95 us | ss_cold | 9.95 us | 10.3 us | 9.96 us | |
| area (stretch) | 80,000 um2 | 68,740 um2 | | 69,100 um2 | 69,100 um2 | | |

With CC on SENSE every margin rose, by 2.0 to 11.8 deg, and the probe at SENSE now opens the loop through CC as well, so these are the margins of the whole loop (section Loop probes). The transient rows moved by less than 1%. The reduced RC netlist moved every row by less than 1% against the C netlist but the undershoot rows, which fell by 9.6 and 13.4 mV, and the overshoot rows, which rose by 5.9 and 5.6 mV. On the step deck of the layout description the full RC extraction gives the same undershoot as the reduced one within 0.3%, and the C netlist 4.1% more. Which part of the difference between Magic's two extractions sets that was not studied. In the loop bench at ff_cold and ff_hot with VIN 1.5 V the operating point of the reduced netlist was found only by ngspice's transient fallback (a note of the sign-off command). At ff_hot its six margins lay within 0.3 deg of the C netlist's with CC on VOUT (`signoff sim` of the loop bench at ff_hot on both netlists, 2026-12-25).

The overshoot and load-train rows come from the step bench's release and trains, run on this tree by `signoff sim signoff/ldo.toml step` on the extraction and with `--schematic` on the schematic. They miss at every corner, because only the amplifier's microamperes pull the gate up after a release, and in a train from no load the booster pumps VOUT to within a few millivolts of VIN. Extraction costs the undershoot rows 22 and 30 mV, and the margins less than 1 deg. The undershoot rows missed on the schematic already, by 6.0 and 0.7 mV, and stay listed in `signoff/pending` with the extracted figures. The notes below were written from the schematic's runs.

On the schematic the undershoot rows missed by 6.0 and 0.7 mV at ss, 125 C and VIN 1.5 V. At 125 C the detector's exponential is weakest and the pass device starts from weak inversion at 0.1 mA, so VOUT reaches its minimum some 20 ns into the ramp, before the booster's mirror has charged. Changes of the booster's capacitor (4 units), gain (24 fingers) and replica current (6 fingers, sink 12) in the sign-off decks of ss_hot, tt_hot and ff_hot at 1.95 V and ss_cold moved the worst figure by at most 5% either way and made other corners worse, so a larger change of the booster is needed. The two-node model described in [Load-step model](step_model.md), fed with gm_ea, the sink limit and the detector's rest current from the schematic at each corner, once gave 93 to 154 mV where the schematic gave 160 to 206 mV, because it had no charging delay of the booster's mirror node, no pole of the PMOS copy and no clamp capacitance on the detector's source. With those three, the detector's drain law and the booster's node capacitances read from the kit's models at each corner (`python -m jurycell.sizing.step_model design`), it now lies 3 to 13% below the schematic's step bench for undershoot and overshoot at ss, 125 C and ss, -40 C, VIN 1.5 V and ff, 125 C, VIN 1.95 V, with 0 and 100 pF (the model's section Agreement with the step bench). It is still optimistic at every point, so the schematic's step bench sets the figures.

At ss, -40 C and VIN 1.5 V the Monte Carlo spread of VOUT is 1.79 mV (one sigma) at no load and 1.56 mV at 10 mA on the schematic (`signoff sim signoff/ldo.toml mc --schematic --corner ss_cold --samples 40`), and 2.14 and 1.91 mV on the extracted netlist (the same command without `--schematic`). At ss, 125 C the same runs give 1.86 and 1.53 mV on the schematic and 2.21 and 1.88 mV extracted. Every kit device line of the schematic netlist carries mult beside m, because the kit divides a device's mismatch by the square root of w l mult and would otherwise give a multi-finger device the mismatch of one finger. Without mult the schematic gave 4.55 and 3.91 mV at ss, -40 C, and at tt, 125 C, VIN 1.95 V (the case of finding B3 of the booster's review) 80 samples gave 9.6 mV at no load with one outside the window, against 2.07 mV and none with mult and 2.15 mV on the extracted netlist (`signoff sim signoff/ldo.toml mc --schematic --corner tt_hot --samples 80 --at vdd=1.95`).

The lever chosen for the no-load margin is the load-adaptive bias together with CC of 18.2 pF and the booster's dead zone. At no load the margin is 73.1 deg at worst, and 56.7 deg with 100 pF, both at ff, -40 C, VIN 1.95 V, and 77.8 and 64.5 deg at best.

## Loop probes

Every element that carries the output back into the cell takes it from SENSE: the input pair, the booster capacitor and CC. Only the pass device's drain, C_OUT and the string sit on VOUT. The loop bench's probe between VOUT and SENSE then opens every loop through the output. CC ran from VOUT to the gate until 2026-12-25, which closed a loop from VOUT through CC, the gate and the pass device that never passed SENSE (finding DR18 of the design review).

`tests/test_two_probe.py` checks this on the schematic. It splits the gate net in a copy of the netlist (`jurycell.benches.probe.split_gate`), the drivers and CC on one side and every transistor gate on it (the pass device and load_sense) on the other, and runs the loop bench with its Tian injection moved there. At 10 mA, where the adaptive bias is clamped, the gate-net probe must read the SENSE margin within 0.5 deg and its crossover within 2%, and at 0 and 0.1 mA, without and with 100 pF, both probes must keep 45 deg. A planted copy of the netlist with CC's plate back on VOUT (`tests/faults/probe/compensation_on_output.patch`) must show the gate-net probe crossing more than twice as high as the SENSE probe at 10 mA, so that the test cannot pass a design whose loop it does not open. The same file runs combo_4 of the load-step study with its capacitors moved to SENSE, which must read under 45 deg at ff, 125 C, VIN 1.95 V, 10 mA, 100 pF, with the dips of its step spaced within 25% of that crossover's period.

| case | SENSE probe | gate-net probe |
| --- | --- | --- |
| tt, VIN 1.5 V, 10 mA | 93.7 deg at 311 MHz | 93.7 deg at 311 MHz |
| tt, VIN 1.5 V, 10 mA, 100 pF | 94.3 deg at 93.9 MHz | 94.3 deg at 93.9 MHz |
| tt, VIN 1.5 V, lowest at 0 and 0.1 mA | 61.3 deg (0 mA, 100 pF) | 62.1 deg (0 mA, 100 pF) |
| ff, 125 C, VIN 1.95 V, 10 mA | 92.7 deg at 279 MHz | 92.7 deg at 279 MHz |
| ff, 125 C, VIN 1.95 V, 10 mA, 100 pF | 93.3 deg at 83.4 MHz | 93.3 deg at 83.4 MHz |
| ff, 125 C, VIN 1.95 V, lowest at 0 and 0.1 mA | 64.9 deg (0 mA, 100 pF) | 65.9 deg (0 mA, 100 pF) |
| planted CC on VOUT, ff, 125 C, VIN 1.95 V, 10 mA | 88.8 deg at 0.598 MHz | 92.7 deg at 279 MHz |
| combo_4 with capacitors on SENSE, ff, 125 C, VIN 1.95 V, 10 mA, 100 pF | 13.4 deg at 59.2 MHz | 13.3 deg at 59.2 MHz |

The figures come from `jurycell.benches.probe.run_loop`, the function that the test calls, on the schematic of commit fc3b522 on 2026-12-25. With CC on SENSE the loop at 10 mA crosses where the pass device's transconductance meets C_OUT and the load, because above the amplifier's pole CC couples SENSE onto the gate in the ratio CC / (CC + C_gate), about 0.8. By hand, 0.8 gm_pass / (2 pi (C_OUT + C_L)) with 80 mS gives 255 MHz without load capacitance and 73 MHz with 100 pF. With CC on VOUT the SENSE probe read 0.6 MHz there and missed that loop.

## Resistance in series with SENSE

SENSE carries the current of CC and of the booster capacitor, so the resistance of the user's wire from VOUT at the load to the SENSE pin sits inside the loop. The loop and step benches were run with 200, 500 and 1000 Ohm there at every corner on the reduced RC netlist of commit fc3b522 (`tests/cases/sense_resistance`, README with commands and figures, runs of 2026-12-25). With 200 Ohm every row that the design meets still meets it at every point, the lowest margin is 57.9 deg (pm_no_load_cload_max at ff, -40 C, VIN 1.95 V) and pm_heavy falls from 100.4 to 60.4 deg, while the missed transient rows move by at most 7.2 mV, the undershoot with 100 pF downwards. With 500 Ohm the undershoot at tt, VIN 1.5 V passes 200 mV (202.9 mV), and with 1 kOhm pm_heavy misses at 42.0 deg. The datasheet quotes 200 Ohm as the largest resistance in series with SENSE.

## Sign-off time

On 2026-12-25, a whole `.ci/run` on a clean clone of commit 7dab918, the first to sign off on the reduced RC netlist, with an empty HOME and under `taskset -c 0,1`, took 2611 s on two cores of this machine while other jobs used its other six, against the 50 min of the plan's CI budget. The tests took 561 s of it, the regulator's spec stage 1729 s and its five faults 188 s. The spec stage had taken 1035 s on the merged C netlist in the same way on commit 1238812 (1666 s for the whole run). The mc bench gained 40 samples at ff, 125 C, VIN 1.95 V for the row iq_mc, and one step on the reduced netlist takes as long as on the C netlist (11.2 s each on the step deck of the layout description). How the rest of the difference divides between the netlist and the load of the machine was not measured.

## Faults

Each fault is a patch under `tests/faults`, planted by the sign-off command in a copy of the project and built there with `make`. The sizing faults change the table and the schematics, and the layout follows the table. The figures come from the sign-off run of 2026-12-25 on the tree of commit fc3b522, on the reduced RC netlist with CC on SENSE. Every fault build reduces its own RC extraction. The reduction's operating point puts 1 TOhm from every node to ground, because divider_tap_open leaves a piece of wire that nothing drives.

| fault | patch changes | caught by | figure |
| --- | --- | --- | --- |
| mirror_missized | mirror_output at 8 fingers instead of 2 | vout_max | 1.245 to 1.282 V |
| comp_cap_quarter | compensation units of 15 x 15 um instead of 30 x 30 um | pm_no_load_cload_max | 30.1 to 37.2 deg |
| pass_half_width | 200 pass fingers instead of 400 | not caught | gain_heavy stays 67.8 dB |
| divider_tap_open | the via at the string's top tap left out | lvs | the string's end is open |
| spacing_cut | a met1 square 0.10 um from the string's ring | drc | m1.2 |

At a quarter of CC the margin at 0.1 mA kept 64.2 deg on the schematic, so pm_light, which the plan names for this fault, cannot catch it, and the fault names the margin at no load with 100 pF instead. The pass_half_width fault is a listed miss. The amplifier keeps its gain down to a gate level of about 0.25 V, so the half-width gate stays in the gain window, and catching it would need a weaker amplifier.

## Review of the booster

The dead zone had a review round of its own, recorded in the design review's section Review of the booster's dead zone. Its findings are not fixed in this release and are listed in `signoff/pending`. The most serious is that a load switching between 0.1 and 10 mA at 1 to 2 MHz pumps VOUT far above the window, because the booster pulls the gate down on every rise of the load and nothing of comparable strength pulls it up. A release from 10 mA to no load overshoots to about 1.67 V at ff, 125 C, VIN 1.95 V for the same reason.

## Load-step study

The undershoot, overshoot and load-train rows miss on today's design, so the levers of the plan's section Load step were tried on trial schematics and in the load-step model before the next design is built. Each attempt is a hand-edited copy of the schematic netlist in `tests/cases/study/<attempt>/`, with the configuration for `signoff sim`, the probe decks it cites and a README that holds its figures, its commands and the mechanism of what missed. Every attempt ran the step, loop and dc benches on the schematic at ss, 125 C, VIN 1.5 V, at ff, 125 C, VIN 1.95 V and at ss, -40 C, VIN 1.5 V. The table gives the worst of the three corners, with undershoot and overshoot taken over 0 and 100 pF, the lowest of the six margins and the highest iq.

| attempt | change | undershoot | overshoot | train | lowest margin, every loop opened | lowest margin, loops through SENSE only | iq |
| --- | --- | --- | --- | --- | --- | --- | --- |
| baseline | the signed-off design | 206.0 mV | 465.5 mV | 745.3 mV | not re-run | 59.1 deg | 25.6 uA |
| paths_1 | pull-up of the booster's form, I_FIX floors on both paths | 204.9 mV | 360.9 mV | 797.7 mV | not re-run | 59.2 deg | 32.5 uA |
| paths_2 | sign rule as current added to each dead zone | 208.7 mV | 371.0 mV | 614.8 mV | not re-run | 59.1 deg | 35.4 uA |
| paths_3 | sign rule as two offset comparators that switch the paths | 204.9 mV | 363.3 mV | 411.2 mV | not re-run | 59.1 deg | 36.9 uA |
| paths_4 | mirror nodes held near threshold by followers on replicas | 185.5 mV | 411.2 mV | 462.2 mV | not re-run | 59.1 deg | 38.9 uA |
| paths_5 | output stages at L = 0.3 um, pull-up cut to 6 fingers | 177.1 mV | 328.4 mV | 302.1 mV | not re-run | 59.2 deg | 38.9 uA |
| paths_6 | dead zones of 1.5 rest currents | 172.8 mV | 312.5 mV | 293.8 mV | not re-run | 59.1 deg | 37.7 uA |
| paths_7 | pull-up detector chain in low-threshold PMOS | 172.6 mV | 314.3 mV | 296.8 mV | not re-run | 59.2 deg | 38.3 uA |
| bias_1 | dynamic bias from SENSE in both directions | 206.0 mV | 395.3 mV | 745.8 mV | not re-run | 52.6 deg | 28.9 uA |
| bias_2 | 12 of 14 CC units on the output cascode's source, folding sources of 32 fingers | 201.8 mV | 212.0 mV | 732.3 mV | 44.0 deg | 80.7 deg | 36.1 uA |
| bias_3 | bias_2 with 300 pass fingers | 190.7 mV | 204.2 mV | 732.4 mV | 43.4 deg | 78.3 deg | 40.2 uA |
| bias_4 | CC split between both output cascodes, booster removed, 300 pass fingers | 138.6 mV | 97.0 mV | 513.6 mV | 7.0 deg | 89.4 deg | 36.4 uA |
| bias_5 | bias_4 with CC of 3 + 3 units and 250 pass fingers | 134.1 mV | 119.2 mV | 422.7 mV | 13.0 deg | 67.6 deg | 38.9 uA |
| bias_6 | bias_5 with I_FIX floors on both folding nodes | 129.8 mV | 118.6 mV | 389.5 mV | 13.1 deg | 70.3 deg | 42.6 uA |
| combo_1 | bias_6 with the booster of paths_6, switched on below VREF | 129.8 mV | 118.2 mV | 384.3 mV | 13.3 deg | 63.9 deg | 44.7 uA |
| combo_2 | booster on at rest and off above VREF, release sink on VOUT | 122.6 mV | 118.2 mV | 376.2 mV | 13.2 deg | 50.7 deg | 45.0 uA |
| combo_3 | gate clamp after a release, release sink of four times | 123.7 mV | 119.3 mV | 309.7 mV | 13.3 deg | 51.3 deg | 45.1 uA |
| combo_4 | faster comparator, wider booster dead zone, floors of 16 fingers | 128.4 mV | 119.4 mV | 268.2 mV | 13.3 deg | 64.7 deg | 44.6 uA |

The margins with every loop opened come from `python3 -m tests.cases.study.margins`, run on 2026-12-25, which moves every capacitor plate on VOUT but C_OUT's to SENSE in a copy of each trial netlist, so that the trial netlists stay as they were run, and takes the lower of the loop bench's margins probed at SENSE and on the split gate net (Loop margins of the study attempts with every loop opened, section Lowest margins). All nine attempts fall under 45 deg at the study corners, bias_2 and bias_3 by at most 1.6 deg with 44.0 and 43.4 deg for pm_light_cload_max at ss, -40 C, and bias_4 down to 7.0 deg for pm_light at ss, -40 C. bias_5 to combo_4 read 13.0 to 13.3 deg for pm_heavy_cload_max at ff, 125 C, VIN 1.95 V with crossovers near 59 MHz, and 12.4 to 12.6 deg at ff, -40 C, VIN 1.95 V.

The model (`python -m tests.cases.study.model.levers`, README in `tests/cases/study/model/`) ran the same levers on the two-node model first. It found that undershoot moves only with the booster's speed and strength, that no variant of today's topology reaches 150 mV at every corner even in the model (159.7 mV at best, with a quarter of the mirror node's capacitance and twice the gain), that a pull-up of the booster's full strength runs away through CC without load capacitance, and that the model cannot express the sign rule, because its detectors see SENSE only through C_b. It is 3 to 13% optimistic against the step bench (Load-step model, section Agreement with the step bench).

The paths attempts kept CC on the gate and added a pull-up of the booster's form. A pull-up without the sign rule still let the booster pump VOUT to 2.0 V in a train (paths_1). Current added to a dead zone cannot hold a path off, because a fast edge drives some 40 uA through the detector against a few microamperes (paths_2), and only a comparator that switches the path off enforces the sign rule (paths_3, with bx held at 0.09 V while VOUT falls back and the pull-up still on the rebound). Holding the mirror nodes near threshold brought undershoot under 200 mV at every study corner (paths_4 to paths_7), but the pull-up closes a loop through CC onto VOUT itself, with a gain of about K 0.8 C_p CC / ((CC + C_OUT) C_gate), 1.3 at 16 fingers. Below that loop's unity it fires too late to catch a release at VIN 1.5 V before VOUT reaches VIN, which fixes the overshoot near 300 mV, and above it the gate runs to VIN.

The bias attempts changed the amplifier instead. Dynamic bias through coupling capacitors gave 10.1 uA at the gate 20 ns into the step, against 457 uA from the booster (bias_1). CC moved onto the output branch's cascode node took it off the gate, so a rising VOUT pushes the gate up through cascode_output and the overshoot fell to about 210 mV (bias_2). CC split between that node and the source of a new NMOS cascode on the bottom mirror, with folding sources of 32 fingers, drives the gate from both cascodes at 36 to 49 uA within 10 ns and needs no booster (bias_4 to bias_6), and 250 pass fingers keep gain_heavy at 48.0 dB at ss, -40 C. bias_6 meets undershoot and overshoot at every study corner with at least 20 mV to spare against the 150 mV target, and every train from 0.1 mA stays at or below 141.5 mV. Its trains from 0 mA miss, because at no load the adaptive bias holds the cascodes at a few microamperes and the gate starts 139 mV above its level at 0.1 mA.

The combo attempts added to bias_6 what the trains from no load need. A comparator biased from I_FIX is too slow to switch a booster on during an edge (combo_1), so the booster rests enabled and the comparator only turns it off while SENSE lies some 31 mV above VREF, which holds it off while VOUT falls back after a release. A clamp that keeps the pass device at about 9 uA after a release stops the adaptive bias from collapsing before the next edge (combo_3), and a faster comparator with a wider dead zone gives back the no-load margin and brings iq under 45 uA (combo_4). With every loop opened, combo_4's lowest no-load margin at the study corners is 30.6 deg against combo_3's 29.7 deg.

combo_4 is the design chosen for the next step. It meets undershoot and overshoot at every study corner with at least 21 mV to spare against the 150 mV target, keeps every margin at 64.7 deg or more at the study corners and 78.4 deg at ff, -40 C, VIN 1.95 V, draws 44.6 uA at worst, starts up in 1.89 us at worst, and has the lowest trains of any attempt within the iq target. With every loop opened its lowest margin is 13.3 deg, for pm_heavy_cload_max at ff, 125 C, VIN 1.95 V, and 12.5 deg at ff, -40 C, VIN 1.95 V. paths_7 lost because a pull-up on a gate that carries CC closes a loop through CC onto VOUT, and below that loop's unity it cannot catch a release at VIN 1.5 V before VOUT reaches VIN, which holds the overshoot near 300 mV. bias_6 lost the trains from no load by 68 to 121 mV, and combo_2 and combo_3 lost margin (50.7 and 51.3 deg) and, for combo_3, the iq target. With every loop opened, combo_2 and combo_3 read 13.2 and 13.3 deg, within 0.1 deg of combo_4.

combo_4 still has three defects, which the next design must take on.

| defect | figure | mechanism |
| --- | --- | --- |
| load_train | 237.1 to 268.2 mV against 200 mV, all from trains that start at 0 mA (trains from 0.1 mA at most 135.1 mV) | the first edge from no load answers from the no-load bias, about 250 mV, and with 100 pF at 2 MHz VOUT is still 24 mV high 0.25 us after each release, so the sign rule rightly keeps the booster off at the next edge |
| ringing after a step (DR16) | seven dips 20 ns apart at ff, 125 C, VIN 1.95 V with 100 pF, six in bias_6 | a loop that the cascode paths close through the pass device and C_OUT, which the loop bench cannot see because it opens only the paths that leave from SENSE; its period hardly moves with CC |
| psrr_1k (stretch) | 22.8 to 39.6 dB against 40 dB | not analysed |

No attempt reaches the load_train row's 200 mV. paths_7, bias_6 and combo_4 are the three recorded attempts with the analysis above, and combo_4's 268.2 mV is the best figure on the schematic. The analysis still shows one lever that the study's iq target of 45 uA ruled out: a higher no-load bias for the cascodes, within the specification's 60 uA. The row is therefore not yet held out of reach, and the next design tries that lever and a fix of the ringing before it is.

## Simulation hazards

Every ngspice run of the project sets `ngbehavior=hsa`, the compatibility mode that the kit's own spinit asserts and that the sign-off command uses. Before the lengths moved off the bin edges, runs without it took other bins than sign-off did, with currents up to 31% apart (the bin-edge deck above).

The kit's res_xhigh_po body has a voltage coefficient that turns its resistance negative some 140 V across the body, and sooner on a short body. The regulator therefore has DC solutions far off the rails, with VOUT near -17 V on the schematic and from -65 to 2.6 V on extracted netlists, and ngspice's op reached them at some loads, corners and mismatch samples. `.nodeset`, `rshunt`, a clamp diode on VOUT and tighter tolerances only moved the failures. The dc, step and mc benches therefore power the regulator up from zero, let it settle for about 30 us and change the load in the same transient. The loop bench needs operating points for its ac runs. It takes the first of ngspice's iterations and a power-up transient of 60 us with the supplies ramped over 20 us (`optran`) that regulates, with VOUT between 1.1 and 1.3 V, and each alone failed somewhere in the runs on this tree: the iterations at ss, 125 C, VIN 1.5 V with 10 mA (VOUT -21.3 V), and the transient at tt, -40 C with 10 mA (VOUT -65.4 V). Every bench stops a run whose operating point lies off the rails, so such a point never counts as a figure.
