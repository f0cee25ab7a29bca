# Attempt paths_6: narrower dead zones

The attempt keeps paths_5 and cuts both dead zones from twice to one and a half times the detectors' rest current (booster_sink 6 fingers and booster_sink_floor 3, pullup_source 6 and pullup_source_floor 6), so that each path starts at a smaller slope of SENSE. The replicas that hold the mirror nodes near threshold are widened from 8 to 16 fingers, which halves their current a finger and keeps the standing output currents near those of paths_5 although the excess that the catches take has halved.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 172.8 mV | 163.8 mV | 296.6 mV | 261.8 mV | 293.8 mV | 64.8 deg | 64.8 deg (pm_no_load_cmax) | 34.6 uA | 0.44 us | 1.2008 V | 1.2035 V | 74.8 dB |
| ff_hot, 1.95 V | 165.2 mV | 150.4 mV | 312.5 mV | 268.5 mV | 291.8 mV | 69.2 deg | 69.2 deg (pm_no_load_cmax) | 37.7 uA | 0.96 us | 1.2040 V | 1.2100 V | 76.9 dB |
| ss_cold, 1.5 V | 140.9 mV | 139.6 mV | 234.3 mV | 194.0 mV | 274.1 mV | 59.1 deg | 59.1 deg (pm_no_load_cmax) | 30.6 uA | 1.06 us | 1.1993 V | 1.2005 V | 76.7 dB |

The loop bench also prints psrr_1k, a stretch row of 40 dB. It falls from 49.9 dB in the baseline to 38.1 dB at ff_hot, 46.3 dB at ss_hot and 49.1 dB at ss_cold (paths_5: 43.0, 46.4 and 47.9 dB), so the held mirror nodes carry supply ripple onto the gate. This was not analysed further.

Outside the three study corners, the loop bench at ff_cold, VIN 1.95 V (the baseline's worst margin) gives 57.8 deg for pm_no_load_cmax and at least 73.6 deg for the other margins, and the startup bench gives 10.78 us at ss_cold, 1.43 us at ss_hot and 0.19 us at ff_hot against 20 us. The mc bench at ss_hot with 40 samples keeps every sample in the window, with a spread of 1.87 mV at no load and 1.53 mV at 10 mA (one sigma).

## Commands

```
signoff sim tests/cases/study/paths_6/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_paths_6.sim.step.ss_hot
signoff sim tests/cases/study/paths_6/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_paths_6.sim.step.ff_hot
signoff sim tests/cases/study/paths_6/trial.toml step --schematic --corner ss_cold --at vdd=1.5 -j 1 --out build/signoff/study_paths_6.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name. The further runs were these.

```
signoff sim tests/cases/study/paths_6/trial.toml loop --schematic --corner ff_cold --at vdd=1.95 -j 1 --out build/signoff/study_paths_6.sim.loop.ff_cold
signoff sim tests/cases/study/paths_6/trial.toml startup --schematic --corner ss_cold,ff_hot,ss_hot -j 2 --out build/signoff/study_paths_6.sim.startup
signoff sim tests/cases/study/paths_6/trial.toml mc --schematic --corner ss_hot --samples 40 -j 3 --out build/signoff/study_paths_6.sim.mc.ss_hot
```

The probe deck `step_probe.cir` ran with ngspice in a scratch folder holding the project's `.spiceinit`, and `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,ux,aout,pout` read its output.

## Rest point

The deck `rest_point.cir` gives the first column. The second comes from the same deck with the kit's ss section, vdd=1.5 and load=10m.

| node or device | ff_hot, 1.95 V, no load | ss_hot, 1.5 V, 10 mA |
| --- | --- | --- |
| bx | 0.273 V | 0.315 V |
| ux | 1.666 V | 1.180 V |
| booster_output, standing | 120 nA | 76 nA |
| pullup_output, standing | 11 nA | 9 nA |
| booster_catch | 0.18 uA | 1.61 uA |
| pullup_catch | 0.54 uA | 2.95 uA |
| detector, pullup_detector | 1.24, 1.23 uA | 4.13, 3.12 uA |
| vbu, the pull-up detector's gate | 0.462 V | 0.012 V |

The 110 nA by which the booster's standing current exceeds the pull-up's at ff_hot leaves VOUT 6 mV above the baseline there (vout_max 1.2100 against 1.2037 V). At ss_hot and 10 mA the pull-up's replica has run out of headroom. Two PMOS diodes with body effect take all but 12 mV of VIN, pullup_replica_floor works in its linear region, and the pull-up detector carries 3.1 uA where the booster's carries 4.1 uA. Tying the body of pullup_replica_upper and pullup_detector to their sources gave no gain in the probes (overshoot 299, 325 and 244 mV at ss_hot, ff_hot and ss_cold without load capacitance, against 297, 313 and 234 mV), since the wells add capacitance at sp.

## Sign rule in the probe

| probe figure, ff_hot, 100 pF | baseline | paths_6 |
| --- | --- | --- |
| dips after the step | 1.0166 V at 27 ns, 1.0804 V at 101 ns | 1.0551 V at 24 ns, 1.1176 V at 66 ns, 1.1210 V at 101 ns |
| rebound after the first dip | to 1.1545 V at 43 ns | to 1.1564 V at 40 ns |
| lowest ux during the step, against its rest | | 1.6433 V, 1.6433 V |
| VOUT peak after the release | 1.622 V | 1.4725 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.078 V, 0.366 V | 0.317 V, 0.382 V |
| VOUT 6 us after the release | 1.330 V | 1.2186 V |

The pull-up stays off through the rebound (finding DR16). The booster stays disabled, with bx at 0.02 V, while VOUT falls from its peak to about 1.24 V, and comes back only when the comparator releases it at 1.24 V. The comparator's offset of n U_T ln 2 is some 31 mV at 125 C, and its output needs tens of nanoseconds. bx then returns to its rest level and overshoots it by 65 mV while VOUT is between 1.24 and 1.22 V, so the booster is enabled slightly above VREF, not 20 mV below it as the plan's rule says (finding DR15 holds only in that sense). The step now counts three dips. In paths_5 and paths_6 alike the booster fires again from about 60 ns into the ramp (bx 0.5 to 0.6 V), and in paths_6 it fires sooner and splits the second dip in two, both shallower than the baseline's second.

## What missed and why

The undershoot meets 200 mV everywhere, and the plan's 150 mV at ss_cold (140.9 and 139.6 mV) and nearly with 100 pF at ff_hot (150.4 mV). Overshoot and train miss at all three corners, for the reasons given in paths_5. At VIN 1.5 V a release not caught within about 40 ns takes VOUT to VIN (296.6 mV at ss_hot), and a pull-up strong enough to catch it runs away through CC. The worst train at ss_hot is the first edge from 0 A (VOUT 0.910 V 18 ns into the ramp), and those at ff_hot and ss_cold are releases of the trains from 0 A (peaks of 1.502 and 1.475 V).

A narrower dead zone than one and a half was tried on scratch variants of this netlist in the deck `release_probe.cir` and its copy at ff_hot (1.25 with a 10-finger pull-up: 332 mV of overshoot at ss_hot), as was a pull-up biased from I_FIX alone, which lowers its threshold at 10 mA but slows its mirror (350 mV at ff_hot against 313 mV). Neither helped.

## Lever 2

The plan's second lever, output devices whose gates are driven from SENSE through coupling capacitors with no mirror between, was not built. A device referred to a rail has the wrong sign for it. A falling SENSE coupled onto the gate of an NMOS from GATE to VSS turns it off, and a rising SENSE coupled onto a PMOS from VIN turns it off. A device with its source on GATE has the right sign, but the gate follows VOUT through CC. In `release_probe.cir` at ss_hot, VOUT fell 82 mV in the first 9 ns of the step and the gate 74 mV, a ratio of 0.90, and on the release the ratio was 0.92. Such a device would see only about a tenth of the error, less the divider of its own coupling capacitor.
