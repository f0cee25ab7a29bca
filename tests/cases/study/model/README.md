# Transient-path levers in the load-step model

The two-node model of Load-step model (sections Elements, Chosen design and Agreement with the step bench) ran today's design and seventeen variants of its transient paths, the levers of jurycell-ldo architecture (sections The regulator and Load step), at ss_hot (ss, 125 C, VIN 1.5 V), ff_hot (ff, 125 C, VIN 1.95 V) and ss_cold (ss, -40 C, VIN 1.5 V), each with 0 and 100 pF of load capacitance. Every variant starts from the regulator that the design command builds from the schematic at each corner, and the load train ran for today's design and the pull-up variants.

## Command

```
python -m tests.cases.study.model.levers
python -m tests.cases.study.model.levers --train
```

The first runs the 0.1 to 10 mA step, the 10 to 0 mA release and the loop gain at no load, and took 1 min 42 s. The second runs the trains and took 8.6 and 9.3 min in two halves (`--train` with the variant names as arguments). Each uses three processes, one per corner, and each process takes the operating points at 0.1 mA, 10 mA and 0 mA and the booster's node curves from ngspice before it runs the model. `--netlist` names another regulator netlist. The figures below come from a copy of the built regulator netlist that matched it before and after the runs, and the today row repeats the design command's twelve figures.

## Variants

| variant | change from today's design |
| --- | --- |
| today | none |
| pull_up | a pull-up that mirrors the booster, rising, with its C_b, K, standing current and mirror node |
| pull_up_gain_0.5, pull_up_gain_2 | the pull-up with K halved or doubled |
| pull_up_coupling_0.5, pull_up_coupling_2 | the pull-up with C_b halved or doubled |
| dead_zone_20mv | booster_sink scaled at each operating point so that the dead zone equals the copy's rise after a fast 20 mV fall of SENSE |
| pull_up_dead_zone_20mv | that booster with its mirrored pull-up |
| mirror_capacitance_0.5, mirror_capacitance_0.25 | the capacitance of bx scaled, and with it the charge from rest to turn-on |
| gain_2, gain_4 | the booster's K doubled or quadrupled |
| mirror_capacitance_0.25_gain_2 | both of the above |
| standing_quarter_sink, standing_half_sink | booster_sink lowered until booster_output carries a quarter or half of the amplifier's sink limit at rest |
| standing_half_sink_gain_2 | the latter with K doubled |
| fingers_300, fingers_250 | a pass device of 300 or 250 fingers in place of 400 |

K changes through the current of booster_diode rather than booster_output, so that bx keeps the output device's gate load. The dead zone comes out at 1.52 at all three corners for dead_zone_20mv, against 1.61, 1.28 and 2.73 today at 0.1 mA. In the standing variants the copy's rest current exceeds the sink's, so booster_diode conducts at rest and bx sits at its threshold. booster_output then carries 1.3, 1.5 and 1.1 uA (quarter) and 2.7, 3.0 and 2.2 uA (half) at 0.1 mA at ss_hot, ff_hot and ss_cold, and the model balances that current exactly, as a matched pull-up would.

## Results

Each cell gives the figure at 0 pF and at 100 pF in mV. A figure marked \* is one where the gate rose above VIN before VOUT reached it. The model has no rail at the gate, so such a figure includes a push through CC that the circuit cannot make. A figure above 1000 mV is shown as > 1000.

Undershoot, 0.1 to 10 mA in 100 ns:

| variant | ss_hot | ff_hot | ss_cold |
| --- | --- | --- | --- |
| today | 188.4 / 183.4 | 179.1 / 166.5 | 170.1 / 167.2 |
| pull_up | 187.1 / 182.8 | 177.5 / 165.8 | 170.1 / 167.2 |
| pull_up_gain_0.5 | 187.1 / 182.8 | 177.5 / 165.8 | 170.1 / 167.2 |
| pull_up_gain_2 | 187.1 / 182.8 | 177.5 / 165.8 | 170.1 / 167.2 |
| pull_up_coupling_0.5 | 187.6 / 183.0 | 178.0 / 166.0 | 170.1 / 167.2 |
| pull_up_coupling_2 | 186.6 / 182.5 | 177.0 / 165.6 | 170.1 / 167.2 |
| dead_zone_20mv | 187.5 / 182.1 | 181.6 / 171.3 | 143.9 / 152.1 |
| pull_up_dead_zone_20mv | 186.3 / 181.5 | 179.8 / 170.7 | 143.5 / 151.7 |
| mirror_capacitance_0.5 | 174.5 / 170.1 | 166.1 / 154.7 | 167.9 / 165.1 |
| mirror_capacitance_0.25 | 166.2 / 163.3 | 157.7 / 148.8 | 166.9 / 164.2 |
| gain_2 | 187.4 / 176.0 | 176.5 / 157.4 | 160.3 / 159.5 |
| gain_4 | 187.6 / 172.5 | 177.6 / 153.0 | 149.5 / 159.0 |
| mirror_capacitance_0.25_gain_2 | 159.7 / 147.0 | 151.2 / 131.1 | 156.6 / 153.4 |
| standing_quarter_sink | 169.3 / 160.7 | 164.0 / 150.2 | 123.7 / 129.0 |
| standing_half_sink | 167.8 / 159.2 | 162.4 / 148.8 | 122.5 / 127.8 |
| standing_half_sink_gain_2 | 163.6 / 145.9 | 158.1 / 134.9 | 119.4 / 119.4 |
| fingers_300 | 187.7 / 183.1 | 178.2 / 165.8 | 173.2 / 170.3 |
| fingers_250 | 187.8 / 183.3 | 177.9 / 165.6 | 175.8 / 173.0 |

Overshoot, 10 to 0 mA in 100 ns, and the phase margin at 0 mA with 100 pF at ss_hot, ff_hot and ss_cold:

| variant | ss_hot | ff_hot | ss_cold | margin at 0 mA, 100 pF |
| --- | --- | --- | --- | --- |
| today | 269.9 / 269.6 | 451.4 / 401.4 | 264.0 / 262.0 | 64.7, 61.9, 59.6 deg |
| pull_up | > 1000 \* / 225.2 | > 1000 \* / 199.2 | 293.8 / 217.0 | 64.1, 61.4, 59.0 deg |
| pull_up_gain_0.5 | 283.2 / 256.1 | 328.6 \* / 226.5 | 255.2 / 237.3 | 64.1, 61.4, 59.0 deg |
| pull_up_gain_2 | > 1000 \* / 218.1 | > 1000 \* / 197.8 \* | > 1000 \* / 212.1 | 64.1, 61.4, 59.0 deg |
| pull_up_coupling_0.5 | 276.2 / 265.7 | 329.7 / 272.2 | 260.1 / 261.6 | 64.4, 61.7, 59.3 deg |
| pull_up_coupling_2 | > 1000 \* / 209.0 \* | > 1000 \* / 232.3 \* | > 1000 \* / 198.7 | 63.7, 61.1, 58.7 deg |
| dead_zone_20mv | 269.9 / 269.6 | 451.4 / 401.4 | 264.0 / 262.0 | 64.7, 61.9, 59.6 deg |
| pull_up_dead_zone_20mv | > 1000 \* / 218.4 | > 1000 \* / 211.6 | 368.1 / 182.6 | 64.1, 61.3, 59.0 deg |
| mirror_capacitance_0.5 | 269.9 / 269.6 | 451.4 / 401.4 | 264.0 / 262.0 | 64.7, 61.9, 59.6 deg |
| mirror_capacitance_0.25 | 269.9 / 269.6 | 451.4 / 401.4 | 264.0 / 262.0 | 64.7, 62.0, 59.6 deg |
| gain_2 | 269.9 / 269.6 | 451.4 / 401.4 | 264.0 / 262.0 | 64.7, 61.9, 59.6 deg |
| gain_4 | 269.9 / 269.6 | 451.4 / 401.4 | 264.0 / 262.0 | 64.7, 61.9, 59.6 deg |
| mirror_capacitance_0.25_gain_2 | 269.9 / 269.6 | 451.4 / 401.4 | 264.0 / 262.0 | 64.7, 62.0, 59.6 deg |
| standing_quarter_sink | 269.8 / 269.4 | 437.4 / 383.4 | 263.5 / 260.2 | 70.6, 69.1, 71.9 deg |
| standing_half_sink | 269.8 / 269.2 | 424.6 / 367.2 | 262.9 / 257.4 | 59.7, 54.9, 67.3 deg |
| standing_half_sink_gain_2 | 269.8 / 269.2 | 709.7 / 367.1 | 262.9 / 257.3 | 31.0, 29.3, 35.7 deg |
| fingers_300 | 269.9 / 269.6 | 455.7 / 405.5 | 264.4 / 262.7 | 64.4, 61.7, 59.9 deg |
| fingers_250 | 270.0 / 269.7 | 460.9 / 410.4 | 264.8 / 263.5 | 64.3, 61.4, 60.0 deg |

Worst train deviation from the level at the low current, over low currents of 0 and 0.1 mA at 1 and 2 MHz:

| variant | ss_hot | ff_hot | ss_cold |
| --- | --- | --- | --- |
| today | 310.3 / 290.9 | 724.8 / 724.8 | 274.3 / 274.3 |
| pull_up | > 1000 \* / 493.1 \* | > 1000 \* / 654.2 \* | > 1000 \* / 265.5 |
| pull_up_gain_0.5 | 383.0 \* / 290.0 | 848.7 \* / 658.1 | 279.5 / 272.7 |
| pull_up_gain_2 | > 1000 \* / > 1000 \* | > 1000 \* / > 1000 \* | > 1000 \* / > 1000 |
| pull_up_coupling_0.5 | 359.9 \* / 290.4 | 906.8 \* / 671.8 | 282.9 / 273.9 |
| pull_up_coupling_2 | > 1000 \* / > 1000 \* | > 1000 \* / > 1000 \* | > 1000 \* / > 1000 \* |
| pull_up_dead_zone_20mv | > 1000 \* / 478.0 \* | > 1000 \* / 439.8 \* | > 1000 \* / 266.2 |


Every worst train figure came from a low current of 0 mA.

## Reading

Undershoot moves with the booster's speed and strength only. A quarter of bx's capacitance takes 18 to 22 mV off at the hot corners and 3 mV at ss_cold, a doubled K helps mostly with 100 pF and at ss_cold, and the two together give 131 to 160 mV. Holding bx at the diode's threshold with a standing current is the strongest single lever at ss_cold (170 to 124 mV with a quarter of the sink limit) and gives 150 to 169 mV at the hot corners. With a quarter of the sink limit it also raises the margin at no load from 60 to 65 deg to 69 to 72 deg, with half it lowers the margin at ss_hot and ff_hot to 60 and 55 deg, and with half and K doubled it leaves 29 to 36 deg. A dead zone set to 20 mV narrows today's at ss_cold and widens it at ff_hot, so it helps ss_cold by 15 to 26 mV and costs ff_hot 2 to 5 mV. The pull-up and a smaller pass device leave the undershoot within 2 mV at the hot corners, while 300 and 250 fingers add 3 to 6 mV at ss_cold and 4 to 10 mV of overshoot at ff_hot. No variant reaches 150 mV at every corner even in the model. The lowest worst case is 159.7 mV (a quarter of bx's capacitance with K doubled), which the model's 3 to 13% optimism puts at roughly 165 to 184 mV on the schematic.

Overshoot moves mainly with the pull-up. The standing variants take 14 to 34 mV off at ff_hot, but with K doubled as well the 0 pF figure there rises to 710 mV. With 100 pF a pull-up of today's booster form takes the overshoot from 270, 401 and 262 mV to 225, 199 and 217 mV. Doubling its K gains at most another 7 mV, and doubling its C_b gains 16 to 18 mV at the ss corners but loses 33 mV at ff_hot, where the gate passes VIN. With 0 pF the same pull-up runs away at the hot corners and raises the overshoot at ss_cold to 294 mV. Its push on the gate returns through CC to VOUT and SENSE and fires it further, and in the model the gate then climbs tens to hundreds of volts past VIN. At half K or half C_b it stays bounded. It then takes 122 mV off at ff_hot and 4 to 9 mV at ss_cold, but adds 6 to 13 mV at ss_hot. A pull-up in the circuit therefore needs a gain below that loop's unity, or CC off the gate (the indirect-compensation lever), and the model needs a rail at the gate before its 0 pF figures can rank pull-ups.

The train is worst from 0 mA, where today's design moves VOUT by 725 mV at ff_hot and by 274 to 310 mV at the ss corners. The pull-ups do not cure it in the model. At full strength the pull-up runs away with 0 pF and gives 493, 654 and 266 mV with 100 pF, the first two with the gate past VIN. At half strength it changes the ss_cold figures by at most 9 mV, lowers the 100 pF figure at ff_hot by 53 to 67 mV, and raises the 0 pF figures at ss_hot and ff_hot by up to 182 mV with the gate past VIN. With both dead zones at 20 mV the 100 pF figure at ff_hot falls to 440 mV, with the gate past VIN. The pull-ups of doubled K or C_b exceed 1000 mV in every case, all but one with the gate past VIN. The model holds the bias at its no-load value throughout a train from 0 mA, while the schematic's adaptive bias rises with the load, so these train figures lack the amplifier's extra current as well as the gate's rail.

The model cannot express the sign rule. Its detectors see SENSE only through C_b against a source level that the clamp and the bias sink restore, so they respond to a fast change of SENSE and not to the sign of SENSE - VREF, and no parameter of Booster or MirrorNode compares SENSE with VREF. The 20 mV dead zone is the nearest form that its parameters allow, and it leaves the overshoot unchanged.
