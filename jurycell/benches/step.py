import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..ldo.topology import TABLE
from ..spice.library import LibraryError, check_corner
from .deck import NETLIST, ROOT, BenchError, specification_corners
from .run import run_batch

COMPARISON_DECK = ROOT / "tests" / "cases" / "step_model" / "compare_ff_hot.cir"
DESIGN_LOAD = 0.1e-3
POWER_UP = 30e-6
VOUT_WINDOW = (1.0, 1.4)
SETTLED_CHANGE = 1e-3
DESIGN_PROBES = {"transconductance": ("input_sense", "nfet_01v8", "gm"),
                 "fold_current": ("fold_output", "pfet_01v8", "id"),
                 "detector_current": ("detector", "nfet_01v8", "id"),
                 "tail_current": ("tail", "nfet_01v8", "id"),
                 "detector_gate_transconductance": ("detector", "nfet_01v8", "gm"),
                 "detector_body_transconductance": ("detector", "nfet_01v8", "gmbs"),
                 "detector_output_conductance": ("detector", "nfet_01v8", "gds"),
                 "clamp_current": ("detector_clamp", "nfet_01v8", "id"),
                 "clamp_transconductance": ("detector_clamp", "nfet_01v8", "gm"),
                 "clamp_output_conductance": ("detector_clamp", "nfet_01v8", "gds"),
                 "load_current": ("detector_load", "pfet_01v8", "id"),
                 "load_transconductance": ("detector_load", "pfet_01v8", "gm"),
                 "load_output_conductance": ("detector_load", "pfet_01v8", "gds"),
                 "copy_current": ("booster_copy", "pfet_01v8", "id")}
DESIGN_NODES = {"gate": "gate", "source": "xamplifier.sb", "copy_node": "xamplifier.dd",
                "mirror_node": "xamplifier.bx", "detector_gate": "xamplifier.vbd",
                "bias": "xamplifier.nb"}
# node capacitances are read from the AC admittance at this frequency
ADMITTANCE_FREQUENCY = 1e6
MIRROR_STEP = 0.02


def run_comparison_deck(names, deck=COMPARISON_DECK):
    """Run the transistor-level deck in batch and return its figures by case name.

    The deck numbers its cases, and names gives the name of each number in turn.
    """
    text = run_batch(Path(deck).read_text(), Path(deck).name)
    found = {}
    for index, value, minimum in re.findall(
            r"^figures case (\d+) undershoot_mv (\S+) minimum_ns (\S+)", text, re.M):
        if int(index) >= len(names):
            raise BenchError(f"{deck} printed case {index}, beyond the {len(names)} "
                             f"cases of the model")
        found[names[int(index)]] = dict(undershoot_mv=float(value), minimum_ns=float(minimum))
    if len(found) != len(names):
        raise BenchError(f"{deck} printed {len(found)} of {len(names)} cases")
    return found


@dataclass(frozen=True)
class DesignPoint:
    """Values of the transistor-level regulator at one load that the model takes over.

    Currents are magnitudes. The booster's node levels (gate, source, copy_node,
    mirror_node, detector_gate, bias) are those of the settled regulator.
    """
    corner: str
    vin: float
    vout: float
    transconductance: float
    fold_current: float
    detector_current: float
    tail_current: float
    detector_gate_transconductance: float
    detector_body_transconductance: float
    detector_output_conductance: float
    clamp_current: float
    clamp_transconductance: float
    clamp_output_conductance: float
    load_current: float
    load_transconductance: float
    load_output_conductance: float
    copy_current: float
    gate: float
    source: float
    copy_node: float
    mirror_node: float
    detector_gate: float
    bias: float
    load: float = DESIGN_LOAD

    @property
    def source_transconductance(self):
        """Change of the detector's current with its source level, gm + gmbs + gds."""
        return (self.detector_gate_transconductance + self.detector_body_transconductance
                + self.detector_output_conductance)

    @property
    def clamp_conductance(self):
        """Slope of the detector_clamp diode, gm + gds with gate and drain tied."""
        return self.clamp_transconductance + self.clamp_output_conductance

    @property
    def load_conductance(self):
        """Slope of the detector_load diode, gm + gds with gate and drain tied."""
        return self.load_transconductance + self.load_output_conductance


def design_point_deck(corner, vin, netlist=NETLIST, library=None, load=DESIGN_LOAD):
    """Deck that powers the regulator up at a load and echoes VOUT and the probed values.

    The regulator is powered up from zero in a transient, because a plain op can land
    on the string's second solution.
    """
    corners = {entry.name: entry for entry in specification_corners()}
    if corner not in corners:
        raise BenchError(f"no corner {corner!r} in the specification ({', '.join(corners)})")
    process, temperature = corners[corner].process, corners[corner].temperature
    try:
        path = check_corner(process, library)
    except LibraryError as error:
        raise BenchError(str(error)) from None
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist at {netlist}; "
                         f"mkdir -p ~/.xschem && make netlists writes it")
    probes = {key: f"@m.xdut.xamplifier.xm{device}.msky130_fd_pr__{model}[{value}]"
              for key, (device, model, value) in DESIGN_PROBES.items()}
    nodes = {key: f"v(xdut.{node})" for key, node in DESIGN_NODES.items()}
    lines = [
        f"regulator at {load * 1e3:g} mA, {process} at {temperature:g} C, "
        f"VIN {vin:g} V",
        f".lib {path} {process}",
        f".temp {temperature:g}",
        f".include {Path(netlist).resolve()}",
        f"vin vin 0 pwl(0 0 1u {vin:g})",
        "vref vref 0 1.2",
        "xdut vin vout vout vref 0 ldo",
        "* the load tapers below 0.6 V so that no solution far below ground can carry it",
        f"bload vout 0 i = {load:g}*min(1, max(0, v(vout)/0.6))",
        f".save v(vout) {' '.join(probes.values())} {' '.join(nodes.values())}",
        ".control",
        'echo "mode $ngbehavior"',
        f"tran 10n {POWER_UP * 1e6:g}u uic",
        "let last = length(time) - 1",
        f"meas tran early find v(vout) at={(POWER_UP - 1e-6) * 1e6:g}u",
        "let final_vout = v(vout)[last]",
        'echo "point vout $&final_vout"',
        'echo "point early $&early"',
    ]
    for key, probe in {**probes, **nodes}.items():
        lines += [f"let {key} = {probe}[last]", f'echo "point {key} $&{key}"']
    return "\n".join(lines + [".endc", ".end", ""])


def design_point(corner, vin, netlist=NETLIST, load=DESIGN_LOAD):
    """VOUT, the amplifier's and the booster's values and node levels at a load after power-up."""
    output = run_batch(design_point_deck(corner, vin, netlist, load=load),
                       f"{corner}_{load * 1e3:g}ma.spice")
    found = {key: float(value)
             for key, value in re.findall(r"^point (\w+) (\S+)", output, re.M)}
    return accepted_point(corner, vin, found, load)


def accepted_point(corner, vin, found, load=DESIGN_LOAD):
    """The design point of echoed values, refused unless VOUT is in its window and settled."""
    missing = {"vout", "early", *DESIGN_PROBES, *DESIGN_NODES} - set(found)
    if missing:
        raise BenchError(f"the {corner} operating point lacks {', '.join(sorted(missing))}")
    low, high = VOUT_WINDOW
    if not low <= found["vout"] <= high:
        raise BenchError(f"the {corner} operating point has VOUT = {found['vout']:.4g} V, "
                         f"outside {low:g} to {high:g} V")
    if abs(found["vout"] - found["early"]) > SETTLED_CHANGE:
        raise BenchError(f"VOUT at {corner} still moved by "
                         f"{abs(found['vout'] - found['early']) * 1e3:.3g} mV in the last "
                         f"microsecond of the power-up")
    currents = {key: abs(found[key]) if key.endswith("current") else found[key]
                for key in DESIGN_PROBES}
    levels = {key: found[key] for key in DESIGN_NODES}
    return DesignPoint(corner, vin, found["vout"], **currents, **levels, load=load)


BOOSTER_DEVICES = ("detector", "detector_clamp", "detector_load", "booster_copy", "booster_sink",
                   "booster_diode", "booster_output")


@dataclass(frozen=True)
class BoosterNodes:
    """Capacitances of the booster's nodes and the currents at its mirror node, from the kit.

    The source and copy capacitances are those of the detector's source (sb) and of the
    PMOS copy's gate (dd) at rest, without the booster capacitor. The mirror rows give,
    for each level of bx, the currents of booster_sink, booster_diode, booster_output
    and booster_copy and the capacitance of bx.
    """
    source_capacitance: float
    copy_capacitance: float
    mirror_voltage: tuple
    mirror_sink: tuple
    mirror_diode: tuple
    mirror_output: tuple
    mirror_copy: tuple
    mirror_capacitance: tuple


def booster_sizes(sizes=TABLE):
    """Model, width, length and count of each booster device in the sizing table."""
    try:
        devices = json.loads(Path(sizes).read_text())["devices"]
        return {name: (devices[name]["model"], float(devices[name]["w"]),
                       float(devices[name]["l"]), int(devices[name]["m"]))
                for name in BOOSTER_DEVICES}
    except FileNotFoundError:
        raise BenchError(f"no sizing table at {sizes}; "
                         f"python -m jurycell.sizing.ldo_plan writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{sizes} lacks a booster device ({error})") from None


def booster_nodes_deck(point, sizes=TABLE, library=None):
    """Deck of the booster's devices with their far terminals held at a design point's levels.

    Each node is driven by a source with an AC part, and its capacitance is the imaginary
    part of that source's current. The mirror node is stepped from VSS to VIN.
    """
    corners = {entry.name: entry for entry in specification_corners()}
    if point.corner not in corners:
        raise BenchError(f"no corner {point.corner!r} in the specification "
                         f"({', '.join(corners)})")
    process, temperature = corners[point.corner].process, corners[point.corner].temperature
    try:
        path = check_corner(process, library)
    except LibraryError as error:
        raise BenchError(str(error)) from None
    devices = booster_sizes(sizes)

    def device(instance, name, drain, gate, source, body):
        model, width, length, count = devices[name]
        return (f"x{instance} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
                f"w={width:g} l={length:g} nf=1 mult={count} m={count}")

    def current(instance, name):
        return f"abs(@m.x{instance}.msky130_fd_pr__{devices[name][0]}[id])"

    omega = 2 * math.pi * ADMITTANCE_FREQUENCY
    steps = int(round(point.vin / MIRROR_STEP))
    lines = [
        f"booster nodes, {process} at {temperature:g} C, VIN {point.vin:g} V, "
        f"{point.load * 1e3:g} mA",
        f".lib {path} {process}",
        f".temp {temperature:g}",
        f"vsupply vin 0 {point.vin:.6g}",
        f"vdetector_gate detector_gate 0 {point.detector_gate:.6g}",
        f"vcopy_level copy_level 0 {point.copy_node:.6g}",
        f"vsource_level source_level 0 {point.source:.6g}",
        f"vmirror_level mirror_level 0 {point.mirror_node:.6g}",
        f"vbias bias 0 {point.bias:.6g}",
        f"vgate gate 0 {point.gate:.6g}",
        "* detector source",
        f"vsource source 0 dc {point.source:.6g} ac 1",
        device("source_detector", "detector", "copy_level", "detector_gate", "source", "0"),
        device("source_clamp", "detector_clamp", "source", "source", "0", "0"),
        "* gate of the PMOS copy",
        f"vcopy copy 0 dc {point.copy_node:.6g} ac 1",
        device("copy_load", "detector_load", "copy", "copy", "vin", "vin"),
        device("copy_copy", "booster_copy", "mirror_level", "copy", "vin", "vin"),
        device("copy_detector", "detector", "copy", "detector_gate", "source_level", "0"),
        "* mirror node",
        "vmirror mirror 0 dc 0 ac 1",
        device("mirror_copy", "booster_copy", "mirror", "copy_level", "vin", "vin"),
        device("mirror_sink", "booster_sink", "mirror", "bias", "0", "0"),
        device("mirror_diode", "booster_diode", "mirror", "mirror", "0", "0"),
        device("mirror_output", "booster_output", "gate", "mirror", "0", "0"),
        ".control",
        'echo "mode $ngbehavior"',
        f"ac lin 1 {ADMITTANCE_FREQUENCY:g} {ADMITTANCE_FREQUENCY:g}",
        f"let source_capacitance = -imag(i(vsource))/{omega:.10g}",
        f"let copy_capacitance = -imag(i(vcopy))/{omega:.10g}",
        'echo "node source $&source_capacitance"',
        'echo "node copy $&copy_capacitance"',
    ]
    for step in range(steps + 1):
        level = step * MIRROR_STEP
        lines += [
            f"alter vmirror dc = {level:.4f}",
            f"ac lin 1 {ADMITTANCE_FREQUENCY:g} {ADMITTANCE_FREQUENCY:g}",
            f"let capacitance = -imag(i(vmirror))/{omega:.10g}",
            f"let sink = {current('mirror_sink', 'booster_sink')}",
            f"let diode = {current('mirror_diode', 'booster_diode')}",
            f"let output = {current('mirror_output', 'booster_output')}",
            f"let copy = {current('mirror_copy', 'booster_copy')}",
            f'echo "mirror {level:.4f} $&sink $&diode $&output $&copy $&capacitance"',
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def booster_nodes(point, sizes=TABLE):
    """The booster's node capacitances and mirror-node currents at a design point."""
    output = run_batch(booster_nodes_deck(point, sizes),
                       f"booster_{point.corner}_{point.load * 1e3:g}ma.spice")
    return accepted_nodes(point, output)


def accepted_nodes(point, output):
    """The booster's nodes from a deck's output, refused when a row is missing or garbled."""
    name = f"the booster nodes at {point.corner}"
    nodes = dict(re.findall(r"^node (\w+) (\S+)", output, re.M))
    rows = re.findall(r"^mirror (.*)$", output, re.M)
    expected = int(round(point.vin / MIRROR_STEP)) + 1
    if set(nodes) != {"source", "copy"}:
        raise BenchError(f"{name} lack a node capacitance ({', '.join(sorted(nodes))} given)")
    if len(rows) != expected:
        raise BenchError(f"{name} have {len(rows)} of {expected} mirror rows")
    try:
        source, copy = float(nodes["source"]), float(nodes["copy"])
        table = [[float(word) for word in row.split()] for row in rows]
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    if any(len(row) != 6 for row in table):
        raise BenchError(f"{name} have a mirror row that is not six numbers")
    values = [source, copy] + [value for row in table for value in row]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{name} hold a value that is not finite")
    capacitances = [source, copy] + [row[5] for row in table]
    if min(capacitances) <= 0:
        raise BenchError(f"{name} hold a capacitance that is not positive")
    columns = list(zip(*table))
    return BoosterNodes(source, copy, *(tuple(column) for column in columns))
