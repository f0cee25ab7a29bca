# Attempt paths_7: a pull-up detector chain with headroom

The attempt keeps paths_6 and makes the pull-up's replica (pullup_replica_lower and pullup_replica_upper), pullup_detector and pullup_clamp low-threshold PMOS (pfet_01v8_lvt, same sizes). In paths_6 the two stacked PMOS diodes of the replica took all but 12 mV of VIN at ss_hot and 10 mA and all of it at ss_cold, so pullup_replica_floor worked in its linear region and the pull-up detector ran below its design current (paths_6, section Rest point).

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 172.6 mV | 163.7 mV | 291.6 mV | 262.4 mV | 293.4 mV | 65.1 deg | 65.1 deg (pm_no_load_cmax) | 35.5 uA | 0.43 us | 1.2007 V | 1.2032 V | 74.7 dB |
| ff_hot, 1.95 V | 164.8 mV | 149.9 mV | 314.3 mV | 273.4 mV | 296.8 mV | 70.2 deg | 70.2 deg (pm_no_load_cmax) | 38.3 uA | 0.96 us | 1.2037 V | 1.2062 V | 76.8 dB |
| ss_cold, 1.5 V | 140.9 mV | 139.6 mV | 228.4 mV | 200.7 mV | 218.7 mV | 59.2 deg | 59.2 deg (pm_no_load_cmax) | 31.8 uA | 1.06 us | 1.1993 V | 1.2005 V | 76.7 dB |

The stretch row psrr_1k reads 46.6 dB at ss_hot, 38.7 dB at ff_hot and 49.1 dB at ss_cold, as in paths_6.

## Commands

```
signoff sim tests/cases/study/paths_7/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_paths_7.sim.step.ss_hot
signoff sim tests/cases/study/paths_7/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_paths_7.sim.step.ff_hot
signoff sim tests/cases/study/paths_7/trial.toml step --schematic --corner ss_cold --at vdd=1.5 -j 1 --out build/signoff/study_paths_7.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name. The decks `step_probe.cir` and `rest_point.cir` ran with ngspice in scratch folders holding the project's `.spiceinit`, the second also with the kit's ss section, `.temp` of 125 and -40, vdd=1.5 and load=10m.

## Rest point

| node or device | ff_hot, 1.95 V, no load | ss_hot, 1.5 V, 10 mA | ss_cold, 1.5 V, 10 mA |
| --- | --- | --- | --- |
| vbu, the pull-up detector's gate | 1.763 V | 0.808 V | 0.173 V |
| detector, pullup_detector | 1.24, 1.66 uA | 4.13, 4.28 uA | 2.36, 2.79 uA |
| booster_output, pullup_output, standing | 119, 76 nA | 76, 19 nA | 11 nA, 19 fA |
| ux | 1.566 V | 1.147 V | 1.152 V |

The pull-up detector now carries its design current at every corner. Its standing output current is closer to the booster's at ff_hot, which leaves VOUT only 2.5 mV above the baseline there (vout_max 1.2062 V against 1.2100 V in paths_6).

At ss_cold the keep replica of the pull-up (pullup_keep_diode over pullup_keep_follower) has the same lack of headroom. kv sits at 0.2 mV, pullup_catch's gate is at VSS, and ux rests 0.35 V below VIN with 19 fA in pullup_output, so lever 1 does nothing for the pull-up at that corner. Making the keep chain, pullup_diode and pullup_output low-threshold as well (L = 0.45 um, since the low-threshold PMOS has no bin at 0.3 um) took the overshoot at ss_cold from 228 to 220 mV in a probe of a scratch variant, but left VOUT 37 mV low at ff_hot and 0.1 mA, because the pull-up's standing current then far exceeds the booster's. That variant was not run on the benches.

## Probe

| probe figure, ff_hot, 100 pF | paths_7 |
| --- | --- |
| dips after the step | 1.0552 V at 24 ns, 1.1173 V at 66 ns, 1.1207 V at 101 ns |
| lowest ux during the step, against its rest | 1.6083 V, 1.6083 V |
| VOUT peak after the release | 1.4771 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.317 V, 0.389 V |
| VOUT 6 us after the release | 1.2179 V |

The sign rule holds as in paths_6 (section Sign rule in the probe there).

## What missed and why

The undershoot rows meet 200 mV at the three corners and 150 mV at ss_cold and, with 100 pF, at ff_hot (149.9 mV). Overshoot and train miss, for the reasons of paths_5 and paths_6. The train improves at ss_cold (274.1 to 218.7 mV, its worst now the release of the train from 0 A at 1 MHz, peak 1.419 V) and the overshoot without load capacitance at ss_hot and ss_cold by 5 and 6 mV, but the overshoot with 100 pF gets worse, at ss_cold from 194.0 to 200.7 mV and at ff_hot from 268.5 to 273.4 mV. The worst trains at ss_hot and ff_hot are the first edge from 0 A (VOUT 0.910 V) and a release from 0 A (peak 1.503 V).
