from pathlib import Path

import pytest

from jurycell.sizing import mirror_table
from jurycell.sizing.operators import opvg, opvgd, opw
from jurycell.spice.opcheck import Device, compare, simulate
from jurycell.spice.session import Session

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [("tt", 27.0), ("ss", -40.0), ("ff", 125.0)]

# operator, device, arguments, fingers
CASES = [
    ("opw", "nfet_01v8", dict(current=10e-6, length=0.6, vd=0.9, vg=0.8, vs=0.0, vb=0.0), 1),
    ("opw", "pfet_01v8", dict(current=20e-6, length=0.6, vd=0.9, vg=0.5, vs=1.8, vb=1.8), 2),
    ("opvg", "nfet_01v8", dict(current=5e-6, length=1.2, veg=0.1, vd=1.0, vs=0.2), 1),
    ("opvg", "pfet_01v8", dict(current=8e-6, length=1.2, veg=0.15, vd=0.6, vs=1.5), 2),
    ("opvgd", "nfet_01v8", dict(current=4e-6, length=2.4, veg=0.05, vs=0.0), 1),
    ("opvgd", "pfet_01v8", dict(current=4e-6, length=2.4, veg=0.2, vs=1.8), 1),
]
OPERATORS = {"opw": opw, "opvg": opvg, "opvgd": opvgd}


@pytest.mark.parametrize("corner,temperature", CORNERS)
def test_operators_reproduce_current_in_plain_op(corner, temperature):
    session = Session(corner, temperature)
    devices, targets = [], {}
    for k, (operator, device, arguments, fingers) in enumerate(CASES):
        result = OPERATORS[operator](session, device, m=fingers, **arguments)
        name = f"{operator}{device[0]}{k}"
        vd = result.vg if operator == "opvgd" else result.vd
        devices.append(Device(name, device, result.w, result.l, vd, result.vg, result.vs,
                              result.vb, fingers))
        targets[name] = arguments["current"]
    errors, misses = compare(targets, simulate(devices, corner, temperature))
    assert misses == [], misses
    assert max(abs(e) for e in errors.values()) < 0.01


def test_mirror_table_holds_both_transistors_within_one_percent():
    rows, misses = mirror_table.generate()
    assert misses == []
    assert len(rows) == 4
    for device, target, operator, point, error in rows:
        assert abs(error) < 0.01
        # the session and the plain deck are two simulations of the same device
        assert point["gm"] == pytest.approx(operator["gm"], rel=1e-3)
        assert point["vth"] == pytest.approx(operator["vth"], rel=1e-3)
    by_name = {row[0].name: row for row in rows}
    for prefix in "np":
        assert by_name[f"{prefix}out"][3]["id"] == pytest.approx(
            5 * by_name[f"{prefix}in"][3]["id"], rel=0.01)


def test_committed_mirror_table_is_current():
    rows, _ = mirror_table.generate()
    assert (ROOT / "doc" / "mirror_table.md").read_text() == mirror_table.render(rows)
