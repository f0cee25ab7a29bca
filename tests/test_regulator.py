import copy
import json
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from jurycell import regulator
from jurycell.ldo import topology
from jurycell.schematic import symbol

ROOT = Path(__file__).resolve().parents[1]
TABLE = topology.load()


def xschem_netlist(sch, out_dir):
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q",
                    "-x", "--tcl", "set undo_type memory; set top_subckt 1; set lvs_netlist 1",
                    "-o", str(out_dir), str(sch)], check=True, cwd=ROOT, capture_output=True,
                   env=dict(os.environ, HOME=str(home)))
    path = out_dir / f"{Path(sch).stem}.spice"
    assert path.stat().st_size > 0
    return path.read_text()


def netlist_elements(text):
    """Kit elements of a netlist as (model, W, L) with their summed multipliers."""
    found = Counter()
    for line in text.splitlines():
        if not line.upper().startswith("X") or "sky130_fd_pr__" not in line:
            continue
        model = re.search(r"sky130_fd_pr__(\w+)", line).group(1)
        fields = dict(re.findall(r"\b(L|W|m|nf)=([0-9.e+-]+)", line))
        need = {"L", "m"} | ({"W", "nf"} if "fet" in model else set()) | \
            ({"W"} if model.startswith("cap") else set())
        if not need <= set(fields):
            raise ValueError(f"unparsed element line: {line}")
        if "fet" in model and float(fields["nf"]) != 1:
            raise ValueError(f"finger count other than 1: {line}")
        width = round(float(fields["W"]), 3) if "W" in fields else None
        found[(model, width, round(float(fields["L"]), 3))] += int(fields["m"])
    return found


def table_elements(cells):
    found = Counter()
    for cell in cells:
        for d in cell["devices"]:
            if d["kind"] in ("nfet", "pfet"):
                key = (f"{d['kind']}_01v8", d["w"], d["l"])
            elif d["kind"] == "res":
                key = (d["model"], None, d["l"])
            else:
                key = ("cap_mim_m3_1", d["w"], d["l"])
            found[key] += d["m"]
    return found


def test_committed_views_match_the_table(tmp_path):
    regulator.write_all(tmp_path)
    for name in ("ldo_amplifier.sch", "ldo_amplifier.sym", "ldo.sch"):
        assert (ROOT / "xschem" / name).read_text() == (tmp_path / name).read_text(), name


def test_amplifier_netlist_matches_the_table(tmp_path):
    text = xschem_netlist(ROOT / "xschem" / "ldo_amplifier.sch", tmp_path)
    assert netlist_elements(text) == table_elements([regulator.amplifier(TABLE)])


def test_regulator_netlist_holds_both_cells(tmp_path):
    text = xschem_netlist(ROOT / "xschem" / "ldo.sch", tmp_path)
    cells = [regulator.amplifier(TABLE), regulator.regulator(TABLE)]
    assert netlist_elements(text) == table_elements(cells)
    assert re.search(r"^\.subckt ldo VIN VOUT SENSE VREF VSS$", text, re.M)


def test_booster_capacitor_sits_on_sense():
    capacitors = [d for d in regulator.amplifier(TABLE)["devices"] if d["kind"] == "cap"]
    assert [(d["top"], d["bottom"]) for d in capacitors] == [("sb", "SENSE")]
    nets = {d.get(pin) for d in regulator.regulator(TABLE)["devices"]
            for pin in ("top", "bottom")}
    assert "sb" not in nets


def test_changed_width_changes_the_view():
    table = copy.deepcopy(TABLE)
    table["devices"]["mirror_output"]["w"] *= 4
    assert table_elements([regulator.amplifier(table)]) != \
        table_elements([regulator.amplifier(TABLE)])


def test_element_parser_refuses_a_garbled_line():
    with pytest.raises(ValueError, match="unparsed"):
        netlist_elements("XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 nf=1 m=2\n")


@pytest.mark.parametrize("damage,message", [
    (lambda t: t["devices"].pop("tail"), "no device 'tail'"),
    (lambda t: t["devices"]["tail"].update(w=-1), "w = -1"),
    (lambda t: t["devices"]["tail"].update(m=2.5), "not a whole number"),
    (lambda t: t["devices"]["tail"].update(model="nokit_fet"), "not a kit transistor"),
    (lambda t: t.pop("capacitors"), "no capacitors section"),
])
def test_bad_table_is_refused(tmp_path, damage, message):
    table = copy.deepcopy(TABLE)
    damage(table)
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(table))
    with pytest.raises(topology.TableError, match=message):
        regulator.write_all(tmp_path / "out", path)


def test_missing_or_garbled_table_is_refused(tmp_path):
    with pytest.raises(topology.TableError, match="no sizing table"):
        topology.load(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{devices: ")
    with pytest.raises(topology.TableError, match="not JSON"):
        topology.load(tmp_path / "bad.json")


def test_symbol_pins_follow_the_subcircuit_ports():
    text = symbol("ldo_amplifier", {"ports": topology.AMPLIFIER_PORTS})
    assert re.findall(r"name=(\w+) dir=inout", text) == topology.AMPLIFIER_PORTS


def resized(name, **size):
    table = copy.deepcopy(TABLE)
    table["devices"][name].update(size)
    return table


@pytest.mark.parametrize("name,size,message", [
    ("fold_diode", dict(w=1.0), "fold_diode: pfet_01v8 W = 1 um lies on the edge at 1 um"),
    ("tail", dict(w=1.0), "tail: nfet_01v8 W = 1 um lies on the edge at 1 um"),
    ("tail", dict(w=1.0 + 5e-10), "tail: nfet_01v8 W = 1 um lies on the edge at 1 um"),
    ("tail", dict(l=2.0), "tail: nfet_01v8 L = 2 um lies on the edge at 2 um"),
    ("cascode_sense", dict(l=0.5), "cascode_sense: pfet_01v8 L = 0.5 um lies on the edge"),
    # edges of the kit's binned library only
    ("tail", dict(w=0.42), "tail: nfet_01v8 W = 0.42 um lies on the edge at 0.42 um"),
    ("fold_diode", dict(w=1.65), "fold_diode: pfet_01v8 W = 1.65 um lies on the edge"),
])
def test_size_on_a_bin_edge_is_refused(name, size, message):
    with pytest.raises(topology.TableError, match=re.escape(message)):
        regulator.amplifier(resized(name, **size))


@pytest.mark.parametrize("name,size", [
    ("fold_diode", dict(w=1.005)),
    ("tail", dict(w=1.005)),
    ("tail", dict(w=1.0 + 2e-9)),
    ("tail", dict(l=2.005)),
    ("tail", dict(w=0.425)),
    # 0.42 um is an nfet edge of the binned library only, and 1.65 um a pfet one
    ("fold_diode", dict(w=0.42)),
    ("tail", dict(w=1.65)),
])
def test_size_off_a_bin_edge_is_accepted(name, size):
    found = {d["name"]: d for d in regulator.amplifier(resized(name, **size))["devices"]}
    assert all(found[f"M{name}"][key] == value for key, value in size.items())


def test_committed_table_lies_off_every_bin_edge():
    cells = [regulator.amplifier(TABLE), regulator.regulator(TABLE)]
    names = {d["name"] for cell in cells for d in cell["devices"]}
    assert {f"M{name}" for name in topology.AMPLIFIER_FETS | topology.REGULATOR_FETS} <= names


def test_table_reader_without_the_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(topology.TableError, match="model bins of pfet_01v8 cannot be read"):
        regulator.regulator(TABLE)
