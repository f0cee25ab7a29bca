from ..devices import Drawing, new_layout
from ..sizes import nm
from ..tech import snap
from .guard_ring import RING_WIDTH, guard_ring

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)   # the kit's res_xhigh_po widths, um

SPACE = 420         # between bodies, twice poly.2
HEAD = 2160         # head poly beyond the poly.res marker, a licon.1c slot with 80 nm each end
SLOT = 190          # licon width across a head (licon.1b)
SLOT_LENGTH = 2000  # licon length along a head (licon.1c)
SLOT_SPACE = 520    # the spacing Magic writes between head slots; the rule asks 350
SLOT_ENCLOSE = 80
URPM_MARGIN = 200
NPC_MARGIN = 100
RING_MARGIN = 600   # resistor to the ring, over poly.9 (480 nm to any tap)
PAD = 320           # via landing and met2 stub width, one via with 85 nm enclosure


def model(width):
    if width not in WIDTHS:
        raise ValueError(f"res_xhigh_po width {width} um is not one of the kit's widths {WIDTHS}")
    return f"res_xhigh_po_{width:.2f}".replace(".", "p")


def string(segments):
    """Nets of the string from BOT to TOP, so that tap Tk sits at k / N of TOP."""
    if segments < 2:
        raise ValueError(f"a divider needs at least two segments, not {segments}")
    return ["BOT"] + [f"T{k}" for k in range(1, segments)] + ["TOP"]


def ports(segments):
    nets = string(segments)
    return [nets[-1]] + nets[1:-1] + [nets[0], "VSS"]


def heads(segments):
    """Nets of the top and bottom head of each segment, left to right.

    The segments stand in string order from BOT at the left, and their ends
    alternate so that each joint is a short jumper between neighbours.
    """
    nets = string(segments)
    ends = []
    for k in range(segments):
        lower, upper = nets[k], nets[k + 1]
        ends.append((upper, lower) if k % 2 == 0 else (lower, upper))
    return ends


def devices(size):
    nets = string(size["segments"])
    kind = model(size["width"])
    found = [dict(name=f"R{k + 1}", kind="res", model=kind, l=size["segment"], m=1,
                  p=nets[k + 1], n=nets[k], b="VSS")
             for k in range(size["segments"])]
    found.append(dict(name="RDUMMY", kind="res", model=kind, l=size["segment"], m=2,
                      p="VSS", n="VSS", b="VSS"))
    return found


def _slots(draw, x0, y0, width):
    count = (width - 2 * SLOT_ENCLOSE + SLOT_SPACE) // (SLOT + SLOT_SPACE)
    span = count * SLOT + (count - 1) * SLOT_SPACE
    first = snap(x0 + (width - span) / 2)
    for i in range(count):
        sx = first + i * (SLOT + SLOT_SPACE)
        draw.box("licon", sx, y0 + SLOT_ENCLOSE, sx + SLOT, y0 + SLOT_ENCLOSE + SLOT_LENGTH)


def _body(draw, x0, width, length):
    """One resistor body with its two contacted heads, and the head boxes, bottom first.

    The body between the heads is the poly.res marker, whose length Magic
    extracts as the device's l.
    """
    draw.box("poly", x0, -HEAD, x0 + width, length + HEAD)
    draw.box("poly_res", x0, 0, x0 + width, length)
    boxes = []
    for y0 in (-HEAD, length):
        _slots(draw, x0, y0, width)
        head = draw.box("li", x0, y0, x0 + width, y0 + HEAD)
        draw.cut_line("mcon", x0 + 60, y0 + 60, x0 + width - 60, y0 + HEAD - 60)
        boxes.append(head)
    return boxes


def draw_string(layout, cell, size, labels=True):
    """Draw the string into cell and return its port stubs and ring in nm.

    Each stub is the met2 box that crosses the ring, keyed by its net.
    """
    draw = Drawing(layout, cell)
    width, length = nm(size["width"]), nm(size["segment"])
    ends = heads(size["segments"])
    head_box, ring, (iy0, iy1) = _framed(draw, width, length, len(ends))

    # joints and ports on met2 stubs across the ring
    # Each stub lands on one via over the middle of its jumper, so that a break in
    # the jumper on either side opens the string instead of being bridged on met2.
    stubs = {}
    for level, (edge, inner) in enumerate(((ring[1], iy0), (ring[3], iy1))):
        members = {}
        for k, pair in enumerate(ends):
            members.setdefault(pair[1 - level], []).append(head_box[k + 1][level])
        for net, boxes in members.items():
            x0, y0, x1, y1 = boxes[0][0], boxes[0][1], boxes[-1][2], boxes[-1][3]
            draw.box("met1", x0, y0, x1, y1)
            px0 = snap((x0 + x1 - PAD) / 2)
            py0 = y0 if level == 0 else y1 - PAD
            draw.cut_line("via", px0 + 85, py0 + 85, px0 + PAD - 85, py0 + PAD - 85)
            stubs[net] = draw.box("met2", px0, py0 + PAD - level * PAD, px0 + PAD, edge)
            if labels:
                draw.label("met2", net, px0 + PAD // 2, snap((edge + inner) / 2))
    if labels:
        draw.label("met1", "VSS", ring[0] + RING_WIDTH // 2, (iy0 + iy1) // 2)
    return {"stubs": stubs, "ring": ring}


def _framed(draw, width, length, bodies):
    """Bodies with a dummy at each end, their implants and ring, the dummies tied to it.

    Returns the head boxes of every column, the ring and the inner edges of the
    ring below and above the bodies.
    """
    pitch = width + SPACE
    columns = bodies + 2
    head_box = [_body(draw, k * pitch, width, length) for k in range(columns)]
    right = (columns - 1) * pitch + width
    draw.box("urpm", -URPM_MARGIN, -HEAD - URPM_MARGIN, right + URPM_MARGIN,
             length + HEAD + URPM_MARGIN)
    draw.box("npc", -NPC_MARGIN, -HEAD - NPC_MARGIN, right + NPC_MARGIN,
             length + HEAD + NPC_MARGIN)

    # ring
    ix0, iy0 = -RING_MARGIN, -HEAD - RING_MARGIN
    ix1, iy1 = right + RING_MARGIN, length + HEAD + RING_MARGIN
    ring = guard_ring(draw, "p", ix0, iy0, ix1, iy1)

    # Fill the ring with psdm, so that the implant of the heads merges with the
    # ring's instead of standing closer than psdm.1 to it.
    draw.box("psdm", ix0, iy0, ix1, iy1)

    # dummies to the ring
    for column, edge in ((0, ring[0]), (columns - 1, ring[2])):
        for hx0, hy0, hx1, hy1 in head_box[column]:
            draw.box("met1", edge, hy0, hx1 if column == 0 else hx0, hy1)
    return head_box, ring, (iy0, iy1)


def draw_single(layout, cell, width_um, length_um):
    """One resistor body between dummies, its bottom end tied to the ring.

    The top end leaves on a met2 stub across the ring. Returns the stub and
    the ring in nm.
    """
    draw = Drawing(layout, cell)
    width, length = nm(width_um), nm(length_um)
    model(width_um)
    head_box, ring, _ = _framed(draw, width, length, 1)
    bottom, top = head_box[1]

    # bottom end to the ring on met1
    draw.box("met1", bottom[0], ring[1], bottom[2], bottom[3])

    # top end out on a via and a met2 stub
    draw.box("met1", *top)
    px0 = snap((top[0] + top[2] - PAD) / 2)
    py0 = top[3] - PAD
    draw.cut_line("via", px0 + 85, py0 + 85, px0 + PAD - 85, py0 + PAD - 85)
    stub = draw.box("met2", px0, py0, px0 + PAD, ring[3])
    return {"top": stub, "head": top, "ring": ring}


def build(name, size):
    layout = new_layout()
    draw_string(layout, layout.create_cell(name), size)
    return layout, {"ports": ports(size["segments"]), "devices": devices(size)}
