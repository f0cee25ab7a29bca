# Load-step model

The load-step model sized the transient booster before the error amplifier's current was fixed, as the plan asks in its Load step section and in findings DR2 and DR10 of the design review, and it now also runs the chosen design. It holds the regulator as two nodes, the pass gate and VOUT, with the booster's detector source and mirror input beside them, and it takes the pass device from a table of one kit finger simulated in ngspice. It integrates a load step from the DC operating point, and it linearises the same equations for the loop gain with both feedback paths opened at SENSE.

The model is `jurycell/sizing/step_model.py` and the table generator is `jurycell/sizing/pass_table.py`. `tests/test_step_model.py` checks both against closed-form cases, against one transistor-level deck and against the regulator's netlist. `jurycell/benches/step.py` runs the comparison deck and the design-point decks on that netlist in ngspice and reads their figures.

Every ngspice start of the generator, the comparison and the design command runs in a fresh folder that holds the project's `.spiceinit` (`set num_threads=1` and `set ngbehavior=hsa`, the kit's HSPICE compatibility mode that sign-off also uses) next to the deck. ngspice also reads a `.spiceinit` from the deck's own folder, so the comparison deck is copied into the run folder rather than run in place. The comparison and design decks echo their mode, and a run that is not in `hsa` mode fails.

## Pass tables

`python -m jurycell.sizing.pass_table` runs one batch ngspice start per corner on a single finger of the design's pass device, `sky130_fd_pr__pfet_01v8 w=5.745 l=0.2 nf=1 m=1` with its body at the source. The width and length come from entry `devices.pass` of the sizing table that `python -m jurycell.sizing.ldo_plan` writes, and `--width` and `--length` override them. A nested `dc` sweep steps V_SD from 0 to 1.95 V in 50 mV and V_SG from 0 to 1.95 V in 25 mV, and the deck saves the drain current and the BSIM4 instance value `@m.xm1.msky130_fd_pr__pfet_01v8[cgg]` at every point. The corners are the seven of the locked limits, read from `signoff/ldo.limits.toml`. Each corner gives one file in `design/pass_tables/`, named after the corner (`ff_hot.csv`), of about 114 kB.

| column | unit | content |
| --- | --- | --- |
| vsg | V | source-gate voltage |
| vsd | V | source-drain voltage |
| id | A | drain current, positive from source to drain |
| cgg | F | gate capacitance of the finger |

The first line names the generator and the second gives the device, width, length, process and temperature. A finger other than the design's gets the size in the file name (`ff_hot_l0.3.csv`, `ff_hot_w6.csv`), and `--corner` picks corners. The generator stops with an error when ngspice exits non-zero, writes an error line or leaves no raw file.

The generator refuses a length that lies on an edge between two of the kit's model bins (0.18, 0.25, 0.5, 1, 2, 4 and 8 um for this device), a width on a width edge at that length, and any size outside the model range. On an edge ngspice takes either bin depending on how the size was written and on its compatibility mode, and the currents of the two bins differ by about a quarter. The earlier finger of 5 x 0.18 um lay on both a length and a width edge.

The reader refuses a missing file, a row that is not four numbers, a repeated grid point, a grid with a hole and a table of another width or length than asked for, each with the file and line in the message. The current is interpolated on asinh(I / 1 pA) by a bicubic Hermite patch whose slopes come from monotone cubic (PCHIP) fits along each axis. The interpolant is continuous in value and slope, follows the exponential of weak inversion, and is monotone along the grid lines. cgg is interpolated bilinearly. Outside the grid the edge value holds, and a run whose trajectory leaves the grid reports it in `Transient.left_table`.

## Elements

All capacitances are fixed except the gate's, and the thermal voltage U_T is taken at the table's temperature.

| element | model | default |
| --- | --- | --- |
| pass array | m fingers of the table, at V_SG = VIN - V_G and V_SD = VIN - V_OUT | m = 400 |
| gate capacitance | m cgg from the table at the bias of the moment, or a given fixed value | table |
| error amplifier | I_lim tanh(gm_ea (V_SENSE - VREF) / I_lim) into the gate, I_lim being the source limit when positive and the sink limit when negative, less g_o (V_G - V_rest) | 100 uS, 8 uA, 8 uA, 10 nS |
| amplifier rest level V_rest | the gate level that puts VOUT on VREF at the initial load, unless given | centred |
| CC | VOUT to gate | 10 pF |
| C_OUT and C_LOAD | VOUT to ground | 40 pF and 0 |
| string | R_STRING from VOUT to ground | 80 kOhm |
| load | piecewise-linear current out of VOUT | 0.1 to 10 mA in 100 ns |
| coupling | C_b from SENSE to the detector source S, and C_s from S to ground | 2 pF and 50 fF |
| detector | I_spec ln^2(1 + exp(u / 2)) into S, with u = u_0 - (V_S - V_S0) / (n U_T) and u_0 set so that the rest current is I_st | n = 1.3, I_spec = 50 uA |
| bias sink | I_st out of S | 5 uA |
| clamp | g_clamp (V_S - V_S0 - v_clamp) out of S while V_S is more than v_clamp above its rest | 100 uS, 50 mV |
| mirror | K (i_d - I_st) out of the gate, the standing part K I_st balanced by a matched pull-up | K = 30 |
| dead zone | with a sink ratio r above 1, K max(0, i_d - r I_st) out of the gate and no pull-up | r = 1 |
| mirror input | with a capacitance C_m, a diode of the detector's law loaded by C_m, whose current the mirror copies | C_m = 0 |

In weak inversion the detector current is I_st exp((V_S0 - V_S) / (n U_T)), and past I_spec it grows quadratically. `Booster(specific_current=None)` keeps the pure exponential. The n of the model is the slope with respect to the source voltage. A detector whose body sits at VSS has a source slope of about 1, stronger than the gate slope of 1.3 to 1.4 that gives the plan's 17 times per 100 mV, so the sizing below is repeated at n = 1. The mirror input's time constant at rest is C_m n U_T / I_st in weak inversion, and it shortens as the detector current grows.

The dead zone is the form of the transistor-level booster, where booster_sink removes about twice the detector's rest current ahead of the gain. No standing current then reaches the gate, and the booster has no small-signal path to it. With a mirror capacitance the dead zone acts on the mirror's copy, after its pole.

`Amplifier.scaled` and `Booster.scaled` apply the adaptive bias. The amplifier's gm, both limits and g_o scale together, and the booster's standing current scales, which moves its mirror pole with it.

## Transient and measurements

`simulate(regulator, load, duration)` finds the DC point at the initial load (by brentq on the gate level when VOUT is centred, else by scipy's `root`), with the detector and mirror at rest, and integrates with `solve_ivp` and Radau. The step is at most a tenth of the shortest load ramp, the relative tolerance is 1e-6 and the absolute tolerance 0.1 uV on every state. The result is sampled at a fiftieth of the ramp or finer.

| function | returns |
| --- | --- |
| `undershoot(run)` | largest drop of VOUT below its DC value at the initial load, from the start of the ramp to the end of the run, in mV |
| `settling_time(run, band)` | time from the start of the ramp until VOUT stays within the band of the DC point at the final load with the same amplifier rest level, or infinity when VOUT is still outside the band at the end of the run |
| `worst(figures)` | name and value of the largest figure of a mapping of case names, a figure that is not a number counting as the worst |
| `meets(value, limit)` | whether a figure is within an upper limit |
| `loop_gain(regulator, load)` | L(jw) = -dV_OUT/dV_SENSE from 10 Hz to 1 GHz at 100 points per decade, with the DC gain, the unity-gain frequency and the phase margin |

The settling figure never takes its final value from the last sample of a run, because that read 0.27 to 0.59 us for designs that truly settled in 5.9 to 11.1 us (DR12).

For the loop gain, SENSE is driven apart from VOUT, so the amplifier and the booster, the two paths that leave from SENSE, are both opened. A replica of the coupling capacitor and detector hangs on VOUT, so VOUT carries the same load as in the closed loop. The Jacobian is taken by central differences at the DC point. The margin is the smallest 180 deg plus phase over all unity crossings, and the unity-gain frequency is the crossing that sets it. A loop gain that stays below 1, or is still above 1 at 1 GHz, raises `MarginUndefinedError` rather than returning a number.

## Comparison with the transistor level

`tests/cases/step_model/compare_ff_hot.cir` runs the kit's pass device as one instance `w=5.745 l=0.2 nf=1 m=400` at ff, 125 C, VIN 1.95 V, with behavioural B-sources of the same laws as the model (100 uS amplifier limited to 8 uA, CC 10 pF, C_OUT 40 pF, 80 kOhm string) and a load of 0.1 to 10 mA in 100 ns. The dead-zone cases have a behavioural mirror of gain K that passes only the part of the mirror current above r I_st. The deck runs the eleven cases below in one ngspice start of about 9 s. The booster has no mirror pole except in the two cases named so, which have C_m of 155 and 85 fF. `python -m jurycell.sizing.step_model compare` ran the deck and the model and printed these figures, and `tests/test_step_model.py` checks every case within 15% in undershoot and in the time of the minimum.

| case | K | I_st | r | C_b | model undershoot | ngspice undershoot | difference | model minimum | ngspice minimum |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| no_booster | | | | | 371.24 mV | 378.05 mV | -1.80% | 100.00 ns | 100.33 ns |
| k30_standing_0u1 | 30 | 0.1 uA | 1 | 2 pF | 190.38 mV | 193.16 mV | -1.44% | 17.50 ns | 17.48 ns |
| k30_standing_1u5 | 30 | 1.5 uA | 1 | 2 pF | 119.99 mV | 122.41 mV | -1.97% | 12.25 ns | 12.38 ns |
| k30_standing_5u | 30 | 5 uA | 1 | 2 pF | 88.80 mV | 91.02 mV | -2.44% | 10.00 ns | 10.12 ns |
| k100_standing_5u | 100 | 5 uA | 1 | 2 pF | 57.21 mV | 59.62 mV | -4.05% | 7.00 ns | 6.92 ns |
| k30_gate_standing_5u | 30 | 0.167 uA | 1 | 2 pF | 177.92 mV | 180.84 mV | -1.62% | 16.75 ns | 16.48 ns |
| k100_gate_standing_5u | 100 | 0.05 uA | 1 | 2 pF | 174.33 mV | 176.96 mV | -1.48% | 16.00 ns | 15.97 ns |
| k30_gate_standing_5u_mirror_pole | 30 | 0.167 uA | 1 | 2 pF | 213.82 mV | 216.60 mV | -1.28% | 18.25 ns | 18.38 ns |
| k30_dead_zone_standing_5u | 30 | 5 uA | 2 | 2 pF | 213.63 mV | 216.64 mV | -1.39% | 100.00 ns | 100.38 ns |
| k16_dead_zone_standing_3u_coupling_5p5 | 16 | 3 uA | 2 | 5.47 pF | 133.58 mV | 136.07 mV | -1.83% | 13.00 ns | 12.88 ns |
| k16_dead_zone_standing_3u_coupling_5p5_mirror_pole | 16 | 3 uA | 2 | 5.47 pF | 138.77 mV | 141.11 mV | -1.66% | 13.00 ns | 13.07 ns |

The minimum times are those after the start of the ramp. Without a booster the minimum comes at the end of the ramp in both the model and the deck, not 20 ns into it as the plan records. The plan's 154 to 165 mV with 5 uA standing at K 30 to 100 lie close to the cases whose standing current on the gate, K I_st, is 5 uA (177 to 181 mV in the deck), and far from the cases whose detector itself carries 5 uA (60 to 91 mV). The sizing therefore counts the booster's standing current on the gate side, K I_st, which is also the current of the matched pull-up that the amplifier's sink must overcome (DR14). With C_b of 2 pF and a dead zone at twice 5 uA, the detector's current passes 10 uA too late to help, and the minimum stays at the end of the ramp.

The small-signal side is checked against the second review's `tests/cases/review2/booster_probe.cir`, which has a linear booster of 0.12 mS at gain 30 on SENSE. With the same booster the model's margins lie within 1.5 deg of the deck's 57.9 deg at 0.1 mA and 11.9 deg at 0 mA, as `tests/test_step_model.py` checks.

## Chosen design

`python -m jurycell.sizing.step_model design` runs the design of the sizing table in the model at the four corners below, with C_LOAD 0 and 100 pF and the load step of the comparison. It took 26 s. CC, C_OUT and C_b are 10, 22 and 3 units of 30 x 30 um cap_mim_m3_1 at 1.8228 pF each (18.23, 40.10 and 5.47 pF), K is the 16 booster_output fingers over the one booster_diode, and the sink ratio is 2. The mirror input carries K + 1 unit gates of 5 fF as in the sizing study below, and the detector keeps the law, n, I_spec, C_s and clamp of the Elements table.

The amplifier and the detector come from the regulator's netlist `build/netlist/ldo.spice` (written by `make netlists`) at 0.1 mA, one ngspice start per corner. A plain op of the regulator can land on the string's second solution (Regulator design, section Simulation hazards), so the deck ramps VIN from 0 in 1 us, runs a transient with `uic` for 30 us, and takes every value at its end. A point is refused unless VOUT lies within 1.0 to 1.4 V and moved by less than 1 mV over the last microsecond. gm_ea is the gm of input_sense (`@m.xdut.xamplifier.xminput_sense.msky130_fd_pr__nfet_01v8[gm]`). Both amplifier limits take the current of fold_output, and the detector's rest current is the current of detector. g_o stays at 10 nS.

| corner | VIN | VOUT | gm_ea | sink and source limit | detector rest current | tail current | tail over detector |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ff, 125 C | 1.95 V | 1.2020 V | 54.09 uS | 5.902 uA | 3.098 uA | 5.836 uA | 1.884 |
| tt, 27 C | 1.5 V | 1.2003 V | 61.67 uS | 5.163 uA | 2.502 uA | 5.353 uA | 2.140 |
| ss, -40 C | 1.5 V | 1.1998 V | 62.75 uS | 4.397 uA | 1.443 uA | 4.634 uA | 3.212 |
| ss, 125 C | 1.5 V | 1.2008 V | 50.21 uS | 5.331 uA | 2.679 uA | 5.448 uA | 2.033 |

booster_sink is the tail's twin on the same bias, so the tail current over the detector's rest current is the sink ratio that the transistors set, before the PMOS copy's own gain. The command runs every row a second time with that ratio in place of 2.

| corner | undershoot at 0 and 100 pF | minimum at 0 and 100 pF | undershoot with the tail ratio, 0 and 100 pF |
| --- | --- | --- | --- |
| ff, 125 C, 1.95 V | 153.7 and 153.0 mV | 13.8 and 25.0 ns | 152.8 and 151.4 mV |
| tt, 27 C, 1.5 V | 117.1 and 116.4 mV | 12.3 and 22.0 ns | 123.5 and 122.5 mV |
| ss, -40 C, 1.5 V | 93.2 and 94.1 mV | 11.5 and 19.8 ns | 121.0 and 119.6 mV |
| ss, 125 C, 1.5 V | 152.2 and 153.0 mV | 14.5 and 25.0 ns | 152.5 and 153.4 mV |

The model lies well below the transistor level. Regulator design, section Results on the schematic, gives a worst undershoot of 206.5 mV at ss, 125 C, VIN 1.5 V on the schematic, where the model gives 152.2 mV. At ss, -40 C the transistors set a dead zone of three times the detector's rest current rather than two, which raises the model's figures there by about 27 mV. The elements that the model leaves out, listed under Limits, carry the rest of the gap, and the model's design figures are therefore no substitute for the sign-off step bench.

## Booster sizing

`python -m jurycell.sizing.step_model size` searches a balanced booster (sink ratio 1) with CC of 10, 15, 20 and 30 pF, K of 10, 30 and 100, K C_b of a quarter, half, one and two times CC, and K I_st of 4, 8, 16, 32 and 64 uA at full bias, with 400 fingers over the whole grid and 600 and 800 fingers within the plan's rules. It took 57 s on 8 cores. Every candidate is assessed on the rows below, with C_OUT 40 pF and the amplifier of the Elements table at full bias.

| rows | corners | conditions |
| --- | --- | --- |
| undershoot | ff_hot (ff, 125 C) at VIN 1.95 V, tt (27 C) and ss_cold (ss, -40 C) at VIN 1.5 V | 0.1 to 10 mA in 100 ns, C_LOAD 0 and 100 pF, full bias |
| margin at 0 mA | ff_hot at VIN 1.95 V and ss_cold at VIN 1.5 V | C_LOAD 0 and 100 pF, amplifier and booster scaled by 15 uA / 115 uA |
| margin at 0.1 and 10 mA | the same | C_LOAD 0 and 100 pF, full bias |

The detector has n = 1.3, I_spec 50 uA and C_s 50 fF. The mirror input carries K + 1 unit gates of 5 fF each, which sets the mirror pole. The plan's rules are K C_b at most half of CC and K I_st at most half of the amplifier's 8 uA sink. The command picks three sets, each keeping every margin at 45 deg or more. within_plan is the lowest worst undershoot within the rules. meets_limit and meets_target are the smallest K I_st, then the smallest K C_b / CC, whose worst undershoot lies within 200 and 150 mV.

| figure | within_plan | meets_limit | meets_target |
| --- | --- | --- | --- |
| pass fingers | 400 | 400 | 400 |
| CC | 10 pF | 10 pF | 10 pF |
| C_OUT | 40 pF | 40 pF | 40 pF |
| K | 10 | 10 | 10 |
| C_b | 0.5 pF | 2 pF | 2 pF |
| K C_b | 5 pF | 20 pF | 20 pF |
| I_st at full bias | 0.4 uA | 0.8 uA | 3.2 uA |
| K I_st at full bias | 4 uA | 8 uA | 32 uA |
| detector n | 1.3 | 1.3 | 1.3 |
| mirror input C_m | 55 fF | 55 fF | 55 fF |
| mirror time constant at ff, 125 C, full bias and 0 mA | 6.41 and 47.8 ns | 3.26 and 24.1 ns | 0.868 and 6.15 ns |
| booster supply current at 0 mA | 0.574 uA | 1.15 uA | 4.59 uA |
| keeps the plan's rules | yes | no | no |
| undershoot ff, 125 C, 1.95 V, 0 and 100 pF | 262.4 and 265.1 mV | 179.9 and 187.6 mV | 144.7 and 148.6 mV |
| undershoot tt, 27 C, 1.5 V, 0 and 100 pF | 203.7 and 206.1 mV | 133.9 and 139.6 mV | 107.1 and 110.2 mV |
| undershoot ss, -40 C, 1.5 V, 0 and 100 pF | 160.4 and 162.5 mV | 99.9 and 104.9 mV | 86.5 and 87.1 mV |
| margin ff, 125 C, 1.95 V, 0 mA, 0 and 100 pF | 86.5 and 66.6 deg | 69.8 and 54.2 deg | 68.1 and 73.5 deg |
| margin ff, 125 C, 1.95 V, 0.1 mA, 0 and 100 pF | 80.3 and 59.7 deg | 62.7 and 49.5 deg | 63.0 and 70.5 deg |
| margin ff, 125 C, 1.95 V, 10 mA, 0 and 100 pF | 104.1 and 103.1 deg | 97.9 and 96.0 deg | 107.9 and 103.5 deg |
| margin ss, -40 C, 1.5 V, 0 mA, 0 and 100 pF | 95.3 and 74.8 deg | 71.8 and 60.9 deg | 70.3 and 82.5 deg |
| margin ss, -40 C, 1.5 V, 0.1 mA, 0 and 100 pF | 93.8 and 72.9 deg | 69.5 and 58.8 deg | 68.3 and 79.8 deg |
| margin ss, -40 C, 1.5 V, 10 mA, 0 and 100 pF | 111.3 and 110.5 deg | 102.9 and 100.9 deg | 110.9 and 105.5 deg |
| worst undershoot and lowest margin at n = 1 | 261.9 mV and 62.2 deg | 167.8 mV and 52.5 deg | 135.0 mV and 64.1 deg |

No balanced set within the plan's rules meets the 200 mV limit at ff, 125 C, VIN 1.95 V. The best, above, misses it by 65 mV, and with 600 and 800 fingers the best within the rules gave 271.5 and 273.7 mV (CC 20 and 30 pF). The booster can take at most K C_b times the fall of SENSE off the gate, because the detector's extra current all passes through C_b, so with K C_b at half of CC it adds only half of CC's own coupling. The same command prints the lowest worst undershoot over CC and K for each pair of K C_b / CC and K I_st at 400 fingers, among candidates that keep their margins.

| K C_b / CC | K I_st 4 uA | 8 uA | 16 uA | 32 uA | 64 uA |
| --- | --- | --- | --- | --- | --- |
| 0.25 | 307.7 mV | 304.5 mV | 302.4 mV | 300.9 mV | 300.0 mV |
| 0.5 | 265.1 mV | 259.8 mV | 257.0 mV | 254.8 mV | 253.3 mV |
| 1 | 221.0 mV | 204.7 mV | 198.5 mV | 195.7 mV | 194.0 mV |
| 2 | 211.4 mV | 187.6 mV | 167.9 mV | 148.6 mV | 133.7 mV |

While K C_b binds, a larger K I_st buys little. While K I_st stays at 4 uA, K C_b beyond CC buys little too, because the detector at a fraction of a microampere then follows SENSE too slowly. Among the values searched a larger K only slows the mirror, so K 10 is picked throughout.

The meets_target set reaches 148.6 mV with K C_b at twice CC and K I_st at 32 uA, and its margins stay at 63 deg or more in this model. It breaks both rules. DR14's rule would then need an amplifier sink of at least 64 uA at full bias. The chosen design instead removes the standing current with a dead zone, which takes the booster out of the loop gain and lets K C_b exceed CC.

## Limits

The model leaves out the amplifier's folding-node pole and its output swing, so the gate may move wherever the table reaches. It has no extraction, so the gate net's resistance and the routing capacitance are absent. The pass device's Cgd is part of cgg and is tied to ground rather than to VOUT, and its drain junction is absent. VIN and VREF are ideal. Load release and start-up are not run here.

The bias is fixed during a run. The adaptive bias therefore enters only as a static scale, the amplifier of the design keeps its 0.1 mA current through the step, and the 0 to 0.1 mA settling row is not assessed.

The booster of the model is a single detector law, a constant bias sink and one mirror stage. The transistor-level booster differs in ways that the design figures above do not see.

- The detector's source carries the detector_clamp diode, which is both its bias sink and its clamp. The diode's current falls as the source falls, and its gate adds a capacitance on the source node that is larger than the model's 50 fF.
- The detector current reaches node bx through a PMOS copy (detector_load and booster_copy) that has its own pole and, from its different drain voltage, a gain above 1 at rest.
- At rest booster_sink holds node bx near VSS, so booster_diode and booster_output are off. Before the gate sees any current, the excess current must charge bx to the threshold of booster_diode. The model applies its dead zone after a mirror pole biased at the rest current and has no such delay.
- The sink ratio is a fixed 2 in the model, while the transistors set it by the tail current over the detector's rest current, 1.9 to 3.2 over the four corners above.
