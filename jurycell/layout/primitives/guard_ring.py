from ..devices import Drawing, new_layout, tap_ring
from ..sizes import nm
from ..tech import RULES

RING_WIDTH = 340


def ring_net(kind):
    return "VSS" if kind == "p" else "VDD"


def guard_ring(draw, kind, x0, y0, x1, y1):
    """Closed tap ring around the box, with the nwell of an n-tap ring.

    Returns the outer box of the tap.
    """
    outer = tap_ring(draw, kind, x0, y0, x1, y1, RING_WIDTH)
    if kind == "n":
        margin = RULES["difftap.10"]
        draw.box("nwell", outer[0] - margin, outer[1] - margin, outer[2] + margin,
                 outer[3] + margin)
    return outer


def build(name, size):
    layout = new_layout()
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    width, height = (nm(v) for v in size["inner"])
    outer = guard_ring(draw, size["kind"], 0, 0, width, height)
    draw.label("met1", ring_net(size["kind"]), outer[0] + RING_WIDTH // 2, height // 2)
    return layout, {"ports": [ring_net(size["kind"])], "devices": []}
