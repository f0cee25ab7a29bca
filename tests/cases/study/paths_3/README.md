# Attempt paths_3: the sign rule as a switch

The attempt keeps the pull-up and the I_FIX floors of paths_1 and replaces the added dead zones of paths_2 by two offset comparators on SENSE and VREF, each with a tail of I_FIX from the fixed line. Each comparator is an NMOS pair with a PMOS mirror on each side and an NMOS mirror that folds one side's current to a rail-to-rail output. Its pair has a finger ratio of 1 to 2, so it switches some n U_T ln 2 (18 to 31 mV over temperature) away from VREF, and at rest both paths are enabled. Output aout turns on booster_disable, which holds bx at VSS while SENSE lies above VREF by more than that offset, and output pout turns on pullup_disable, which holds ux at VIN while SENSE lies below VREF by more than it.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 203.2 mV | 199.0 mV | 310.0 mV | 292.9 mV | 411.2 mV | 63.7 deg | 63.7 deg (pm_no_load_cmax) | 32.5 uA | 1.19 us | 1.1999 V | 1.2016 V | 76.4 dB |
| ff_hot, 1.95 V | 195.3 mV | 183.8 mV | 363.3 mV | 270.4 mV | 403.6 mV | 61.6 deg | 61.6 deg (pm_no_load_cmax) | 36.9 uA | 0.80 us | 1.2010 V | 1.2037 V | 81.2 dB |
| ss_cold, 1.5 V | 204.9 mV | 198.9 mV | 287.9 mV | 280.1 mV | 285.4 mV | 59.1 deg | 59.1 deg (pm_no_load_cmax) | 27.7 uA | 1.07 us | 1.1991 V | 1.2001 V | 77.0 dB |

## Commands

```
signoff sim tests/cases/study/paths_3/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_paths_3.sim.step.ss_hot
signoff sim tests/cases/study/paths_3/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_paths_3.sim.step.ff_hot
signoff sim tests/cases/study/paths_3/trial.toml step --schematic --corner ss_cold --at vdd=1.5 -j 1 --out build/signoff/study_paths_3.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name. The probe deck `step_probe.cir` ran with ngspice in a scratch folder holding the project's `.spiceinit`, and `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,ux,aout,pout` read its output.

## Sign rule in the probe

| probe figure, ff_hot, 100 pF | baseline | paths_3 |
| --- | --- | --- |
| first dip, rebound, second dip | 1.0166, 1.1545, 1.0804 V | 1.0178, 1.1441, 1.0701 V |
| lowest ux during the step, against its rest | | 1.8968 V, 1.8968 V |
| VOUT peak after the release | 1.622 V | 1.4715 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.078 V, 0.366 V | 0.074 V, 0.093 V |
| VOUT 6 us after the release | 1.330 V | 1.208 V |

The booster no longer fires while VOUT falls back from above 1.2 V, and the pull-up stays off through the rebound of the step, so both findings DR15 and DR16 hold. The step still has two dips, because the rebound comes from the booster's own overcorrection, which the sign rule does not touch.

## What missed and why

The train at ff_hot falls from 745 to 404 mV, because the booster no longer pumps the gate down while VOUT is high. The undershoot is that of paths_1, and the overshoot misses as in paths_1, because the pull-up is unchanged.

The train at ss_hot rises from 341 to 411 mV (0 A, 2 MHz, no load capacitance, a minimum of 0.790 V late in the train). The deck `train_probe.cir`, the train from 0 A at 2 MHz without load capacitance at ff_hot, shows why. After each release the pull-up has parked the gate at 1.88 V, 190 mV above the level for no load, and at the next rise of the load VOUT starts from 1.48 V with the pass device off. It falls below VREF within 15 ns, since 40 pF with a load ramp of 0.1 mA/ns lose 0.5 V in 20 ns. aout falls from 1.95 V to 0.38 V only between 25 and 40 ns into the rise, when VOUT is already at 0.83 V, because the comparator's I_FIX charges the output node and the switch gate slowly. The sign rule's switch must therefore act within a few nanoseconds, and the pull-up must not leave the gate above its level for no load.
