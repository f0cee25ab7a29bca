# Regulator layout

The top cell `ldo` is drawn by `python -m jurycell.layout.ldo` (called by `make layout`) from the sizing table `design/ldo.sizes.json` and the device list of `jurycell.ldo.topology`, so the layout, the schematic and the plan always hold the same sizes. It is built only from the project's primitives: the ABBA pair and matched mirror generators for the amplifier, the pass-device array, the MiM arrays for CC, C_OUT and the booster capacitor, the res_xhigh_po body of the divider family for the string and the bias resistor, and a closed tap ring around every row and resistor and around every MiM array but the one that stands over the rows. There is one ground, VSS, which every p-tap ring and the substrate share.

## Floorplan

A vertical channel of met3 trunks, one per net, runs between two columns of blocks. Every block brings its nets out to the channel edge, the rows and resistors on met2 and the MiM arrays and the pass device on met4, and each wire drops a via onto its own trunk. Nets whose spans do not overlap share a track.

| column | blocks, bottom to top |
| --- | --- |
| left | the booster capacitor, the amplifier rows and the two resistors in the order of the table below, and a C_OUT array of 2 x 6 units without a ring over the rows |
| right | CC, a C_OUT array of 5 x 2 units and the pass device at the top |

The rows use no metal above met2, so the second C_OUT array stands over them, its bottom plate on VSS, 3 um in from the channel so that its capm keeps capm.11's 1.34 um from the trunks. A met4 spine, 6 um wide, joins the pass device's drain collector to the top plate of the right C_OUT array outside the channel. The booster capacitor is moved down, and the array over the rows up, until none of their met4 exits shares a height with a met4 exit from the right column, since both cross the whole channel.

## Amplifier rows

Each row holds devices of one model, finger and source inside its own ring, with a met2 strap per drain net and one for the rail, and each gate bar brought out over the ring on met2. Units of two fingers share a drain and are spread so that every device's centroid lies at the middle of the row. A device with an odd finger count stands its single finger at one end of the row. The end dummy next to such a finger, and the end dummies of a row whose source is not the rail, are tied to their own diffusion, so that LVS drops them as shorted devices where the schematic has no dummy. The ring-and-dummy check (`python -m jurycell.layout.checks build/gds/ldo.gds ldo`) accepts an end gate that is on the ring net or shorted to the diffusion on both of its sides.

| block | devices (fingers) | model, W / L um | source |
| --- | --- | --- | --- |
| 1 | replica_lower (16), detector_clamp (16) | nfet_01v8, 5.58 / 0.6 | VSS |
| 2 | detector (4) | nfet_01v8, 6.09 / 0.6 | sb |
| 3 | detector_load (12), booster_copy (12) | pfet_01v8, 6.115 / 0.3 | VIN |
| 4 | booster_diode (1), booster_output (16) | nfet_01v8, 1.28 / 0.6 | VSS |
| 5 | bias_master (3), tail (8), fold_bias (8), cascode_bias_sink (1), booster_sink (8) | nfet_01v8, 2.8 / 2.4 | VSS |
| 6 | load_sense (10) | pfet_01v8, 5.745 / 0.2 | cl |
| 7 | floor_source (1), bias_diode (10), limit_source (29) | pfet_01v8, 4.435 / 0.6 | VIN |
| 8 | bias_follower (2) | nfet_01v8, 5.86 / 1.2 | rb |
| 9 | bias resistor | res_xhigh_po, 0.35 / 80.07 | VSS |
| 10 | replica_upper (4) | nfet_01v8, 6.09 / 0.6 | xr |
| 11 | fold_diode (8), fold_sense (8), fold_output (8), replica_source (4) | pfet_01v8, 3.355 / 2.4 | VIN |
| 12 | input_sense (4), input_reference (4), ABBA | nfet_01v8, 5.065 / 1.2 | tail |
| 13 | cascode_sense (4) | pfet_01v8, 3.03 / 0.6 | f1 |
| 14 | cascode_output (4) | pfet_01v8, 3.03 / 0.6 | f2 |
| 15 | cascode_bias (1) | pfet_01v8, 2.385 / 9 | VIN |
| 16 | mirror_diode (2), mirror_output (2) | nfet_01v8, 2.755 / 4.5 | VSS |
| 17 | string | res_xhigh_po, 0.35 / 10.88 | VSS |

The booster's rows stand at the bottom, next to its capacitor and to each other, to keep the wiring of sb, dd, bx and nb short. With that order the step bench gave 228.1 mV at ss, 125 C, VIN 1.5 V on the merged C netlist (`signoff sim signoff/ldo.toml step --corner ss_hot --at vdd=1.5`, while the configuration named that netlist), against 229.7 mV in the sign-off run of commit a1885d3, whose rows stood in another order. The capacitor lines of `build/merged/ldo.spice` on this tree still add up to 96, 71 and 104 fF on sb, bx and nb.

## Passives and pass device

| block | drawing |
| --- | --- |
| pass device | 20 segments of 20 fingers of 5.745 / 0.2 um in 4 columns, each segment in its n-tap ring, with met3 source and drain buses along each column and met4 collectors for source (VIN), drain (VOUT) and gate |
| CC | one array of 5 x 2 units of 30 x 30 um, top plate on GATE, bottom plate on SENSE |
| C_OUT | arrays of 5 x 2 units with its ring and 2 x 6 units over the rows, top plates on VOUT, bottom plates on VSS |
| booster capacitor | one array of 3 x 1 units, top plate on sb, bottom plate on SENSE |
| string | one res_xhigh_po body of 0.35 x 10.88 um between two dummies, bottom end on the VSS ring |
| bias resistor | one body of 0.35 x 80.07 um, drawn the same way |

Each resistor is one body, as in the schematic. A first draw cut the string into four segments of 2.72 um and the bias resistor into six of 13.345 um. The kit's res_xhigh_po model lowers a body's resistance with the voltage across it, by a factor that grows as the body gets shorter, and the loop bench's operating point then found solutions with the string's inner nodes at +26, +50 and -1.3e15 V.

## Ports

Every port is labelled on metal in the top cell.

| port | label | metal |
| --- | --- | --- |
| VIN | on the pass device's source collector | met4, 8 um wide |
| VOUT | on the pass device's drain collector, where the load is taken | met4, 8 um wide |
| SENSE | on its trunk, which also takes CC's bottom plate, its own pin, tied to VOUT at the load by the user | met3 |
| VREF | on its trunk | met3 |
| VSS | on its trunk | met3 |

## Supply and output drop

`python -m jurycell.wiring build/gds/ldo.gds` (run by `make checks`) extracts the layout with Magic's wiring resistance at the full detail of the sign-off command's RC extraction, solves the operating point at tt, 27 C, VIN 1.5 V with 10 mA drawn at the VOUT pin, and reports the largest drop from the VIN pin to any piece of its net and from any piece of VOUT to its pin. The check fails above 15 mV.

| figure | value |
| --- | --- |
| VIN pin to the farthest pass source | 4.79 mV |
| VOUT pin to the farthest pass drain | 4.65 mV |

These figures come from that command on this tree. A hand calculation in `tests/test_wiring.py` adds the source collector, the column's met3 bus, the segment's met2 strap, the column's vias and its p+ diffusion contacts (585 ohm each in the kit's Magic technology file, which gives 1.7 mV of the total) and gives 4.49 mV against the measured 4.79 mV.

## Extraction for simulation

The regulator is judged on `build/reduced/ldo.spice`, an RC netlist that `python -m jurycell.reduction` (called by `make extracted`) reduces from Magic's flat extraction with wiring resistance, `build/unmerged/ldo.rc.spice` (`magic/extract.tcl` in mode rc, at the full detail of the sign-off command's resistance extraction). The sign-off command checks that the reduced netlist matches the schematic and holds at least half of its own extraction's capacitance, and runs every bench on it.

Magic's RC extraction gives each of the 721 fingers its own instance on nodes of its own, with 70,379 resistors on 21 nets for the layout of commit b5a97e5 (70,392 before CC moved to SENSE), and a step on it takes some 100 times as long as on a merged netlist. The reduction keeps the resistance that moves a node by more than a set bound and merges the rest.

1. Two cases give every node of a resistive net a voltage. The first is the operating point of the full netlist at tt, 27 C, VIN 1.5 V with 10 mA drawn at the VOUT pin, solved with the drop check's deck. In the second every net slews at 70 mV/ns, the gate's rate on a load step in the plan's section Load step, and each node draws its capacitance times that slew through the wiring from the net's pins, drains and sources. The capacitance counts the node's wiring, 8.4 fF/um2 of gate area and 2 fF/um2 of MiM plate.
2. The nodes of each net are sorted by their voltage in one case, cut where a cluster would span more than the bound, and each cluster is then cut the same way in the other case. A cluster becomes one node, named after its port, its net or its first node, and carries the summed capacitance of its members.
3. Between two clusters one resistor remains. Its conductance is fitted by least squares to the currents that flow between the clusters in the two cases, at the clusters' middle voltages (a port's own voltage where the cluster holds a port). With the resistors between clusters merely put in parallel, the drop inside each cluster was lost, and the VIN bus kept 2.97 of its 4.79 mV (layout of commit 09335f8).
4. Fingers whose terminals then coincide become one instance with m, averaged as the C netlist's merge does.

The bound is 1 mV. A node of the reduced netlist stands at the middle of its cluster, at most half the bound from its own voltage, so 1 mV is the largest bound that holds the 0.5 mV of the comparison below without relying on cancellation. For the layout of commit b5a97e5 (`jurycell.reduction.operating_point`, `slew_voltages` and `clusters` on `build/unmerged/ldo.rc.spice`, 2026-12-25), the VIN and VOUT buses span 4.79 and 4.65 mV at 10 mA from pin to the farthest pass finger, which the bound keeps as 7 and 10 nodes. The pass device's gate net spans only 0.28 mV at 10 mA, and 19.3 mV in the slew case, most of it the charging of CC's plate through the gate's wiring, some 275 ps at 70 mV/ns. The bound keeps its delays in steps of 14 ps, against the 10 ns in which the plan asks each path of the load step to reach full current, in 10 nodes.

| netlist, layout of commit b5a97e5 | instances | resistors | capacitance |
| --- | --- | --- | --- |
| Magic's RC extraction, `build/unmerged/ldo.rc.spice` | 721 | 70,379 | 4.34 pF |
| reduced, `build/reduced/ldo.spice` | 96 | 64 | 4.34 pF |
| Magic's C extraction merged, `build/merged/ldo.spice` | 57 | 0 | 2.90 pF |

`tests/test_reduction.py` checks the reduction with a second simulation on a fresh layout. At 10 mA, tt, 27 C and VIN 1.5 V, from the operating point that the drop check's nodeset puts near 1.2 V, the full and the reduced netlist give the same VOUT and VIN drop within 0.5 mV and the same supply current within 0.2%. On 2026-12-25, `jurycell.reduction.printed_operating_point` on `build/unmerged/ldo.rc.spice` and `build/reduced/ldo.spice` of the layout of commit 09335f8 gave VOUT of 1.199582 and 1.199572 V, VIN drops of 4.788 and 4.497 mV and supply currents of 10.0500 and 10.0501 mA, in 27.7 and 4.4 s. The same test runs the deck `tests/cases/rc_reduction/step.cir`, a 0.1 to 10 mA step at ss, 125 C and VIN 1.5 V after a 12 us power-up, on the reduced netlist and requires its undershoot within 5% of the full netlist's. The full netlist's run, outside CI on one core with KLU, gave 219.146 mV in 18 min 46 s, and the reduced one 218.517 mV in 11.2 s (the folder's README gives the commands and the runs at other bounds). The merged C netlist gives 228.122 mV on the same deck, and its rows are given beside the reduced netlist's in the design description.

The deck `tests/cases/extraction_speed/startup.cir` powers the regulator up from zero for 5 us at tt, 27 C and VIN 1.5 V, with SENSE on VOUT and no load, on the netlist that `LDO_NETLIST` names. It runs in batch from a folder that holds the project's .spiceinit, which sets the kit's HSPICE mode and one thread. `make unmerged` writes Magic's finger-by-finger netlists in both modes into `build/unmerged/`. In the run of 2026-12-25, on the layout of commit 84a072b with ngspice-45, each netlist was started as `time LDO_NETLIST=NETLIST taskset -c 0 ngspice -b tests/cases/extraction_speed/startup.cir` on one core, while other jobs used the rest of the machine. For KLU, `.options klu` was added after the `.temp` card. The times include model loading.

| netlist | solver | runs | time | VOUT at 5 us |
| --- | --- | --- | --- | --- |
| `build/merged/ldo.spice` | Sparse | 3 | 5.6 to 6.0 s | 1.15278 V |
| `build/unmerged/ldo.c.spice` | Sparse | 3 | 11.7 to 13.9 s | 1.15277 V |
| `build/unmerged/ldo.rc.spice` | Sparse | 2 | 488.9 and 497.7 s | 1.16322 V |
| `build/unmerged/ldo.rc.spice` | KLU | 2 | 97.0 and 103.6 s | 1.16322 V |

`tests/test_startup_deck.py` runs the deck on a fresh merged extraction and requires it to end with VOUT between 1.0 and 1.3 V. `tests/test_extracted.py` checks the C netlist's merge with a second simulation: Magic's finger-by-finger C netlist and the merged one give the same VOUT and supply current at 10 mA within 0.5 mV and 0.1%, once both are solved to tight tolerances.

## Faults

| fault | patch changes | caught by |
| --- | --- | --- |
| pass_half_width | 200 pass fingers, in the table and the schematic, so the layout has 10 segments | not caught, listed in `signoff/pending` |
| comp_cap_quarter | CC units of 15 x 15 um | pm_no_load_cload_max |
| mirror_missized | mirror_output at 8 fingers | vout_max |
| divider_tap_open | the via between the string's top end and its met2 stub left out | lvs |
| spacing_cut | a met1 square 0.10 um from the string's ring | drc (m1.2) |

The string has no inner tap since it is one body, so divider_tap_open opens it at the tap where it meets VOUT.

## Area

The layout's bounding box is 286.4 x 240.1 um, 68,740 um2, against the stretch row's 80,000 um2. It lost one channel track when CC's bottom plate moved from VOUT to the SENSE trunk. The capm of the 35 MiM units covers 31,500 um2 of it. A first draw with all of C_OUT beside the pass device took 91,690 um2.
