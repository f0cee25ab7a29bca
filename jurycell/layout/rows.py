from dataclasses import dataclass

from .devices import COLUMN_METAL, HEAD, mos_row
from .primitives.guard_ring import RING_WIDTH, guard_ring
from .tech import RULES, snap

STRAP = 400         # met2 strap height, one via with via.5a both ways
STRAP_SPACE = 300
STRAP_GAP = 300     # poly endcap to the first strap
RING_MARGIN = 600   # row, heads and straps to the inner edge of the ring


@dataclass
class RoutedRow:
    row: object
    straps: dict        # net to met2 strap box
    ring: tuple         # outer box of the tap ring
    rail: str
    gate_bars: dict     # gate net to its met1 bar


def routed_row(draw, spec, rail, straps, diode=None, strap=STRAP, shorted=False):
    """One row inside its guard ring, with every column on a met2 strap below.

    straps lists the column nets top to bottom. Gate nets are joined on li
    and met1 at their head level, and dummies are tied to the ring on li.
    A diode net has its drain columns carried up to its gate bar.
    """
    row = mos_row(draw, spec, 0, 0)
    x0, y0, x1, y1 = row.extent

    # gate bars
    gate_bars = {}
    for net in dict.fromkeys(g for i, g in enumerate(spec.gates) if i not in spec.dummies):
        level = spec.gate_level.get(net, 0)
        centres = [row.gate_x[i] for i, g in enumerate(spec.gates)
                   if g == net and i not in spec.dummies]
        hy = row.head_y[level]
        head = max(spec.l, RULES["licon.1"] + 2 * RULES["licon.8"])
        if len(set(spec.gates) - {spec.gates[i] for i in spec.dummies}) == 1:
            draw.box("poly", centres[0] - head // 2, hy - HEAD // 2, centres[-1] + head // 2,
                     hy + HEAD // 2)
        lx0, lx1 = centres[0] - 165, centres[-1] + 165
        draw.box("li", lx0, hy - 85, lx1, hy + 85)
        draw.cut_line("mcon", lx0 + 60, hy - 85, lx1 - 60, hy + 85)
        gate_bars[net] = draw.box("met1", lx0, hy - 145, lx1, hy + 145)

    # poly contact cut layer
    for level in {spec.gate_level.get(g, 0) for g in spec.gates} | {0}:
        hy = row.head_y[level]
        draw.box("npc", x0 - 100, hy - 185, x1 + 100, hy + 185)

    # ring around row and straps
    n_straps = len(straps)
    strap_top = y0 - STRAP_GAP
    bottom = strap_top - n_straps * strap - (n_straps - 1) * STRAP_SPACE
    ix0, iy0 = x0 - RING_MARGIN, bottom - RING_MARGIN
    ix1, iy1 = x1 + RING_MARGIN, y1 + RING_MARGIN
    kind = "p" if spec.kind == "nfet" else "n"
    ring = guard_ring(draw, kind, ix0, iy0, ix1, iy1)

    # dummies to the ring or to their own columns on li
    for i in spec.dummies:
        gx = row.gate_x[i]
        hy = row.head_y[0]
        left = gx < (x0 + x1) / 2
        net = spec.columns[i]
        if shorted and spec.columns[i + 1] != net:
            raise ValueError(f"dummy finger {i} lies between {net} and {spec.columns[i + 1]}")
        if net == rail or not shorted:
            edge = ix0 if left else ix1
        else:
            outer = row.column_x[i if left else i + 1]
            edge = outer - 85 if left else outer + 85
            draw.box("li", outer - 85, row.box[3] - 200, outer + 85, hy + 165)
        if left:
            draw.box("li", edge, hy - 165, gx + 85, hy + 165)
        else:
            draw.box("li", gx - 85, hy - 165, edge, hy + 165)

    # met2 straps
    strap_box = {}
    for k, net in enumerate(straps):
        top = strap_top - k * (strap + STRAP_SPACE)
        strap_box[net] = draw.box("met2", ring[0], top - strap, ring[2], top)
    for cx, net in zip(row.column_x, spec.columns):
        if net not in strap_box:
            raise ValueError(f"column net {net} has no strap")
        sx0, sy0, sx1, sy1 = strap_box[net]
        middle = snap((row.box[1] + row.box[3]) / 2)
        draw.box("met1", cx - COLUMN_METAL // 2, sy0, cx + COLUMN_METAL // 2, middle)
        draw.cut_line("via", cx - COLUMN_METAL // 2 + 55, sy0 + 85, cx + COLUMN_METAL // 2 - 55,
                      sy1 - 85)
        if net == diode:
            draw.box("met1", cx - COLUMN_METAL // 2, middle, cx + COLUMN_METAL // 2,
                     gate_bars[diode][1] + 10)
    if rail in strap_box:
        sx0, sy0, sx1, sy1 = strap_box[rail]
        for side_x0 in (ring[0], ix1):
            draw.cut_line("via", side_x0 + 55, sy0 + 85, side_x0 + RING_WIDTH - 55, sy1 - 85)
    return RoutedRow(row, strap_box, ring, rail, gate_bars)


def label_straps(draw, routed):
    for net, (x0, y0, x1, y1) in routed.straps.items():
        draw.label("met2", net, (x0 + x1) // 2, (y0 + y1) // 2)
