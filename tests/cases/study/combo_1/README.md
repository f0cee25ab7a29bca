# Booster switched on below VREF

The attempt is bias_6 with the booster of paths_6 added for the trains from no load. Its detector is coupled to SENSE through three MiM units, its mirror node bx is held near threshold by booster_catch, and its bias and dead-zone sinks have floors from I_FIX. An offset comparator on SENSE and VREF switches the booster's output on only while SENSE lies more than n U_T ln 2 below VREF, which is the sign rule of the plan's section The regulator. In paths_6 the comparator's pair had the ratio the other way round and the booster was enabled at rest. Here the sense device has two fingers and the reference one, and the comparator's output en drives booster_switch in the source of booster_output, because holding bx at VSS against booster_catch at rest drew 28 uA.

The gate no longer carries CC, so booster_output has 4 fingers instead of 16. The replica, the detector and its mirror are one finger wide where paths_6 had four, booster_keep_source is left out, and the fixed line carries a tenth of I_FIX into one finger, since bias_6 already draws 42.6 uA at ff_hot and the study's limit is 45 uA.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 129.8 mV | 111.3 mV | 118.2 mV | 93.7 mV | 384.3 mV | 89.8 deg | 88.2 deg (pm_heavy_cload_max) | 41.2 uA | 0.46 us | 1.1893 V | 1.2045 V | 51.0 dB |
| ff_hot, 1.95 V | 125.2 mV | 107.6 mV | 113.6 mV | 90.0 mV | 311.8 mV | 84.3 deg | 84.3 deg (pm_no_load_cload_max) | 44.7 uA | 0.41 us | 1.1996 V | 1.2141 V | 65.6 dB |
| ss_cold, 1.5 V | 88.4 mV | 76.7 mV | 89.7 mV | 70.9 mV | 304.3 mV | 63.9 deg | 63.9 deg (pm_no_load_cload_max) | 37.9 uA | 0.32 us | 1.1912 V | 1.1978 V | 48.0 dB |

Against bias_6 the transient rows move by less than 6 mV and iq rises by 1.6 to 2.1 uA. pm_no_load_cload_max at ss_cold falls from 70.3 to 63.9 deg.

## Probes

The deck `step_probe.cir` repeats the step bench's single step and release at ff, 125 C, VIN 1.95 V with 100 pF, and `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,en` reads its output. The same deck with its include pointed at bias_6's netlist gives the second column.

| probe figure | bias_6 | combo_1 |
| --- | --- | --- |
| dips after the step | six, the first 1.0977 V at 22 ns | six, the first 1.0975 V at 22 ns |
| rebound after the first dip | to 1.1909 V at 34 ns | to 1.1912 V at 34 ns |
| VOUT peak after the release | 1.2897 V | 1.2895 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | | 0.170 V, 0.425 V |
| en at rest, and at most while VOUT falls from its peak to 1.2 V | | 0.027 V, 0.019 V |

The step does not dip once (finding DR16). The ringing is bias_6's own, since its netlist gives the same six dips, 20 ns apart and shrinking through the ramp, from the loop that the cascode paths close through the pass device and C_OUT. On the release (finding DR15) the booster's output stays off, because en stays low, but bx does not stay at rest. The detector follows the fall of SENSE from the peak and lifts bx by 255 mV, so only the switch keeps the booster from firing.

## What missed and why

The trains from 0 A miss as in bias_6, with 304.3 to 384.3 mV. The deck `enable_timing.cir` runs the first edge of the 1 MHz train from 0 A at ss, 125 C, VIN 1.5 V with 100 pF.

| time into the edge | en |
| --- | --- |
| 10 ns | 0.025 V |
| 20 ns | 0.032 V |
| 30 ns | 0.048 V |
| 40 ns | 0.125 V |
| 60 ns | 0.286 V |
| 80 ns | 0.423 V |

VOUT passes 1.175 V 9.2 ns into the edge and reaches its lowest, 0.967 V, at 29.8 ns, while bx has already risen to 0.817 V. en stays below 0.05 V until after the lowest point and peaks at 0.713 V 154 ns into the edge, so booster_switch never conducts while it is needed. The comparator's tail carries about 0.1 uA, and its output must swing by a volt across the switch's gate and its own drains. A comparator fast enough to switch within a few nanoseconds would need tens of times that current, which the quiescent budget does not allow. The booster therefore changes nothing in the transient rows, and the comparator's rule has to act on slow events only.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/combo_1/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_1.sim.step.ss_hot
signoff sim tests/cases/study/combo_1/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_1.sim.loop.ss_hot
signoff sim tests/cases/study/combo_1/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_1.sim.dc.ss_hot
```

The probe decks run as `ngspice -b step_probe.cir` and `ngspice -b enable_timing.cir` in a scratch folder that holds the project's `.spiceinit` and a copy of `ldo.spice`.
