# Reduced RC netlist against the full one

`step.cir` is the step bench's first event on an extracted netlist: power-up at 0.1 mA from zero, then 0.1 to 10 mA in 100 ns at 12 us, at ss, 125 C and VIN 1.5 V with SENSE on VOUT and no load capacitance. It prints the undershoot below the level at 11.99 us. It runs in batch from a folder that holds the project's .spiceinit, with `LDO_NETLIST` naming the netlist of cell ldo, and uses KLU.

## Runs of 2026-12-25

All runs used the layout of commit 09335f8 with ngspice-45, one core each, started as `time LDO_NETLIST=NETLIST taskset -c CORE ngspice -b tests/cases/rc_reduction/step.cir` while other jobs used the rest of the machine. The times include model loading.

| netlist | instances | resistors | undershoot | time |
| --- | --- | --- | --- | --- |
| `build/unmerged/ldo.rc.spice`, Magic's full RC extraction | 721 | 70,392 | 219.146 mV | 1126 s (18 min 46 s, 6.1 GB) |
| `build/reduced/ldo.spice`, bound 1 mV | 97 | 66 | 218.517 mV | 11.2 s |
| the same reduction at a bound of 0.5 mV | 134 | 146 | 218.474 mV | 14.7 s |
| the same reduction at a bound of 0.25 mV | 210 | 302 | 218.573 mV | 20.0 s |
| `build/merged/ldo.spice`, merged C extraction | 57 | 0 | 228.122 mV | 11.2 s |

The reduced netlist's undershoot lies 0.29% below the full netlist's. The merged C netlist gives 4.1% more. Magic's C extraction holds 2.91 pF of wiring capacitance and its RC extraction 4.37 pF, and which part of the difference sets the undershoot was not studied. `tests/test_reduction.py` runs the deck on a fresh reduction and requires the undershoot within 5% of the full run's 219.146 mV.

The netlists at 0.5 and 0.25 mV were written by `jurycell.reduction.reduce` with the same two cases and are not built by `make`.
