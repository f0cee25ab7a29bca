import subprocess
import sys
from pathlib import Path

import pytest

from jurycell import reduction
from jurycell.extracted import NetlistError
from jurycell.reduction import (BOUND, GATE_CAPACITANCE, SLEW, by_netlist_name, clusters,
                                conductances, operating_figures, parse, printed_voltages,
                                reduce, representatives, slew_voltages)

ROOT = Path(__file__).resolve().parents[1]
FET = "sky130_fd_pr__nfet_01v8 w=1 l=0.5"


def netlist(body, ports="A B VSS"):
    return parse(f"* test\n.subckt cell {ports}\n{body}.ends\n", "cell")


def resistors_of(text):
    return sorted((w[1], w[2], float(w[3])) for w in (line.split() for line in text.splitlines())
                  if w and w[0].startswith("R"))


def devices_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("scale, shorted", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_resistor_at_the_bound(scale, shorted):
    circuit = netlist(f"X0 A.t1 G B VSS {FET}\nR0 A A.t1 10\nC0 A.t1 VSS 1f\n")
    case = {"A": 1.0, "A.t1": 1.0 - scale * BOUND}
    text, summary = reduce(circuit, [case])
    drain = devices_of(text)[0][1]
    if shorted:
        assert drain == "A" and resistors_of(text) == []
        assert "C0 A VSS 1f" in text
    else:
        assert drain == "A.t1" and resistors_of(text) == [("A", "A.t1", 10.0)]
    assert summary["capacitance_kept"] == 1.0


PATHS = ["R1 A A.n1 10", "R2 A.n1 B.t1 30", "R3 A A.n2 10", "R4 A.n2 B.t1 30"]


@pytest.mark.parametrize("order", [PATHS, PATHS[::-1]])
def test_two_paths_join_in_either_order(order):
    # one net from the port A to a drain: 1 mA splits over two equal paths
    body = "".join(line.replace("B.t1", "A.t1") + "\n" for line in order)
    circuit = netlist(f"X0 A.t1 G B VSS {FET}\n{body}")
    case = {"A": 1.0, "A.n1": 0.995, "A.n2": 0.995, "A.t1": 0.980}
    text, _ = reduce(circuit, [case], bound=1e-3)
    found = resistors_of(text)
    assert [r[:2] for r in found] == [("A", "A.n1"), ("A.n1", "A.t1")]
    assert found[0][2] == pytest.approx(5.0) and found[1][2] == pytest.approx(15.0)


def test_a_bus_keeps_its_drop_across_shorted_clusters():
    # twenty 1 ohm pieces carry 1 mA to the far end: clusters of three nodes span 2 mV
    body = "".join(f"R{k} A.n{k} A.n{k + 1} 1\n" for k in range(20)).replace("A.n0 ", "A ", 1)
    circuit = netlist(f"X0 A.n20 G B VSS {FET}\n{body}")
    case = {("A" if k == 0 else f"A.n{k}"): -1e-3 * k for k in range(21)}
    text, _ = reduce(circuit, [case], bound=2.5e-3)
    found = resistors_of(text)
    assert len(found) == 6
    # port to the last cluster's middle at -19 mV; in parallel alone they would give 6 ohm
    assert sum(r[2] for r in found) == pytest.approx(19.0)


def test_fitted_conductance_falls_back_to_parallel_without_current():
    named = {"A": "A", "A.n1": "A.n1", "A.n2": "A.n1"}
    found = conductances([("A", "A.n1", 10.0), ("A", "A.n2", 10.0)], named,
                         [{"A": 1.0, "A.n1": 1.0, "A.n2": 1.0}], {"A"})
    assert found == {("A", "A.n1"): pytest.approx(0.2)}


def test_slew_voltages_by_hand():
    # ladder from a drain: 100 ohm to n1 (1 fF), 200 ohm to n2 (2 fF and a 1 x 1 gate)
    circuit = netlist("X0 N.t0 G B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                      "X1 B N.n2 B VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                      "R0 N.t0 N.n1 100\nR1 N.n1 N.n2 200\n"
                      "C0 N.n1 VSS 1f\nC1 N.n2 VSS 2f\n")
    found = slew_voltages(circuit)
    c2 = 2e-15 + GATE_CAPACITANCE
    tau1 = 100 * (1e-15 + c2)
    tau2 = tau1 + 200 * c2
    assert found["N.t0"] == 0.0
    assert found["N.n1"] == pytest.approx(SLEW * tau1, rel=1e-9)
    assert found["N.n2"] == pytest.approx(SLEW * tau2, rel=1e-9)


@pytest.mark.parametrize("first, second", [("2f", "5f"), ("5f", "2f")])
def test_net_without_diffusion_is_referred_to_its_largest_capacitance(first, second):
    circuit = netlist(f"X0 A B B VSS {FET}\nR0 G.n1 G.n2 100\n"
                      f"C0 G.n1 VSS {first}\nC1 G.n2 VSS {second}\n")
    found = slew_voltages(circuit)
    fixed = "G.n2" if first == "2f" else "G.n1"
    loose = "G.n1" if fixed == "G.n2" else "G.n2"
    assert found[fixed] == 0.0
    assert found[loose] == pytest.approx(SLEW * 100 * min(2e-15, 5e-15))


@pytest.mark.parametrize("members", [["A", "A.n1", "A.t2"], ["A.t2", "A.n1", "A"]])
def test_port_names_its_cluster_in_either_order(members):
    named = representatives({node: members[0] for node in members}, {"A", "B"})
    assert set(named.values()) == {"A"}
    named = representatives({"B.t4": "B.t4", "B.n7": "B.t4", "B": "B.t4"}, set())
    assert set(named.values()) == {"B"}


def test_merged_fingers_and_summed_capacitance():
    circuit = netlist(f"X0 A.t1 G B.t1 VSS {FET}\nX1 A.t2 G B.t2 VSS {FET}\n"
                      "R0 A A.t1 1\nR1 A A.t2 1\nR2 B B.t1 1\nR3 B B.t2 1\n"
                      "C0 A.t1 VSS 1f\nC1 A.t2 VSS 2f\nC2 A.t1 A.t2 0.5f\n")
    case = {"A": 1.0, "A.t1": 1.0, "A.t2": 1.0, "B": 0.5, "B.t1": 0.5, "B.t2": 0.5}
    text, summary = reduce(circuit, [case])
    fets = devices_of(text)
    assert len(fets) == 1 and fets[0][1:5] == ["A", "G", "B", "VSS"]
    assert fets[0][-2:] == ["mult=2", "m=2"]
    assert "C0 A VSS 3f" in text and resistors_of(text) == []
    assert summary["capacitance_kept"] == pytest.approx(3 / 3.5)


def test_missing_voltage_fails():
    with pytest.raises(NetlistError, match="no voltage for node A.t1"):
        clusters([("A", "A.t1", 1.0)], [{"A": 1.0}])


@pytest.mark.parametrize("body, message", [
    (f"X0 A G B VSS {FET}\nR0 A A.t1\n", "resistor line not of four words"),
    (f"X0 A G B VSS {FET}\nR0 A A.t1 ten\n", "not a number"),
    (f"X0 A G B VSS {FET}\nR0 A A.t1 0\n", "no resistance"),
    (f"X0 A G B VSS {FET}\nC0 A\n", "capacitor line"),
    (f"X0 A G B VSS {FET}\nV0 A 0 1\n", "unexpected line"),
    ("R0 A A.t1 1\n", "no device"),
])
def test_garbled_netlists_fail(body, message):
    with pytest.raises(NetlistError, match=message):
        netlist(body)


def test_netlist_without_end_or_of_another_cell_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        parse(f".subckt cell A\nX0 A G A A {FET}\n", "cell")
    with pytest.raises(NetlistError, match="not cell"):
        parse(f".subckt other A\nX0 A G A A {FET}\n.ends\n", "cell")
    with pytest.raises(NetlistError, match="one flat subcircuit"):
        parse("* nothing\n", "cell")


PRINTED = """vin = 1.500000e+00
vout = 1.199576e+00
vref = 1.200000e+00
xdut.vin.n3 = 1.497000e+00
xdut.vout.t5 = 1.201000e+00
xdut.a_1.t2 = 6.000000e-01
vin#branch = -1.00501e-02
"""


def test_printed_operating_point_is_read():
    voltages = printed_voltages(PRINTED)
    assert voltages["vin.n3"] == 1.497 and voltages["a_1.t2"] == 0.6
    figures = operating_figures(PRINTED)
    assert figures["vout"] == 1.199576 and figures["supply"] == pytest.approx(10.0501e-3)
    assert figures["vin_drop_mv"] == pytest.approx(3.0)
    circuit = netlist(f"X0 VIN.n3 G a_1.t2 VSS {FET}\nR0 VIN VIN.n3 1\n"
                      "R1 a_1.t2 a_1.n4 1\nR2 SENSE SENSE.t1 1\n",
                      ports="VIN VOUT SENSE VREF VSS")
    with pytest.raises(NetlistError, match="no voltage for node SENSE.t1"):
        clusters(circuit.resistors, [by_netlist_name(circuit, voltages)])
    named = by_netlist_name(circuit, dict(voltages, **{"a_1.n4": 0.6, "sense.t1": 1.2}))
    assert named["VIN.n3"] == 1.497 and named["SENSE"] == 1.199576 and named["VIN"] == 1.5


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("vout = 1.199576e+00", "vout = 3.0e-01"), "off the rails"),
    (PRINTED.replace("vout = 1.199576e+00", "vout = 1.41"), "off the rails"),
    (PRINTED.replace("vout = 1.199576e+00", "vout = 0.99"), "off the rails"),
    (PRINTED.replace("vout = 1.199576e+00\n", ""), "no VOUT"),
    (PRINTED.replace("6.000000e-01", "six"), "unreadable voltage"),
])
def test_garbled_operating_points_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        printed_voltages(text)


def test_missing_supply_current_fails():
    with pytest.raises(NetlistError, match="no supply current"):
        operating_figures(PRINTED.replace("vin#branch = -1.00501e-02\n", ""))


def test_nodes_that_differ_in_case_fail():
    circuit = netlist(f"X0 A G B VSS {FET}\nR0 A.n1 a.N1 1\n")
    with pytest.raises(NetlistError, match="differ only in case"):
        by_netlist_name(circuit, {"a.n1": 1.0})


def test_cli_fails_on_a_missing_netlist(tmp_path):
    run = subprocess.run([sys.executable, "-m", "jurycell.reduction", str(tmp_path / "none.spice"),
                          "ldo", str(tmp_path / "out.spice")], cwd=ROOT, capture_output=True,
                         text=True)
    assert run.returncode == 1 and "reduction:" in run.stderr
    assert not (tmp_path / "out.spice").exists()


STEP_DECK = ROOT / "tests" / "cases" / "rc_reduction" / "step.cir"
# the deck on Magic's full RC netlist, outside CI (tests/cases/rc_reduction/README.md)
FULL_UNDERSHOOT_MV = 219.146


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Magic's full RC netlist of a fresh layout and its reduction, as `make extracted` builds it."""
    from jurycell import extracted
    from jurycell.layout import ldo
    from jurycell.ldo import topology
    folder = tmp_path_factory.mktemp("reduction")
    gds = folder / "ldo.gds"
    ldo.build(topology.load()).write(str(gds))
    full = folder / "full.spice"
    full.write_text(extracted.renamed(extracted.extract(gds, "ldo", folder, mode="rc"), "ldo",
                                      topology.REGULATOR_PORTS))
    reduced = folder / "reduced.spice"
    assert reduction.main([str(full), "ldo", str(reduced), "--work", str(folder / "op")]) == 0
    return folder, full, reduced


def test_rc_extraction_reduces_to_few_instances(netlists):
    _, full, reduced = netlists
    text = reduced.read_text()
    assert len(devices_of(text)) <= 100
    assert text.count("\nR") < full.read_text().count("\nR") / 100


def test_reduced_netlist_agrees_with_the_full_one_at_10_mA(netlists):
    folder, full, reduced = netlists
    figures = {}
    for name, path in (("full", full), ("reduced", reduced)):
        (folder / name).mkdir()
        figures[name] = operating_figures(reduction.printed_operating_point(path, folder / name))
    assert figures["reduced"]["vout"] == pytest.approx(figures["full"]["vout"], abs=0.5e-3)
    assert figures["reduced"]["vin_drop_mv"] == pytest.approx(figures["full"]["vin_drop_mv"],
                                                              abs=0.5)
    assert figures["reduced"]["supply"] == pytest.approx(figures["full"]["supply"], rel=2e-3)
    assert figures["full"]["vin_drop_mv"] > 1.0


def test_reduced_step_agrees_with_the_full_run(netlists):
    import os
    import re
    from jurycell.spice.library import SPICEINIT
    folder, _, reduced = netlists
    run = folder / "step"
    run.mkdir()
    (run / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(STEP_DECK)], cwd=run, capture_output=True,
                          text=True, timeout=600,
                          env=dict(os.environ, LDO_NETLIST=str(reduced),
                                   SPICE_USERINIT_DIR=str(run)))
    found = re.findall(r"^undershoot_mv = (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-1500:]
    assert float(found[0]) == pytest.approx(FULL_UNDERSHOOT_MV, rel=0.05)
