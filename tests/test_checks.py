import subprocess
import sys

import klayout.db as db
import pytest

from jurycell.layout.__main__ import build_all
from jurycell.layout.checks import CheckError, check_cell
from jurycell.layout.tech import LAYERS

MIRRORS = ["mirror_s", "mirror_m", "mirror_l"]
RINGS = ["ring_s", "ring_m", "ring_l"]
PAIRS = ["diffpair_s", "diffpair_m", "diffpair_l"]
PASS = ["pass_s"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build_all(out, MIRRORS + RINGS + PAIRS + PASS)
    return out


def damaged(built, tmp_path, name, damage):
    """Copy of a built cell with damage(layout, cell, layer) applied, written to tmp_path."""
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    cell = layout.cell(name)
    cell.flatten(True)
    damage(layout, cell, lambda key: layout.layer(LAYERS[key].number, LAYERS[key].datatype))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def region(cell, index):
    return db.Region(cell.begin_shapes_rec(index)).merged()


def replace(cell, index, new):
    cell.shapes(index).clear()
    cell.shapes(index).insert(new)


def ring_hole(cell, layer):
    tap = next(p for p in region(cell, layer("tap")).each() if p.holes())
    return tap.bbox(), db.Polygon(list(tap.each_point_hole(0))).bbox()


def clip_left_side(layers):
    def damage(layout, cell, layer):
        outer, hole = ring_hole(cell, layer)
        cut = db.Region(db.Box(outer.left - 10, outer.bottom - 10, hole.left, outer.top + 10))
        for key in layers:
            replace(cell, layer(key), region(cell, layer(key)) - cut)
    return damage


def delete_end_dummy(side):
    """Remove every poly shape joined to the first (left) or last (right) gate."""
    def damage(layout, cell, layer):
        poly = region(cell, layer("poly"))
        gates = sorted((poly & region(cell, layer("diff"))).each(), key=lambda g: g.bbox().left)
        end = db.Region(gates[0] if side == "left" else gates[-1])
        replace(cell, layer("poly"), poly - poly.interacting(end))
    return damage


def cut_dummy_tie(side):
    """Cut the li strap between the ring and an end dummy's head."""
    def damage(layout, cell, layer):
        _, hole = ring_hole(cell, layer)
        x = hole.left + 50 if side == "left" else hole.right - 200
        cut = db.Region(db.Box(x, hole.bottom, x + 150, hole.top))
        replace(cell, layer("li"), region(cell, layer("li")) - cut)
    return damage


@pytest.mark.parametrize("name", MIRRORS + RINGS + PAIRS + PASS)
def test_built_cells_pass(built, name):
    assert check_cell(built / f"{name}.gds", name) == []


def test_cli_pass(built):
    run = subprocess.run([sys.executable, "-m", "jurycell.layout.checks",
                          str(built / "mirror_s.gds"), "mirror_s"], capture_output=True, text=True)
    assert run.returncode == 0
    assert "rings and dummies: pass mirror_s" in run.stdout


@pytest.mark.parametrize("name", ["mirror_s", "mirror_l", "diffpair_s", "pass_s"])
def test_ring_side_deleted_fails(built, tmp_path, name):
    path = damaged(built, tmp_path, name, clip_left_side(["tap"]))
    problems = check_cell(path, name)
    assert any("no closed tap ring around gate" in p for p in problems)


@pytest.mark.parametrize("name", ["mirror_m", "mirror_l", "diffpair_m"])
def test_whole_ring_deleted_fails(built, tmp_path, name):
    path = damaged(built, tmp_path, name,
                   lambda layout, cell, layer: cell.shapes(layer("tap")).clear())
    problems = check_cell(path, name)
    assert any("no closed tap ring around gate" in p for p in problems)
    run = subprocess.run([sys.executable, "-m", "jurycell.layout.checks", str(path), name],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "no closed tap ring" in run.stdout


@pytest.mark.parametrize("name", MIRRORS + PAIRS + PASS)
@pytest.mark.parametrize("side", ["left", "right"])
def test_end_dummy_deleted_fails(built, tmp_path, name, side):
    path = damaged(built, tmp_path, name, delete_end_dummy(side))
    problems = check_cell(path, name)
    assert any(f"no dummy at the {side} end" in p for p in problems), problems
    assert not any(f"no dummy at the {'right' if side == 'left' else 'left'} end" in p
                   for p in problems)


@pytest.mark.parametrize("name", ["mirror_s", "mirror_l"])
@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_not_tied_to_ring_fails(built, tmp_path, name, side):
    path = damaged(built, tmp_path, name, cut_dummy_tie(side))
    problems = check_cell(path, name)
    assert any(f"no dummy at the {side} end" in p for p in problems), problems


def test_wrong_ring_type_fails(built, tmp_path):
    def swap(layout, cell, layer):      # turn the p-tap ring of an nfet mirror into n-tap
        tap = region(cell, layer("tap"))
        replace(cell, layer("psdm"), region(cell, layer("psdm")) - tap.sized(200))
        cell.shapes(layer("nsdm")).insert(tap.sized(125))
    path = damaged(built, tmp_path, "mirror_s", swap)
    assert any("needs an p-tap ring" in p for p in check_cell(path, "mirror_s"))


@pytest.mark.parametrize("name", RINGS)
@pytest.mark.parametrize("layers", [["tap"], ["tap", "licon", "li", "mcon", "met1"]])
def test_ring_side_cut_fails(built, tmp_path, name, layers):
    path = damaged(built, tmp_path, name, clip_left_side(layers))
    assert any("not one closed ring" in p for p in check_cell(path, name))


@pytest.mark.parametrize("name", RINGS)
def test_ring_label_removed_fails(built, tmp_path, name):
    def strip(layout, cell, layer):
        for key in ("li_label", "met1_label", "met2_label"):
            cell.shapes(layer(key)).clear()
    path = damaged(built, tmp_path, name, strip)
    assert any("port label" in p for p in check_cell(path, name))


def test_ring_wrong_label_fails(built, tmp_path):
    def rename(layout, cell, layer):
        shapes = cell.shapes(layer("met1_label"))
        text = next(iter(shapes.each())).text
        shapes.clear()
        shapes.insert(db.Text("VDD", text.trans))
    path = damaged(built, tmp_path, "ring_s", rename)
    assert any("expected VSS" in p for p in check_cell(path, "ring_s"))


def test_ring_extra_net_fails(built, tmp_path):
    def stray(layout, cell, layer):
        cell.shapes(layer("met2")).insert(db.Box(-5000, -5000, -4000, -4000))
    path = damaged(built, tmp_path, "ring_m", stray)
    assert any("besides the ring net" in p for p in check_cell(path, "ring_m"))


def bad_inputs(built, tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02this is not a gds stream" * 20)
    return {
        "missing": (tmp_path / "missing.gds", "ring_s", "no such file"),
        "empty": (empty, "ring_s", "empty file"),
        "garbage": (garbage, "ring_s", "cannot read"),
        "no cell": (built / "ring_s.gds", "ring_x", "no cell 'ring_x'"),
    }


@pytest.mark.parametrize("case", ["missing", "empty", "garbage", "no cell"])
def test_bad_input_api(built, tmp_path, case):
    path, cell, message = bad_inputs(built, tmp_path)[case]
    with pytest.raises(CheckError, match=message):
        check_cell(path, cell)


@pytest.mark.parametrize("case", ["missing", "empty", "garbage", "no cell"])
def test_bad_input_cli(built, tmp_path, case):
    path, cell, message = bad_inputs(built, tmp_path)[case]
    run = subprocess.run([sys.executable, "-m", "jurycell.layout.checks", str(path), cell],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert message in run.stderr
    assert "pass" not in run.stdout


@pytest.mark.xfail(strict=False, reason="listed miss: a dummy is only a gate on the ring net, so "
                   "a short from the mirror gate to the rail hides a deleted dummy")
def test_deleted_dummy_behind_gate_short_fails(built, tmp_path):
    def damage(layout, cell, layer):
        delete_end_dummy("left")(layout, cell, layer)
        straps = sorted(region(cell, layer("met2")).each(), key=lambda p: p.bbox().top)
        rail, gate = straps[0].bbox(), straps[1].bbox()
        cell.shapes(layer("met2")).insert(db.Box(rail.left, rail.bottom, rail.left + 500,
                                                 gate.top))
    path = damaged(built, tmp_path, "mirror_s", damage)
    assert check_cell(path, "mirror_s") != []


def shorted_row(tmp_path, damage=None):
    """A row whose end dummies sit between columns of X and are tied to X, as in the regulator."""
    from jurycell.layout.devices import Drawing, RowSpec, new_layout
    from jurycell.layout.rows import label_straps, routed_row
    layout = new_layout()
    cell = layout.create_cell("shorted")
    draw = Drawing(layout, cell)
    spec = RowSpec(kind="nfet", w=1000, l=1000, columns=["X", "X", "VSS", "X", "X"],
                   gates=["X", "G", "G", "X"], dummies=(0, 3))
    label_straps(draw, routed_row(draw, spec, "VSS", ["X", "VSS"], shorted=True))
    if damage:
        cell.flatten(True)
        damage(layout, cell, lambda key: layout.layer(LAYERS[key].number, LAYERS[key].datatype))
    path = tmp_path / "shorted.gds"
    layout.write(str(path))
    return path


def test_shorted_end_dummies_pass(tmp_path):
    assert check_cell(shorted_row(tmp_path), "shorted") == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_dummy_shorted_on_one_side_only_fails(tmp_path, side):
    """The outer column loses its contacts, so the dummy joins X on its inner side only."""
    def damage(layout, cell, layer):
        diff = region(cell, layer("diff")).bbox()
        x = diff.left if side == "left" else diff.right - 300
        cut = db.Region(db.Box(x, diff.bottom, x + 300, diff.top))
        replace(cell, layer("licon"), region(cell, layer("licon")) - cut)
    problems = check_cell(shorted_row(tmp_path, damage), "shorted")
    assert any(f"no dummy at the {side} end" in p for p in problems), problems
    assert len(problems) == 1


def test_shorted_row_rejects_dummy_between_two_nets():
    from jurycell.layout.devices import Drawing, RowSpec, new_layout
    from jurycell.layout.rows import routed_row
    layout = new_layout()
    draw = Drawing(layout, layout.create_cell("mixed"))
    spec = RowSpec(kind="nfet", w=1000, l=1000, columns=["X", "Y", "VSS", "X", "X"],
                   gates=["X", "G", "G", "X"], dummies=(0, 3))
    with pytest.raises(ValueError, match="between X and Y"):
        routed_row(draw, spec, "VSS", ["X", "Y", "VSS"], shorted=True)


@pytest.mark.parametrize("side", ["left", "right"])
def test_narrow_row_end_dummy_deleted_fails(tmp_path, side):
    """A row shorter than its fingers are wide is still read along its gates."""
    from jurycell.layout.devices import Drawing, RowSpec, new_layout
    from jurycell.layout.rows import label_straps, routed_row
    layout = new_layout()
    cell = layout.create_cell("narrow")
    draw = Drawing(layout, cell)
    spec = RowSpec(kind="nfet", w=6000, l=600, columns=["VSS", "VSS", "X", "VSS", "VSS"],
                   gates=["VSS", "G", "G", "VSS"], dummies=(0, 3))
    label_straps(draw, routed_row(draw, spec, "VSS", ["X", "VSS"]))
    path = tmp_path / "narrow.gds"
    layout.write(str(path))
    assert check_cell(path, "narrow") == []
    cell.flatten(True)
    delete_end_dummy(side)(layout, cell,
                           lambda key: layout.layer(LAYERS[key].number, LAYERS[key].datatype))
    layout.write(str(path))
    problems = check_cell(path, "narrow")
    assert any(f"row at y=" in p and f"no dummy at the {side} end" in p for p in problems), \
        problems
