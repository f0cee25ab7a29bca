# Attempt paths_1: a pull-up of the booster's form

A pull-up path mirrors the booster. A PMOS common-gate detector (pullup_detector, gate from the PMOS replica pullup_replica_upper over pullup_replica_lower) has its source sp coupled to SENSE through Cpullup (3 MiM units, 5.5 pF) and clamped by the PMOS diode pullup_clamp. Its current is copied by the NMOS pair pullup_detector_load and pullup_copy to node ux, where pullup_source pushes twice the detector's rest current (the dead zone) before pullup_diode and the 16 fingers of pullup_output (PMOS, 3.03 / 0.6 um) pull the gate up. A fixed line (fixed_source into fixed_diode) carries I_FIX and floors the bias and dead-zone currents of both paths, because the adaptive bias falls to about a seventh once a release cuts the pass device off.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 203.2 mV | 199.0 mV | 310.0 mV | 292.9 mV | 376.9 mV | 63.7 deg | 63.7 deg (pm_no_load_cmax) | 28.6 uA | 1.19 us | 1.1999 V | 1.2016 V | 76.4 dB |
| ff_hot, 1.95 V | 195.3 mV | 183.8 mV | 360.9 mV | 269.2 mV | 797.7 mV | 61.6 deg | 61.6 deg (pm_no_load_cmax) | 32.5 uA | 0.76 us | 1.2010 V | 1.2037 V | 81.2 dB |
| ss_cold, 1.5 V | 204.9 mV | 199.0 mV | 287.9 mV | 280.1 mV | 292.4 mV | 59.2 deg | 59.2 deg (pm_no_load_cmax) | 24.7 uA | 1.07 us | 1.1991 V | 1.2001 V | 77.0 dB |

## Commands

```
signoff sim tests/cases/study/paths_1/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_paths_1.sim.step.ss_hot
signoff sim tests/cases/study/paths_1/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_paths_1.sim.step.ff_hot
signoff sim tests/cases/study/paths_1/trial.toml step --schematic --corner ss_cold --at vdd=1.5 -j 1 --out build/signoff/study_paths_1.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name. The probe deck `step_probe.cir` ran with ngspice in a scratch folder holding the project's `.spiceinit`.

## Probe

| probe figure, ff_hot, 100 pF | baseline | paths_1 |
| --- | --- | --- |
| first dip, rebound, second dip | 1.0166, 1.1545, 1.0804 V | 1.0178, 1.1437, 1.0699 V |
| lowest ux during the step, against its rest | | 1.8709 V, 1.8968 V |
| VOUT peak after the release | 1.622 V | 1.4703 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.078 V, 0.366 V | 0.074 V, 0.132 V |
| VOUT 6 us after the release | 1.330 V | 1.2094 V |

With the floor from I_FIX the booster's sink no longer shrinks with the adaptive bias after the release, and bx stays below the threshold of booster_output while VOUT falls back. The probe ran `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,ux,sb,sp` on the deck's output.

## What missed and why

Every step row still misses. The pull-up lowers the release's overshoot only at ff_hot (465 to 361 mV without load capacitance, 421 to 269 mV with 100 pF), and the undershoot moves by less than 3 mV, since the booster is unchanged apart from its floor.

The pull-up fires late. In the deck `step_probe.cir` (ff_hot, 100 pF), ux has fallen only 50 mV from its rest level of 1.89 V 40 ns into the release ramp, and it passes 1.63 V at 70 ns and 1.11 V at 90 ns, when VOUT has already risen 170 mV. The dead zone is crossed only when the detector carries twice its rest current, and half of the current that Cpullup draws goes into the clamp, so the VOUT slope must exceed roughly I_r / (0.5 C_p) before ux moves at all. The slope grows only gradually along the 100 ns ramp. Node ux then has to fall about 0.45 V from VIN before pullup_output conducts.

The train gets worse at ff_hot (745 to 798 mV, 0 A at 2 MHz without load capacitance). The deck `train_probe.cir` repeats that train and shows the mechanism of finding B1 unchanged. At every rise of the load, with VOUT between 1.44 and 1.90 V, the booster fires (bx 0.57 to 0.58 V) and pulls the gate from about 1.87 to 1.15 V, since it reacts to any fall of SENSE. The pull-up restores only part of that charge at the next release, and the peaks of VOUT climb by 80 to 120 mV a period to 2.0 V. A pull-up without the sign rule therefore does not stop the pumping.
