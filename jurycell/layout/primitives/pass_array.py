import math

import klayout.db as db

from ..devices import Drawing, RowSpec, new_layout
from ..rows import routed_row
from ..sizes import nm
from .guard_ring import RING_WIDTH

STRAP = 1000        # segment met2 straps, wide for the drain and source current
BUS = 4000          # met3 source and drain buses along a column
GATE_BUS = 1000     # met3 gate bus along a column
COLLECTOR = 8000    # met4 source and drain collectors across the columns
GATE_COLLECTOR = 2000
GAP = 600


def arrangement(fingers):
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a pass segment needs an even number of fingers, not {fingers}")
    columns = ["S", "S"]
    gates = ["S"]
    for _ in range(fingers // 2):
        gates += ["G", "G"]
        columns += ["D", "S"]
    gates.append("S")
    columns.append("S")
    return columns, gates


def devices(size):
    w, l = size["w"], size["l"]
    return [
        dict(name="MPASS", kind="pfet", w=w, l=l, m=size["fingers"] * size["segments"],
             d="D", g="G", s="S", b="S"),
        dict(name="MDUMMY", kind="pfet", w=w, l=l, m=2 * size["segments"],
             d="S", g="S", s="S", b="S"),
    ]


def grid(segments):
    columns = max(1, round(math.sqrt(segments / 1.25)))
    return columns, math.ceil(segments / columns)


def segment_cell(layout, size, name):
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    columns, gates = arrangement(size["fingers"])
    spec = RowSpec(kind="pfet", w=nm(size["w"]), l=nm(size["l"]), columns=columns, gates=gates,
                   dummies=(0, len(gates) - 1))
    routed = routed_row(draw, spec, "S", ["D", "S"], strap=STRAP)

    # gate bar out over the ring on met2
    bx0, by0, bx1, by1 = routed.gate_bars["G"]
    ring = routed.ring
    draw.cut_line("via", bx0 + 55, by0 + 55, bx0 + 400, by1 - 55)
    draw.box("met2", ring[0] - GAP - GATE_BUS, by0, bx0 + 485, by1)
    return cell, routed


def draw_array(layout, top, size, labels=True):
    """Draw the segments and their buses into top and return the met4 collectors in nm."""
    if size["segments"] < 1:
        raise ValueError(f"{top.name}: at least one segment")
    draw = Drawing(layout, top)
    segment, routed = segment_cell(layout, size, f"{top.name}_segment")
    rx0, ry0, rx1, ry1 = routed.ring
    n_columns, n_rows = grid(size["segments"])
    pitch_y = ry1 - ry0 - RING_WIDTH
    gate_bus_x = rx0 - GAP - GATE_BUS
    source_bus_x = gate_bus_x - GAP - BUS
    drain_bus_x = rx1 + GAP
    pitch_x = (drain_bus_x + BUS + GAP + 1400) - source_bus_x
    s_strap, d_strap = routed.straps["S"], routed.straps["D"]
    gate_y0, gate_y1 = routed.gate_bars["G"][1], routed.gate_bars["G"][3]

    placed = 0
    bottom = ry0
    top_edge = ry0 + (n_rows - 1) * pitch_y + (ry1 - ry0)
    d_collector = (bottom - GAP - COLLECTOR, bottom - GAP)
    g_collector = (d_collector[0] - GAP - GATE_COLLECTOR, d_collector[0] - GAP)
    s_collector = (top_edge + GAP, top_edge + GAP + COLLECTOR)
    for column in range(n_columns):
        dx = column * pitch_x
        rows = min(n_rows, size["segments"] - placed)
        if rows <= 0:
            break
        for row in range(rows):
            dy = row * pitch_y
            top.insert(db.CellInstArray(segment.cell_index(), db.Trans(dx, dy)))

            # strap ends to the column buses
            draw.box("met2", dx + source_bus_x, dy + s_strap[1], dx + rx0, dy + s_strap[3])
            draw.cut_line("via2", dx + source_bus_x + 65, dy + s_strap[1] + 85,
                          dx + source_bus_x + BUS - 65, dy + s_strap[3] - 85)
            draw.box("met2", dx + rx1, dy + d_strap[1], dx + drain_bus_x + BUS, dy + d_strap[3])
            draw.cut_line("via2", dx + drain_bus_x + 65, dy + d_strap[1] + 85,
                          dx + drain_bus_x + BUS - 65, dy + d_strap[3] - 85)
            draw.cut_line("via2", dx + gate_bus_x + 65, dy + gate_y0 + 45,
                          dx + gate_bus_x + GATE_BUS - 65, dy + gate_y1 - 45)
        placed += rows

        # column buses on met3, joined on met4
        draw.box("met3", dx + source_bus_x, s_strap[1], dx + source_bus_x + BUS, s_collector[1])
        draw.cut_line("via3", dx + source_bus_x + 90, s_collector[0] + 90,
                      dx + source_bus_x + BUS - 90, s_collector[1] - 90)
        draw.box("met3", dx + drain_bus_x, d_collector[0],
                 dx + drain_bus_x + BUS, (rows - 1) * pitch_y + d_strap[3])
        draw.cut_line("via3", dx + drain_bus_x + 90, d_collector[0] + 90,
                      dx + drain_bus_x + BUS - 90, d_collector[1] - 90)
        draw.box("met3", dx + gate_bus_x, g_collector[0], dx + gate_bus_x + GATE_BUS,
                 (rows - 1) * pitch_y + gate_y1 + 100)
        draw.cut_line("via3", dx + gate_bus_x + 90, g_collector[0] + 90,
                      dx + gate_bus_x + GATE_BUS - 90, g_collector[1] - 90)

    left = source_bus_x
    right = (n_columns - 1) * pitch_x + drain_bus_x + BUS
    collectors = {
        "S": draw.box("met4", left, s_collector[0], right, s_collector[1]),
        "D": draw.box("met4", left, d_collector[0], right, d_collector[1]),
        "G": draw.box("met4", left, g_collector[0], right, g_collector[1]),
    }
    if labels:
        for net, (x0, y0, x1, y1) in collectors.items():
            draw.label("met4", net, (x0 + x1) // 2, (y0 + y1) // 2)
    return collectors


def build(name, size):
    layout = new_layout()
    draw_array(layout, layout.create_cell(name), size)
    return layout, {"ports": ["G", "D", "S"], "devices": devices(size)}
