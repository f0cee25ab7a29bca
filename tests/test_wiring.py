import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jurycell import wiring
from jurycell.layout import ldo
from jurycell.layout.primitives import pass_array
from jurycell.ldo import topology
from jurycell.wiring import WiringError, drops, node_voltages

ROOT = Path(__file__).resolve().parents[1]


def test_drops_take_the_worst_piece_in_either_order():
    for vin_pieces, vout_pieces in [((1.499, 1.495), (1.202, 1.197)),
                                    ((1.495, 1.499), (1.197, 1.202))]:
        voltages = {"vin": 1.5, "vout": 1.2}
        voltages.update({f"xdut.vin.t{k}": v for k, v in enumerate(vin_pieces)})
        voltages.update({f"xdut.vout.n{k}": v for k, v in enumerate(vout_pieces)})
        result = drops(voltages)
        assert result["vin"] == pytest.approx(5.0)
        assert result["vout"] == pytest.approx(3.0)


def test_a_drop_just_past_the_limit_fails(monkeypatch, capsys):
    def fake(gds, work=None):
        return {"vin": wiring.LIMIT_MV + 0.01, "vout": 1.0}
    monkeypatch.setattr(wiring, "measure", fake)
    assert wiring.main(["ldo.gds"]) == 1
    assert "FAIL" in capsys.readouterr().out
    monkeypatch.setattr(wiring, "measure", lambda gds, work=None: {"vin": 1.0,
                                                                   "vout": wiring.LIMIT_MV})
    assert wiring.main(["ldo.gds"]) == 0


def test_missing_pins_or_pieces_fail():
    with pytest.raises(WiringError, match="VIN pin"):
        drops({"vout": 1.2, "xdut.vout.t1": 1.2})
    with pytest.raises(WiringError, match="no extracted piece of VOUT"):
        drops({"vin": 1.5, "vout": 1.2, "xdut.vin.t1": 1.49})


def test_node_voltages_reads_print_all_and_refuses_garble():
    text = "vin = 1.500000e+00\nvin#branch = -1.0e-02\nxdut.vin.t3 = 1.49e+00\nxdut.a_1 = 0.5\n"
    assert node_voltages(text) == {"vin": 1.5, "xdut.vin.t3": 1.49}
    with pytest.raises(WiringError, match="unreadable"):
        node_voltages("xdut.vout.n2 = nan-ish\n")


def test_cli_reports_a_missing_layout(tmp_path):
    run = subprocess.run([sys.executable, "-m", "jurycell.wiring", str(tmp_path / "none.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2 and "wiring: error" in run.stderr


# sheet and contact resistances of the kit's Magic technology file, extract section, ohms
MET2, MET3, MET4 = 0.125, 0.047, 0.047
VIA, PDIFF_CONTACT = 4.5, 585.0


def hand_vin_drop_mv(table):
    """The drop from the VIN pin to the far finger of the bottom left pass segment.

    The pin sits at the middle of the source collector, which feeds one met3
    source bus per column of segments. Each bus feeds its segments' met2
    straps, each strap its source columns, and each column two fingers
    through its row of p+ diffusion contacts.
    """
    fingers = table["devices"]["pass"]["m"]
    current = 10e-3
    segments = fingers // ldo.PASS_FINGERS
    columns, rows_of = pass_array.grid(segments)
    layout = ldo.new_layout()
    block, collectors = ldo.pass_block(layout, table)
    x0, _, x1, _ = ldo.bounds(block.cell)
    width = x1 - x0
    pitch = width / columns / 1000
    per_column = current / columns

    # source collector, from the middle out to the outer bus on one side
    collector = pass_array.COLLECTOR / 1000
    drop = 0.0
    left = columns // 2
    for k in range(left):
        carried = per_column * (left - k)
        drop += carried * MET4 * pitch / collector
    # source bus down the column, one tap per segment
    segment = layout.cell("pass_segment")
    ring = ldo.bounds(segment)
    row_pitch = (ring[3] - ring[1] - 340) / 1000
    bus = pass_array.BUS / 1000
    for k in range(rows_of):
        drop += per_column * (rows_of - k) / rows_of * MET3 * row_pitch / bus
    # strap from the bus across the segment, its load spread along it
    per_segment = per_column / rows_of
    strap = pass_array.STRAP / 1000
    span = (ring[2] - ring[0]) / 1000
    feed = (pass_array.GAP * 2 + pass_array.GATE_BUS) / 1000
    drop += per_segment * MET2 * feed / strap + per_segment * MET2 * span / strap / 2
    # one source column feeding two fingers: vias and diffusion contacts
    w = round(table["devices"]["pass"]["w"] * 1000)
    contacts = (w - 120 + 170) // 340
    per_column_current = 2 * current / fingers
    drop += per_column_current * (VIA / 3 + PDIFF_CONTACT / contacts)
    return 1e3 * drop


@pytest.mark.skipif(not shutil.which("magic") or not shutil.which("ngspice"),
                    reason="needs magic and ngspice")
def test_vin_drop_agrees_with_a_hand_calculation(tmp_path):
    table = topology.load()
    gds = tmp_path / "ldo.gds"
    ldo.build(table).write(str(gds))
    measured = wiring.measure(gds, work=tmp_path / "work")
    hand = hand_vin_drop_mv(table)
    assert 2.0 < hand < 10.0
    assert measured["vin"] == pytest.approx(hand, rel=0.25), (measured, hand)
    assert measured["vout"] < wiring.LIMIT_MV
