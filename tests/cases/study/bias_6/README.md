# Cascode compensation with a floor on the folding current

The attempt is bias_5 with a floor on the folding current from I_FIX. fold_sense_floor and fold_output_floor, 20 fingers each of the bias_diode device on node bf, add about a tenth of I_FIX per finger to f1 and f2, so that the cascodes keep part of their current when a release cuts the pass device off and the adaptive bias falls. The plan's section The regulator asks for such a floor on the paths' bias, and here the paths are the two output cascodes.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 129.8 mV | 111.1 mV | 118.6 mV | 93.9 mV | 389.5 mV | 90.7 deg | 88.3 deg (pm_heavy_cload_max) | 39.4 uA | 0.60 us | 1.1893 V | 1.2045 V | 51.0 dB |
| ff_hot, 1.95 V | 124.7 mV | 107.6 mV | 113.9 mV | 90.2 mV | 316.1 mV | 84.6 deg | 84.6 deg (pm_no_load_cload_max) | 42.6 uA | 0.40 us | 1.1996 V | 1.2140 V | 65.6 dB |
| ss_cold, 1.5 V | 88.4 mV | 76.6 mV | 89.8 mV | 71.0 mV | 305.2 mV | 70.3 deg | 70.3 deg (pm_no_load_cload_max) | 36.3 uA | 0.32 us | 1.1912 V | 1.1978 V | 48.0 dB |

At ff, -40 C and VIN 1.95 V the loop bench gives 78.9 deg for pm_no_load_cload_max and at least 84.9 deg for the other margins.

## What missed and why

Undershoot and overshoot keep at least 20.2 mV of margin to the 150 mV target, and every train from 0.1 mA stays at or below 141.5 mV. The trains from 0 A improve on bias_5 by 20.0 to 33.1 mV but still miss, with 221.9 to 389.5 mV. The deck `train_from_no_load.cir` reads the state before the first two edges of the 1 MHz train from 0 A at ss, 125 C, VIN 1.5 V.

| edge | VOUT before | gate before | bias_master current | cascode_sink current | lowest VOUT in the edge |
| --- | --- | --- | --- | --- | --- |
| first, from steady no load | 1.205 V | 1.107 V | 0.813 uA | 8.79 uA | 0.921 V |
| second, 0.5 us after a release | 1.194 V | 1.113 V | 0.470 uA | 4.49 uA | 0.845 V |

The floor lifts cascode_sink's current before the second edge from 3.20 to 4.49 uA and the edge's lowest VOUT by 28 mV. The pull-down still grows exponentially from a few microamperes while the gate starts 139 mV above its level at 0.1 mA, and each further microampere of floor costs about two of iq, since it flows in both folding branches. iq reaches 42.6 uA at ff_hot with 1.95 V, so the budget leaves no room for the several times larger no-load current that the trains from 0 A would need. The floor also lowers gain_heavy by 1.2 dB at ss, -40 C against bias_5 and VOUT at 10 mA by up to 3 mV.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/bias_6/trial.toml step --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_6.sim.step.ss_hot
signoff sim tests/cases/study/bias_6/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_6.sim.loop.ss_hot
signoff sim tests/cases/study/bias_6/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_6.sim.dc.ss_hot
signoff sim tests/cases/study/bias_6/trial.toml loop --schematic --corner ff_cold --at vdd=1.95 --out build/signoff/study_bias_6.sim.loop.ff_cold
```

The probe deck runs as `ngspice -b train_from_no_load.cir` in a scratch folder that holds the project's `.spiceinit`.
