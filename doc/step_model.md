# Load-step model

The load-step model sized the transient booster before the error amplifier's current was fixed, as the plan asks in its Load step section and in findings DR2 and DR10 of the design review, and it now also runs the chosen design against the schematic's step bench. It holds the regulator as two nodes, the pass gate and VOUT, with the booster's nodes beside them: the detector's source, the diode node of the PMOS copy and the mirror node that feeds the output devices. A pull-up of the same form, acting on a rising SENSE, can be added beside the booster. The pass device comes from a table of one kit finger simulated in ngspice. The model integrates a load step or a release from the DC operating point, and it linearises the same equations for the loop gain with every feedback path opened at SENSE.

The model is `jurycell/sizing/step_model.py` and the table generator is `jurycell/sizing/pass_table.py`. `tests/test_step_model.py` checks both against closed-form cases, against one transistor-level deck, against the regulator's netlist and against the schematic's step bench. `jurycell/benches/step.py` runs the comparison deck, the design-point decks on that netlist and the booster's node decks in ngspice and reads their figures.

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

All capacitances are fixed except the gate's and the mirror node's, and the thermal voltage U_T is taken at the table's temperature.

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
| coupling | C_b from SENSE to the detector source S, and the clamp capacitance C_s from S to ground | 2 pF and 50 fF |
| detector | I_spec ln^2(1 + exp(u / 2)) into S, with u = u_0 - (V_S - V_S0) / (n U_T) and u_0 set so that the rest current is I_st | n = 1.3, I_spec = 50 uA |
| bias sink | I_st out of S | 5 uA |
| clamp | g_clamp (V_S - V_S0 - v_clamp) out of S while V_S is more than v_clamp above its rest | 100 uS, 50 mV |
| mirror | K (i_d - I_st) out of the gate, the standing part K I_st balanced by a matched pull-up | K = 30 |
| dead zone | with a sink ratio r above 1, K max(0, i_d - r I_st) out of the gate and no pull-up | r = 1 |
| mirror input | with a capacitance C_m, a diode of the detector's law loaded by C_m, whose current the mirror copies | C_m = 0 |
| clamp diode | with a clamp slope n_c, I_st exp((V_S - V_S0) / (n_c U_T)) out of S in place of the bias sink and the clamp | none |
| detector drain | with a drain level V_DS0, the detector's forward current less its reverse current, I_spec (F(u) - F(u - V_DS / U_T)) with F(u) = ln^2(1 + exp(u / 2)) and n = 1 | saturated |
| PMOS copy | with a capacitance C_dd, a diode of slope n_p carrying I_st exp(v / (n_p U_T)) at a rise v of its source-gate voltage, loaded by C_dd, whose current the copy passes on at gain g_c | C_dd = 0, g_c = 1 |
| mirror node | a capacitance C_bx(V) charged by the copy's current and discharged by the sink's and the diode's currents, all tabulated against the node's level V, with the output's current less its rest value out of the gate | none |
| pull-up | a second booster whose detector acts on a rising SENSE and whose mirror pushes its current into the gate, with any of the elements above | none |

In weak inversion the detector current is I_st exp((V_S0 - V_S) / (n U_T)), and past I_spec it grows quadratically. `Booster(specific_current=None)` keeps the pure exponential. The n of the model is the slope with respect to the source voltage. A detector whose body sits at VSS has a source slope of about 1, stronger than the gate slope of 1.3 to 1.4 that gives the plan's 17 times per 100 mV, so the sizing below is repeated at n = 1. The mirror input's time constant at rest is C_m n U_T / I_st in weak inversion, and it shortens as the detector current grows.

The dead zone is the form of the transistor-level booster, where booster_sink removes about twice the detector's rest current ahead of the gain. No standing current then reaches the gate, and the booster has no small-signal path to it. With a mirror capacitance the dead zone acts on the mirror's copy, after its pole.

The clamp diode, the PMOS copy, the mirror node and the detector drain follow the transistor-level booster, against which the model was optimistic by up to 2 times without them (Regulator design, section Results after extraction). C_s is the capacitance of node sb, the gate of detector_clamp and the detector's source, and it divides the coupling, so a step of SENSE moves S by C_b / (C_b + C_s) of it. The copy is the diode detector_load, whose gate node dd carries its own gate, booster_copy's gate and the detector's drain, so the copy's current lags the detector's by C_dd n_p U_T / I_st at rest. The mirror node is bx. booster_sink holds it near VSS at rest, because the sink's saturated current exceeds the copy's current, and the excess of the copy's current over the sink's must charge C_bx to the threshold of booster_diode before booster_output conducts. The sink's current at the level where the diode carries as much as the sink, over the copy's current at rest, is the dead zone. The detector's drain is dd, so the detector's current falls as dd follows the source down, which matters where the detector is not saturated. The source and drain levels move together as V_DS = V_DS0 + (V_S0 - V_S) - v, where v is the copy diode's rise.

A mirror node takes its curves from a table of levels, each row holding the sink's, the diode's and the output's currents, the copy's current relative to its value at the rest level of the operating point, and the node's capacitance. Currents are interpolated linearly on asinh(I / 1 pA), so an exponential law stays exact between rows, and the capacitance linearly. A mirror node refuses a table whose levels do not rise, whose columns differ in length, that holds a value that is not a number or a capacitance that is not positive. Its rest level is where the copy's current equals the sink's and the diode's together.

The pull-up is off unless a `Regulator` is given one (`pull_up=Booster(..., rising=True)`), and a booster given as the pull-up must be rising and the booster must not be. With its sign reversed a pull-up is the mirror image of the booster, so on a linear regulator a load release with the pull-up moves VOUT by the negative of what the opposite step moves it with the booster.

`Amplifier.scaled` and `Booster.scaled` apply the adaptive bias. The amplifier's gm, both limits and g_o scale together, and the booster's standing current scales, which moves its mirror pole with it. A booster with a mirror node is not scaled, because its sink's curve belongs to one bias.

## Transient and measurements

`simulate(regulator, load, duration)` finds the DC point at the initial load (by brentq on the gate level when VOUT is centred, else by scipy's `root`), with the booster's nodes at rest and a mirror node at the level where its currents balance, and integrates with `solve_ivp` and Radau. The step is at most a tenth of the shortest load ramp, the relative tolerance is 1e-6 and the absolute tolerance 0.1 uV on every state. The result is sampled at a fiftieth of the ramp or finer.

| function | returns |
| --- | --- |
| `undershoot(run)` | largest drop of VOUT below its DC value at the initial load, from the start of the ramp to the end of the run, in mV |
| `overshoot(run)` | largest rise of VOUT above its DC value at the initial load, from the start of the ramp to the end of the run, in mV |
| `step_figures(regulator)` | undershoot and time of the minimum for 0.1 to 10 mA in 100 ns, run for 1.5 us |
| `release_figures(regulator)` | overshoot and time of the peak for 10 to 0 mA in 100 ns, run for 6.2 us |
| `agrees(model, bench)` | whether a model figure is a number within 20% of the bench's |
| `settling_time(run, band)` | time from the start of the ramp until VOUT stays within the band of the DC point at the final load with the same amplifier rest level, or infinity when VOUT is still outside the band at the end of the run |
| `worst(figures)` | name and value of the largest figure of a mapping of case names, a figure that is not a number counting as the worst |
| `meets(value, limit)` | whether a figure is within an upper limit |
| `loop_gain(regulator, load)` | L(jw) = -dV_OUT/dV_SENSE from 10 Hz to 1 GHz at 100 points per decade, with the DC gain, the unity-gain frequency and the phase margin |

The release run starts from the DC point at 10 mA, which is the settled 10 mA level that the step bench takes as the base of its overshoot, and covers the 6 us over which the bench reads the peak. The settling figure never takes its final value from the last sample of a run, because that read 0.27 to 0.59 us for designs that truly settled in 5.9 to 11.1 us (DR12).

For the loop gain, SENSE is driven apart from VOUT, so the amplifier, the booster and the pull-up, the paths that leave from SENSE, are all opened. A replica of each coupling capacitor and detector hangs on VOUT, so VOUT carries the same load as in the closed loop. The Jacobian is taken by central differences at the DC point. The margin is the smallest 180 deg plus phase over all unity crossings, and the unity-gain frequency is the crossing that sets it. A loop gain that stays below 1, or is still above 1 at 1 GHz, raises `MarginUndefinedError` rather than returning a number.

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

The cases use the behavioural booster of the Elements table without the PMOS copy, the mirror node or a pull-up. `tests/test_step_model.py` also holds the model's figures of every case to the table above within 0.005 mV and 0.005 ns, so those elements, absent by default, leave the cases as they were.

The small-signal side is checked against the second review's `tests/cases/review2/booster_probe.cir`, which has a linear booster of 0.12 mS at gain 30 on SENSE. With the same booster the model's margins lie within 1.5 deg of the deck's 57.9 deg at 0.1 mA and 11.9 deg at 0 mA, as `tests/test_step_model.py` checks.

## Chosen design

`python -m jurycell.sizing.step_model design` runs the design of the sizing table in the model at ss, 125 C, VIN 1.5 V (corner ss_hot), at ff, 125 C, VIN 1.95 V (ff_hot) and at ss, -40 C, VIN 1.5 V (ss_cold), each with C_LOAD 0 and 100 pF. The undershoot is that of a 0.1 to 10 mA step and the overshoot that of a 10 to 0 mA release, both in 100 ns as on the step bench. CC, C_OUT and C_b are 10, 22 and 3 units of 30 x 30 um cap_mim_m3_1 at 1.8228 pF each (18.23, 40.10 and 5.47 pF). The command runs the three corners in parallel processes and took 31 to 40 s on this machine.

Every other value comes from the schematic at the corner, in two ngspice starts per load. The first powers up the regulator's netlist `build/netlist/ldo.spice` (written by `make netlists`) at 0.1 mA for the step and at 10 mA for the release. A plain op of the regulator can land on the string's second solution (Regulator design, section Simulation hazards), so the deck ramps VIN from 0 in 1 us, runs a transient with `uic` for 30 us, and takes every value at its end. A point is refused unless VOUT lies within 1.0 to 1.4 V and moved by less than 1 mV over the last microsecond. The second start holds the booster's devices, at the sizes of the sizing table and with the kit's models of the corner, with their far terminals on sources at that point's node levels. It reads each node's capacitance as the imaginary part of its source's current at 1 MHz, and it steps the mirror node from VSS to VIN in 20 mV.

| model value | taken from |
| --- | --- |
| gm_ea | gm of input_sense |
| sink and source limits | current of fold_output |
| detector rest current I_st | current of detector |
| detector law | EKV law of slope 1 at the source, its I_spec and forward level set by the detector's current and its source transconductance gm + gmbs + gds at its V_DS, the level of dd less that of sb |
| clamp capacitance C_s | capacitance of node sb with detector and detector_clamp, without the booster capacitor |
| clamp slope n_c | current of detector_clamp over (gm + gds) U_T |
| copy capacitance C_dd | capacitance of node dd with detector_load, booster_copy's gate and the detector's drain |
| copy slope n_p | current of detector_load over (gm + gds) U_T |
| copy gain g_c | current of booster_copy over that of detector |
| mirror node | currents of booster_sink (gate at the level of nb), booster_diode, booster_output (drain at the gate's level) and booster_copy (gate at the level of dd), and the capacitance of bx, at every level of bx |
| dead zone | sink current where booster_diode carries as much as booster_sink, over the copy's rest current, both from the mirror node's rows |

None of these values is fitted to the step bench. The command prints them for both loads, and the table below gives those at 0.1 mA, which set the undershoot.

| value | ss, 125 C, 1.5 V | ff, 125 C, 1.95 V | ss, -40 C, 1.5 V |
| --- | --- | --- | --- |
| gm_ea | 50.21 uS | 54.09 uS | 62.75 uS |
| sink and source limit | 5.331 uA | 5.902 uA | 4.397 uA |
| tail current | 5.448 uA | 5.836 uA | 4.634 uA |
| detector rest current | 2.679 uA | 3.098 uA | 1.443 uA |
| detector I_spec | 9.25 uA | 9.89 uA | 4.00 uA |
| detector V_DS | 0.503 V | 1.022 V | 0.017 V |
| C_s and C_b / (C_b + C_s) | 219 fF and 0.962 | 216 fF and 0.962 | 215 fF and 0.962 |
| n_c | 1.55 | 1.56 | 1.62 |
| C_dd and n_p | 173 fF and 1.82 | 174 fF and 1.85 | 210 fF and 2.46 |
| copy time constant at rest | 4.0 ns | 3.6 ns | 7.2 ns |
| g_c | 1.28 | 1.48 | 1.22 |
| bx at rest and at turn-on | 0.052 and 0.742 V | 0.076 and 0.700 V | 0.020 and 0.799 V |
| C_bx at rest and at turn-on | 222 and 103 fF | 199 and 99 fF | 232 and 107 fF |
| charge from rest to turn-on | 70 fC | 61 fC | 72 fC |
| dead zone | 1.61 | 1.28 | 2.73 |

C_bx is largest at rest, where booster_sink works in its linear region, and halves once the sink saturates. At ss, -40 C the detector runs with only 17 mV across it. detector_load needs 0.93 V of source-gate voltage there, which pulls dd down to the detector's source, so the detector works in its linear region, and its current grows far less with a fall of its source than in saturation. The dead zone is widest at that corner too.

## Agreement with the step bench

The reference figures come from the project's step bench on the schematic, run by the sign-off command with the configuration `tests/cases/step_model/schematic.toml`, which includes the locked limits and holds the step bench alone:

```
signoff sim tests/cases/step_model/schematic.toml step --schematic --corner ss_hot
signoff sim tests/cases/step_model/schematic.toml step --schematic --corner ff_hot --at vdd=1.95
signoff sim tests/cases/step_model/schematic.toml step --schematic --corner ss_cold
```

Each took 1.5 to 3 min, depending on the load of the machine, and left its log under `build/signoff/step_model_reference.sim.step/spec/step/`. The first and last also ran VIN 1.95 V, which the comparison does not use. The runs used copies of `build/netlist/ldo.spice` and `build/benches/step.spice` in a scratch folder, so that other runs of the same tree could not change them during the runs. The copies matched the built files, and the configuration as committed, which names the built files, gave the same four figures at ss, 125 C, VIN 1.5 V. The model's figures come from `python -m jurycell.sizing.step_model design` on the same netlist.

| corner | figure | model | bench | difference | model time | bench time |
| --- | --- | --- | --- | --- | --- | --- |
| ss, 125 C, 1.5 V | undershoot, 0 pF | 188.4 mV | 206.0 mV | -8.5% | 16.8 ns | 18.5 ns |
| ss, 125 C, 1.5 V | undershoot, 100 pF | 183.4 mV | 200.7 mV | -8.6% | 27.3 ns | 28.5 ns |
| ss, 125 C, 1.5 V | overshoot, 0 pF | 269.9 mV | 297.8 mV | -9.4% | 192 ns | 192 ns |
| ss, 125 C, 1.5 V | overshoot, 100 pF | 269.6 mV | 297.5 mV | -9.4% | 234 ns | 238 ns |
| ff, 125 C, 1.95 V | undershoot, 0 pF | 179.1 mV | 198.0 mV | -9.5% | 15.3 ns | 16.5 ns |
| ff, 125 C, 1.95 V | undershoot, 100 pF | 166.5 mV | 185.0 mV | -10.0% | 25.0 ns | 26.5 ns |
| ff, 125 C, 1.95 V | overshoot, 0 pF | 451.4 mV | 465.5 mV | -3.0% | 298 ns | 341 ns |
| ff, 125 C, 1.95 V | overshoot, 100 pF | 401.4 mV | 421.0 mV | -4.7% | 428 ns | 540 ns |
| ss, -40 C, 1.5 V | undershoot, 0 pF | 170.1 mV | 195.4 mV | -13.0% | 100.8 ns | 100.5 ns |
| ss, -40 C, 1.5 V | undershoot, 100 pF | 167.2 mV | 190.5 mV | -12.2% | 101.5 ns | 101.5 ns |
| ss, -40 C, 1.5 V | overshoot, 0 pF | 264.0 mV | 289.5 mV | -8.8% | 178 ns | 221 ns |
| ss, -40 C, 1.5 V | overshoot, 100 pF | 262.0 mV | 281.5 mV | -6.9% | 278 ns | 394 ns |

Times are those of the minimum or the peak after the start of the ramp, and the bench's come from the `at` of its measures. Every figure lies within the 20% aim, and `tests/test_step_model.py` holds each of the twelve to it. Before the PMOS copy, the mirror node, the clamp capacitance and the detector's drain were added, the same command gave 93 to 154 mV of undershoot against the schematic's 160 to 206 mV (Regulator design, section Results after extraction).

The model is still optimistic at every point, by 3 to 13%. Its bias is fixed during a run, while on the schematic the adaptive bias rises as the gate falls in a step. booster_sink follows the tail, which carries 5.45 uA at 0.1 mA and 7.76 uA at 10 mA at ss, 125 C (design command), so the schematic's dead zone widens while the booster should act. The amplifier of the model reaches its limit at once, while the schematic's sink must first charge the bottom mirror's long devices (section Limits). In the release at VIN 1.5 V VOUT rises nearly to VIN, to 1.498 and 1.489 V on the schematic and to 1.470 and 1.463 V in the model at ss, 125 C and ss, -40 C. The pass device has then left saturation, and how close VOUT comes to VIN rests on the table of one finger, whose V_SD steps are 50 mV.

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

The model leaves out the amplifier's folding-node and bottom-mirror poles and its output swing, so the gate may move wherever the table reaches. It has no extraction, so the gate net's resistance and the routing capacitance are absent. The pass device's Cgd is part of cgg and is tied to ground rather than to VOUT, and its drain junction is absent. VIN and VREF are ideal. Start-up is not run here.

The bias is fixed during a run. The adaptive bias therefore enters only as a static scale or through the operating point of the design, and the 0 to 0.1 mA settling row is not assessed.

The booster of the design is taken from the schematic node by node, with these simplifications.

- The detector's gate vbd is held at its rest level, so the coupling of the source's fall onto vbd through the detector's gate-source capacitance is absent.
- The node capacitances of sb and dd are fixed at their rest values, and only bx has a capacitance that follows its level.
- The copy's current depends on bx through one curve taken at the rest level of dd, and booster_output's current is taken with its drain at the gate's rest level.
- The pull-up has no counterpart in the schematic yet, so its elements are those that a designer gives it.
