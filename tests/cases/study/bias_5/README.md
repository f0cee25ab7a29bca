# Cascode compensation with a smaller CC and 250 pass fingers

The attempt is bias_4 with 3 + 3 units of CC instead of 10 + 10 and 250 pass fingers instead of 300. The paths through the cascodes close an inner loop through the pass device and C_OUT whose crossover grows with CC over the gate's capacitance, and at ten units each that loop rang after every load edge (finding DR16 of the design review). Three units each keep the slew at the gate, because the cascode's current rather than CC limits it, and the narrower pass device lowers the gate charge that the paths move.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 134.1 mV | 114.4 mV | 119.2 mV | 93.8 mV | 422.7 mV | 90.2 deg | 88.3 deg (pm_heavy_cload_max) | 36.0 uA | 0.59 us | 1.1923 V | 1.2035 V | 52.5 dB |
| ff_hot, 1.95 V | 127.9 mV | 110.2 mV | 114.8 mV | 90.4 mV | 349.1 mV | 82.1 deg | 82.1 deg (pm_no_load_cload_max) | 38.9 uA | 0.40 us | 1.2000 V | 1.2102 V | 66.9 dB |
| ss_cold, 1.5 V | 91.3 mV | 78.7 mV | 90.5 mV | 71.1 mV | 325.1 mV | 67.6 deg | 67.6 deg (pm_no_load_cload_max) | 33.9 uA | 0.32 us | 1.1927 V | 1.1988 V | 49.2 dB |

At ff, -40 C and VIN 1.95 V, the baseline's worst margin corner, the loop bench gives 77.1 deg for pm_no_load_cload_max and at least 85.0 deg for the other margins.

## Gate drive

The deck `gate_current.cir` repeats the step bench's single step at ss, 125 C, VIN 1.5 V. VOUT rises at most 6.7 mV above its level within 3 us of the step, where bias_4 rose 50.7 mV in the same deck.

| time after the step | pull-down at the gate | gate | m2 | VOUT |
| --- | --- | --- | --- | --- |
| 0 | 0.03 uA | 0.968 V | 0.298 V | 1.199 V |
| 5 ns | 10.8 uA | 0.952 V | 0.271 V | 1.170 V |
| 10 ns | 36.7 uA | 0.868 V | 0.215 V | 1.097 V |
| 15 ns | 35.3 uA | 0.736 V | 0.223 V | 1.077 V |

## Pass width and the pass_half_width fault

With 250 fingers gain_heavy keeps 49.2 dB at ss, -40 C, VIN 1.5 V, above the plan's 46 dB, and VOUT at 10 mA is 1.1927 V. The netlist `pass_half_width.spice` (125 fingers, trial `pass_half_width.toml`) gives gain_heavy 23.8 dB and pm_no_load_cload_max -31.7 deg there, so the fault would fail both rows. As in bias_4 the larger folding current, not a weaker design, makes the fault visible.

## What missed and why

Undershoot and overshoot meet the 150 mV target at every corner, with 15.9 mV of margin at worst, and every train from 0.1 mA stays at or below 150.7 mV, no worse than the single step. The trains from 0 A miss with 238.1 to 422.7 mV. The deck `train_from_no_load.cir` runs the 1 MHz train from 0 A at ss, 125 C, VIN 1.5 V and reads the state just before the first two edges.

| edge | VOUT before | gate before | bias_master current | cascode_sink current | lowest VOUT in the edge |
| --- | --- | --- | --- | --- | --- |
| first, from steady no load | 1.203 V | 1.107 V | 0.812 uA | 7.14 uA | 0.902 V |
| second, 0.5 us after a release | 1.193 V | 1.110 V | 0.415 uA | 3.20 uA | 0.818 V |

From no load the gate starts at 1.107 V, 139 mV above its level at 0.1 mA (0.968 V in `gate_current.cir`), while cascode_sink starts from the 7.1 uA that the adaptive bias allows at no load. Its current grows only as m2 falls below its rest level, which is why even the first edge drops 301 mV. A release cuts the pass device off, the adaptive bias falls to half of its no-load value and has not recovered 0.5 us later, and the next edge starts from 3.2 uA and drops 385 mV below the no-load level. A floor on the folding current from I_FIX addresses the second mechanism (bias_6). In probe runs a master floor of three fingers instead of one brought iq at ff_hot to the 45 uA limit and improved the 1 MHz train from 0 A at ss_hot by 25 mV, and a hold capacitor of two units on the master node of bias_6 slowed the power-up so far that VOUT had not risen 30 us after the supply at ss, -40 C. The trains from no load are therefore bound by the quiescent budget in this topology.

The stretch row psrr_1k falls to 25.6 dB at ss, -40 C with 10 mA, because the amplifier's gain at heavy load is lower.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/bias_5/trial.toml step --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_5.sim.step.ss_hot
signoff sim tests/cases/study/bias_5/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_5.sim.loop.ss_hot
signoff sim tests/cases/study/bias_5/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_5.sim.dc.ss_hot
signoff sim tests/cases/study/bias_5/trial.toml loop --schematic --corner ff_cold --at vdd=1.95 --out build/signoff/study_bias_5.sim.loop.ff_cold
signoff sim tests/cases/study/bias_5/pass_half_width.toml loop --schematic --corner ss_cold --at vdd=1.5 --out build/signoff/study_bias_5_pass_half_width.sim.loop.ss_cold
```

The probe decks run as `ngspice -b gate_current.cir` and `ngspice -b train_from_no_load.cir` in a scratch folder that holds the project's `.spiceinit`.
