# Compensation moved to the output cascode's source

The attempt moves most of CC from the gate to f2, the source of cascode_output (indirect compensation, lever 4 of the plan's section Load step), so that CC no longer loads the gate. Twelve units of 30 x 30 um now run from VOUT to f2 through a new port of ldo_amplifier, and two units stay from VOUT to the gate, 25.5 pF in all against 18.2 pF before. fold_sense and fold_output grow from 8 to 32 fingers so that each cascode carries 3.5 times the tail current instead of half of it, because the cascode's source impedance 1/gm sits in series with CC and at the baseline's currents its pole fell below the crossover. The booster is unchanged, and the pull-up on a release is the current that CC pushes through cascode_output into the gate.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 201.8 mV | 180.2 mV | 212.0 mV | 178.3 mV | 346.6 mV | 82.5 deg | 82.5 deg (pm_no_load_cload_max) | 33.2 uA | 1.35 us | 1.1918 V | 1.2064 V | 52.5 dB |
| ff_hot, 1.95 V | 184.1 mV | 158.3 mV | 210.3 mV | 175.6 mV | 732.3 mV | 81.2 deg | 81.2 deg (pm_no_load_cload_max) | 36.1 uA | 1.14 us | 1.2020 V | 1.2145 V | 65.1 dB |
| ss_cold, 1.5 V | 166.1 mV | 167.7 mV | 151.1 mV | 127.0 mV | 265.7 mV | 80.7 deg | 80.7 deg (pm_no_load_cload_max) | 30.8 uA | 0.99 us | 1.1906 V | 1.1991 V | 52.3 dB |

## Loop

Every margin at the three corners lies between 80.7 and 93.6 deg, against 59.1 to 64.1 deg for pm_no_load_cload_max in the baseline. With only two units from VOUT to the gate the feedforward path that makes the right-half-plane zero gm_pass / CC carries 3.6 pF instead of 18.2 pF, so that zero moves up five times. The current through the twelve units reaches the gate only through cascode_output, which adds no feedforward path. The larger folding current lowers the output resistance at f2 and GATE, so gain_heavy falls from 77.0 to 52.3 dB at ss, -40 C (still above the plan's 46 dB), VOUT at 10 mA sits up to 8 mV lower, and the stretch row psrr_1k falls to 27.0 dB at ss, -40 C and 27.2 dB at ss, 125 C.

## What missed and why

Overshoot falls from 297.8 and 465.5 mV to 212.0 and 210.3 mV at ss_hot and ff_hot, because a rising VOUT pushes its CC current through cascode_output into a gate that now carries about a fifth of the capacitance. The undershoot hardly moves. A falling VOUT pulls current out of f2, which only cuts cascode_output off, so the pull-down is left to the booster and the bottom mirror, and the gate no longer follows VOUT through a large CC. The booster was sized for a gate loaded by 18.2 pF and now overcorrects. The deck `step_rebound.cir` (the step bench's single step at ff, 125 C, VIN 1.95 V) reads an undershoot of 187.8 mV followed by a rise of VOUT to 171.9 mV above its level, with a booster peak of 508 uA, where the baseline's netlist in the same deck gives 199.1 mV and no rise above the level. The train row keeps the baseline's pumping at ff_hot (train_high up to 1.947 V, worst train 732.3 mV from 0 A at 2 MHz), since the booster still fires on every rise of the load and cascode_output conducts only while VOUT is rising.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/bias_2/trial.toml step --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_2.sim.step.ss_hot
signoff sim tests/cases/study/bias_2/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_2.sim.loop.ss_hot
signoff sim tests/cases/study/bias_2/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_2.sim.dc.ss_hot
```

The probe deck runs as `ngspice -b step_rebound.cir` in a scratch folder that holds the project's `.spiceinit`. For the baseline figure its include line points at the baseline's netlist.
