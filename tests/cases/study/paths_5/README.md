# Attempt paths_5: faster output stages and a pull-up below unity through CC

The attempt keeps paths_4 and changes two things. The output stages of both paths (diode, output, catch and their replicas) move from L = 0.6 to 0.3 um, which halves the gate area that a detector current must charge for the same strength. The pull-up output is cut from 16 to 6 fingers, which brings the pull-up's loop through CC onto VOUT from about 1.3 to about 0.5 without load capacitance (paths_4, section What missed and why), so that a firing pull-up dies out when the release's drive ends instead of running the gate to VIN.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 177.1 mV | 170.8 mV | 295.7 mV | 275.9 mV | 295.5 mV | 64.6 deg | 64.6 deg (pm_no_load_cmax) | 35.8 uA | 1.06 us | 1.2012 V | 1.2042 V | 74.1 dB |
| ff_hot, 1.95 V | 170.0 mV | 158.7 mV | 328.4 mV | 300.4 mV | 302.1 mV | 64.1 deg | 64.1 deg (pm_no_load_cmax) | 38.9 uA | 0.62 us | 1.2036 V | 1.2089 V | 76.8 dB |
| ss_cold, 1.5 V | 170.0 mV | 167.5 mV | 241.3 mV | 213.8 mV | 265.8 mV | 59.2 deg | 59.2 deg (pm_no_load_cmax) | 31.6 uA | 1.08 us | 1.1994 V | 1.2007 V | 76.5 dB |

## Commands

```
signoff sim tests/cases/study/paths_5/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_paths_5.sim.step.ss_hot
signoff sim tests/cases/study/paths_5/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_paths_5.sim.step.ff_hot
signoff sim tests/cases/study/paths_5/trial.toml step --schematic --corner ss_cold --at vdd=1.5 -j 1 --out build/signoff/study_paths_5.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name. The probe deck `step_probe.cir` ran with ngspice in a scratch folder holding the project's `.spiceinit`, and `python3 probe_summary.py step_probe.txt vout,gate,bx,ux,aout,pout` read its output. The script counts the dips of VOUT in the 2 us after the step (minima below 1.19 V with a rise of at least 5 mV between them) and reports the paths' nodes while VOUT falls from its peak after the release to 1.2 V.

| probe figure, ff_hot, 100 pF | paths_5 |
| --- | --- |
| first dip, rebound, second dip | 1.0464, 1.1413, 1.0886 V |
| lowest ux during the step, against its rest | 1.6156 V, 1.6156 V |
| VOUT peak after the release | 1.5040 V, 485 ns after its start |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.316 V, 0.283 V |
| VOUT 6 us after the release | 1.2287 V |

## What missed and why

The undershoot improves at every corner and the overshoot without load capacitance comes back from paths_4's runaway. The train improves at ff_hot and ss_cold (302 and 266 mV). Overshoot and train still miss everywhere.

At ss_hot and ss_cold VIN is 1.5 V, and a release that is not caught within some 40 ns takes VOUT to VIN, which sets the overshoot near 300 mV. The pull-up with 6 fingers is too weak to catch it. The deck `release_probe.cir` of paths_6, which has the same pull-up, shows at ss_hot ux leaving its rest of 1.18 V at once and reaching 0.72 V 60 ns into the release, but the gate rises only from 0.62 to 0.69 V by 50 ns, almost all of it coupled through CC, and reaches 0.90 V at 100 ns, when VOUT is at 1.43 V. A stronger pull-up fires no earlier and runs away through CC. At ss_hot the same deck gave 334 mV with 10 fingers on paths_6 and 365 mV with 16 fingers on the output stages of paths_5, both scratch variants of the netlists.

The worst train at ss_hot is the first edge from 0 A (VOUT 0.909 V 18 ns into the ramp), which the release paths cannot help. At no load the pass device carries the string's 15 uA, and without load capacitance the ramp alone takes VOUT down about 125 mV in the first 10 ns, before a path can act. The worst trains at ff_hot and ss_cold are releases (peaks of 1.511 and 1.467 V).

The booster does not cause the slow return after the release. bx stays below its rest while VOUT falls, and the gate sits at 1.67 to 1.73 V, the top of the amplifier's output at ff_hot. VOUT falls at about 0.06 V/us where the string alone would give 0.11 V/us into 140 pF, so the pass device still supplies some 7 uA there. The standing output currents leave VOUT 5 mV above the baseline at ff_hot (vout_max 1.2089 V).
