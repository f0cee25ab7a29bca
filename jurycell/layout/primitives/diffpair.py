from ..devices import Drawing, RowSpec, new_layout
from ..rows import label_straps, routed_row
from ..sizes import nm


def arrangement(pattern):
    """Columns and gates of a row of two-finger units with an end dummy each side.

    A units belong to the INP device and B units to the INN device. Every
    source column is the shared TAIL, and the end dummies sit between TAIL
    columns so that they conduct nothing.
    """
    if (not pattern or set(pattern) - {"A", "B"}
            or pattern.count("A") != pattern.count("B") or pattern != pattern[::-1]):
        raise ValueError(f"pair pattern {pattern!r} must hold as many A as B units and read "
                         "the same both ways")
    drain = {"A": "DP", "B": "DN"}
    gate = {"A": "INP", "B": "INN"}
    columns = ["TAIL", "TAIL"]
    gates = ["VSS"]
    for unit in pattern:
        gates += [gate[unit], gate[unit]]
        columns += [drain[unit], "TAIL"]
    gates.append("VSS")
    columns.append("TAIL")
    return columns, gates


def devices(size):
    w, l = size["w"], size["l"]
    half = 2 * size["pattern"].count("A")
    return [
        dict(name="MP", kind="nfet", w=w, l=l, m=half, d="DP", g="INP", s="TAIL", b="VSS"),
        dict(name="MN", kind="nfet", w=w, l=l, m=half, d="DN", g="INN", s="TAIL", b="VSS"),
        dict(name="MDUMMY", kind="nfet", w=w, l=l, m=2, d="TAIL", g="VSS", s="TAIL", b="VSS"),
    ]


def build(name, size):
    if size["kind"] != "nfet":
        raise ValueError(f"{name}: the pair is drawn in nfet_01v8 only")
    layout = new_layout()
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    columns, gates = arrangement(size["pattern"])
    spec = RowSpec(kind="nfet", w=nm(size["w"]), l=nm(size["l"]), columns=columns, gates=gates,
                   dummies=(0, len(gates) - 1), gate_level={"INP": 0, "INN": 1})
    routed = routed_row(draw, spec, "VSS", ["DP", "DN", "TAIL"])
    label_straps(draw, routed)
    for net, (x0, y0, x1, y1) in routed.gate_bars.items():
        draw.label("met1", net, (x0 + x1) // 2, (y0 + y1) // 2)
    ring = routed.ring
    draw.label("met1", "VSS", ring[0] + 170, (ring[1] + ring[3]) // 2)
    return layout, {"ports": ["INP", "INN", "DP", "DN", "TAIL", "VSS"], "devices": devices(size)}
