# Load-step study

This folder holds the attempts of the load-step study, one folder per attempt with its trial netlist, its `signoff sim` configuration, its probe decks and its figures, and the two-node model's runs in `model`.

## Sizes on bin edges

The kit's combined models, which the project's runs read, split nfet_01v8 and pfet_01v8 into bins that meet at widths of 0.55, 1, 3, 5 and 7 um and at lengths of 0.18, 0.25, 0.5, 1, 2, 4 and 8 um in the tt section. The pfet_01v8_lvt of paths_7 has the same width edges and length edges at 0.5, 1, 1.5, 2, 4 and 8 um. On such an edge ngspice may take either bin depending on how the size was written, and at a length edge the currents of the two bins differed by up to 31%.

The table lists every transistor of a trial netlist whose width or length lies on an edge within `EDGE_TOLERANCE` of `jurycell/spice/library.py`. It was written by the script `edges.py` in this folder, run from the project's root with the command below, and `tests/test_study_edges.py` compares it with the script's output.

```
python3 -m tests.cases.study.edges
```

| attempt | netlist | instance | device | W (um) | L (um) | edge (um) |
| --- | --- | --- | --- | --- | --- | --- |
| combo_2 | ldo.spice | XMrelease_sink | nfet_01v8 | 1 | 2 | W 1 and L 2 |
| combo_3 | ldo.spice | XMrelease_sink | nfet_01v8 | 1 | 1 | W 1 and L 1 |
| combo_3 | ldo.spice | XMclamp_pull | pfet_01v8 | 1 | 0.5 | W 1 and L 0.5 |
| combo_4 | ldo.spice | XMrelease_sink | nfet_01v8 | 1 | 0.5 | W 1 and L 0.5 |
| combo_4 | ldo.spice | XMdisable_sense_load | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMdisable_sense_copy | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMdisable_reference_load | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMdisable_reference_copy | pfet_01v8 | 1 | 0.6 | W 1 |
| combo_4 | ldo.spice | XMclamp_pull | pfet_01v8 | 1 | 0.5 | W 1 and L 0.5 |

The trial netlists that were already run stay as they are, and so do the figures in their READMEs. A figure taken at one of these sizes is re-run with the size moved off the edge before it serves as a baseline.
