# Regulator design

The regulator is a PMOS pass device driven by a folded-cascode error amplifier with an NMOS input pair, a load-adaptive bias and a transient booster. CC from VOUT to the pass gate splits the two loop poles, C_OUT sits on VOUT, and a res_xhigh_po string from VOUT to VSS carries the minimum load. Every size comes from the design plan of `jurycell.sizing.ldo_plan`, which writes `design/ldo.sizes.json`. `python -m jurycell.regulator` draws the schematics `xschem/ldo_amplifier.sch` and `xschem/ldo.sch` from that table, and a test fails when either differs from it.

## Ports

| port | direction | range | note |
| --- | --- | --- | --- |
| VIN | supply | 1.5 to 1.95 V | pass source, amplifier supply |
| VOUT | output | 1.2 V, 0 to 10 mA, 0 to 100 pF | pass drain, string, CC and C_OUT |
| SENSE | input | 1.2 V | input of input_sense and bottom plate of the booster capacitor, tied to VOUT at the load |
| VREF | input | 1.2 V | input_reference and the bias follower's gate, an ideal source in the testbenches |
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

Every length lies inside one of the kit's model bins. The bins of both transistors meet at L = 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um, and on such an edge ngspice takes either bin depending on how the length was written. A pass finger at L = 0.18 um carried 31% more current with its size given as parameters than as literals in the kit's HSPICE compatibility mode (the deck `tests/cases/bin_edge/literal_and_parameter.cir`). The operators therefore refuse a length on an edge.

## Results after extraction

`signoff run signoff/ldo.toml` judges every row on the merged C extraction of the layout ([Regulator layout](ldo_layout.md)) at the seven corners of the specification, with VIN 1.5 and 1.95 V where the row asks for both. The figures below come from that run on this tree, next to the schematic's from the run before the layout. Targets are the plan's: 55 deg of margin, 150 mV of undershoot and VOUT within 2%.

| row | limit | extracted, worst | where | schematic, worst | target |
| --- | --- | --- | --- | --- | --- |
| vout_min | 1.164 V | 1.1991 V | ss_cold, 1.5 V | 1.1991 V | met |
| vout_max | 1.236 V | 1.2037 V | ff_hot, 1.95 V | 1.2037 V | met |
| iq | 60 uA | 25.6 uA | ff_hot, 1.95 V | 25.6 uA | |
| pm_light | 45 deg | 81.4 deg | ff_hot, 1.5 V | 81.9 deg | met |
| pm_heavy | 45 deg | 88.4 deg | ss_cold, 1.5 V | 88.8 deg | met |
| gain_heavy | 40 dB | 75.9 dB | ff_hot | 75.9 dB | |
| undershoot | 200 mV | 228.1 mV | ss_hot, 1.5 V | 206.0 mV | missed |
| mc_yield | 0.95 | 1.0 | ss_cold and ss_hot | 1.0 | |
| pm_no_load | 45 deg | 72.5 deg | ff_cold, 1.95 V | 73.1 deg | met |
| pm_no_load_cload_max | 45 deg | 56.3 deg | ff_cold, 1.95 V | 56.7 deg | met |
| pm_light_cload_max | 45 deg | 71.7 deg | ff_hot, 1.5 V | 72.2 deg | met |
| pm_heavy_cload_max | 45 deg | 88.2 deg | tt, 1.5 V | 88.6 deg | met |
| undershoot_cload_max | 200 mV | 230.8 mV | ss_hot, 1.5 V | 200.7 mV | missed |
| settling_no_load | 5 us | 1.08 us | ss_cold, 1.5 V | 1.06 us | |
| overshoot | 200 mV | 472.8 mV | ff_hot, 1.95 V | 465.5 mV | missed |
| overshoot_cload_max | 200 mV | 429.0 mV | tt_hot, 1.95 V | 421.4 mV | missed |
| load_train | 200 mV | 746.2 mV | tt, 1.95 V | 746.4 mV | missed |
| psrr_1k (stretch) | 40 dB | 49.7 dB | ss_hot, 1.95 V | 49.7 dB | |
| startup (stretch) | 20 us | 10.3 us | ss_cold | 9.96 us | |
| area (stretch) | 80,000 um2 | 69,100 um2 | | | |

The overshoot and load-train rows come from the step bench's release and trains, run on this tree by `signoff sim signoff/ldo.toml step` on the extraction and with `--schematic` on the schematic. They miss at every corner, because only the amplifier's microamperes pull the gate up after a release, and in a train from no load the booster pumps VOUT to within a few millivolts of VIN. Extraction costs the undershoot rows 22 and 30 mV, and the margins less than 1 deg. The undershoot rows missed on the schematic already, by 6.0 and 0.7 mV, and stay listed in `signoff/pending` with the extracted figures. The notes below were written from the schematic's runs.

On the schematic the undershoot rows missed by 6.0 and 0.7 mV at ss, 125 C and VIN 1.5 V. At 125 C the detector's exponential is weakest and the pass device starts from weak inversion at 0.1 mA, so VOUT reaches its minimum some 20 ns into the ramp, before the booster's mirror has charged. Changes of the booster's capacitor (4 units), gain (24 fingers) and replica current (6 fingers, sink 12) in the sign-off decks of ss_hot, tt_hot and ff_hot at 1.95 V and ss_cold moved the worst figure by at most 5% either way and made other corners worse, so a larger change of the booster is needed. The two-node model described in [Load-step model](step_model.md), fed with gm_ea, the sink limit and the detector's rest current from the schematic at each corner, once gave 93 to 154 mV where the schematic gave 160 to 206 mV, because it had no charging delay of the booster's mirror node, no pole of the PMOS copy and no clamp capacitance on the detector's source. With those three, the detector's drain law and the booster's node capacitances read from the kit's models at each corner (`python -m jurycell.sizing.step_model design`), it now lies 3 to 13% below the schematic's step bench for undershoot and overshoot at ss, 125 C and ss, -40 C, VIN 1.5 V and ff, 125 C, VIN 1.95 V, with 0 and 100 pF (the model's section Agreement with the step bench). It is still optimistic at every point, so the schematic's step bench sets the figures.

At ss, -40 C and VIN 1.5 V the Monte Carlo spread of VOUT is 1.79 mV (one sigma) at no load and 1.56 mV at 10 mA on the schematic (`signoff sim signoff/ldo.toml mc --schematic --corner ss_cold --samples 40`), and 2.14 and 1.91 mV on the extracted netlist (the same command without `--schematic`). At ss, 125 C the same runs give 1.86 and 1.53 mV on the schematic and 2.21 and 1.88 mV extracted. Every kit device line of the schematic netlist carries mult beside m, because the kit divides a device's mismatch by the square root of w l mult and would otherwise give a multi-finger device the mismatch of one finger. Without mult the schematic gave 4.55 and 3.91 mV at ss, -40 C, and at tt, 125 C, VIN 1.95 V (the case of finding B3 of the booster's review) 80 samples gave 9.6 mV at no load with one outside the window, against 2.07 mV and none with mult and 2.15 mV on the extracted netlist (`signoff sim signoff/ldo.toml mc --schematic --corner tt_hot --samples 80 --at vdd=1.95`).

The lever chosen for the no-load margin is the load-adaptive bias together with CC of 18.2 pF and the booster's dead zone. At no load the margin is 73.1 deg at worst, and 56.7 deg with 100 pF, both at ff, -40 C, VIN 1.95 V, and 77.8 and 64.5 deg at best.

## Sign-off time

On 2026-12-25, a whole `.ci/run` on a clean clone of commit 2b7aa89, with an empty HOME and under `taskset -c 0,1`, took 909 s on two cores of this machine, against the 50 min of the plan's CI budget. The tests took 357 s of it, the regulator's spec stage on the extracted netlist 359 s and its five faults 97 s. Commit 2ac5cfb, with all of C_OUT beside the pass device, took 925 s in the same way.

## Faults

Each fault is a patch under `tests/faults`, planted by the sign-off command in a copy of the project and built there with `make`. The sizing faults change the table and the schematics, and the layout follows the table.

| fault | patch changes | caught by | figure |
| --- | --- | --- | --- |
| mirror_missized | mirror_output at 8 fingers instead of 2 | vout_max | 1.245 to 1.282 V |
| comp_cap_quarter | compensation units of 15 x 15 um instead of 30 x 30 um | pm_no_load_cload_max | 30.0 to 36.7 deg |
| pass_half_width | 200 pass fingers instead of 400 | not caught | gain_heavy stays 69.4 dB |
| divider_tap_open | the via at the string's top tap left out | lvs | the string's end is open |
| spacing_cut | a met1 square 0.10 um from the string's ring | drc | m1.2 |

At a quarter of CC the margin at 0.1 mA kept 64.2 deg on the schematic, so pm_light, which the plan names for this fault, cannot catch it, and the fault names the margin at no load with 100 pF instead. The pass_half_width fault is a listed miss. The amplifier keeps its gain down to a gate level of about 0.25 V, so the half-width gate stays in the gain window, and catching it would need a weaker amplifier.

## Review of the booster

The dead zone had a review round of its own, recorded in the design review's section Review of the booster's dead zone. Its findings are not fixed in this release and are listed in `signoff/pending`. The most serious is that a load switching between 0.1 and 10 mA at 1 to 2 MHz pumps VOUT far above the window, because the booster pulls the gate down on every rise of the load and nothing of comparable strength pulls it up. A release from 10 mA to no load overshoots to about 1.67 V at ff, 125 C, VIN 1.95 V for the same reason.

## Simulation hazards

Every ngspice run of the project sets `ngbehavior=hsa`, the compatibility mode that the kit's own spinit asserts and that the sign-off command uses. Before the lengths moved off the bin edges, runs without it took other bins than sign-off did, with currents up to 31% apart (the bin-edge deck above).

The kit's res_xhigh_po body has a voltage coefficient that turns its resistance negative some 140 V across the body, and sooner on a short body. The regulator therefore has DC solutions far off the rails, with VOUT near -17 V on the schematic and from -65 to 2.6 V on extracted netlists, and ngspice's op reached them at some loads, corners and mismatch samples. `.nodeset`, `rshunt`, a clamp diode on VOUT and tighter tolerances only moved the failures. The dc, step and mc benches therefore power the regulator up from zero, let it settle for about 30 us and change the load in the same transient. The loop bench needs operating points for its ac runs. It takes the first of ngspice's iterations and a power-up transient of 60 us with the supplies ramped over 20 us (`optran`) that regulates, with VOUT between 1.1 and 1.3 V, and each alone failed somewhere in the runs on this tree: the iterations at ss, 125 C, VIN 1.5 V with 10 mA (VOUT -21.3 V), and the transient at tt, -40 C with 10 mA (VOUT -65.4 V). Every bench stops a run whose operating point lies off the rails, so such a point never counts as a figure.
