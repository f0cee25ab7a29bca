# Attempt paths_4: mirror nodes held near threshold

The attempt is lever 1 of the plan on top of paths_3. Each path's output node now rests near the threshold of its output device instead of at a rail. A source follower (booster_catch, an NMOS from VIN into bx, and pullup_catch, a PMOS from ux to VSS) takes the dead zone's excess current, and its gate comes from a replica of the output diode and the follower (booster_keep_*, pullup_keep_*) fed with a third of the master current plus a fifth of I_FIX. The output diodes then carry a few nanoamperes, and a detector current only has to move its node by a few n U_T. The detector mirrors were cut (detector_load and booster_copy from 12 to 4 fingers, pullup_detector_load and pullup_copy from 4 to 1), and each clamp was cut to a quarter with a current source from the adaptive bias and I_FIX carrying the rest, so that the detector rather than the clamp takes most of the capacitor's current.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 185.5 mV | 178.6 mV | 367.2 mV | 253.6 mV | 462.2 mV | 64.3 deg | 64.3 deg (pm_no_load_cmax) | 35.8 uA | 1.07 us | 1.2010 V | 1.2028 V | 75.5 dB |
| ff_hot, 1.95 V | 180.0 mV | 168.0 mV | 345.5 mV | 245.5 mV | 432.2 mV | 63.2 deg | 63.2 deg (pm_no_load_cmax) | 38.9 uA | 0.66 us | 1.2022 V | 1.2053 V | 79.5 dB |
| ss_cold, 1.5 V | 168.8 mV | 166.2 mV | 411.2 mV | 198.2 mV | 447.8 mV | 59.1 deg | 59.1 deg (pm_no_load_cmax) | 31.6 uA | 1.08 us | 1.1994 V | 1.2006 V | 76.7 dB |

## Commands

```
signoff sim tests/cases/study/paths_4/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_paths_4.sim.step.ss_hot
signoff sim tests/cases/study/paths_4/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_paths_4.sim.step.ff_hot
signoff sim tests/cases/study/paths_4/trial.toml step --schematic --corner ss_cold --at vdd=1.5 -j 1 --out build/signoff/study_paths_4.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name. The probe deck `step_probe.cir` ran with ngspice in a scratch folder holding the project's `.spiceinit`, and `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,ux,aout,pout` read its output.

## Rest point and sign rule

The deck `rest_point.cir` gives the rest point. At ff_hot, VIN 1.95 V and no load, bx rests at 0.255 V and ux at 1.509 V (VIN - 0.44 V). The output diodes carry 3.5 and 2.6 nA, booster_output 69 nA and pullup_output 40 nA, and the catches 0.80 and 1.23 uA. The difference of the two standing output currents is what the amplifier has to supply, and it moves VOUT by 1 to 2 mV (dc bench, against the baseline). With 16 catch fingers instead of one (a scratch variant of this netlist in the same decks), the standing currents were about 0.7 uA, and VOUT sat 15 mV high at ss_hot and 10 mA, because the diode's current grows with the catch's width over the excess current, which the copy's drain-induced barrier lowering sets. The margins are those of the baseline within 1.2 deg, since the catch takes nearly all of a detector's small-signal current, which leaves each path a gain K of 0.03 to 0.07 instead of 16.

| probe figure, ff_hot, 100 pF | paths_4 |
| --- | --- |
| first dip, rebound, second dip | 1.0354, 1.1415, 1.0859 V |
| lowest ux during the step, against its rest | 1.4878 V, 1.4878 V |
| VOUT peak after the release | 1.4475 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.301 V, 0.275 V |
| VOUT back within 6 mV after the release | 5.34 us |

## What missed and why

The undershoot now meets 200 mV at the three corners (185.5, 180.0 and 168.8 mV), since bx starts from 0.25 to 0.32 V. The overshoot without load capacitance and the train get worse, 367 to 411 mV and 432 to 462 mV.

The cause is a loop that the pull-up closes through CC onto VOUT itself. A current that raises the gate by dV_G pushes VOUT up by CC / (CC + C_OUT) dV_G, 31% with 40 pF, which the detector sees as a further rise of SENSE. The loop gain is about K (0.8 C_p) CC / ((CC + C_OUT)(C_gate + CC C_OUT / (CC + C_OUT))), some 1.3 for K = 16, C_p = 5.5 pF and about 4 pF of gate without load capacitance, so once the pull-up fires it runs until the gate reaches VIN. In the deck `release_probe.cir` (ss_hot, no load capacitance) the gate rose from 0.79 to 1.48 V between 85 and 185 ns after the release's start, and VOUT went on from 1.36 to 1.568 V, 68 mV above VIN, after the pass device had turned off at a gate of about 1.0 V. With 100 pF the loop gain falls to about 0.4, and the overshoot with 100 pF improves (245.5 to 253.6 mV). The worst trains are again releases from a gate parked at VIN: at ss_hot the lowest VOUT, 0.741 V, comes at a late rise of the train from 0 A at 1 MHz.
