# Gate clamp after a release

The attempt is combo_2 with a clamp that keeps the gate near its level for no load once a release has cut the pass device off, and with a release sink of about four times the strength (two fingers of 1 / 1 um instead of one of 1 / 2 um). In combo_2 the gate sat at 1.317 V before the second edge of a train from 0 A, 210 mV above its level for no load, and bias_master had fallen to a fifth of its no-load current because load_sense copies the pass current.

The clamp compares a copy of the pass current with a current from the fixed line. clamp_sense has three fingers of the pass device's finger with its gate on GATE, so it copies an eighty-third of the pass current into node cz, and clamp_reference, one finger of the fixed line, sinks about 0.1 uA from cz. While the pass device carries more than about 9 uA, cz sits near VIN and clamp_pull, a PMOS from GATE to VSS with its gate on cz, is off. Below that, cz falls and clamp_pull pulls the gate down until the pass device carries the threshold again. At no load the pass device carries the string's 15 uA, so the clamp is idle at rest and costs only the 0.1 uA of its reference.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 123.7 mV | 103.0 mV | 119.3 mV | 94.7 mV | 309.7 mV | 90.4 deg | 88.2 deg (pm_heavy_cload_max) | 41.6 uA | 0.62 us | 1.1893 V | 1.2048 V | 51.0 dB |
| ff_hot, 1.95 V | 115.8 mV | 94.2 mV | 114.7 mV | 90.8 mV | 258.7 mV | 51.3 deg | 51.3 deg (pm_no_load_cload_max) | 45.1 uA | 0.67 us | 1.1996 V | 1.2159 V | 65.5 dB |
| ss_cold, 1.5 V | 88.9 mV | 77.1 mV | 90.6 mV | 71.7 mV | 231.2 mV | 64.5 deg | 64.5 deg (pm_no_load_cload_max) | 38.1 uA | 0.32 us | 1.1912 V | 1.1978 V | 48.0 dB |

The trains from 0 A improve on combo_2 by 66.5 mV at ss_hot and 26.6 mV at ff_hot, and stay within 1.3 mV at ss_cold. The single step and release change by at most 1.1 mV, so the clamp does not touch them. iq at ff_hot is 45.12 uA, above the study's limit.

| train from 0 A | ss_hot | ff_hot | ss_cold |
| --- | --- | --- | --- |
| 1 MHz, no load capacitance | 242.1 mV | 235.8 mV | 187.1 mV |
| 2 MHz, no load capacitance | 309.7 mV | 258.7 mV | 226.9 mV |
| 1 MHz, 100 pF | 238.5 mV | 186.3 mV | 231.2 mV |
| 2 MHz, 100 pF | 286.2 mV | 242.1 mV | 204.0 mV |

## Probes

The deck `step_probe.cir` repeats the step bench's single step and release at ff, 125 C, VIN 1.95 V with 100 pF, and `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,release,clamp` reads its output, where clamp is node cz.

| probe figure | value |
| --- | --- |
| dips after the step | seven, the first 1.1108 V at 19 ns |
| rebound after the first dip | to 1.2365 V at 30 ns |
| VOUT peak after the release | 1.2904 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.170 V, 0.339 V |
| release at rest, and its range while VOUT falls from its peak to 1.2 V | 0.029 V, 0.041 to 1.060 V |
| cz at rest, and at least while VOUT falls from its peak to 1.2 V | 1.950 V, 0.775 V |

The step rings as in combo_2 (finding DR16 is not met), and bx rises 169 mV above its rest while VOUT falls back (finding DR15 is met only in that the booster's output is disabled while the comparator is high). cz falls to 0.775 V after the release, so the clamp is what holds the gate.

## What missed and why

The deck `train_from_no_load.cir` runs the 1 MHz train from 0 A at ss, 125 C, VIN 1.5 V with 100 pF.

| edge | VOUT before | gate before | release before | bias_master current | cascode_sink current | lowest VOUT in the edge |
| --- | --- | --- | --- | --- | --- | --- |
| first, from steady no load | 1.2048 V | 1.107 V | 0.034 V | 0.813 uA | 8.79 uA | 1.0079 V |
| second, 0.5 us after a release | 1.2198 V | 1.091 V | 0.919 V | 0.717 uA | 6.78 uA | 0.9682 V |

The clamp leaves the gate at 1.091 V before the second edge, slightly below its level for no load, and since the pass device keeps conducting, load_sense keeps bias_master at 0.72 uA instead of 0.17 uA. The second edge still falls 40 mV lower than the first, because VOUT has come down to 1.22 V but the comparator's output is still at 0.919 V and holds the booster off. The comparator's output falls on about 0.1 uA across the gates of release_sink and booster_disable and its own mirrors, and at 2 MHz the next edge comes 0.25 us after the release. The deck `train_probe.cir` runs the 2 MHz train from 0 A at ss, 125 C, VIN 1.5 V without load capacitance, which is this corner's worst train.

| netlist of the deck | train_mv |
| --- | --- |
| combo_3 | 309.7 mV |
| combo_3 with booster_disable's gate tied to VSS | 242.1 mV |
| combo_3 with booster_output's gate tied to VSS | 314.0 mV |

The booster's sign rule thus costs 67.6 mV in this train, and the booster itself is worth 71.9 mV once it is free to act. The train's worst point with the rule removed is the first edge from steady no load (0.963 V), which none of the additions here reach. The booster's dead zone, as in combo_2, leaves pm_no_load_cload_max at 51.3 deg at ff_hot.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/combo_3/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_3.sim.step.ss_hot
signoff sim tests/cases/study/combo_3/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_3.sim.loop.ss_hot
signoff sim tests/cases/study/combo_3/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_3.sim.dc.ss_hot
```

The probe decks run as `ngspice -b step_probe.cir`, `ngspice -b train_from_no_load.cir` and `ngspice -b train_probe.cir` in a scratch folder that holds the project's `.spiceinit` and a copy of `ldo.spice`, edited as the table says for the second and third rows.
