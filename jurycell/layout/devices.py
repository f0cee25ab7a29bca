from dataclasses import dataclass, field

import klayout.db as db

from .tech import CUTS, LABEL_LAYER, LAYERS, RULES, snap


class Drawing:
    """A klayout cell with box, cut and label helpers in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            spec = LAYERS[name]
            self._index[name] = self.layout.layer(spec.number, spec.datatype)
        return self._index[name]

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {name} box at ({x0}, {y0})")
        for value in (x0, y0, x1, y1):
            if value % 5:
                raise ValueError(f"{name} box off the 5 nm grid at ({x0}, {y0}, {x1}, {y1})")
        self.cell.shapes(self.layer(name)).insert(db.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(LABEL_LAYER[metal])).insert(db.Text(text, db.Trans(x, y)))

    def cut_line(self, cut, x0, y0, x1, y1, size=None, space=None):
        """Fill a box with a centred array of square cuts and return the count."""
        size = size or CUTS[cut]["size"]
        space = space or CUTS[cut]["space"]
        nx = max(0, (x1 - x0 + space) // (size + space))
        ny = max(0, (y1 - y0 + space) // (size + space))
        if nx == 0 or ny == 0:
            raise ValueError(f"no room for {cut} in ({x0}, {y0}, {x1}, {y1})")
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        start_x = snap(x0 + (x1 - x0 - span_x) / 2)
        start_y = snap(y0 + (y1 - y0 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = start_x + i * (size + space)
                cy = start_y + j * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        return nx * ny

    def via_stack(self, bottom, top, x0, y0, x1, y1):
        """Cuts and metal from layer bottom to layer top over the given box.

        The box is the area where every metal of the stack must be drawn, so it
        must be wide enough for the largest cut and its enclosure.
        """
        order = ["li", "met1", "met2", "met3", "met4"]
        cut_of = {("li", "met1"): "mcon", ("met1", "met2"): "via",
                  ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
        levels = order[order.index(bottom):order.index(top) + 1]
        for lower, upper in zip(levels, levels[1:]):
            cut = cut_of[(lower, upper)]
            rule = CUTS[cut]
            margin = max(_outer(rule.get("enclose_below", 0)), _outer(rule["enclose_above"]))
            self.cut_line(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin)
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)


def _outer(enclosure):
    return enclosure[1] if isinstance(enclosure, tuple) else enclosure


def stack_margin(bottom, top):
    """Largest cut enclosure in a stack, so callers can size the pad."""
    order = ["li", "met1", "met2", "met3", "met4"]
    cut_of = {"met1": "mcon", "met2": "via", "met3": "via2", "met4": "via3"}
    levels = order[order.index(bottom) + 1:order.index(top) + 1]
    margin = 0
    size = 0
    for metal in levels:
        rule = CUTS[cut_of[metal]]
        margin = max(margin, _outer(rule.get("enclose_below", 0)), _outer(rule["enclose_above"]))
        size = max(size, rule["size"])
    return margin, size


@dataclass
class RowSpec:
    """One row of fingers sharing a diffusion strip.

    columns holds the net of each source or drain column, left to right, and
    gates the net of each finger between them. Fingers listed in dummies are
    tied off through their heads to the ring net.
    """
    kind: str               # nfet or pfet
    w: int                  # finger width, nm
    l: int                  # gate length, nm
    columns: list
    gates: list
    dummies: tuple = ()     # finger indices
    gate_level: dict = field(default_factory=dict)   # gate net to head level, 0 or 1


@dataclass
class RowGeometry:
    box: tuple              # diffusion box
    column_x: list
    gate_x: list
    head_y: dict            # level to licon centre of the heads
    extent: tuple           # bounding box of the row, heads included


COLUMN = 300        # contact column between gates: licon plus licon.11 on each side, on grid
HEAD_GAP = 250      # diffusion to poly head, keeps the head's met1 off the columns
HEAD = 330          # poly head height, licon plus licon.8a on both sides
HEAD_PITCH = 700    # between head levels
COLUMN_METAL = 260  # met1 column width, room for a via with via.4a


def mos_row(draw, spec, x0, y0):
    """Draw the fingers of one row with contacted columns and gate heads."""
    n = len(spec.gates)
    if len(spec.columns) != n + 1:
        raise ValueError("a row with n fingers needs n + 1 columns")
    if spec.w < RULES["difftap.2"]:
        raise ValueError(f"finger width {spec.w} nm under difftap.2")
    if spec.l < RULES["poly.1a"]:
        raise ValueError(f"gate length {spec.l} nm under poly.1a")
    w, l = spec.w, spec.l
    pitch = l + COLUMN
    width = n * pitch + COLUMN
    box = draw.box("diff", x0, y0, x0 + width, y0 + w)
    implant = "nsdm" if spec.kind == "nfet" else "psdm"
    enclose = RULES["nsd.5a"]
    draw.box(implant, x0 - enclose, y0 - enclose, x0 + width + enclose, y0 + w + enclose)

    # contact columns
    licon = RULES["licon.1"]
    step = licon + RULES["licon.2"]
    n_licon = (w - 2 * RULES["licon.5c"] + RULES["licon.2"]) // step
    span = n_licon * licon + (n_licon - 1) * RULES["licon.2"]
    licon_y0 = snap(y0 + (w - span) / 2)
    li_y0 = licon_y0 - RULES["li.5"]
    li_y1 = licon_y0 + span + RULES["li.5"]
    column_x = []
    for i in range(n + 1):
        cx = x0 + i * pitch + COLUMN // 2
        column_x.append(cx)
        for j in range(n_licon):
            cy = licon_y0 + j * step
            draw.box("licon", cx - licon // 2, cy, cx + licon // 2, cy + licon)
        draw.box("li", cx - 85, li_y0, cx + 85, li_y1)
        draw.cut_line("mcon", cx - 85, li_y0, cx + 85, li_y1)
        draw.box("met1", cx - COLUMN_METAL // 2, li_y0 - 60, cx + COLUMN_METAL // 2, li_y1 + 60)

    # gates with their heads
    head_y = {}
    for level in (0, 1):
        head_y[level] = y0 + w + HEAD_GAP + level * HEAD_PITCH + HEAD // 2
    gate_x = []
    top = y0 + w
    for i, net in enumerate(spec.gates):
        gx = x0 + i * pitch + COLUMN
        gate_x.append(gx + l // 2)
        level = 0 if i in spec.dummies else spec.gate_level.get(net, 0)
        hy = head_y[level]
        draw.box("poly", gx, y0 - RULES["poly.8"], gx + l, hy + HEAD // 2)
        poly_contact_pad(draw, gx + l // 2, hy - HEAD // 2, hy + HEAD // 2, l)
        top = max(top, hy + HEAD // 2)
    extent = (x0, y0 - RULES["poly.8"], x0 + width, top)
    return RowGeometry(box, column_x, gate_x, head_y, extent)


def poly_contact_pad(draw, x_center, y0, y1, gate_length):
    """Widen a gate end to a contacted poly head and return the li pad box."""
    head = max(gate_length, RULES["licon.1"] + 2 * RULES["licon.8"])
    hx0 = snap(x_center - head / 2)
    draw.box("poly", hx0, y0, hx0 + head, y1)
    licon = RULES["licon.1"]
    cy = snap((y0 + y1 - licon) / 2)
    cx = snap(x_center - licon / 2)
    draw.box("licon", cx, cy, cx + licon, cy + licon)
    return (cx, cy, cx + licon, cy + licon)


def tap_ring(draw, kind, x0, y0, x1, y1, width=340):
    """Closed tap ring whose inner edge is the given box.

    kind is 'p' for a p-tap ring on the substrate or 'n' for an n-tap ring,
    which the caller places inside an nwell. Returns the outer box and the
    met1 ring box pairs (outer, inner).
    """
    implant = "psdm" if kind == "p" else "nsdm"
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [
        (ox0, oy0, ox1, y0),     # bottom
        (ox0, y1, ox1, oy1),     # top
        (ox0, y0, x0, y1),       # left
        (x1, y0, ox1, y1),       # right
    ]
    for side in sides:
        draw.box("tap", *side)
    enclose = RULES["nsd.5a"]
    for side in _ring_sides(ox0 - enclose, oy0 - enclose, ox1 + enclose, oy1 + enclose,
                            width + 2 * enclose):
        draw.box(implant, *side)

    # licons along the ring
    licon = RULES["licon.1"]
    space = RULES["licon.2"] + 30
    middle = width // 2
    for bx0, by0, bx1, by1, horizontal in [
        (ox0 + middle, oy0, ox1 - middle, y0, True),
        (ox0 + middle, y1, ox1 - middle, oy1, True),
        (ox0, y0 + middle, x0, y1 - middle, False),
        (x1, y0 + middle, ox1, y1 - middle, False),
    ]:
        if horizontal:
            cy = snap((by0 + by1 - licon) / 2)
            _cuts_along(draw, "licon", bx0 + 120, bx1 - 120, cy, licon, space, True)
        else:
            cx = snap((bx0 + bx1 - licon) / 2)
            _cuts_along(draw, "licon", by0 + 120 + licon, by1 - 120 - licon, cx, licon, space,
                        False)

    # li and met1 over the tap
    for side in sides:
        draw.box("li", *side)
        draw.box("met1", *side)
    mcon = RULES["ct.1"]
    mspace = RULES["ct.2"] + 10
    for bx0, by0, bx1, by1, horizontal in [
        (ox0, oy0, ox1, y0, True),
        (ox0, y1, ox1, oy1, True),
        (ox0, y0, x0, y1, False),
        (x1, y0, ox1, y1, False),
    ]:
        if horizontal:
            cy = snap((by0 + by1 - mcon) / 2)
            _cuts_along(draw, "mcon", bx0 + 90, bx1 - 90, cy, mcon, mspace, True)
        else:
            cx = snap((bx0 + bx1 - mcon) / 2)
            _cuts_along(draw, "mcon", by0 + 90 + mcon, by1 - 90 - mcon, cx, mcon, mspace, False)
    return (ox0, oy0, ox1, oy1)


def _ring_sides(ox0, oy0, ox1, oy1, width):
    return [
        (ox0, oy0, ox1, oy0 + width),
        (ox0, oy1 - width, ox1, oy1),
        (ox0, oy0 + width, ox0 + width, oy1 - width),
        (ox1 - width, oy0 + width, ox1, oy1 - width),
    ]


def _cuts_along(draw, cut, start, stop, across, size, space, horizontal):
    length = stop - start
    count = (length + space) // (size + space)
    if count <= 0:
        return 0
    span = count * size + (count - 1) * space
    first = snap(start + (length - span) / 2)
    for k in range(count):
        a = first + k * (size + space)
        if horizontal:
            draw.box(cut, a, across, a + size, across + size)
        else:
            draw.box(cut, across, a, across + size, a + size)
    return count


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
