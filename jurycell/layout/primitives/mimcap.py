from ..devices import Drawing, new_layout
from ..sizes import nm
from ..tech import RULES, snap
from .guard_ring import RING_WIDTH, guard_ring

GAP = RULES["capm.2a"]   # capm to capm across the shared bottom plate
SHEET_MARGIN = 600       # met3 beyond the outer capm edges, room for the BOT label
STRIP = 2000             # met4 strip down each column of units
BUS = 2000               # met4 bus joining the strips above the array
BUS_GAP = 600            # bottom plate to the met4 bus
RING_MARGIN = 1000       # plates and bus to the inner edge of the ring


def check_size(size):
    w, l = (nm(v) for v in size["unit"])
    columns, rows = size["array"]
    if min(w, l) < RULES["capm.1"]:
        raise ValueError(f"mimcap unit {w} x {l} nm is under capm.1 ({RULES['capm.1']} nm)")
    if not all(isinstance(n, int) and n > 0 for n in (columns, rows)):
        raise ValueError(f"mimcap array {size['array']!r} needs two positive whole counts")
    return w, l, columns, rows


def devices(size):
    columns, rows = size["array"]
    w, l = size["unit"]
    return [dict(name="CUNIT", kind="cap", w=w, l=l, m=columns * rows, top="TOP", bottom="BOT")]


def strip(x0, w):
    """Edges of the met4 strip centred on a unit that starts at x0."""
    width = min(STRIP, w - 2 * RULES["capm.4"])
    left = x0 + snap((w - width) / 2)
    return left, left + width


def unit(draw, x0, y0, w, l):
    """One cap_mim_m3_1 plate with its via3 under the column strip.

    Only the strip is covered with met4, because Magic extracts the met4 to
    met3 overlap over the plate as wiring capacitance on TOP.
    """
    draw.box("capm", x0, y0, x0 + w, y0 + l)
    margin = RULES["capm.4"]
    inset = max(margin, RULES["m4.3"])
    left, right = strip(x0, w)
    draw.cut_line("via3", left + inset, y0 + margin, right - inset, y0 + l - margin)


def draw_array(layout, cell, size, labels=True, ring=True):
    """Draw the array into cell and return its terminal boxes in nm.

    The boxes are the met4 bus on TOP, the met3 sheet on BOT and the outer
    edge of the tap ring, which is None for an array drawn without its ring
    over other devices.
    """
    w, l, columns, rows = check_size(size)
    draw = Drawing(layout, cell)

    # capm units on one met3 bottom plate
    pitch_x, pitch_y = w + GAP, l + GAP
    array_x1 = columns * pitch_x - GAP
    array_y1 = rows * pitch_y - GAP
    for i in range(columns):
        for j in range(rows):
            unit(draw, i * pitch_x, j * pitch_y, w, l)
    sheet = draw.box("met3", -SHEET_MARGIN, -SHEET_MARGIN, array_x1 + SHEET_MARGIN,
                     array_y1 + SHEET_MARGIN)

    # met4 strips up to the bus
    bus_y0 = sheet[3] + BUS_GAP
    bus_y1 = bus_y0 + BUS
    for i in range(columns):
        left, right = strip(i * pitch_x, w)
        draw.box("met4", left, 0, right, bus_y0)
    bus = draw.box("met4", sheet[0], bus_y0, sheet[2], bus_y1)

    # tap ring
    outer = None
    if ring:
        outer = guard_ring(draw, "p", sheet[0] - RING_MARGIN, sheet[1] - RING_MARGIN,
                           sheet[2] + RING_MARGIN, bus_y1 + RING_MARGIN)

    # ports
    if labels:
        draw.label("met4", "TOP", (bus[0] + bus[2]) // 2, (bus[1] + bus[3]) // 2)
        draw.label("met3", "BOT", (sheet[0] + sheet[2]) // 2, -SHEET_MARGIN // 2)
        if outer:
            draw.label("met1", "VSS", outer[0] + RING_WIDTH // 2, (outer[1] + outer[3]) // 2)
    return {"bus": bus, "sheet": sheet, "ring": outer}


def build(name, size):
    check_size(size)
    layout = new_layout()
    draw_array(layout, layout.create_cell(name), size)
    return layout, {"ports": ["TOP", "BOT", "VSS"], "devices": devices(size)}
