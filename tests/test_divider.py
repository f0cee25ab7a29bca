import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jurycell import schematic
from jurycell.layout.__main__ import build_all
from jurycell.layout.sizes import load, nm
from jurycell.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parents[1]
TABLE = load()
CELLS = ["divider_s", "divider_m", "divider_l"]
TAG = {"divider_s": "s", "divider_m": "m", "divider_l": "l"}
SHEET = 2000.0      # ohm per square of res_xhigh_po
VDD = 1.8
RESISTOR = re.compile(r"X(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po_(\d)p(\d\d) "
                      r"L=([0-9.]+) mult=(\d+) m=(\d+)")


def xschem(sch, out_dir, tcl=""):
    home = out_dir / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    subprocess.run(["xschem", "--rcfile", str(ROOT / "xschem" / "xschemrc"), "-n", "-s", "-q",
                    "-x", "--tcl", f"set undo_type memory; {tcl}", "-o", str(out_dir), str(sch)],
                   check=True, env=env, cwd=ROOT, capture_output=True)
    path = out_dir / (Path(sch).stem + ".spice")
    assert path.stat().st_size > 0
    return path.read_text()


def expected(name):
    """Resistors the table asks for, as (width nm, length nm, end nets) with their count."""
    size = TABLE[name]
    n = size["segments"]
    nets = ["BOT"] + [f"T{k}" for k in range(1, n)] + ["TOP"]
    found = Counter({(nm(size["width"]), nm(size["segment"]), frozenset(pair)): 1
                     for pair in zip(nets, nets[1:])})
    found[(nm(size["width"]), nm(size["segment"]), frozenset(["VSS"]))] = 2
    return found


def schematic_resistors(text):
    found = Counter()
    for line in text.splitlines():
        if not line.upper().startswith("X"):
            continue
        match = RESISTOR.fullmatch(line.strip())
        assert match, f"unparsed device line: {line}"
        _, p, n, b, units, hundredths, length, mult, m = match.groups()
        assert b == "VSS" and mult == m, f"device line off the divider's pattern: {line}"
        width = int(units) * 1000 + int(hundredths) * 10
        found[(width, nm(float(length)), frozenset([p, n]))] += int(m)
    return found


def layout_netlist(gds, name):
    """Resistors of a built divider and its net count, extracted by klayout from its GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(key):
        return l2n.make_layer(layout.layer(LAYERS[key].number, LAYERS[key].datatype), key)

    poly, marker = make("poly"), make("poly_res")
    body, heads = poly & marker, poly - marker
    l2n.register(body, "body")
    l2n.register(heads, "heads")
    l2n.extract_devices(db.DeviceExtractorResistor("RES", SHEET), {"R": body, "C": heads})
    layers = {"heads": heads}
    layers.update((key, make(key)) for key in ("licon", "li", "mcon", "met1", "via", "met2", "tap"))
    stack = ["heads", "licon", "li", "mcon", "met1", "via", "met2"]
    for key in layers:
        l2n.connect(layers[key])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["tap"], layers["licon"])
    for metal in ("met1", "met2"):
        label = LAYERS[f"{metal}_label"]
        text = l2n.make_text_layer(layout.layer(label.number, label.datatype), f"{metal}_text")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(name)
    found = Counter()
    for device in circuit.each_device():
        nets = [device.net_for_terminal(t) for t in (0, 1)]
        ends = frozenset(net.name or f"${net.cluster_id}" for net in nets)
        found[(round(device.parameter("W") * 1000), round(device.parameter("L") * 1000),
               ends)] += 1
    return found, sum(1 for _ in circuit.each_net())


def bodies(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)

    def region(key):
        return db.Region(cell.begin_shapes_rec(layout.layer(LAYERS[key].number,
                                                            LAYERS[key].datatype))).merged()

    return [p.bbox() for p in (region("poly") & region("poly_res")).each()]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build_all(out, CELLS)
    return out


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """One run of the bench deck on the schematic netlists, with every tap printed."""
    out = tmp_path_factory.mktemp("bench")
    text = xschem(ROOT / "xschem" / "tb" / "divider.sch", out)
    taps = [f"t{k}_{TAG[name]}" for name in CELLS for k in range(1, TABLE[name]["segments"])]
    prints = "".join(f"print v({tap})\n" for tap in taps)
    title, body = text.split("\n", 1)
    (out / ".spiceinit").write_text("set num_threads=1\n")
    deck = out / "deck.spice"
    deck.write_text(f"{title}\n.param vdd={VDD}\n" + body.replace(".endc", prints + ".endc", 1))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=out, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    values = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)\s*$", run.stdout, re.M))
    wanted = {"ratio_err_pct"} | {f"string_ua_{TAG[name]}" for name in CELLS}
    missing = (wanted | {f"v({tap})" for tap in taps}) - set(values)
    assert not missing, f"bench printed no value for {sorted(missing)}"
    return {key: float(value) for key, value in values.items()}


@pytest.mark.parametrize("name", CELLS)
def test_schematic_netlist_matches_table(name, tmp_path):
    text = xschem(ROOT / "xschem" / f"{name}.sch", tmp_path,
                  "set top_subckt 1; set lvs_netlist 1")
    assert schematic_resistors(text) == expected(name)


@pytest.mark.parametrize("name", CELLS)
def test_layout_matches_table(built, name):
    size = TABLE[name]
    boxes = bodies(built / f"{name}.gds", name)
    assert len(boxes) == size["segments"] + 2
    assert {(box.width(), box.height()) for box in boxes} == {(nm(size["width"]),
                                                               nm(size["segment"]))}
    found, _ = layout_netlist(built / f"{name}.gds", name)
    assert found == expected(name)


def test_netlist_parser_refuses_a_garbled_line():
    with pytest.raises(AssertionError):
        schematic_resistors("XR1 BOT T1 VSS sky130_fd_pr__res_xhigh_po_0p35 mult=1 m=1\n")


def test_bench_matches_hand_calculation(bench):
    worst = 0.0
    for name in CELLS:
        size, tag = TABLE[name], TAG[name]
        n = size["segments"]
        for k in range(1, n):
            ratio = bench[f"v(t{k}_{tag})"] / VDD
            error = 100 * abs(ratio - k / n) / (k / n)
            assert error < 0.2, f"{name} T{k} at {ratio:.5f} of TOP, expected {k}/{n}"
            worst = max(worst, error)

        # Count the squares of the bodies alone. The heads and the kit's narrower
        # effective width add about 27% at 0.35 um, so the band runs to 1.3.
        squares = n * size["segment"] / size["width"]
        resistance = VDD / (bench[f"string_ua_{tag}"] * 1e-6)
        assert 1.0 <= resistance / (SHEET * squares) <= 1.3, \
            f"{name}: {resistance:.0f} ohm against {SHEET * squares:.0f} ohm of squares"
    assert bench["ratio_err_pct"] == pytest.approx(worst, abs=1e-3)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SystemExit, match="divider_x"):
        build_all(tmp_path, ["divider_x"])
    run = subprocess.run([sys.executable, "-m", "jurycell.layout", "--out", str(tmp_path),
                          "divider_x"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "divider_x" in run.stderr
    assert not list(tmp_path.glob("*.gds"))


def test_missing_cell_fails_in_schematic_writer(tmp_path):
    with pytest.raises((SystemExit, KeyError, ValueError)):
        schematic.write_all(tmp_path, ["divider_x"])


def open_tap(gds, name, net, out):
    """Copy of a built cell with a met1 gap between the joint of tap net and its left head."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)

    def index(key):
        return layout.layer(LAYERS[key].number, LAYERS[key].datatype)

    label = next(s.text for s in cell.shapes(index("met2_label")).each() if s.text.string == net)
    x = label.trans.disp.x
    via = next(s.bbox() for s in cell.shapes(index("via")).each()
               if abs(s.bbox().center().x - x) < 100)
    head = max((s.bbox() for s in cell.shapes(index("li")).each()
                if s.bbox().right < via.left and s.bbox().bottom < via.center().y < s.bbox().top),
               key=lambda box: box.right)
    gap = db.Region(db.Box(head.right + 20, head.bottom - 10, head.right + 90, head.top + 10))
    met1 = db.Region(cell.shapes(index("met1"))).merged()
    cell.shapes(index("met1")).clear()
    cell.shapes(index("met1")).insert(met1 - gap)
    path = out / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("name", CELLS)
def test_opened_tap_changes_connectivity(built, tmp_path, name):
    intact, nets = layout_netlist(built / f"{name}.gds", name)
    opened, opened_nets = layout_netlist(open_tap(built / f"{name}.gds", name, "T1", tmp_path),
                                         name)
    assert intact == expected(name)
    assert opened != intact
    assert opened_nets == nets + 1
    ends = Counter()
    for (_, _, nets), count in opened.items():
        ends.update({net: count for net in nets})
    assert ends["T1"] == 1
