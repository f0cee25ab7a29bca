import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..ldo import topology
from .devices import Drawing, RowSpec, new_layout
from .primitives import diffpair, divider, mimcap, mirror, pass_array
from .primitives.guard_ring import RING_WIDTH
from .rows import routed_row
from .sizes import nm
from .tech import snap

# Blocks of the left column from the bottom of the stack up: amplifier rows, each of
# devices of one model, finger and source, and the two resistors by name. The input
# pair is drawn by the pair generator and every other row by the mirror generator.
# The booster's rows stand next to each other and next to its capacitor below the
# stack, since the wiring capacitance of sb, dd, bx and nb slows the booster.
STACK = [
    ["replica_lower", "detector_clamp"],
    ["detector"],
    ["detector_load", "booster_copy"],
    ["booster_diode", "booster_output"],
    ["bias_master", "tail", "fold_bias", "cascode_bias_sink", "booster_sink"],
    ["load_sense"],
    ["floor_source", "bias_diode", "limit_source"],
    ["bias_follower"],
    "bias_resistor",
    ["replica_upper"],
    ["fold_diode", "fold_sense", "fold_output", "replica_source"],
    ["input_sense", "input_reference"],
    ["cascode_sense"],
    ["cascode_output"],
    ["cascode_bias"],
    ["mirror_diode", "mirror_output"],
    "string",
]
ROWS = [entry for entry in STACK if not isinstance(entry, str)]
RESISTOR_NETS = {"bias_resistor": "rb", "string": "VOUT"}
PAIR = ("input_sense", "input_reference")

RESISTOR_WIDTH = 0.35

# C_OUT is split in two arrays, since 22 units have no shape that fits beside the
# pass device, and LVS joins the parallel units again. The second array stands
# without a ring over the amplifier's stack, which uses no metal above met2.
CAPACITOR_ARRAYS = {
    "compensation": [(5, 2)],
    "output": [(5, 2), (2, 6)],
    "booster": [(3, 1)],
}
OVER_STACK = 3000           # stack's right edge to the array over it, past capm.11
PASS_FINGERS = 20           # fingers of one pass segment

GAP = 3000                  # between blocks
CHANNEL_GAP = 2000          # blocks to the channel
TRACK = 800                 # met3 trunk width
TRACK_SPACE = 700
SPINE = 6000                # met4 VOUT spine beside C_OUT
EXIT = 1500                 # cap terminals beyond the ring


@dataclass
class Exit:
    net: str
    layer: str              # met2 or met4
    box: tuple              # the wire's end at the block's edge, nm


@dataclass
class Block:
    cell: object
    exits: list


class LayoutError(ValueError):
    pass


def fet(table, name):
    fets = {name: topology.AMPLIFIER_FETS.get(name) or topology.REGULATOR_FETS[name]}
    return dict(topology.devices(table, fets, {}, {})[0], name=name)


def row_spec(table, members):
    """The row's finger arrangement, with its rail and source."""
    found = [fet(table, name) for name in members]
    first = found[0]
    for other in found[1:]:
        for key in ("kind", "w", "l", "s", "b"):
            if other[key] != first[key]:
                raise LayoutError(f"row {'/'.join(members)}: {other['name']} differs in {key} "
                                  f"from {first['name']}")
    rail = first["b"]
    source = first["s"]
    if tuple(members) == PAIR:
        a, b = found
        if a["m"] != b["m"] or a["m"] % 4:
            raise LayoutError(f"the input pair needs equal m in whole units of four, not "
                              f"{a['m']} and {b['m']}")
        half = ("AB" * (a["m"] // 2))[:a["m"] // 2]
        columns, gates = diffpair.arrangement(half + half[::-1])
        nets = {"TAIL": source, "DP": a["d"], "DN": b["d"], "INP": a["g"], "INN": b["g"],
                "VSS": source}
        columns = [nets[n] for n in columns]
        gates = [nets[n] for n in gates]
        dummies = (0, len(gates) - 1)
    else:
        columns, gates, dummies = mirror.group(
            {f["name"]: (f["d"], f["g"], f["m"]) for f in found}, source)
    live = list(dict.fromkeys(g for i, g in enumerate(gates) if i not in dummies))
    if len(live) > 2:
        raise LayoutError(f"row {'/'.join(members)} has {len(live)} gate nets, at most two")
    spec = RowSpec(kind=first["kind"], w=nm(first["w"]), l=nm(first["l"]), columns=columns,
                   gates=gates, dummies=dummies,
                   gate_level={net: level for level, net in enumerate(live)})
    return spec, rail


def row_block(layout, table, members):
    spec, rail = row_spec(table, members)
    cell = layout.create_cell("row_" + members[0])
    draw = Drawing(layout, cell)
    straps = list(dict.fromkeys(n for n in spec.columns if n != rail)) + [rail]
    routed = routed_row(draw, spec, rail, straps, shorted=True)
    ring = routed.ring
    exits = [Exit(net, "met2", box) for net, box in routed.straps.items()]

    # gate bars out over the ring on met2
    for net, (x0, y0, x1, y1) in routed.gate_bars.items():
        draw.box("via", x1 - 235, y0 + 85, x1 - 85, y0 + 235)
        exits.append(Exit(net, "met2", draw.box("met2", x1 - 405, y0, ring[2], y1)))
    return Block(cell, exits)


def resistor_block(layout, table, name, top_net):
    """A resistor as one body whose bottom end sits on the VSS ring, turned so its top faces right.

    One body keeps the extracted resistor as the schematic has it. The kit's
    res_xhigh_po model loses resistance with the voltage across a body, sooner
    on a short one, and with the string cut into four segments the loop bench's
    operating point found solutions with its inner nodes at tens of volts.
    """
    entry = topology.table_entry(table, "resistors", name, ("l", "m"))
    if entry["model"] != divider.model(RESISTOR_WIDTH) or int(entry["m"]) != 1:
        raise LayoutError(f"{name}: only one res_xhigh_po_0p35 is drawn, not {entry}")
    if topology.AMPLIFIER_RESISTORS.get(name, topology.REGULATOR_RESISTORS.get(name))[1] != "VSS":
        raise LayoutError(f"{name}: the drawn resistor needs its bottom end on VSS")
    body = layout.create_cell(name + "_body")
    drawn = divider.draw_single(layout, body, RESISTOR_WIDTH, entry["l"])
    ring = drawn["ring"]

    # ring to VSS at the corner that faces right once turned
    draw = Drawing(layout, body)
    draw.cut_line("via", ring[0] + 40, ring[3] - 300, ring[0] + 300, ring[3] - 40)
    corner = draw.box("met2", ring[0] - 20, ring[3] - 360, ring[0] + 360, ring[3])

    cell = layout.create_cell(name)
    turn = db.Trans(db.Trans.R270, 0, 0)
    cell.insert(db.CellInstArray(body.cell_index(), turn))
    exits = [Exit("VSS", "met2", _turned(corner, turn)),
             Exit(top_net, "met2", _turned(drawn["top"], turn))]
    return Block(cell, exits)


def _turned(box, trans):
    b = db.Box(*box).transformed(trans)
    return (b.left, b.bottom, b.right, b.top)


def capacitor_block(layout, table, name, part, shape, top, bottom, ring=True):
    """One MiM array with its plates, and its ring if it has one, brought out past its left."""
    entry = topology.table_entry(table, "capacitors", name, ("w", "l", "m"))
    cell = layout.create_cell(f"{name}_{part}")
    size = dict(unit=[entry["w"], entry["l"]], array=list(shape))
    drawn = mimcap.draw_array(layout, cell, size, labels=False, ring=ring)
    draw = Drawing(layout, cell)
    bus, sheet, outer = drawn["bus"], drawn["sheet"], drawn["ring"]
    edge = (outer[0] if ring else sheet[0] - 800) - EXIT
    exits = [Exit(top, "met4", draw.box("met4", edge, bus[1], bus[0] + 10, bus[3]))]

    # bottom plate up to met4 at the middle of the sheet
    middle = snap((sheet[1] + sheet[3]) / 2)
    draw.box("met3", sheet[0] - 800, middle - 1000, sheet[0] + 10, middle + 1000)
    draw.cut_line("via3", sheet[0] - 710, middle - 910, sheet[0] - 90, middle + 910)
    exits.append(Exit(bottom, "met4", draw.box("met4", edge, middle - 1000, sheet[0] - 25,
                                                middle + 1000)))

    # ring to VSS outside the ring, clear of the bottom plate by capm.11
    if ring:
        y0 = outer[1] + 2000
        draw.box("met1", outer[0] - 1300, y0, outer[0] + RING_WIDTH, y0 + 800)
        draw.via_stack("met1", "met4", outer[0] - 1300, y0, outer[0] - 500, y0 + 800)
        exits.append(Exit("VSS", "met4", draw.box("met4", edge, y0, outer[0] - 500, y0 + 800)))
    return Block(cell, exits), bus, outer


def pass_block(layout, table):
    device = fet(table, "pass")
    if device["m"] % PASS_FINGERS:
        raise LayoutError(f"pass: m = {device['m']} is no whole number of {PASS_FINGERS}-finger "
                          "segments")
    cell = layout.create_cell("pass")
    size = dict(w=device["w"], l=device["l"], fingers=PASS_FINGERS,
                segments=device["m"] // PASS_FINGERS)
    collectors = pass_array.draw_array(layout, cell, size, labels=False)
    nets = {"S": device["s"], "D": device["d"], "G": device["g"]}
    return Block(cell, [Exit(nets[k], "met4", box) for k, box in collectors.items()]), collectors


def bounds(cell):
    box = cell.bbox()
    return box.left, box.bottom, box.right, box.top


def place(top, block, x, y, mirror_x=False):
    """Instance a block with its lower left corner at (x, y), mirrored left to right if asked."""
    x0, y0, x1, y1 = bounds(block.cell)
    if mirror_x:
        trans = db.Trans(db.Trans.M90, x + x1, y - y0)
    else:
        trans = db.Trans(db.Trans.R0, x - x0, y - y0)
    top.insert(db.CellInstArray(block.cell.cell_index(), trans))
    return [Exit(e.net, e.layer, _turned(e.box, trans)) for e in block.exits], trans


def tracks(spans):
    """Channel track of each net, packing nets whose spans do not overlap onto one track."""
    ends = []
    chosen = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for k, end in enumerate(ends):
            if end + TRACK_SPACE + 2 * TRACK < low:
                ends[k] = high
                chosen[net] = k
                break
        else:
            chosen[net] = len(ends)
            ends.append(high)
    return chosen, len(ends)


def clear_of(block, taken, bottom, step):
    """The first corner from bottom, moving by step, where no met4 exit of the block shares a
    height with a met4 exit already taken, since both cross the whole channel."""
    y0 = bounds(block.cell)[1]
    while any(e.layer == "met4" and box[1] - TRACK_SPACE < e.box[3] + bottom - y0
              and e.box[1] + bottom - y0 < box[3] + TRACK_SPACE
              for e in block.exits for box in taken):
        bottom += step
    return bottom


def build(table):
    layout = new_layout()
    top = layout.create_cell("ldo")
    draw = Drawing(layout, top)

    # blocks of the left column: the amplifier stack, the booster capacitor below it
    # and the second C_OUT array over it
    stack = [resistor_block(layout, table, entry, RESISTOR_NETS[entry])
             if isinstance(entry, str) else row_block(layout, table, entry)
             for entry in STACK]
    booster, _, _ = capacitor_block(layout, table, "booster", "array",
                                    CAPACITOR_ARRAYS["booster"][0], "sb", "SENSE")
    outputs = [capacitor_block(layout, table, "output", k, shape, "VOUT", "VSS", ring=k == 0)
               for k, shape in enumerate(CAPACITOR_ARRAYS["output"])]
    over, _, _ = outputs[1]

    # blocks of the right column: pass device, C_OUT, CC
    passing, collectors = pass_block(layout, table)
    compensation, _, _ = capacitor_block(layout, table, "compensation", "array",
                                         CAPACITOR_ARRAYS["compensation"][0],
                                         *topology.REGULATOR_CAPACITORS["compensation"])

    exits = []
    y = 0
    for block in stack:
        x0, y0, x1, y1 = bounds(block.cell)
        placed, _ = place(top, block, -(x1 - x0), y)
        exits += placed
        y += y1 - y0 + GAP
    stack_top = y - GAP

    # right column hangs from the top of the stack
    right = []
    y = stack_top
    for block in [passing, outputs[0][0], compensation]:
        x0, y0, x1, y1 = bounds(block.cell)
        y -= y1 - y0
        placed, trans = place(top, block, 0, y)
        right.append((block, placed, trans))
        y -= GAP
    taken = [e.box for _, placed, _ in right for e in placed if e.layer == "met4"]

    # the booster capacitor moves down and the array over the stack up until clear
    x0, y0, x1, y1 = bounds(booster.cell)
    bottom = clear_of(booster, taken, -GAP - (y1 - y0), -500)
    booster_exits, _ = place(top, booster, -(x1 - x0), bottom, mirror_x=True)
    x0, y0, x1, y1 = bounds(over.cell)
    height = y1 - y0
    bottom = clear_of(over, taken, 0, 500)
    if bottom + height > stack_top:
        raise LayoutError("the C_OUT array over the stack finds no clear height within it")
    over_exits, _ = place(top, over, -OVER_STACK - (x1 - x0), bottom, mirror_x=True)
    exits += booster_exits + over_exits

    # channel between the columns, every net on a met3 trunk
    spans = {}
    for e in exits + [e for _, placed, _ in right for e in placed]:
        low, high = spans.get(e.net, (e.box[1], e.box[3]))
        spans[e.net] = (min(low, e.box[1]), max(high, e.box[3]))
    track_of, count = tracks(spans)
    channel = count * (TRACK + TRACK_SPACE) - TRACK_SPACE + 2 * CHANNEL_GAP
    shift = db.Trans(db.Trans.R0, channel, 0)
    left_names = {b.cell.name for b in stack} | {booster.cell.name, over.cell.name}
    for inst in list(top.each_inst()):
        if inst.cell.name not in left_names:
            inst.transform(shift)
    right_exits = [Exit(e.net, e.layer, _turned(e.box, shift))
                   for _, placed, _ in right for e in placed]

    def trunk_x(net):
        x = CHANNEL_GAP + track_of[net] * (TRACK + TRACK_SPACE)
        return x, x + TRACK

    trunks = {}
    for net, (low, high) in spans.items():
        tx0, tx1 = trunk_x(net)
        trunks[net] = draw.box("met3", tx0, low - 200, tx1, high + 200)

    # exits across the channel to their trunks
    for e in exits + right_exits:
        tx0, tx1 = trunk_x(e.net)
        x0, y0, x1, y1 = e.box
        coming_from_left = x1 <= tx0
        if e.layer == "met2":
            if not coming_from_left:
                raise LayoutError(f"met2 exit of {e.net} at {e.box} is right of its trunk")
            draw.box("met2", x1 - 10, y0, tx1, y1)
            draw.cut_line("via2", tx0 + 100, y0 + 45, tx1 - 100, y1 - 45)
        else:
            if coming_from_left:
                draw.box("met4", x1 - 10, y0, tx1, y1)
            else:
                draw.box("met4", tx0, y0, x0 + 10, y1)
            draw.cut_line("via3", tx0 + 100, y0 + 100, tx1 - 100, y1 - 100)

    # VOUT spine beside the pass device and C_OUT, so that C_OUT is close to the load
    pass_trans = shift * right[0][2]
    edges = [_turned(collectors["D"], pass_trans), _turned(outputs[0][1], shift * right[1][2])]
    spine_x0 = max(_turned(bounds(b.cell), right[k][2])[2]
                   for k, b in enumerate([passing, outputs[0][0]])) + channel + GAP
    for x0, y0, x1, y1 in edges:
        draw.box("met4", x1 - 10, y0, spine_x0 + SPINE, y1)
    low = min(b[1] for b in edges)
    high = max(b[3] for b in edges)
    draw.box("met4", spine_x0, low, spine_x0 + SPINE, high)

    # ports
    for net, layer, (x0, y0, x1, y1) in [
        ("VIN", "met4", _turned(collectors["S"], pass_trans)),
        ("VOUT", "met4", _turned(collectors["D"], pass_trans)),
    ]:
        draw.label(layer, net, (x0 + x1) // 2, (y0 + y1) // 2)
    for net in ("VSS", "SENSE", "VREF"):
        x0, y0, x1, y1 = trunks[net]
        draw.label("met3", net, (x0 + x1) // 2, (y0 + y1) // 2)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurycell.layout.ldo")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--table", default=str(topology.TABLE))
    args = parser.parse_args(argv)
    try:
        layout = build(topology.load(args.table))
    except (topology.TableError, LayoutError, ValueError) as error:
        print(f"ldo layout: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "ldo.gds"
    layout.write(str(path))
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
