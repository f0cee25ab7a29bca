# Load-step model

The load-step model sizes the transient booster before the error amplifier's current is fixed, as the plan asks in its Load step section and in findings DR2 and DR10 of the design review. It holds the regulator as two nodes, the pass gate and VOUT, with the booster's detector source and mirror input beside them, and it takes the pass device from a table of one kit finger simulated in ngspice. It integrates a load step from the DC operating point, and it linearises the same equations for the loop gain with both feedback paths opened at SENSE.

The model is `jurycell/sizing/step_model.py` and the table generator is `jurycell/sizing/pass_table.py`. `tests/test_step_model.py` checks both against closed-form cases and against one transistor-level deck.

## Pass tables

`python -m jurycell.sizing.pass_table` runs one batch ngspice start per corner on a single finger `sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 m=1` with its body at the source. A nested `dc` sweep steps V_SD from 0 to 1.95 V in 50 mV and V_SG from 0 to 1.95 V in 25 mV, and the deck saves the drain current and the BSIM4 instance value `@m.xm1.msky130_fd_pr__pfet_01v8[cgg]` at every point. The corners are the seven of the locked limits, read from `signoff/ldo.limits.toml`. Each corner gives one file in `design/pass_tables/`, named after the corner (`ff_hot.csv`), of about 114 kB.

| column | unit | content |
| --- | --- | --- |
| vsg | V | source-gate voltage |
| vsd | V | source-drain voltage |
| id | A | drain current, positive from source to drain |
| cgg | F | gate capacitance of the finger |

The first line names the generator and the second gives the device, length, process and temperature. `--length 0.25` writes tables for another finger length with the length in the name (`ff_hot_l0.25.csv`), and `--corner` picks corners. The generator stops with an error when ngspice exits non-zero, writes an error line or leaves no raw file.

The reader refuses a missing file, a row that is not four numbers, a repeated grid point and a grid with a hole, each with the file and line in the message. The current is interpolated on asinh(I / 1 pA) by a bicubic Hermite patch whose slopes come from monotone cubic (PCHIP) fits along each axis. The interpolant is continuous in value and slope, follows the exponential of weak inversion, and is monotone along the grid lines. cgg is interpolated bilinearly. Outside the grid the edge value holds, and a run whose trajectory leaves the grid reports it in `Transient.left_table`.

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
| mirror input | with a capacitance C_m, a diode of the detector's law loaded by C_m, whose current the mirror copies | C_m = 0 |

In weak inversion the detector current is I_st exp((V_S0 - V_S) / (n U_T)), and past I_spec it grows quadratically. `Booster(specific_current=None)` keeps the pure exponential. The n of the model is the slope with respect to the source voltage. A detector whose body sits at VSS has a source slope of about 1, stronger than the gate slope of 1.3 to 1.4 that gives the plan's 17 times per 100 mV, so the sizing below is repeated at n = 1. The mirror input's time constant at rest is C_m n U_T / I_st in weak inversion, and it shortens as the detector current grows.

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

## Limits

The model leaves out the amplifier's folding-node pole and its output swing, so the gate may move wherever the table reaches. It has no extraction, so the gate net's resistance and the routing capacitance are absent. The pass device's Cgd is part of cgg and is tied to ground rather than to VOUT, and its drain junction is absent. The mirror is one diode and one output, while a booster that pulls the gate down through a folded mirror has a second pole. The bias is fixed during a run, so the adaptive bias enters only as a static scale and the 0 to 0.1 mA settling row is not assessed by the sizing command. VIN and VREF are ideal. Load release and start-up are not run here.

## Comparison with the transistor level

`tests/cases/step_model/compare_ff_hot.cir` runs the kit's pass device as one instance `w=5 l=0.18 nf=1 m=400` at ff, 125 C, VIN 1.95 V, with behavioural B-sources of the same laws as the model (100 uS amplifier limited to 8 uA, CC 10 pF, C_OUT 40 pF, 80 kOhm string) and a load of 0.1 to 10 mA in 100 ns. It runs the eight cases below in one ngspice start of about 8 s. The booster has C_b 2 pF and no mirror pole except in the last case, which has C_m 155 fF. `python -m jurycell.sizing.step_model compare` ran the deck and the model and printed these figures, and `tests/test_step_model.py` checks every case within 15% in undershoot and in the time of the minimum.

| case | K | I_st | model undershoot | ngspice undershoot | difference | model minimum | ngspice minimum |
| --- | --- | --- | --- | --- | --- | --- | --- |
| no_booster | | | 366.3 mV | 373.0 mV | -1.8% | 100.0 ns | 100.3 ns |
| k30_standing_0u1 | 30 | 0.1 uA | 189.7 mV | 192.4 mV | -1.4% | 17.5 ns | 17.4 ns |
| k30_standing_1u5 | 30 | 1.5 uA | 120.7 mV | 122.9 mV | -1.8% | 12.3 ns | 12.3 ns |
| k30_standing_5u | 30 | 5 uA | 89.9 mV | 91.9 mV | -2.2% | 10.0 ns | 10.1 ns |
| k100_standing_5u | 100 | 5 uA | 58.6 mV | 61.0 mV | -3.9% | 7.0 ns | 6.9 ns |
| k30_gate_standing_5u | 30 | 0.167 uA | 177.6 mV | 180.3 mV | -1.5% | 16.0 ns | 16.4 ns |
| k100_gate_standing_5u | 100 | 0.05 uA | 174.0 mV | 176.6 mV | -1.5% | 16.0 ns | 15.9 ns |
| k30_gate_standing_5u_mirror_pole | 30 | 0.167 uA | 212.9 mV | 215.5 mV | -1.2% | 18.3 ns | 18.3 ns |

The minimum times are those after the start of the ramp. Without a booster the minimum comes at the end of the ramp in both the model and the deck, not 20 ns into it as the plan records. The plan's 154 to 165 mV with 5 uA standing at K 30 to 100 lie close to the cases whose standing current on the gate, K I_st, is 5 uA (177 to 180 mV in the deck), and far from the cases whose detector itself carries 5 uA (61 to 92 mV). The sizing therefore counts the booster's standing current on the gate side, K I_st, which is also the current of the matched pull-up that the amplifier's sink must overcome (DR14).

The small-signal side is checked against the second review's `tests/cases/review2/booster_probe.cir`, which has a linear booster of 0.12 mS at gain 30 on SENSE. With the same booster the model's margins lie within 1.5 deg of the deck's 57.9 deg at 0.1 mA and 11.9 deg at 0 mA, as `tests/test_step_model.py` checks.

## Booster sizing

`python -m jurycell.sizing.step_model size` searches CC of 10, 15, 20 and 30 pF, K of 10, 30 and 100, K C_b of a quarter, half, one and two times CC, and K I_st of 4, 8, 16, 32 and 64 uA at full bias, with 400 fingers over the whole grid and 600 and 800 fingers within the plan's rules. It took 57 s on 8 cores. Every candidate is assessed on the rows below, with C_OUT 40 pF and the amplifier of the Elements table at full bias.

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
| mirror time constant at ff, 125 C, full bias and 0 mA | 6.4 and 47.8 ns | 3.3 and 24.1 ns | 0.87 and 6.2 ns |
| booster supply current at 0 mA | 0.57 uA | 1.15 uA | 4.59 uA |
| keeps the plan's rules | yes | no | no |
| undershoot ff, 125 C, 1.95 V, 0 and 100 pF | 260.7 and 263.4 mV | 179.5 and 187.0 mV | 144.9 and 148.5 mV |
| undershoot tt, 27 C, 1.5 V, 0 and 100 pF | 197.1 and 199.5 mV | 130.4 and 136.2 mV | 104.3 and 107.4 mV |
| undershoot ss, -40 C, 1.5 V, 0 and 100 pF | 153.5 and 155.5 mV | 96.5 and 101.6 mV | 83.4 and 83.9 mV |
| margin ff, 125 C, 1.95 V, 0 mA, 0 and 100 pF | 86.1 and 65.9 deg | 69.3 and 54.2 deg | 68.3 and 74.3 deg |
| margin ff, 125 C, 1.95 V, 0.1 mA, 0 and 100 pF | 80.2 and 59.5 deg | 62.6 and 49.6 deg | 63.2 and 71.0 deg |
| margin ff, 125 C, 1.95 V, 10 mA, 0 and 100 pF | 104.3 and 103.3 deg | 98.2 and 96.5 deg | 108.7 and 104.4 deg |
| margin ss, -40 C, 1.5 V, 0 mA, 0 and 100 pF | 95.6 and 75.2 deg | 72.2 and 61.1 deg | 70.2 and 82.4 deg |
| margin ss, -40 C, 1.5 V, 0.1 mA, 0 and 100 pF | 94.5 and 73.8 deg | 70.3 and 59.1 deg | 68.2 and 79.7 deg |
| margin ss, -40 C, 1.5 V, 10 mA, 0 and 100 pF | 111.3 and 110.5 deg | 103.1 and 101.2 deg | 111.3 and 106.1 deg |
| worst undershoot and lowest margin at n = 1 | 260.2 mV and 61.8 deg | 167.6 mV and 52.8 deg | 135.1 mV and 64.4 deg |

No set within the plan's rules meets the 200 mV limit at ff, 125 C, VIN 1.95 V. The best, above, misses it by 63 mV, and with 600 and 800 fingers the best within the rules gave 271.4 and 276.1 mV (CC 15 and 20 pF). The booster can take at most K C_b times the fall of SENSE off the gate, because the detector's extra current all passes through C_b, so with K C_b at half of CC it adds only half of CC's own coupling. The same command prints the lowest worst undershoot over CC and K for each pair of K C_b / CC and K I_st at 400 fingers, among candidates that keep their margins.

| K C_b / CC | K I_st 4 uA | 8 uA | 16 uA | 32 uA | 64 uA |
| --- | --- | --- | --- | --- | --- |
| 0.25 | 304.8 mV | 302.4 mV | 301.2 mV | 300.7 mV | 300.4 mV |
| 0.5 | 263.4 mV | 258.1 mV | 255.4 mV | 254.0 mV | 253.4 mV |
| 1 | 219.7 mV | 203.6 mV | 197.9 mV | 195.2 mV | 193.9 mV |
| 2 | 211.8 mV | 187.0 mV | 167.6 mV | 148.5 mV | 133.8 mV |

While K C_b binds, a larger K I_st buys little. While K I_st stays at 4 uA, K C_b beyond CC buys little too, because the detector at a fraction of a microampere then follows SENSE too slowly. Among the values searched a larger K only slows the mirror, so K 10 is picked throughout.

The meets_target set reaches 148.5 mV with K C_b at twice CC and K I_st at 32 uA, and its margins stay at 63 deg or more in this model. It breaks both rules. DR14's rule would then need an amplifier sink of at least 64 uA at full bias, and the margins must be confirmed on the schematic with the folding-node pole, the second mirror pole and extraction, which this model leaves out.
