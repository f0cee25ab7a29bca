# Compensation through both output cascodes

The attempt takes CC off the gate entirely and splits it between the sources of the two output cascodes (lever 4 of the plan's section Load step), so that a falling VOUT pulls current out of the gate and a rising VOUT pushes current into it, each through a cascode into a gate that carries only the pass device's capacitance. Ten units run from VOUT to f2, the source of cascode_output, and ten from VOUT to m2, the source of a new NMOS cascode cascode_sink above mirror_output. The bottom mirror becomes a low-voltage cascode mirror (cascode_mirror above mirror_diode, both mirror gates at n1c), biased at vbn by cascode_sink_bias (9 / 0.42 um) from one finger of the folding bias. fold_sense and fold_output grow from 8 to 32 fingers so that each cascode carries 3.5 times the tail current, the pass device has 300 fingers (lever 5), and the booster is removed with all its devices, since the cascode paths replace it in both directions.

## Figures

| corner | undershoot | undershoot_cmax | overshoot | overshoot_cmax | train | pm_no_load_cmax | lowest margin | iq | settling_no_load | vout_min | vout_max | gain_heavy |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_hot, 1.5 V | 138.6 mV | 113.8 mV | 97.0 mV | 72.1 mV | 513.6 mV | 93.6 deg | 89.5 deg (pm_heavy_cload_max) | 33.8 uA | 1.53 us | 1.1929 V | 1.2039 V | 55.6 dB |
| ff_hot, 1.95 V | 130.7 mV | 108.2 mV | 93.3 mV | 69.5 mV | 408.0 mV | 92.1 deg | 89.4 deg (pm_heavy_cload_max) | 36.4 uA | 1.22 us | 1.2002 V | 1.2108 V | 67.1 dB |
| ss_cold, 1.5 V | 93.6 mV | 77.7 mV | 73.7 mV | 55.0 mV | 431.7 mV | 93.4 deg | 89.6 deg (pm_heavy_cload_max) | 31.8 uA | 0.84 us | 1.1936 V | 1.1989 V | 53.9 dB |

## Gate drive

The deck `gate_current.cir` repeats the step bench's single step at ss, 125 C, VIN 1.5 V. The current that the amplifier pulls out of the gate (cascode_sink less cascode_output) and the gate's level are as follows.

| time after the step | pull-down at the gate | gate | m2 | VOUT |
| --- | --- | --- | --- | --- |
| 0 | 0.03 uA | 0.981 V | 0.288 V | 1.200 V |
| 5 ns | 11.2 uA | 0.968 V | 0.260 V | 1.17 V |
| 10 ns | 41.8 uA | 0.888 V | 0.191 V | 1.10 V |
| 15 ns | 48.8 uA | 0.749 V | 0.181 V | 1.07 V |

The gate falls 232 mV in 15 ns on its own capacitance, where the baseline's gate only follows VOUT through CC and the booster starts at about 15 ns. Both paths follow the slope of VOUT rather than the sign of its error, as CC did on the gate, and neither has a dead zone. They are the compensation itself. The loop bench's probe between VOUT and SENSE leaves them closed, so the margins of the table are those of the outer loop with these paths inside it, and the damping of the inner loop that they close through the pass device shows only in the transients. Each path returns the charge it moved once VOUT moves back, so nothing pumps charge onto the gate as the booster did.

## What missed and why

Undershoot and overshoot meet the plan's 150 mV target at all three corners. The train row misses, and the worst trains all start from 0 A (331 to 514 mV), while the trains from 0.1 mA give 77.7 to 287.2 mV. Two mechanisms, measured on bias_5, which has the same topology (its section What missed and why), set the trains from 0 A. At no load the cascodes carry only the adaptive bias's fourth, so the pull-down current starts from a few microamperes and must grow exponentially with the drop of m2, and after each release the pass device is cut off and the adaptive bias falls further before the next edge. The paths also close a fast loop through the pass device and C_OUT that rings at ten CC units (finding DR16 of the design review). The same deck reads a rise of VOUT to 50.7 mV above its level within 3 us of the step, and the train from 0.1 mA at 2 MHz with 100 pF at ss_hot (287.2 mV) is the trace of that ringing. bias_5 therefore cuts CC to 3 + 3 units.

The folding sources cost iq (up to 36.4 uA against 25.6 uA) and gain. gain_heavy falls to 53.9 dB at ss, -40 C, VOUT at 10 mA sits up to 7 mV lower, and the stretch row psrr_1k falls to 27.4 dB at ss, 125 C.

## Pass width and the pass_half_width fault

With 300 fingers gain_heavy keeps 53.9 dB at ss, -40 C, VIN 1.5 V, and VOUT at 10 mA is 1.1936 V. The netlist `pass_half_width.spice` (150 fingers, trial `pass_half_width.toml`) gives gain_heavy 30.3 dB there, so the fault would fail the row at 40 dB. The larger folding current lowers the amplifier's gain at low gate levels, which is what catches the fault. The design was not weakened for it.

## Commands

From the project's root, for each corner and VIN of the table (ss_hot and ss_cold with vdd=1.5, ff_hot with vdd=1.95):

```
signoff sim tests/cases/study/bias_4/trial.toml step --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_4.sim.step.ss_hot
signoff sim tests/cases/study/bias_4/trial.toml loop --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_4.sim.loop.ss_hot
signoff sim tests/cases/study/bias_4/trial.toml dc --schematic --corner ss_hot --at vdd=1.5 --out build/signoff/study_bias_4.sim.dc.ss_hot
signoff sim tests/cases/study/bias_4/pass_half_width.toml loop --schematic --corner ss_cold --at vdd=1.5 --out build/signoff/study_bias_4_pass_half_width.sim.loop.ss_cold
```

The probe deck runs as `ngspice -b gate_current.cir` in a scratch folder that holds the project's `.spiceinit`.
