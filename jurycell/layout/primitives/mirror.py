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
