import copy
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jurycell.layout import ldo
from jurycell.layout.checks import check_cell
from jurycell.layout.devices import new_layout
from jurycell.layout.primitives.mirror import group, spread
from jurycell.layout.tech import LAYERS
from jurycell.ldo import topology

ROOT = Path(__file__).resolve().parents[1]
TABLE = topology.load()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("ldo") / "ldo.gds"
    ldo.build(TABLE).write(str(path))
    return path


def centroid(order, letter):
    spots = [k for k, unit in enumerate(order) if unit == letter]
    return sum(spots) / len(spots)


@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 2},
    {"A": 4, "B": 4, "C": 4, "D": 2},
    {"A": 1, "B": 4, "C": 4, "D": 4},
    {"A": 6, "B": 2},
    {"A": 2, "B": 6},
])
def test_spread_keeps_every_count_and_centres_it(counts):
    order = spread(counts)
    assert Counter(order) == Counter({k: v for k, v in counts.items() if v})
    middle = (len(order) - 1) / 2
    for letter, units in counts.items():
        if units:
            assert centroid(order, letter) == pytest.approx(middle, abs=0.5)


def test_group_puts_odd_devices_at_the_ends_with_shorted_dummies():
    columns, gates, dummies = group({"master": ("nb", "nb", 3), "tail": ("tail", "nb", 8),
                                     "sink": ("vbc", "nb", 1)}, "VSS")
    assert dummies == (0, len(gates) - 1)
    assert columns[:3] == ["nb", "nb", "VSS"] and columns[-2:] == ["vbc", "vbc"]
    assert gates[0] == "nb" and gates[-1] == "vbc"
    fingers = Counter()
    for k, gate in enumerate(gates):
        if k in dummies:
            continue
        ends = {columns[k], columns[k + 1]}
        assert "VSS" in ends and gate == "nb"
        fingers[(ends - {"VSS"}).pop()] += 1
    assert fingers == {"nb": 3, "tail": 8, "vbc": 1}


def test_group_refuses_three_odd_devices_and_empty_ones():
    with pytest.raises(ValueError, match="at most two"):
        group({"a": ("x", "g", 1), "b": ("y", "g", 3), "c": ("z", "g", 5)}, "VSS")
    with pytest.raises(ValueError, match="at least one finger"):
        group({"a": ("x", "g", 0), "b": ("y", "g", 2)}, "VSS")


def test_every_amplifier_device_has_a_row():
    placed = [name for row in ldo.ROWS for name in row]
    assert sorted(placed) == sorted(topology.AMPLIFIER_FETS)
    assert len(placed) == len(set(placed))


def test_row_of_unlike_devices_is_refused():
    table = copy.deepcopy(TABLE)
    table["devices"]["tail"]["w"] = 3.2
    with pytest.raises(ldo.LayoutError, match="tail differs in w"):
        ldo.row_spec(table, ["bias_master", "tail"])


def test_pair_needs_units_of_four():
    table = copy.deepcopy(TABLE)
    table["devices"]["input_sense"]["m"] = 6
    table["devices"]["input_reference"]["m"] = 6
    with pytest.raises(ldo.LayoutError, match="units of four"):
        ldo.row_spec(table, list(ldo.PAIR))


def test_pass_and_resistor_sizes_the_drawing_cannot_take_are_refused():
    table = copy.deepcopy(TABLE)
    table["devices"]["pass"]["m"] = 390
    with pytest.raises(ldo.LayoutError, match="20-finger"):
        ldo.pass_block(new_layout(), table)
    table = copy.deepcopy(TABLE)
    table["resistors"]["string"]["model"] = "res_xhigh_po_0p69"
    with pytest.raises(ldo.LayoutError, match="only one res_xhigh_po_0p35"):
        ldo.resistor_block(new_layout(), table, "string", "VOUT")
    table = copy.deepcopy(TABLE)
    table["resistors"]["string"]["m"] = 2
    with pytest.raises(ldo.LayoutError, match="only one res_xhigh_po_0p35"):
        ldo.resistor_block(new_layout(), table, "string", "VOUT")


def test_capacitor_arrays_hold_the_table_counts():
    for name, shapes in ldo.CAPACITOR_ARRAYS.items():
        assert sum(c * r for c, r in shapes) == TABLE["capacitors"][name]["m"], name


def test_top_cell_passes_the_ring_and_dummy_check(built):
    assert check_cell(built, "ldo") == []


def test_ports_are_labelled_on_metal_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("ldo")
    found = set()
    for key in ("met1_label", "met2_label", "met3_label", "met4_label"):
        spec = LAYERS[key]
        for shape in top.shapes(layout.layer(spec.number, spec.datatype)).each(db.Shapes.STexts):
            found.add(shape.text.string)
    assert found == set(topology.REGULATOR_PORTS)


def test_pass_fingers_in_the_layout_match_the_table(built):
    """Gates of 0.2 um by 5.745 um: the pass device's fingers plus two dummies per segment."""
    layout = db.Layout()
    layout.read(str(built))
    top = layout.cell("ldo")
    index = {k: layout.layer(LAYERS[k].number, LAYERS[k].datatype) for k in ("poly", "diff")}
    gates = (db.Region(top.begin_shapes_rec(index["poly"])) &
             db.Region(top.begin_shapes_rec(index["diff"]))).merged()
    sizes = Counter((min(g.bbox().width(), g.bbox().height()),
                     max(g.bbox().width(), g.bbox().height())) for g in gates.each())
    fingers = TABLE["devices"]["pass"]["m"]
    segments = fingers // ldo.PASS_FINGERS
    load_sense = TABLE["devices"]["load_sense"]["m"]
    assert sizes[(200, 5745)] == fingers + 2 * segments + load_sense + 2


def test_cli_writes_the_cell(tmp_path):
    run = subprocess.run([sys.executable, "-m", "jurycell.layout.ldo", "--out", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "ldo.gds").stat().st_size > 0


def test_cli_fails_on_a_bad_table(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text("{")
    run = subprocess.run([sys.executable, "-m", "jurycell.layout.ldo", "--out", str(tmp_path),
                          "--table", str(bad)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and not (tmp_path / "ldo.gds").exists()
