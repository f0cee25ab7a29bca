import argparse
import re
import subprocess
import sys
import tempfile
from collections import OrderedDict, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from .extracted import NetlistError, _device, _number, logical_lines, merged_devices
from .spice.library import SPICEINIT, LibraryError, default_library
from .wiring import DECK, WiringError, drops, node_voltages

# A node stands at its cluster's middle, at most half this from its own voltage, which
# keeps the 0.5 mV of the comparison with the full netlist (doc/ldo_layout.md).
BOUND = 1e-3
# a drop between clusters under this is no basis for a fitted conductance
FLOOR = 1e-9
# the gate's slew on a load step, from the plan's section Load step
SLEW = 70e6
# thin-oxide gate and MiM capacitance per um2, for the slew case only
GATE_CAPACITANCE = 8.4e-15
MIM_CAPACITANCE = 2.0e-15
# A layout with a piece of wire that nothing drives, as the planted divider_tap_open leaves
# at the string, kept ngspice's operating point searching for over 20 minutes on the full
# netlist, so every node gets this resistance to ground in the reduction's deck.
SHUNT = 1e12
# VOUT at 10 mA must lie here, or the operating point is the string's second solution; the
# window is wide, because a planted fault such as mirror_missized moves VOUT by 60 mV
VOUT_WINDOW = (1.0, 1.4)
# the deck's nodes on the ports of xdut, whose port nodes ngspice does not print
PORT_NODES = {"VIN": "vin", "VOUT": "vout", "SENSE": "vout", "VREF": "vref", "VSS": "0"}


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def parse(text, cell):
    """The flat subcircuit of Magic's netlist with wiring resistance."""
    lines = logical_lines(text)
    heads = [k for k, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise NetlistError(f"expected one flat subcircuit, found {len(heads)}")
    head = lines[heads[0]].split()
    if len(head) < 2 or head[1] != cell:
        raise NetlistError(f"the subcircuit is not {cell}")
    netlist = Netlist(cell, [w for w in head[2:] if "=" not in w])
    ended = False
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            ended = True
            break
        first = words[0][0].upper()
        if first == "X":
            netlist.devices.append(_device(words))
        elif first in "RC":
            if len(words) != 4:
                raise NetlistError(f"{'resistor' if first == 'R' else 'capacitor'} line not of "
                                   f"four words: {line}")
            value = _number(words[3])
            if first == "R" and value <= 0:
                raise NetlistError(f"resistor of no resistance: {line}")
            target = netlist.resistors if first == "R" else netlist.capacitors
            target.append((words[1], words[2], value))
        else:
            raise NetlistError(f"unexpected line in the subcircuit: {line}")
    if not ended:
        raise NetlistError("the subcircuit has no .ends")
    if not netlist.devices:
        raise NetlistError("the subcircuit holds no device")
    return netlist


def components(resistors):
    """Groups of nodes joined by resistors, each a sorted list."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b, _ in resistors:
        parent[root(a)] = root(b)
    groups = defaultdict(list)
    for node in parent:
        groups[root(node)].append(node)
    return [sorted(group) for group in groups.values()]


def node_capacitance(netlist):
    """Capacitance on each node for the slew case: wiring, gates and MiM plates."""
    found = defaultdict(float)
    for a, b, value in netlist.capacitors:
        found[a] += value
        found[b] += value
    for nodes, model, params in netlist.devices:
        count = _number(params.get("m", "1"))
        if "fet" in model and len(nodes) == 4:
            area = _number(params["w"]) * _number(params["l"])
            found[nodes[1]] += GATE_CAPACITANCE * area * count
        elif "cap_mim" in model:
            area = _number(params["w"]) * _number(params["l"])
            for node in nodes[:2]:
                found[node] += MIM_CAPACITANCE * area * count
    return found


def slew_voltages(netlist, slew=SLEW):
    """Node voltages of every resistive net slewing at slew from its diffusion and pins.

    Each node draws its capacitance times the slew, which reaches it through the wiring
    from the net's reference nodes: the pins and the transistors' drains and sources. A
    net with none of them is referred to its node of most capacitance.
    """
    capacitance = node_capacitance(netlist)
    reference = set(netlist.ports)
    for nodes, model, _ in netlist.devices:
        if "fet" in model and len(nodes) == 4:
            reference.update((nodes[0], nodes[2]))
    conductance = defaultdict(float)
    for a, b, value in netlist.resistors:
        conductance[(a, b)] += 1 / value
    voltages = {}
    for group in components(netlist.resistors):
        index = {node: k for k, node in enumerate(group)}
        fixed = [node for node in group if node in reference]
        if not fixed:
            fixed = [max(group, key=lambda node: (capacitance[node], node))]
        size = len(group)
        rows, cols, values = [], [], []
        for (a, b), g in conductance.items():
            if a not in index:
                continue
            i, j = index[a], index[b]
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [g, g, -g, -g]
        matrix = sparse.csr_matrix((values, (rows, cols)), shape=(size, size))
        free = [index[node] for node in group if node not in fixed]
        for node in fixed:
            voltages[node] = 0.0
        if not free:
            continue
        charge = np.array([capacitance[group[k]] * slew for k in free])
        solved = sparse_linalg.spsolve(matrix[free][:, free].tocsc(), charge)
        for k, value in zip(free, np.atleast_1d(solved)):
            voltages[group[k]] = float(value)
    return voltages


def clusters(resistors, cases, bound=BOUND):
    """Each resistive node mapped to the first node of its cluster.

    The nodes of one resistive net are swept in order of their voltage in each case in
    turn, and a cluster closes where the next node would take its span over bound. Every
    cluster then spans at most bound in every case, and its middle lies within half of it
    from each member. The drop inside a cluster is kept by the fitted conductances
    between clusters.
    """
    nodes = sorted({node for a, b, _ in resistors for node in (a, b)})
    for node in nodes:
        if any(node not in case for case in cases):
            raise NetlistError(f"no voltage for node {node}")
    mapping = {}
    for group in components(resistors):
        for cluster in _swept([group], cases, bound):
            for node in cluster:
                mapping[node] = cluster[0]
    return mapping


def _swept(groups, cases, bound):
    if not cases:
        return [sorted(group) for group in groups]
    case, rest = cases[0], cases[1:]
    out = []
    for group in groups:
        current = []
        for node in sorted(group, key=lambda n: (case[n], n)):
            if current and case[node] - case[current[0]] > bound:
                out.append(current)
                current = []
            current.append(node)
        out.append(current)
    return _swept(out, rest, bound)


def representatives(mapping, ports):
    """Cluster roots renamed to a port, else the bare net name, else the first node."""
    members = defaultdict(list)
    for node, cluster in mapping.items():
        members[cluster].append(node)
    named = {}
    for cluster, nodes in members.items():
        name = min(nodes, key=lambda n: (n not in ports, bool(re.search(r"\.[tn]\d+$", n)), n))
        for node in nodes:
            named[node] = name
    return named


def conductances(resistors, named, cases, ports):
    """One conductance for each pair of clusters that resistors join.

    Shorting a cluster takes out the drop inside it, and along a bus those drops add up
    (a bus of 4.8 mV kept 3.0 mV with the resistors between clusters merely put in
    parallel). So each pair's conductance is fitted by least squares to the currents
    that flow between the two clusters in the cases, at the clusters' voltages: a port's
    own, else the middle of the cluster's span. Where no case drives a current between
    them, the resistors between them stay in parallel.
    """
    middle = []
    for case in cases:
        low, high = {}, {}
        for node, cluster in named.items():
            low[cluster] = min(low.get(cluster, case[node]), case[node])
            high[cluster] = max(high.get(cluster, case[node]), case[node])
        middle.append({c: case[c] if c in ports else (low[c] + high[c]) / 2 for c in low})
    pairs = OrderedDict()
    for a, b, value in resistors:
        ca, cb = named.get(a, a), named.get(b, b)
        if ca == cb:
            continue
        if ca > cb:
            a, b, ca, cb = b, a, cb, ca
        parallel, currents = pairs.setdefault((ca, cb), [0.0, [0.0] * len(cases)])
        pairs[(ca, cb)][0] = parallel + 1 / value
        for k, case in enumerate(cases):
            currents[k] += (case[a] - case[b]) / value
    found = OrderedDict()
    for (ca, cb), (parallel, currents) in pairs.items():
        drops = [m[ca] - m[cb] for m in middle]
        weight = sum(d * d for d in drops)
        fitted = sum(i * d for i, d in zip(currents, drops)) / weight if weight else 0.0
        found[(ca, cb)] = fitted if weight > FLOOR ** 2 and fitted > 0 else parallel
    return found


def reduce(netlist, cases, bound=BOUND):
    """The netlist text with shorted resistors removed, fingers merged and capacitance kept."""
    named = representatives(clusters(netlist.resistors, cases, bound), set(netlist.ports))

    def rename(node):
        return named.get(node, node)

    devices = [(tuple(rename(n) for n in nodes), model, params)
               for nodes, model, params in netlist.devices]
    resistors = [(a, b, 1 / g) for (a, b), g in
                 conductances(netlist.resistors, named, cases, set(netlist.ports)).items()]
    capacitance = OrderedDict()
    dropped = 0.0
    for a, b, value in netlist.capacitors:
        a, b = sorted((rename(a), rename(b)))
        if a == b:
            dropped += value
            continue
        capacitance[(a, b)] = capacitance.get((a, b), 0.0) + value
    out = [f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    out += merged_devices(devices)
    out += [f"R{k} {a} {b} {value:.6g}" for k, (a, b, value) in enumerate(resistors)]
    out += [f"C{k} {a} {b} {value * 1e15:.6g}f"
            for k, ((a, b), value) in enumerate(capacitance.items())]
    out.append(".ends")
    total = sum(value for _, _, value in netlist.capacitors)
    summary = {"devices": len(out) - 2 - len(resistors) - len(capacitance),
               "resistors": len(resistors), "capacitors": len(capacitance),
               "capacitance_kept": (total - dropped) / total if total else 1.0}
    return "\n".join(out) + "\n", summary


def printed_operating_point(path, work):
    """ngspice's 'print all' at 10 mA, tt, 27 C, VIN 1.5 V, on the netlist at path."""
    folder = Path(work)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "operating_point.cir"
    deck.write_text(DECK.format(lib=default_library(), corner="tt", temp=27,
                                netlist=Path(path).resolve(), vin=1.5, load="10m",
                                options=f"rshunt={SHUNT:g}"))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                         text=True, timeout=1800)
    if run.returncode != 0 or "error" in run.stdout.lower():
        raise NetlistError(f"ngspice failed on {deck}: {run.stdout[-600:]}{run.stderr[-300:]}")
    return run.stdout


def operating_point(path, work):
    """Every node's voltage at 10 mA, tt, 27 C, VIN 1.5 V, on the netlist at path."""
    return printed_voltages(printed_operating_point(path, work))


def operating_figures(text):
    """VOUT in V, the largest VIN drop in mV and the supply current in A from 'print all'."""
    voltages = printed_voltages(text)
    found = re.findall(r"^vin#branch = (\S+)$", text, re.M)
    if len(found) != 1:
        raise NetlistError("the operating point prints no supply current")
    try:
        supply = -float(found[0])
    except ValueError:
        raise NetlistError(f"unreadable supply current {found[0]!r}") from None
    try:
        vin_drop = drops(node_voltages(text))["vin"]
    except WiringError as error:
        raise NetlistError(str(error)) from None
    return {"vout": voltages["vout"], "vin_drop_mv": vin_drop, "supply": supply}


def printed_voltages(text):
    """Voltages of the pins and of the nodes inside xdut from ngspice's 'print all'."""
    found = {}
    for line in text.splitlines():
        words = line.split(" = ")
        if len(words) != 2:
            continue
        name = words[0].strip().lower()
        if name.startswith("xdut."):
            name = name[len("xdut."):]
        elif "." in name or "#" in name or name.startswith(("i(", "@")):
            continue
        try:
            found[name] = float(words[1])
        except ValueError:
            raise NetlistError(f"unreadable voltage in {line!r}") from None
    if "vout" not in found:
        raise NetlistError("the operating point prints no VOUT")
    if not VOUT_WINDOW[0] <= found["vout"] <= VOUT_WINDOW[1]:
        raise NetlistError(f"operating point off the rails: VOUT {found['vout']:.4f} V")
    return found


def by_netlist_name(netlist, printed):
    """The printed voltages keyed by the netlist's own node names, which ngspice lowercases."""
    names = {n for a, b, _ in netlist.resistors for n in (a, b)}
    lower = {}
    for name in names:
        if lower.setdefault(name.lower(), name) != name:
            raise NetlistError(f"nodes {name} and {lower[name.lower()]} differ only in case")
    found = {lower[key]: value for key, value in printed.items() if key in lower}
    printed = dict(printed, **{"0": 0.0})
    for port, node in PORT_NODES.items():
        if port in names:
            if node not in printed:
                raise NetlistError(f"no voltage for the {port} pin")
            found[port] = printed[node]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurycell.reduction")
    parser.add_argument("netlist", help="Magic's netlist with wiring resistance, ports renamed")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--bound", type=float, default=BOUND, help="largest span in V")
    parser.add_argument("--work", help="folder to keep the operating point's deck in")
    args = parser.parse_args(argv)
    try:
        netlist = parse(Path(args.netlist).read_text(), args.cell)
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(args.work or scratch)
            folder.mkdir(parents=True, exist_ok=True)
            voltages = by_netlist_name(netlist, operating_point(args.netlist, folder))
        text, summary = reduce(netlist, [voltages, slew_voltages(netlist)], args.bound)
    except (NetlistError, LibraryError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reduction: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {args.cell}, extracted by magic/extract.tcl in mode rc and reduced by "
                   f"python -m jurycell.reduction at a bound of {args.bound * 1e3:g} mV: "
                   f"{summary['devices']} devices, {summary['resistors']} resistors, "
                   f"{100 * summary['capacitance_kept']:.2f}% of the capacitance\n" + text)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
