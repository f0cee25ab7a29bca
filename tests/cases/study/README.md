# Load-step study

This folder holds the attempts of the load-step study, one folder per attempt with its trial netlist, its `signoff sim` configuration, its probe decks and its figures, and the two-node model's runs in `model`.

## Sizes on bin edges

The kit's combined models, which the project's runs read, split nfet_01v8 and pfet_01v8 into bins that meet at widths of 0.55, 1, 3, 5 and 7 um and at lengths of 0.18, 0.25, 0.5, 1, 2, 4 and 8 um in the tt section. The kit's binned library (`libs.tech/ngspice`) cuts finer, with width edges at 0.55, 0.64, 0.84, 1, 1.26, 1.68, 2, 3, 5 and 7 um on both devices, 0.39, 0.42, 0.52, 0.54, 0.58, 0.6, 0.61, 0.65 and 0.74 um more on nfet_01v8, 1.65 um more on pfet_01v8, and a length edge at 20 um more. The sizing table's reader refuses an edge of either library (`jurycell.spice.library.size_edges`), and so does this table. On such an edge ngspice may take either bin depending on how the size was written, and at a length edge the currents of the two bins differed by up to 31%.

The table lists every transistor of a trial netlist whose width or length lies on an edge within `EDGE_TOLERANCE` of `jurycell/spice/library.py`. It was written by the script `edges.py` in this folder, run from the project's root with the command below, and `tests/test_study_edges.py` compares it with the script's output.

```
python3 -m tests.cases.study.edges
```

| attempt | netlist | instance | device | W (um) | L (um) | edge (um) |
| --- | --- | --- | --- | --- | --- | --- |
| bias_4 | ldo.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| bias_4 | pass_half_width.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| bias_5 | ldo.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| bias_5 | pass_half_width.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| bias_6 | ldo.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| combo_1 | ldo.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| combo_2 | ldo.spice | XMrelease_sink | nfet_01v8 | 1 | 2 | W 1 and L 2 |
| combo_2 | ldo.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| combo_3 | ldo.spice | XMrelease_sink | nfet_01v8 | 1 | 1 | W 1 and L 1 |
| combo_3 | ldo.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| combo_3 | ldo.spice | XMclamp_pull | pfet_01v8 | 1 | 0.5 | W 1 and L 0.5 |
| combo_4 | ldo.spice | XMrelease_sink | nfet_01v8 | 1 | 0.5 | W 1 and L 0.5 |
| combo_4 | ldo.spice | XMcascode_sink_bias | nfet_01v8 | 0.42 | 9 | W 0.42 |
| combo_4 | ldo.spice | XMdisable_sense_load | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMdisable_sense_copy | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMdisable_reference_load | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMdisable_reference_copy | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMbooster_disable | nfet_01v8 | 0.42 | 0.15 | W 0.42 |
| combo_4 | ldo.spice | XMclamp_pull | pfet_01v8 | 1 | 0.5 | W 1 and L 0.5 |

The trial netlists that were already run stay as they are, and so do the figures in their READMEs. A figure taken at one of these sizes is re-run with the size moved off the edge before it serves as a baseline.
