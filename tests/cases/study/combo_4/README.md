# Faster comparator and a wider dead zone

The attempt is combo_3 with five devices changed, for three reasons. combo_3 held the booster off at the second edge of its trains because the comparator's output fell too slowly, it lowered pm_no_load_cload_max at ff_hot to 51.3 deg, and it drew 45.12 uA there.

| device | combo_3 | combo_4 |
| --- | --- | --- |
| disable_sense_load, disable_sense_copy, disable_reference_load, disable_reference_copy | 4.435 / 0.6 um | 1 / 0.6 um |
| booster_disable | 2 fingers of 1.28 / 0.6 um | 2 fingers of 0.42 / 0.15 um |
| release_sink | 2 fingers of 1 / 1 um | 1 finger of 1 / 0.5 um |
| booster_sink | 2 fingers | 3 fingers |
| fold_sense_floor, fold_output_floor | 20 fingers each | 16 fingers each |

The first three rows cut the capacitance that the comparator's 0.1 uA must charge. The mirrors' gates on as and ar shrink to a quarter, and the sink keeps its W / L on a quarter of the area. The wider booster_sink rests bx further below the threshold of booster_output, which restores the margin at no load. The narrower floors bring iq at ff_hot under 45 uA.

The floors on the folding nodes stay, narrower. The clamp of combo_3 keeps the pass device, and with it load_sense, conducting after a release, so the adaptive bias no longer collapses as it did when the floors were added. In probe runs of the trains with 20 fingers, the worst 2 MHz train from 0 A without load capacitance was 2.3 mV lower at ss_hot and 4.3 mV lower at ff_hot, and iq at ff_hot was 45.3 uA.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 128.4 mV | 108.7 mV | 119.4 mV | 94.6 mV | 268.2 mV | 89.5 deg | 88.2 deg (pm_heavy_cload_max) | 41.2 uA | 0.47 us | 1.1901 V | 1.2044 V | 51.3 dB |
| ff_hot, 1.95 V | 121.3 mV | 102.0 mV | 114.9 mV | 90.7 mV | 245.9 mV | 83.7 deg | 83.7 deg (pm_no_load_cload_max) | 44.6 uA | 0.42 us | 1.1997 V | 1.2134 V | 65.8 dB |
| ss_cold, 1.5 V | 89.9 mV | 77.9 mV | 90.7 mV | 71.7 mV | 237.1 mV | 64.7 deg | 64.7 deg (pm_no_load_cload_max) | 37.9 uA | 0.33 us | 1.1915 V | 1.1980 V | 48.2 dB |

| train from 0 A | ss_hot | ff_hot | ss_cold |
| --- | --- | --- | --- |
| 1 MHz, no load capacitance | 267.1 mV | 245.9 mV | 196.8 mV |
| 2 MHz, no load capacitance | 258.1 mV | 245.9 mV | 230.3 mV |
| 1 MHz, 100 pF | 221.8 mV | 208.9 mV | 237.1 mV |
| 2 MHz, 100 pF | 268.2 mV | 193.1 mV | 207.5 mV |

Against bias_6 the worst train falls by 121.3, 70.2 and 68.1 mV at ss_hot, ff_hot and ss_cold, and the trains from 0.1 mA stay at or below 135.1 mV. iq stays below 45 uA at every corner, and every margin is at least 64.7 deg. The wider dead zone gives back part of the booster's gain on the single step. The undershoot rows lie 0.8 to 7.8 mV above combo_3's and 1.4 to 5.6 mV below bias_6's at the hot corners. pm_no_load_cload_max at ss_cold is 5.6 deg below bias_6's, as in every attempt of this series that carries the booster's detector.

Outside the three study corners, the loop bench at ff, -40 C and VIN 1.95 V gives 78.4 deg for pm_no_load_cload_max (bias_6 78.9 deg) and at least 84.7 deg for the other margins. The startup bench gives 1.89 us at ss_cold, 0.92 us at ss_hot and 0.28 us at ff_hot against 20 us, so neither the clamp nor the release sink holds VOUT back at power-up.

## Margins with every loop opened

The margins under Figures opened only the loops through SENSE. On 2026-12-25 the loop bench ran again on a copy of `ldo.spice` with the plates of CC on VOUT moved to SENSE, probed at SENSE and on the split gate net, by `python3 -m tests.cases.study.margins` from the project's root (Loop margins of the study attempts with every loop opened, section combo_4). The table gives the lowest of the six cases at each corner, each case taken at the lower of the two probes.

| corner | lowest margin, every loop opened | case | probe | crossover | lowest margin, loops through SENSE only |
| --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 19.6 deg | pm_heavy_cload_max | both, within 0.1 deg | 52.6 MHz | 88.2 deg |
| ff_hot, 1.95 V | 13.3 deg | pm_heavy_cload_max | gate | 59.2 MHz | 83.7 deg |
| ss_cold, 1.5 V | 20.3 deg | pm_light | gate | 20.2 MHz | 64.7 deg |
| ff_cold, 1.95 V | 12.5 deg | pm_heavy_cload_max | gate | 70.2 MHz | 78.4 deg |

At 10 mA both probes read 12.5 to 26.0 deg at every corner. The crossover of 59.2 MHz at ff_hot with 100 pF is a period of 16.9 ns, against the dips about 20 ns apart under Probes.

## Probes

The deck `step_probe.cir` repeats the step bench's single step and release at ff, 125 C, VIN 1.95 V with 100 pF, and `python3 ../paths_5/probe_summary.py step_probe.txt vout,gate,bx,release,clamp` reads its output, where clamp is node cz.

| probe figure | value |
| --- | --- |
| dips after the step | seven, the first 1.1027 V at 20 ns |
| rebound after the first dip | to 1.2308 V at 31 ns |
| VOUT peak after the release | 1.2904 V |
| bx at rest, and at most while VOUT falls from its peak to 1.2 V | 0.103 V, 0.164 V |
| release at rest, and its range while VOUT falls from its peak to 1.2 V | 0.028 V, 0.040 to 1.706 V |
| cz at rest, and at least while VOUT falls from its peak to 1.2 V | 1.950 V, 0.897 V |

On the release (finding DR15) the comparator now swings to 1.706 V, and bx rises only 61 mV above its rest while VOUT falls back, against 164 to 169 mV in combo_2 and combo_3. The step still dips seven times (finding DR16). The ringing is that of bias_6, whose netlist gives six dips in the same deck, from the loop that the cascode paths close through the pass device and C_OUT. Its period of about 20 ns hardly moves with CC, as the same deck shows with combo_4's compensation units changed.

| units from VOUT to FOLD and to SINK | dips | first dip | VOUT peak after the release |
| --- | --- | --- | --- |
| 3 and 3 (combo_4) | seven | 1.1027 V at 20 ns | 1.2904 V |
| 3 and 2 | six | 1.0978 V at 21 ns | 1.2984 V |
| 2 and 2 | six | 1.0960 V at 21 ns | 1.3063 V |
| 3 and 1 | four | 1.0874 V at 21 ns | 1.3109 V |
| 1 and 1 | three | 1.0805 V at 22 ns | 1.3382 V |

Fewer units damp the ringing only by weakening the paths, at the cost of 22 mV of undershoot and 48 mV of overshoot with one unit each, and none gives a single dip.

## What missed and why

The deck `train_from_no_load.cir` runs the 1 MHz train from 0 A at ss, 125 C, VIN 1.5 V with 100 pF.

| edge | VOUT before | gate before | release before | bias_master current | cascode_sink current | lowest VOUT in the edge |
| --- | --- | --- | --- | --- | --- | --- |
| first, from steady no load | 1.2044 V | 1.107 V | 0.033 V | 0.813 uA | 8.47 uA | 1.0015 V |
| second, 0.5 us after a release | 1.1994 V | 1.106 V | 0.029 V | 0.730 uA | 8.12 uA | 0.9831 V |

At 1 MHz the state before every edge is now close to that of steady no load. The deck `train_probe.cir` runs a whole train as the step bench does, with its period and load capacitance as parameters, and writes VOUT, the gate and the comparator's output. The two worst trains at ss_hot miss for different reasons.

| train at ss_hot | worst point | state 5 ns before that edge |
| --- | --- | --- |
| 1 MHz, no load capacitance | 0.9374 V, 16 ns into the fourth edge, then a rebound to 1.3596 V | VOUT 1.2053 V, gate 1.115 V, release 0.035 V |
| 2 MHz, 100 pF | 0.9362 V, 31 ns into the ninth edge | VOUT 1.2286 V, gate 1.196 V, release 1.419 V |

Without load capacitance the first edge falls to 0.958 V and every later edge to 0.937 V, from states within 8 mV of steady no load at VOUT and the gate, so this is the response from no load itself. For 150 mV on C_OUT alone the pass device must follow the load's ramp within about 11 ns, while the gate starts 139 mV above its level at 0.1 mA (bias_5, section What missed and why) and every path starts from the currents of no load. The booster then overcorrects, and the rebound alone would miss the plan's 150 mV by 5 mV. With 100 pF and 2 MHz, VOUT is still 24 mV above its level 0.25 us after each release, so the comparator holds the booster off, as the sign rule says it must. In probe runs with release_sink at two and three fingers, the 2 MHz train with 100 pF at ss_hot gave 268.9 and 277.3 mV, so a stronger sink does not bring VOUT under the comparator's threshold sooner. The train row therefore misses for two reasons that these additions do not reach. Every path starts slowly from the bias of no load, and the sign rule's comparator cannot turn round between edges 0.25 us apart.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/combo_4/trial.toml step --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_4.sim.step.ss_hot
signoff sim tests/cases/study/combo_4/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_4.sim.loop.ss_hot
signoff sim tests/cases/study/combo_4/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 -j 1 --out build/signoff/study_combo_4.sim.dc.ss_hot
```

The further runs were these.

```
signoff sim tests/cases/study/combo_4/trial.toml loop --schematic --corner ff_cold --at vdd=1.95 -j 1 --out build/signoff/study_combo_4.sim.loop.ff_cold
signoff sim tests/cases/study/combo_4/trial.toml startup --schematic --corner ss_cold,ff_hot,ss_hot -j 2 --out build/signoff/study_combo_4.sim.startup
```

The probe decks run as `ngspice -b step_probe.cir`, `ngspice -b train_from_no_load.cir` and `ngspice -b train_probe.cir` in a scratch folder that holds the project's `.spiceinit` and a copy of `ldo.spice`. `train_probe.cir` ran with period=1u and cload=1f and with period=0.5u and cload=100p.
