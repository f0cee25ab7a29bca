import sys
from pathlib import Path

import klayout.db as db

from .tech import LAYERS

CONDUCTORS = ["poly", "licon", "tap", "li", "mcon", "met1", "via", "met2", "via2", "met3",
              "via3", "met4"]
STACK = ["licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
GEOMETRY = ["diff", "tap", "poly", "nwell", "nsdm", "psdm"]
LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2"}
RAIL = {"p": "VSS", "n": "VDD"}


class CheckError(Exception):
    """The check could not run: missing or unreadable file, or no such cell."""


def _load(gds_path, cell_name):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    if path.stat().st_size == 0:
        raise CheckError(f"empty file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # klayout raises RuntimeError on a bad stream
        raise CheckError(f"cannot read {path}: {str(exc).splitlines()[0]}") from None
    if not layout.has_cell(cell_name):
        names = ", ".join(c.name for c in layout.each_cell()) or "none"
        raise CheckError(f"no cell {cell_name!r} in {path} (cells: {names})")
    cell = layout.cell(cell_name)
    cell.flatten(True)
    return layout, cell


def _inner_point(poly):
    """A point inside a Manhattan polygon: the centre of its first trapezoid."""
    return poly.decompose_trapezoids()[0].bbox().center()


class _Cell:
    def __init__(self, layout, cell):
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu
        self.index = {k: layout.layer(v.number, v.datatype) for k, v in LAYERS.items()}
        self.geo = {k: db.Region(cell.begin_shapes_rec(self.index[k])).merged()
                    for k in GEOMETRY}
        l2n = self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.net_layer = {k: l2n.make_layer(self.index[k], k) for k in CONDUCTORS + ["diff"]}
        sd = self.net_layer["sd"] = self.net_layer["diff"] - self.net_layer["poly"]
        l2n.register(sd, "sd")
        for k in CONDUCTORS + ["sd"]:
            l2n.connect(self.net_layer[k])
        for k in ("poly", "sd", "tap"):
            l2n.connect(self.net_layer[k], self.net_layer["licon"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(self.net_layer[lower], self.net_layer[upper])
        l2n.extract_netlist()
        self.rings = []     # (tap polygon, kind, hole polygons, net)
        for poly in self.geo["tap"].each():
            if poly.holes():
                holes = [db.Polygon(list(poly.each_point_hole(i))) for i in range(poly.holes())]
                self.rings.append((poly, self.tap_kind(db.Region(poly)), holes,
                                   self.net("tap", _inner_point(poly))))

    def um(self, point):
        return f"({point.x * self.dbu:g}, {point.y * self.dbu:g})"

    def net(self, layer, point):
        return self.l2n.probe_net(self.net_layer[layer], point)

    def tap_kind(self, region):
        if (region - self.geo["nsdm"]).is_empty():
            return "n"
        return "p" if (region - self.geo["psdm"]).is_empty() else "?"

    def enclosing_ring(self, gate):
        """The ring whose hole is the smallest one holding the gate, or None."""
        region, best = db.Region(gate), None
        for ring in self.rings:
            for hole in ring[2]:
                if not region.inside(db.Region(hole)).is_empty():
                    if best is None or hole.area() < best[0]:
                        best = (hole.area(), ring)
        return best and best[1]


def _same(a, b):
    return a is not None and b is not None and a.cluster_id == b.cluster_id


def _shorted(c, gate, gate_net, across):
    """True when the diffusion on both sides of the gate is on the gate's own net."""
    box = gate.bbox()
    middle = box.center()
    if across:
        sides = [db.Point(box.left - 10, middle.y), db.Point(box.right + 10, middle.y)]
    else:
        sides = [db.Point(middle.x, box.bottom - 10), db.Point(middle.x, box.top + 10)]
    return all(_same(c.net("sd", point), gate_net) for point in sides)


def _check_transistors(c, gates):
    problems = []
    if not c.rings:
        problems.append("no closed tap ring in the cell (merged tap has no polygon with a hole)")
    ring_of = {}
    for gate in gates.each():
        at = c.um(_inner_point(gate))
        ring = ring_of[gate] = c.enclosing_ring(gate)
        pfet = not db.Region(gate).overlapping(c.geo["nwell"]).is_empty()
        want = "n" if pfet else "p"
        if ring is None:
            problems.append(f"no closed tap ring around gate at {at}")
        elif ring[1] != want:
            problems.append(f"{'pfet' if pfet else 'nfet'} gate at {at} is inside a "
                            f"{ring[1]}-tap ring, needs an {want}-tap ring")
    for diff in c.geo["diff"].each():
        row = list((db.Region(diff) & c.geo["poly"]).merged().each())
        if not row:
            continue
        box = diff.bbox()
        # A row runs along x when its gates span the same heights, whatever its outline.
        spans = {(g.bbox().bottom, g.bbox().top) for g in row}
        across = len(spans) == 1 if len(row) > 1 else box.width() >= box.height()
        row.sort(key=lambda g: g.bbox().center().x if across else g.bbox().center().y)
        where = (f"row at y={box.center().y * c.dbu:g} um" if across
                 else f"row at x={box.center().x * c.dbu:g} um")
        for gate, side in ((row[0], "left" if across else "bottom"),
                           (row[-1], "right" if across else "top")):
            ring = ring_of.get(gate) or c.enclosing_ring(gate)
            gate_net = c.net("poly", _inner_point(gate))
            if ring is not None and (_same(gate_net, ring[3]) or _shorted(c, gate, gate_net,
                                                                          across)):
                continue
            problems.append(f"{where}: no dummy at the {side} end "
                            f"(gate at {c.um(_inner_point(gate))} is neither on the ring net "
                            "nor shorted to its source and drain)")
    return problems


def _check_ring_only(c):
    problems = []
    taps = list(c.geo["tap"].each())
    if len(taps) != 1 or not taps[0].holes():
        problems.append(f"tap is not one closed ring ({len(taps)} tap polygon(s), "
                        f"{sum(1 for t in taps if t.holes())} with a hole)")
    if not taps:
        return problems
    tap = db.Region(taps[0])
    kind = c.tap_kind(tap)
    in_nwell = (tap - c.geo["nwell"]).is_empty()
    if kind == "?":
        problems.append("ring tap is neither fully nsdm (n-tap) nor fully psdm (p-tap)")
    elif kind == "n" and not in_nwell:
        problems.append("n-tap ring is not inside nwell")
    elif kind == "p" and not (tap & c.geo["nwell"]).is_empty():
        problems.append("p-tap ring overlaps nwell")
    ring_net = c.net("tap", _inner_point(taps[0]))
    for layer in ("li", "met1"):
        if ring_net is None or c.l2n.shapes_of_net(ring_net, c.net_layer[layer]).is_empty():
            problems.append(f"the ring has no {layer} on the tap net")
    circuit = next(c.l2n.netlist().each_circuit_top_down(), None)
    others = [n for n in (circuit.each_net() if circuit else []) if not _same(n, ring_net)]
    if others:
        spot = next((c.um(r.bbox().center()) for k in CONDUCTORS + ["sd"]
                     for r in [c.l2n.shapes_of_net(others[0], c.net_layer[k])]
                     if not r.is_empty()), "?")
        problems.append(f"{len(others)} net(s) besides the ring net, one at {spot}")
    want = RAIL.get(kind)
    named = False
    for label, metal in LABELS.items():
        for shape in c.cell.shapes(c.index[label]).each(db.Shapes.STexts):
            text, disp = shape.text.string, shape.text.trans.disp
            point = db.Point(disp.x, disp.y)
            if not _same(c.net(metal, point), ring_net):
                problems.append(f"label {text} at {c.um(point)} is not on the ring net")
            elif text.upper() != want:
                problems.append(f"label {text} on the {kind}-tap ring, expected {want}")
            else:
                named = True
    if want and not named:
        problems.append(f"no {want} port label (67/5, 68/5, 69/5) on the ring net")
    return problems


def check_cell(gds_path, cell_name):
    """Problems of the cell as strings, empty when it passes; CheckError if it cannot run."""
    c = _Cell(*_load(gds_path, cell_name))
    gates = (c.geo["poly"] & c.geo["diff"]).merged()
    return _check_transistors(c, gates) if not gates.is_empty() else _check_ring_only(c)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m jurycell.layout.checks GDS CELL", file=sys.stderr)
        return 2
    try:
        problems = check_cell(*argv)
    except CheckError as exc:
        print(f"rings and dummies: error: {exc}", file=sys.stderr)
        return 2
    if problems:
        print(f"rings and dummies: FAIL {argv[1]}")
        print("\n".join(problems))
        return 1
    print(f"rings and dummies: pass {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
