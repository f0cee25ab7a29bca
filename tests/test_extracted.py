import shutil
import subprocess
from pathlib import Path

import pytest

from jurycell import extracted
from jurycell.extracted import NetlistError, merge, ports

ROOT = Path(__file__).resolve().parents[1]
FINGERS = """* NGSPICE file created from cell_flat.ext - technology: sky130A

.subckt cell_flat B A VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3.4 w=1 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.3
+ ps=2.6 w=1 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=1 l=0.5
X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=2 l=0.5
C0 G VSS 1.5f $ **FLOATING
C1 A B 0.25f
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_parallel_fingers_merge_with_averaged_junctions():
    out = lines(merge(FINGERS, "cell", ["A", "B", "VSS"]))
    assert out[0] == ".subckt cell A B VSS"
    fets = [line for line in out if "nfet" in line]
    assert len(fets) == 2
    narrow = next(line for line in fets if "w=1 " in line)
    assert narrow.split()[1:5] == ["A", "G", "B", "VSS"]
    assert narrow.endswith("mult=3 m=3")
    # drain areas 0.3, 0.3 (X1 swapped) and 0.1 average to 0.2333
    assert "ad=0.233333" in narrow and "as=0.366667" in narrow
    assert "pd=2.13333" in narrow and "ps=2.66667" in narrow
    caps = [line for line in out if "cap_mim" in line]
    assert len(caps) == 1 and caps[0].endswith("mult=2 m=2")
    assert "C0 G VSS 1.5f" in out and "C1 A B 0.25f" in out
    assert out[-1] == ".ends"


@pytest.mark.parametrize("first, second", [("A G B", "B G A"), ("B G A", "A G B")])
def test_exchanged_ends_merge_in_either_order(first, second):
    text = (".subckt c A B VSS\n"
            f"X0 {first} VSS sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=3 ps=4 w=1 l=1\n"
            f"X1 {second} VSS sky130_fd_pr__nfet_01v8 ad=2 as=1 pd=4 ps=3 w=1 l=1\n.ends\n")
    out = [line for line in lines(merge(text, "c", ["A", "B", "VSS"])) if "nfet" in line]
    assert len(out) == 1 and out[0].split()[1:4] == ["A", "G", "B"] and "mult=2 m=2" in out[0]
    # the finger named A to B keeps its own junctions, the other is swapped onto them
    want = ("ad=1 as=2 pd=3 ps=4" if first == "A G B" else "ad=2 as=1 pd=4 ps=3")
    assert want in out[0]


def test_existing_multiplier_is_kept():
    text = (".subckt c A VSS\nX0 A VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=3\n"
            "X1 A VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n.ends\n")
    out = lines(merge(text, "c", ["A", "VSS"]))
    assert out[1].endswith("mult=4 m=4")


def test_renamed_keeps_the_ports_and_refuses_others():
    text = ".subckt ldo_flat B A VSS\nC0 A B 1f\n.ends\n"
    assert extracted.renamed(text, "ldo", ["A", "B", "VSS"]).startswith(".subckt ldo A B VSS\n")
    with pytest.raises(NetlistError, match="differ"):
        extracted.renamed(text, "ldo", ["A", "B", "VDD"])
    with pytest.raises(NetlistError, match="no subcircuit ldo_flat"):
        extracted.renamed(text.replace("ldo_flat", "other"), "ldo", ["A", "B", "VSS"])


def test_port_order_from_the_schematic():
    schematic = "* x\n.subckt ldo VIN VOUT SENSE VREF VSS\n*.PININFO VIN:B\nX1 a b c\n.ends\n"
    assert ports(schematic, "ldo") == ["VIN", "VOUT", "SENSE", "VREF", "VSS"]
    with pytest.raises(NetlistError, match="no subcircuit"):
        ports(schematic, "other")


@pytest.mark.parametrize("text, message", [
    (FINGERS.replace(".subckt cell_flat B A VSS", ".subckt cell_flat B VSS"), "missing \\['A'\\]"),
    (FINGERS.replace(".subckt cell_flat B A VSS", ".subckt cell_flat B A Q VSS"),
     "extra \\['Q'\\]"),
    (FINGERS.replace(".ends\n", ""), "no .ends"),
    (FINGERS.replace("1.5f", "1.5x"), "not a number"),
    (FINGERS.replace("C1 A B 0.25f", "R1 A B 0.25"), "resistor of wiring"),
    (FINGERS.replace("C1 A B 0.25f", "V1 A B 0.25"), "unexpected line"),
    (FINGERS + FINGERS.replace("cell_flat", "other"), "one flat subcircuit"),
    ("+ ps=1\n" + FINGERS, "continuation"),
    (".subckt cell_flat A B VSS\nC0 A B 1f\n.ends\n", "no device"),
    (".subckt cell_flat A B VSS\nX0 A nfet\n.ends\n", "without nodes"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text, "cell", ["A", "B", "VSS"])


def test_magic_failure_is_reported(tmp_path):
    gds = tmp_path / "empty.gds"
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(gds))
    with pytest.raises(NetlistError, match="did not extract"):
        extracted.extract(gds, "ldo", tmp_path)


def test_cli_fails_on_missing_layout(tmp_path):
    schematic = tmp_path / "ldo.spice"
    schematic.write_text(".subckt ldo VIN VOUT SENSE VREF VSS\n.ends\n")
    run = subprocess.run(["python3", "-m", "jurycell.extracted", str(tmp_path / "none.gds"),
                          "ldo", str(schematic), str(tmp_path / "out.spice")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and "did not extract ldo" in run.stderr
    assert not (tmp_path / "out.spice").exists()


OP_DECK = """* merged against unmerged
.lib {lib} tt
.include {netlist}
Vin VIN 0 1.5
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Bload VOUT 0 I = 10m*min(1, max(0, V(VOUT)/0.6))
.nodeset v(VOUT)=1.2
.options klu reltol=1e-6 abstol=1e-14 gmin=1e-15
.control
set num_threads=1
op
print v(vout) i(vin)
.endc
.end
"""


@pytest.mark.skipif(not shutil.which("magic") or not shutil.which("ngspice"),
                    reason="needs magic and ngspice")
def test_merged_netlist_simulates_as_magic_wrote_it(tmp_path):
    """Second simulation: Magic's netlist finger by finger against the merged one, at 10 mA.

    The tolerances are tight because the finger-by-finger netlist, at ngspice's defaults,
    ended its gmin stepping 4 mA out of balance at the supply.
    """
    from jurycell.layout import ldo
    from jurycell.ldo import topology
    from jurycell.spice.library import SPICEINIT, default_library
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    gds = tmp_path / "ldo.gds"
    ldo.build(topology.load()).write(str(gds))
    raw = extracted.extract(gds, "ldo", tmp_path)
    order = topology.REGULATOR_PORTS
    (tmp_path / "raw.spice").write_text(extracted.renamed(raw, "ldo", order))
    (tmp_path / "merged.spice").write_text(merge(raw, "ldo", order))
    lib = default_library()
    values = {}
    for name in ("raw", "merged"):
        deck = tmp_path / f"{name}.cir"
        deck.write_text(OP_DECK.format(lib=lib, netlist=tmp_path / f"{name}.spice"))
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                             text=True, timeout=600)
        figures = {}
        for line in run.stdout.splitlines():
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0] in ("v(vout)", "i(vin)"):
                figures[words[0]] = float(words[1])
        assert len(figures) == 2, run.stdout[-2000:]
        values[name] = figures
    assert values["merged"]["v(vout)"] == pytest.approx(values["raw"]["v(vout)"], abs=0.5e-3)
    assert values["merged"]["i(vin)"] == pytest.approx(values["raw"]["i(vin)"], rel=1e-3)
    assert 1.15 < values["merged"]["v(vout)"] < 1.25
    assert values["merged"]["i(vin)"] < -9.9e-3
