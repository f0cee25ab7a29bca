# Attempt paths_2: the sign rule as an added dead zone

The attempt keeps the pull-up and the I_FIX floors of paths_1 and adds the sign rule in the form the plan suggests. Two NMOS pairs on SENSE and VREF, each with a tail of I_FIX from the fixed line, are offset by a finger ratio of 1 to 3. The SENSE-side current of the first pair, copied four times, adds to the booster's sink at bx while SENSE is above VREF (steer_booster_block). The VREF-side current of the second, copied four times, adds to the pull-up's dead-zone source at ux while SENSE is below VREF (steer_pullup_block). Each block carries up to 3.2 uA at I_FIX of 0.8 uA, and about 0.8 uA at rest.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 207.5 mV | 203.8 mV | 307.3 mV | 293.8 mV | 375.1 mV | 63.7 deg | 63.7 deg (pm_no_load_cmax) | 31.2 uA | 1.28 us | 1.1999 V | 1.2016 V | 76.4 dB |
| ff_hot, 1.95 V | 199.1 mV | 190.0 mV | 371.0 mV | 276.6 mV | 614.8 mV | 61.6 deg | 61.6 deg (pm_no_load_cmax) | 35.4 uA | 0.95 us | 1.2010 V | 1.2037 V | 81.2 dB |
| ss_cold, 1.5 V | 208.7 mV | 202.5 mV | 287.9 mV | 280.1 mV | 291.9 mV | 59.1 deg | 59.1 deg (pm_no_load_cmax) | 26.3 uA | 1.07 us | 1.1991 V | 1.2001 V | 77.0 dB |

## Commands

```
signoff sim tests/cases/study/paths_2/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_paths_2.sim.step.ss_hot
signoff sim tests/cases/study/paths_2/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_paths_2.sim.step.ff_hot
signoff sim tests/cases/study/paths_2/trial.toml step --schematic --corner ss_cold --at vdd=1.5 -j 1 --out build/signoff/study_paths_2.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name.

## What missed and why

A current added to a dead zone cannot hold a path off against the currents that a fast edge drives through its coupling capacitor. In the deck `train_probe.cir`, the train from 0 A at 2 MHz without load capacitance at ff_hot, VOUT falls 184 mV in the first 25 ns of a load rise while it is still at 1.66 V. The booster's detector then carries roughly C_b dV/dt, about 40 uA, against a block of at most 3.2 uA. bx reaches 0.83 V, and the gate is pulled from 1.87 to 1.25 V, 500 mV above VREF. The pumped peak fell only from 2.00 V (the same deck on paths_1) to 1.81 V, and the row's worst train from 798 to 615 mV.

The blocks cost 2.7 to 2.9 uA of iq and widen both dead zones at rest, which is worth 3 to 4 mV of undershoot at ss_hot and ss_cold. In voltage terms an added current shifts a threshold only by n U_T ln((I_sink + I_block) / I_sink), so even a block many times larger would have moved the threshold by tens of millivolts. The sign rule needs a switch that acts on the path, which paths_3 adds.
