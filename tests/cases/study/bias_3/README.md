# Indirect compensation with a narrower pass device

The attempt is bias_2 with 300 pass fingers of 5.745 / 0.2 um instead of 400, because the paths move the pass device's gate charge and CC no longer hides it (lever 5 of the plan's section Load step). Everything else, the 2 + 12 units of CC, the 32-finger folding sources and the booster, is as in bias_2.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 190.7 mV | 169.9 mV | 204.2 mV | 171.4 mV | 322.2 mV | 80.3 deg | 80.3 deg (pm_no_load_cload_max) | 36.8 uA | 1.24 us | 1.1903 V | 1.2056 V | 48.5 dB |
| ff_hot, 1.95 V | 174.9 mV | 148.5 mV | 200.6 mV | 167.1 mV | 732.4 mV | 78.8 deg | 78.8 deg (pm_no_load_cload_max) | 40.2 uA | 1.08 us | 1.2016 V | 1.2134 V | 64.8 dB |
| ss_cold, 1.5 V | 153.5 mV | 158.4 mV | 144.9 mV | 121.9 mV | 245.6 mV | 78.3 deg | 78.3 deg (pm_no_load_cload_max) | 34.2 uA | 0.90 us | 1.1889 V | 1.1987 V | 47.7 dB |

## Pass width

At ss, -40 C and VIN 1.5 V the narrower device keeps gain_heavy at 47.7 dB, above the plan's 46 dB and the row's 40 dB, and VOUT at 10 mA at 1.1889 V against the row's 1.164 V. The gate sits lower at 10 mA, where the folded cascode's gain falls off, which costs 4.6 dB of gain_heavy against bias_2. Against bias_2 the undershoot falls by 11.1, 9.2 and 12.6 mV at ss_hot, ff_hot and ss_cold, and the overshoot by 7.9, 9.7 and 6.2 mV. load_sense stays at 10 fingers, so it now copies a thirtieth of the pass current instead of a fortieth and the adaptive bias is larger at the same load, which raises iq by 3.4 to 4.1 uA.

## What missed and why

The rows miss for the reasons of bias_2. The deck `step_rebound.cir` (single step at ff, 125 C, VIN 1.95 V) reads 176.8 mV of undershoot followed by a rise of VOUT to 163.4 mV above its level, with a booster peak of 476 uA, so the booster still overcorrects the lighter gate, and the train row pumps to 1.946 V at ff_hot as in the baseline. The overshoot misses by 4.2 and 0.7 mV at ss_hot and ff_hot, since only the rising edge of VOUT drives the pull-up through cascode_output.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/bias_3/trial.toml step --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_3.sim.step.ss_hot
signoff sim tests/cases/study/bias_3/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_3.sim.loop.ss_hot
signoff sim tests/cases/study/bias_3/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_3.sim.dc.ss_hot
```

The probe deck runs as `ngspice -b step_rebound.cir` in a scratch folder that holds the project's `.spiceinit`.
