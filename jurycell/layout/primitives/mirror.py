from ..devices import Drawing, RowSpec, new_layout
from ..rows import label_straps, routed_row
from ..sizes import nm


def arrangement(pattern, rail):
    """Columns and gates of a row of two-finger units with an end dummy each side.

    Each unit shares one drain between its two fingers, so units of the input
    (A) and output (B) device can stand in any order along the row.
    """
    if not pattern or set(pattern) - {"A", "B"} or "A" not in pattern or "B" not in pattern:
        raise ValueError(f"mirror pattern {pattern!r} needs both A and B units and nothing else")
    drain = {"A": "IN", "B": "OUT"}
    columns = [rail, rail]
    gates = [rail]
    for unit in pattern:
        gates += ["IN", "IN"]
        columns += [drain[unit], rail]
    gates.append(rail)
    columns.append(rail)
    return columns, gates


def devices(size):
    kind = size["kind"]
    rail = "VSS" if kind == "nfet" else "VDD"
    w, l = size["w"], size["l"]
    pattern = size["pattern"]
    return [
        dict(name="MIN", kind=kind, w=w, l=l, m=2 * pattern.count("A"),
             d="IN", g="IN", s=rail, b=rail),
        dict(name="MOUT", kind=kind, w=w, l=l, m=2 * pattern.count("B"),
             d="OUT", g="IN", s=rail, b=rail),
        dict(name="MDUMMY", kind=kind, w=w, l=l, m=2, d=rail, g=rail, s=rail, b=rail),
    ]


def ratio(size):
    return size["pattern"].count("B") / size["pattern"].count("A")


def build(name, size):
    layout = new_layout()
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    rail = "VSS" if size["kind"] == "nfet" else "VDD"
    columns, gates = arrangement(size["pattern"], rail)
    spec = RowSpec(kind=size["kind"], w=nm(size["w"]), l=nm(size["l"]), columns=columns,
                   gates=gates, dummies=(0, len(gates) - 1))
    routed = routed_row(draw, spec, rail, ["OUT", "IN", rail], diode="IN")
    label_straps(draw, routed)
    return layout, {"ports": ["IN", "OUT", rail], "devices": devices(size)}


def spread(counts):
    """Order of units, one letter each, that spreads every device along a row.

    counts maps a letter to its units. Half of each device's units are spread
    evenly over one half of the row and mirrored into the other, and the odd
    units left over stand in the middle, so that the centroids meet there.
    """
    keyed = []
    for index, (letter, units) in enumerate(counts.items()):
        half = units // 2
        keyed += [((k + 0.5) / half, index, letter) for k in range(half)]
    left = "".join(letter for _, _, letter in sorted(keyed))
    middle = "".join(letter for letter, units in counts.items() if units % 2)
    return left + middle + left[::-1]


def group(devices, source):
    """Columns, gates and end dummies of a row of devices on one source.

    devices maps each device to its (drain, gate, m). Units of two fingers
    share a drain and are spread along the row. A device of odd m stands its
    single finger at one end, next to a dummy that is tied to its drain, so a
    row holds at most two such devices.
    """
    odd = [name for name, (_, _, m) in devices.items() if m % 2]
    if len(odd) > 2:
        raise ValueError(f"{', '.join(odd)}: a row holds at most two devices of odd m")
    if any(m < 1 for _, _, m in devices.values()):
        raise ValueError("every device of a row needs at least one finger")
    letters = {chr(ord("A") + k): name for k, name in enumerate(devices)}
    order = spread({letter: devices[name][2] // 2 for letter, name in letters.items()})
    ends = (odd + [None, None])[:2]

    columns, gates = [], []
    if ends[0]:
        drain, gate, _ = devices[ends[0]]
        columns += [drain, drain, source]
        gates += [drain, gate]
    else:
        columns += [source, source]
        gates.append(source)
    for letter in order:
        drain, gate, _ = devices[letters[letter]]
        gates += [gate, gate]
        columns += [drain, source]
    if ends[1]:
        drain, gate, _ = devices[ends[1]]
        gates += [gate, drain]
        columns += [drain, drain]
    else:
        gates.append(source)
        columns.append(source)
    return columns, gates, (0, len(gates) - 1)
