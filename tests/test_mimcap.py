import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jurycell.layout.__main__ import build_all
from jurycell.layout.primitives import mimcap
from jurycell.layout.sizes import load, nm
from jurycell.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
TABLE = load()
CELLS = ["mimcap_s", "mimcap_m", "mimcap_l"]

# typical sheet values of cap_mim_m3_1 in the kit's r+c model section
AREA_FF_PER_UM2 = 2.0
PERIMETER_FF_PER_UM = 0.19


def xschem(sch, out_dir, tcl="set undo_type memory"):
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q",
                    "-x", "--tcl", tcl, "-o", str(out_dir), str(sch)], check=True,
                   env=dict(os.environ, HOME=str(home)), cwd=ROOT, capture_output=True)
    path = out_dir / f"{Path(sch).stem}.spice"
    assert path.stat().st_size > 0
    return path.read_text()


def table_units(name):
    size = TABLE[name]
    columns, rows = size["array"]
    return Counter({tuple(nm(v) for v in size["unit"]): columns * rows})


def info_units(name):
    _, info = mimcap.build(name, TABLE[name])
    found = Counter()
    for device in info["devices"]:
        assert device["kind"] == "cap" and device["top"] == "TOP" and device["bottom"] == "BOT"
        found[(nm(device["w"]), nm(device["l"]))] += device["m"]
    return found


def netlist_units(text):
    found = Counter()
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            continue
        fields = dict(re.findall(r"\b([WLm])=([0-9.e+-]+)", line))
        assert "sky130_fd_pr__cap_mim_m3_1" in line and {"W", "L", "m"} <= set(fields), \
            f"unparsed device line: {line}"
        found[(nm(float(fields["W"])), nm(float(fields["L"])))] += int(fields["m"])
    return found


def layout_units(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    capm = LAYERS["capm"]
    plates = db.Region(cell.begin_shapes_rec(layout.layer(capm.number, capm.datatype)))
    found = Counter()
    for plate in plates.merged().each():
        assert plate.is_box(), f"capm plate at {plate.bbox()} is not a rectangle"
        found[(plate.bbox().width(), plate.bbox().height())] += 1
    return found


def port_labels(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    found = set()
    for metal in ("met1", "met3", "met4"):
        spec = LAYERS[f"{metal}_label"]
        for shape in cell.shapes(layout.layer(spec.number, spec.datatype)).each(db.Shapes.STexts):
            found.add((shape.text.string, metal))
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build_all(out, CELLS)
    return out


@pytest.mark.parametrize("name", CELLS)
def test_table_schematic_and_layout_agree(built, name, tmp_path):
    want = table_units(name)
    text = xschem(ROOT / "xschem" / f"{name}.sch", tmp_path,
                  "set undo_type memory; set top_subckt 1; set lvs_netlist 1")
    assert info_units(name) == want
    assert netlist_units(text) == want
    assert layout_units(built / f"{name}.gds", name) == want


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled_on_their_metal(built, name):
    assert port_labels(built / f"{name}.gds", name) == {("TOP", "met4"), ("BOT", "met3"),
                                                        ("VSS", "met1")}


def test_layout_measure_sees_a_changed_unit(tmp_path):
    name = "mimcap_m"
    size = dict(TABLE[name], unit=[v + 0.5 for v in TABLE[name]["unit"]])
    layout, _ = mimcap.build(name, size)
    layout.write(str(tmp_path / "changed.gds"))
    assert layout_units(tmp_path / "changed.gds", name) != table_units(name)


@pytest.mark.parametrize("unit", [[0.8, 10.0], [10.0, 0.995]])
def test_unit_under_capm_width_is_refused(unit):
    with pytest.raises(ValueError, match="capm.1"):
        mimcap.build("mimcap_x", dict(TABLE["mimcap_s"], unit=unit))


@pytest.mark.parametrize("array", [[0, 2], [2, 1.5]])
def test_array_without_whole_counts_is_refused(array):
    with pytest.raises(ValueError, match="whole counts"):
        mimcap.build("mimcap_x", dict(TABLE["mimcap_s"], array=array))


def test_netlist_parser_refuses_a_garbled_line():
    with pytest.raises(AssertionError):
        netlist_units("XCUNIT TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 m=2\n")


def test_bench_reference_matches_sheet_values(tmp_path):
    text = xschem(ROOT / "xschem" / "tb" / "mimcap.sch", tmp_path)
    lines = text.splitlines()
    deck = tmp_path / "bench.spice"
    deck.write_text("\n".join([lines[0], ".param vdd=1.8"] + lines[1:]) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = {key: float(value) for key, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M)}
    for name in CELLS:
        size = TABLE[name]
        w, l = size["unit"]
        columns, rows = size["array"]
        hand = columns * rows * (AREA_FF_PER_UM2 * w * l + PERIMETER_FF_PER_UM * 2 * (w + l))
        key = f"reference_{name.split('_')[1]}_ff"
        assert key in printed, f"the bench printed no {key}"
        # the combined library widens each side by 0.15 um in place of a perimeter
        # term, which is within 1% of the sheet values at these sizes
        assert printed[key] == pytest.approx(hand, rel=0.02)
    assert printed["overhead_pct"] == pytest.approx(0.0, abs=1e-6)
