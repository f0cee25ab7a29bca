# Baseline of the load-step study

The netlist is the signed-off schematic netlist, copied unchanged, so that every attempt of the study is compared with the same runs. The booster pulls the gate down through its dead zone, and nothing but the amplifier pulls it up.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 206.0 mV | 200.7 mV | 297.8 mV | 297.5 mV | 341.4 mV | 64.1 deg | 64.1 deg (pm_no_load_cmax) | 24.2 uA | 0.81 us | 1.1999 V | 1.2016 V | 76.4 dB |
| ff_hot, 1.95 V | 198.0 mV | 185.0 mV | 465.5 mV | 421.0 mV | 745.3 mV | 62.0 deg | 62.0 deg (pm_no_load_cmax) | 25.6 uA | 0.94 us | 1.2010 V | 1.2037 V | 81.2 dB |
| ss_cold, 1.5 V | 195.4 mV | 190.5 mV | 289.4 mV | 281.5 mV | 293.5 mV | 59.1 deg | 59.1 deg (pm_no_load_cmax) | 23.0 uA | 1.06 us | 1.1991 V | 1.2001 V | 77.0 dB |

The worst train at ss_hot and ss_cold is the one from 0 A, and its figure is the same at 1 and 2 MHz, because it is the undershoot of the first edge from no load. At ff_hot every train from 0 A pumps VOUT up to about 1.95 V (740 to 745 mV).

## Commands

The runs were made from the project's root. At ss_hot and ss_cold the command ran the rows of both VIN, and the table keeps VIN 1.5 V.

```
signoff sim tests/cases/study/baseline/trial.toml step --schematic --corner ss_hot -j 1 --out build/signoff/study_baseline.sim.step.ss_hot
signoff sim tests/cases/study/baseline/trial.toml step --schematic --corner ff_hot --at vdd=1.95 -j 1 --out build/signoff/study_baseline.sim.step.ff_hot
signoff sim tests/cases/study/baseline/trial.toml step --schematic --corner ss_cold -j 1 --out build/signoff/study_baseline.sim.step.ss_cold
```

The loop and dc benches ran with the same arguments, with `loop` or `dc` in place of `step` and in the folder's name.

## Probe of the release and the step

The deck `step_probe.cir` in this folder repeats the step bench's single step and release at ff, 125 C, VIN 1.95 V with 100 pF, and `../paths_5/probe_summary.py` reads its output. It gives the two findings of the design review that the study answers.

| probe figure | value |
| --- | --- |
| first dip after the 0.1 to 10 mA step | 1.0166 V, 27 ns into the ramp |
| rebound | to 1.1545 V at 43 ns |
| second dip | 1.0804 V at 101 ns |
| bx at rest before the release | 0.078 V |
| bx while VOUT falls from above 1.2 V after the release | up to 0.366 V |
| VOUT peak after the release | 1.622 V |
| VOUT 6 us after the release | 1.330 V |

The booster fires while VOUT falls back from 1.62 V, because it reacts to any fall of SENSE, and VOUT is still 130 mV high 6 us after the release. Most of that slow return comes from the height of the peak, since with the booster held off the gate still tops out at 1.72 to 1.73 V and the pass device keeps leaking (attempt paths_5, section What missed and why).
