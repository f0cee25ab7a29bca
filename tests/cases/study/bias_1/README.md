# Dynamic bias of the folded cascode

The attempt raises the folding sources and the tail during an event by currents coupled from SENSE, so that the folded cascode can slew the gate in both directions (lever 3 of the plan's section Load step). A falling SENSE pulls node df down through a 3-unit MiM capacitor into the PMOS diode dynamic_fall_diode, whose copies add current at f1, f2 and, through dynamic_tail_diode, at the tail. A rising SENSE pushes current through a second 3-unit capacitor into the NMOS diode dynamic_rise_diode, whose copies add current at the tail and, through dynamic_fold_diode, at f1 and f2. Both diodes have a floor from I_FIX. Since the boosted amplifier still drives the gate by the sign of SENSE minus VREF, it is the pull-up of this attempt, and the booster is left as it is.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 206.0 mV | 200.6 mV | 297.5 mV | 294.5 mV | 341.3 mV | 55.8 deg | 55.8 deg (pm_no_load_cload_max) | 27.0 uA | 0.70 us | 1.1999 V | 1.2014 V | 76.4 dB |
| ff_hot, 1.95 V | 197.7 mV | 184.8 mV | 395.3 mV | 343.5 mV | 745.8 mV | 52.9 deg | 52.9 deg (pm_no_load_cload_max) | 28.9 uA | 0.89 us | 1.2010 V | 1.2031 V | 81.4 dB |
| ss_cold, 1.5 V | 195.1 mV | 190.1 mV | 272.9 mV | 245.5 mV | 293.3 mV | 52.6 deg | 52.6 deg (pm_no_load_cload_max) | 24.1 uA | 1.04 us | 1.1991 V | 1.2001 V | 77.0 dB |

The baseline gives 206.0, 198.0 and 195.4 mV of undershoot and 297.8, 465.5 and 289.4 mV of overshoot at the same corners (study baseline, section Figures).

## Slew current at the gate

The deck `gate_current.cir` repeats the step bench's single step and release at ss, 125 C, VIN 1.5 V and reads the current that the amplifier pulls out of the gate (mirror_output less cascode_output) and the booster's current at 0 to 20 ns after each ramp starts. The same deck on the baseline netlist gives the second column.

| time after the step | amplifier pull-down, this attempt | amplifier pull-down, baseline | booster_output, this attempt | VOUT |
| --- | --- | --- | --- | --- |
| 5 ns | 0.37 uA | 0.35 uA | 0 | 1.17 V |
| 10 ns | 2.08 uA | 2.10 uA | 0 | 1.10 V |
| 15 ns | 5.44 uA | 3.84 uA | 40.6 uA | 1.02 V |
| 20 ns | 10.1 uA | 4.92 uA | 457 uA | 1.01 V |

At 20 ns after the release starts the amplifier pushes 1.51 uA into the gate against 1.34 uA in the baseline.

## What missed and why

No figure moved by more than a few millivolts, and the overshoot and train rows still miss by a wide margin. A capacitor coupled into a diode-connected device delivers current that grows as exp(dV / (n U_T)) with the swing dV of its node, and that node can move no further than SENSE. At ss, 125 C, n U_T is about 45 mV, so the 0.1 to 0.2 V that SENSE falls before its minimum multiplies the floor current by only some 10 to 20, and the amplifier's pull-down reached 10.1 uA at 20 ns. A release ramps VOUT slowly at first, so VOUT had risen only 27 mV after 20 ns and the rise path had barely started. A larger standing current in the diodes would raise that product, but every standing microampere adds to gm_ea at no load. The boost devices' floor already took pm_no_load_cload_max from 64.1, 62.0 and 59.1 deg in the baseline to 55.8, 52.9 and 52.6 deg. Tens of microamperes at the gate cannot compete with the 457 uA of the booster or with the charge that CC and the gate need, about 20 pF times the 0.2 to 0.4 V that the gate travels.

## Commands

From the project's root:

```
signoff sim tests/cases/study/bias_1/trial.toml step --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_1.sim.step.ss_hot
signoff sim tests/cases/study/bias_1/trial.toml step --schematic --corner ff_hot --at vdd=1.95 --out build/signoff/study_bias_1.sim.step.ff_hot
signoff sim tests/cases/study/bias_1/trial.toml step --schematic --corner ss_cold --at vdd=1.5 --out build/signoff/study_bias_1.sim.step.ss_cold
signoff sim tests/cases/study/bias_1/trial.toml loop --schematic --corner ss_hot --at vdd=1.5
signoff sim tests/cases/study/bias_1/trial.toml loop --schematic --corner ff_hot --at vdd=1.95
signoff sim tests/cases/study/bias_1/trial.toml loop --schematic --corner ss_cold --at vdd=1.5
signoff sim tests/cases/study/bias_1/trial.toml dc --schematic --corner ss_hot --at vdd=1.5
signoff sim tests/cases/study/bias_1/trial.toml dc --schematic --corner ff_hot --at vdd=1.95
signoff sim tests/cases/study/bias_1/trial.toml dc --schematic --corner ss_cold --at vdd=1.5
```

The probe deck runs as `ngspice -b gate_current.cir` in a scratch folder that holds the project's `.spiceinit`. For the baseline column its include line points at the baseline's netlist.
