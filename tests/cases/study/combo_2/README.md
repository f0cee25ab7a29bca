# Booster enabled at rest, with a release sink

The attempt is combo_1 with the comparator turned round as in paths_6. Its sense device has one finger and its reference two, so its output aout rises only while SENSE lies more than n U_T ln 2 above VREF, some 31 mV at 125 C. There booster_disable holds the booster's mirror node bx at VSS, and at rest and below that level the booster is enabled, with the source of booster_output on VSS and no switch, as in paths_6. combo_1 showed that a comparator biased from I_FIX needs longer than the 30 ns in which an edge from no load reaches its lowest point, so it can only act on slow events, and the return of VOUT after a release is such an event.

The same output drives release_sink, an NMOS of 1 / 2 um from VOUT to VSS in the top cell, through a new port of ldo_amplifier. With bias_6's netlist, VOUT still lies 37 mV above its level 0.5 us after a release at no load, because only the string discharges VOUT once the pass device is off, and the gate sits at 1.353 V at the next edge, 246 mV above its level for no load (section What missed and why). The sink follows the sign rule, since it conducts only while SENSE lies above VREF by the comparator's offset. The comparator's tail has two fingers of the fixed line.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 122.6 mV | 102.2 mV | 118.2 mV | 93.7 mV | 376.2 mV | 90.6 deg | 88.2 deg (pm_heavy_cload_max) | 41.5 uA | 0.62 us | 1.1893 V | 1.2048 V | 51.0 dB |
| ff_hot, 1.95 V | 115.5 mV | 93.6 mV | 113.6 mV | 90.0 mV | 285.3 mV | 50.7 deg | 50.7 deg (pm_no_load_cload_max) | 45.0 uA | 0.67 us | 1.1996 V | 1.2159 V | 65.5 dB |
| ss_cold, 1.5 V | 88.2 mV | 76.3 mV | 89.7 mV | 70.9 mV | 229.9 mV | 64.3 deg | 64.3 deg (pm_no_load_cload_max) | 38.1 uA | 0.32 us | 1.1912 V | 1.1978 V | 48.0 dB |

iq at ff_hot is 44.99 uA. Against bias_6 the booster takes 7.2 to 14.0 mV off the undershoot at the hot corners and less than 1 mV at ss_cold. Enabled at rest, it lowers pm_no_load_cload_max at ff_hot from 84.6 to 50.7 deg and raises VOUT at no load there by 1.9 mV, since its dead zone (booster_sink of two fingers and booster_sink_floor of one) leaves bx close to the threshold of booster_output.

## Probes

The deck `step_probe.cir` repeats the step bench's single step and release at ff, 125 C, VIN 1.95 V with 100 pF, and `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,release` reads its output.

| probe figure | value |
| --- | --- |
| dips after the step | seven, the first 1.1115 V at 19 ns |
| rebound after the first dip | to 1.2363 V at 30 ns |
| VOUT peak after the release | 1.2895 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.170 V, 0.334 V |
| release at rest, and its range while VOUT falls from its peak to 1.2 V | 0.029 V, 0.044 to 1.193 V |

The step dips seven times (finding DR16), one more than bias_6, and the rebounds now reach 35 mV above VOUT's level at 0.1 mA, because the booster adds its pull-down to the ringing of the cascode paths. On the release (finding DR15) bx is held near VSS while the comparator is high, but once the comparator lets go bx rises 164 mV above its rest while VOUT is still above 1.2 V.

## What missed and why

The trains from 0 A still miss, with 229.9 to 376.2 mV. The deck `train_from_no_load.cir` runs the 1 MHz train from 0 A at ss, 125 C, VIN 1.5 V with 100 pF and reads the state before the first two edges.

| netlist, edge | VOUT before | gate before | release before | bias_master current | cascode_sink current | lowest VOUT in the edge |
| --- | --- | --- | --- | --- | --- | --- |
| bias_6, first, from steady no load | 1.2045 V | 1.107 V | | 0.813 uA | 8.79 uA | 0.9671 V |
| bias_6, second, 0.5 us after a release | 1.2419 V | 1.353 V | | 0.158 uA | 3.91 uA | 0.8144 V |
| combo_2, first, from steady no load | 1.2048 V | 1.107 V | 0.034 V | 0.813 uA | 8.79 uA | 1.0092 V |
| combo_2, second, 0.5 us after a release | 1.2309 V | 1.317 V | 1.019 V | 0.171 uA | 4.34 uA | 0.8285 V |

The bias_6 rows come from the same deck with its include pointed at bias_6's netlist and the lines that read release and bx removed. The booster lifts the first edge by 42 mV. The second edge gains only 14 mV, for three reasons. The sink brings VOUT down only to the comparator's threshold, 31 mV above VREF, and no further, so the comparator is still half on when the edge starts and holds the booster off. The gate sits at 1.317 V, because the amplifier keeps it near VIN while VOUT is high. With the pass device off, load_sense carries nothing and bias_master falls to 0.17 uA, a fifth of its value at no load.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/combo_2/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_2.sim.step.ss_hot
signoff sim tests/cases/study/combo_2/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_2.sim.loop.ss_hot
signoff sim tests/cases/study/combo_2/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_2.sim.dc.ss_hot
```

The probe decks run as `ngspice -b step_probe.cir` and `ngspice -b train_from_no_load.cir` in a scratch folder that holds the project's `.spiceinit` and a copy of `ldo.spice`.
