# Sizing engine

The sizing engine computes transistor widths and bias voltages by simulation, after the fixed-point operators of Analog Circuits Sizing Using the Fixed Point Iteration Algorithm with Transistor Compact Models (Sections III-B and IV). Each operator drives a two-transistor netlist (one nfet_01v8, one pfet_01v8, each with its own terminal sources) that is held in libngspice through ctypes, using set, run and get.

## Session

`jurycell.spice.session.Session(corner, temperature)` loads the netlist once with the kit's combined library. A width or length change goes through `alterparam` and `reset`, so ngspice selects the model bin for the new size, and the terminal voltages are applied again after every reset because a reset drops them. `get` reads the BSIM4 instance values (id, vth, gm, gds, gmbs, vdsat and capacitances), which are normalised to the device type, so the drain current and threshold of a conducting pfet are positive. libngspice holds one circuit per process, and a new Session replaces the circuit of the previous one, which then refuses every call.

Widths and lengths are checked against the kit's model bins before any `alterparam`, because a reset with a size that finds no model leaves ngspice without a circuit. The bins are read from the files that the chosen section of `sky130.lib.spice` includes. Both devices have bins from 0.42 um, and the widest pfet_01v8 bin at L = 0.18 um ends at 1010 um.

The kit's BSIM4 parameter check is switched off in the session (`ng_nomodcheck`), because at the ss corner it writes a warning file into the working folder for every bin it loads. The plain re-check deck below runs with the check on.

The session and every batch deck of the project run in the kit's HSPICE compatibility mode (`ngbehavior=hsa`), which the kit's own spinit asserts and the sign-off command uses. libngspice fixes its mode while it starts, from a `.spiceinit` in the working folder, and it ignores `SPICE_USERINIT_DIR`. The session therefore starts ngspice inside a folder of its own that holds the project's `.spiceinit`, and a test checks that ngspice reports the mode.

The operators refuse a length on an edge between two model bins (0.18, 0.25, 0.5, 1, 2, 4 and 8 um for both devices). On such an edge ngspice takes either bin depending on how the length was written, and the session, which sets it as a parameter, and the plain re-check deck, which writes it as a literal, then simulate different models. A pfet_01v8 finger of 5.305 / 0.18 um at V_SG = 0.2 V and ff, 125 C carried 53.7 nA with its size given as parameters and 41.0 nA as literals in the kit's mode, and the same finger at L = 0.2 um carried 14.4 nA either way (the deck `tests/cases/bin_edge/literal_and_parameter.cir`, run by a test of `tests/test_operators.py`).

## Operators

| operator | given | computes |
| --- | --- | --- |
| OPW | T, I_D, L, V_D, V_G, V_S, V_B | W, V_TH |
| OPVG | T, I_D, L, V_EG, V_D, V_S | V_G, W, V_TH, with V_B = V_S |
| OPVGD | T, I_D, L, V_EG, V_S | V_G = V_D, W, V_TH, with V_B = V_S |

W is found by the damped iteration W_n = W_(n-1) + (I_D(W_(n-1)) / I_DT - 1) / (1 + alpha) of equation 23, starting at 10 W_min. alpha is taken once from the slope of g(W) = W + I_D(W) / I_DT - 1 between W_min and 10 W_min (equation 24), so each step is a secant step of constant slope. Every third step is an Aitken step (equation 11). OPVG and OPVGD wrap the width loop in a loop on V_G = V_S + V_EG + V_TH (V_S - V_EG - V_TH for a pfet), as in Fig. 3. At ss, -40 C the plain gate loop of a pfet swung between passes with a ratio of about -0.87 and did not settle in 20 passes, so the gate loop takes an Aitken step every third pass as well. The first pass sets the gate from the threshold of a 10 W_min finger, and in weak inversion its width can fall outside the model's range although the final width lies inside it (a pfet_01v8 diode at V_EG = -0.11 V at ss, -40 C). Such a pass is held at the bound and the loop goes on, and only a loop that settles at the bound raises the bound error.

Each operator sizes one finger (nf = 1) against I_D / m. A step that would leave the model's width range raises an error that names the bound, and a loop that reaches its iteration count raises an error that names the operator, the device and the last two iterates. The final width is snapped to the 5 nm grid.

The command line prints one result as JSON.

    python -m jurycell.sizing OPVGD nfet_01v8 --corner tt --temp 27 --id 4e-6 --l 1.2 --veg 0.15 --vs 0

## Design graph

A design plan (`jurycell.sizing.graph.Plan`) is a bipartite graph of parameters and computation nodes, after Section III-C of the sizing paper. Nodes are operators wrapped as procedures, linear constraints such as W_2 = 5 W_1, and designer-defined procedures with declared inputs and outputs. The plan is ordered with `graphlib.TopologicalSorter`. A directed cycle is refused with a message that lists the cycle and names the parameter that the designer must move into P_in, as in Section III-B1 of Automatic Biasing Point Extraction and Design Plan Generation for Analog IPs. The parameter named is the one on the cycle whose name sorts first, so the message does not depend on the order in which nodes were added. A parameter computed by two nodes, an input that no node reads and a node input that nothing provides are refused too.

## Acceptance

Every operator result is run again in a separate plain ngspice `.op` deck, written from a jinja2 template and run in batch, and its drain current must lie within 1% of the target (`jurycell.spice.opcheck`). The results of one corner share one deck. `tests/test_acceptance.py` sizes six cases (OPW, OPVG and OPVGD on both devices, two of them with m = 2, at lengths of 0.6, 1.2 and 2.4 um) at tt, 27 C, ss, -40 C and ff, 125 C.

| corner | worst I_D error in the plain .op | simulator calls per operator (mean) |
| --- | --- | --- |
| tt, 27 C | 0.115% (OPW, pfet_01v8) | 13.2 |
| ss, -40 C | 0.122% (OPVG, nfet_01v8) | 13.7 |
| ff, 125 C | 0.129% (OPW, nfet_01v8) | 13.3 |

These figures come from one run of the cases of `tests/test_acceptance.py` on this machine, in the kit's compatibility mode. The remaining error is the 5 nm snap of the width.

The 1:5 mirrors of the operator-versus-simulation table are sized through the graph. The table is generated by `python -m jurycell.sizing.mirror_table` into [Operator against simulation, 1:5 mirrors](mirror_table.md), in the manner of Table IV of the biasing-point paper, and a test fails when the committed table differs from a fresh run. Both transistors of the nfet and pfet mirror reproduce their target current within 0.04%.

The undamped iteration (alpha = 0) is run on an nfet_01v8 finger from 0.05 um above its converged width of 2.0 um. The distance grows over three steps (0.05, 0.077, 0.119 and 0.185 um) while the width stays inside the model's range. On a device whose current is linear in W the damped step lands on the answer in one step.

## Speed

`python -m jurycell.sizing.benchmark` solves four fingers with the damped iteration with and without Aitken steps and with scipy's brentq on the same session, and writes [Width iteration speed](sizing_speed.md). In its run on this machine the damped iteration with Aitken steps took 4 to 5 simulator calls per width (two of them for alpha), without Aitken steps 5 to 7, and brentq 5 to 6. One call with a width change costs 10 to 20 ms, almost all of it in ngspice's `reset`. Table V of the sizing paper gives 45 iterations for its whole folded-cascode graph at 0.45 ms each, where a voltage-only call here costs about 0.1 ms.
