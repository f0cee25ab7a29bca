import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jurycell import schematic
from jurycell.layout.__main__ import build_all
from jurycell.layout.primitives.registry import family
from jurycell.layout.sizes import load, nm

ROOT = Path(__file__).resolve().parents[1]
TABLE = load()
TRANSISTOR_CELLS = [name for name, size in TABLE.items()
                    if size["family"] in ("mirror", "diffpair", "pass_array")]


def xschem_netlist(sch, out_dir):
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q",
                    "-x", "--tcl", "set undo_type memory; set top_subckt 1; set lvs_netlist 1",
                    "-o", str(out_dir), str(sch)], check=True, env=env, cwd=ROOT,
                   capture_output=True)
    path = out_dir / (Path(sch).stem + ".spice")
    assert path.stat().st_size > 0
    return path.read_text()


def netlist_devices(text):
    found = Counter()
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            continue
        model = re.search(r"sky130_fd_pr__(\w+)", line)
        fields = dict(re.findall(r"\b([LWm]|nf)=([0-9.e+-]+)", line))
        assert model and {"L", "W", "m", "nf"} <= set(fields), f"unparsed device line: {line}"
        assert float(fields["nf"]) == 1
        kind = model.group(1).replace("_01v8", "")
        found[(kind, nm(float(fields["W"])), nm(float(fields["L"])))] += int(fields["m"])
    return found


def table_devices(name):
    size = TABLE[name]
    _, info = family(size).build(name, size)
    found = Counter()
    for device in info["devices"]:
        found[(device["kind"], nm(device["w"]), nm(device["l"]))] += device["m"]
    return found


def layout_devices(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)

    def region(number, datatype):
        return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))

    diff, poly, nwell = region(65, 20), region(66, 20), region(64, 20)
    found = Counter()
    for gate in (diff & poly).each_merged():
        box = gate.bbox()
        kind = "pfet" if not (nwell & db.Region(box)).is_empty() else "nfet"
        # gates run vertically, so the length is along x
        found[(kind, box.height(), box.width())] += 1
    return found


@pytest.mark.parametrize("name", sorted(TABLE))
def test_committed_schematic_matches_table(name):
    _, info = family(TABLE[name]).build(name, TABLE[name])
    committed = (ROOT / "xschem" / f"{name}.sch").read_text()
    assert committed == schematic.schematic(name, info)
    assert (ROOT / "xschem" / f"{name}.sym").read_text() == schematic.symbol(name, info)


@pytest.mark.parametrize("name", TRANSISTOR_CELLS)
def test_schematic_netlist_matches_table(name, tmp_path):
    text = xschem_netlist(ROOT / "xschem" / f"{name}.sch", tmp_path)
    assert netlist_devices(text) == table_devices(name)


@pytest.mark.parametrize("name", TRANSISTOR_CELLS)
def test_layout_gates_match_table(name, tmp_path):
    build_all(tmp_path, [name])
    assert layout_devices(tmp_path / f"{name}.gds", name) == table_devices(name)


def test_layout_check_sees_a_changed_width(tmp_path):
    name = "mirror_s"
    size = dict(TABLE[name], w=TABLE[name]["w"] + 0.5)
    layout, _ = family(size).build(name, size)
    layout.write(str(tmp_path / "changed.gds"))
    assert layout_devices(tmp_path / "changed.gds", name) != table_devices(name)


def test_netlist_parser_refuses_a_garbled_line():
    with pytest.raises(AssertionError):
        netlist_devices("XM1 a b c d sky130_fd_pr__nfet_01v8 L=1 nf=1 m=2\n")


def test_off_grid_size_is_refused():
    with pytest.raises(ValueError):
        nm(1.0012)
