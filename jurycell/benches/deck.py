import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..ldo.topology import AMPLIFIER_PORTS, REGULATOR_PORTS
from ..spice.library import LibraryError, check_corner, default_library

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"

VREF = 1.2
LOAD_CAPACITANCE = 100e-12
SUPPLY_RISE = 1e-6
LOAD_TAPER = 0.6
WINDOW = 2e-6
CONTROL_RAMP = 10e-9

# held and pinned nodes
STIFFNESS = 1e3
TRACKING = 0.1
HOLD_CAPACITANCE = 1e-9
SERVO_GAIN = 250.0
SERVO_SWING = 0.3

# the res-high library swaps these files of the corner's section
RES_HIGH_SWAPS = (
    ("continuous/parameters_res_nom.spice", "continuous/parameters_res_high.spice"),
    ("rescap/res_typical__cap_typical.spice", "rescap/res_high__cap_high.spice"),
    ("rescap/res_typical__cap_typical__lin.spice", "rescap/res_high__cap_high__lin.spice"),
)


class BenchError(RuntimeError):
    """A deck could not be built, ngspice failed, or a figure is missing, garbled or unsettled."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float


def specification_corners(limits=LIMITS):
    """The corners of the locked limits in their order."""
    try:
        with open(limits, "rb") as handle:
            entries = tomllib.load(handle).get("corner", [])
    except FileNotFoundError:
        raise BenchError(f"no locked limits at {limits}") from None
    if not entries:
        raise BenchError(f"{limits} lists no corner")
    return tuple(Corner(e["name"], e["process"], float(e["temp"])) for e in entries)


def corner_by_name(name, corners):
    for corner in corners:
        if corner.name == name:
            return corner
    raise BenchError(f"no corner {name!r} in the locked limits")


# model library

def library_lines(process, resistors="typical", library=None):
    """The cards of one process section of the kit library, with typical or high resistors.

    The section's own cards are copied with absolute include paths instead of a .lib
    card. A .lib card of sky130.lib.spice costs about 4 s a start, and the copied cards
    load the same files in about 0.4 s.
    """
    if resistors not in ("typical", "high"):
        raise BenchError(f"unknown resistor corner {resistors!r} (known: typical, high)")
    try:
        path = check_corner(process, library if library is not None else default_library())
    except LibraryError as error:
        raise BenchError(str(error)) from None
    lines = path.read_text().splitlines()
    try:
        start = lines.index(f".lib {process}")
        end = lines.index(f".endl {process}", start)
    except ValueError:
        raise BenchError(f"no section {process} in {path}") from None
    swaps = RES_HIGH_SWAPS if resistors == "high" else ()
    found = {old: 0 for old, _ in swaps}
    cards = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() in (".lib", ".endl"):
            raise BenchError(f"section {process} of {path} nests {words[0]}")
        if words and words[0].lower() in (".include", ".inc"):
            name = words[1].strip("\"'")
            for old, new in swaps:
                if name == old:
                    found[old] += 1
                    name = new
            target = path.parent / name
            if not target.is_file():
                raise BenchError(f"section {process} of {path} includes {name}, which is missing")
            line = f".include {target}"
        cards.append(line)
    missing = [old for old, count in found.items() if count != 1]
    if missing:
        raise BenchError(f"section {process} of {path} does not include "
                         f"{', '.join(missing)} exactly once")
    return cards


# bench cell

CELL_HEADER = f".subckt ldo {' '.join(REGULATOR_PORTS)}"
CELL_AMPLIFIER = f"xamplifier {' '.join(AMPLIFIER_PORTS)} ldo_amplifier"
BENCH_HEADER = f".subckt ldo_bench {' '.join(REGULATOR_PORTS)} GATE AVIN"
BENCH_AMPLIFIER = ("xamplifier " + " ".join("AVIN" if port == "VIN" else port
                                            for port in AMPLIFIER_PORTS) + " ldo_amplifier")


def bench_cell(netlist_text):
    """The ldo cell with GATE and the amplifier's supply pin brought out as ports.

    Only the subcircuit line and the amplifier's instance change, so every
    device of the schematic netlist stays as it was generated.
    """
    lines = netlist_text.splitlines()
    edits = {CELL_HEADER: BENCH_HEADER, CELL_AMPLIFIER: BENCH_AMPLIFIER}
    counts = {line: 0 for line in edits}
    out = []
    for line in lines:
        key = " ".join(line.split()).lower()
        for old, new in edits.items():
            if key == old.lower():
                counts[old] += 1
                line = new
        out.append(line)
    missing = [old for old, count in counts.items() if count != 1]
    if missing:
        raise BenchError("the ldo netlist does not hold "
                         + " and ".join(repr(m) for m in missing) + " exactly once")
    if not any(" ".join(line.split()).lower().startswith(".subckt ldo_amplifier ")
               for line in lines):
        raise BenchError("the ldo netlist holds no ldo_amplifier subcircuit")
    return "\n".join(out)


def read_netlist(path=NETLIST):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"no netlist at {path}; run make netlists first") from None


# schedule

# Every bench is one transient from zero, since an op can settle on the string's second
# solution. The pwl sources below set the load, SENSE and the holding sources stretch by
# stretch, and the figures are read at each stretch's end.
CONTROLS = ("load", "tie", "drive", "servo_on", "gate_freeze", "gate_pin", "gate_level",
            "vout_pin")
RESTING = dict(load=0.0, tie=1.0, drive=0.0, servo_on=0.0, gate_freeze=0.0, gate_pin=0.0,
               gate_level=0.0, vout_pin=0.0)


@dataclass(frozen=True)
class Stretch:
    name: str
    length: float
    settings: dict = field(default_factory=dict)
    ramp: float = CONTROL_RAMP
    read: bool = False


def schedule(stretches, start=None):
    """The pwl points of every control, the span of every stretch and the end of the run.

    A control that changes at the start of a stretch ramps linearly to its new value
    over the stretch's ramp and then holds it.
    """
    values = dict(RESTING, **(start or {}))
    unknown = set(values) - set(CONTROLS)
    points = {name: [(0.0, values[name])] for name in CONTROLS}
    spans = {}
    now = 0.0
    for stretch in stretches:
        unknown |= set(stretch.settings) - set(CONTROLS)
        if stretch.name in spans:
            raise BenchError(f"stretch {stretch.name} appears twice")
        if not 0 < stretch.ramp < stretch.length:
            raise BenchError(f"stretch {stretch.name}: ramp {stretch.ramp:g} s does not fit "
                             f"in {stretch.length:g} s")
        if stretch.read and stretch.length < stretch.ramp + 2 * WINDOW:
            raise BenchError(f"stretch {stretch.name} is too short for two "
                             f"{WINDOW * 1e6:g} us windows")
        for name, value in stretch.settings.items():
            if name in values and value != values[name]:
                if now > points[name][-1][0]:
                    points[name].append((now, values[name]))
                points[name].append((now + stretch.ramp, value))
                values[name] = value
        spans[stretch.name] = (now, now + stretch.length)
        now += stretch.length
    if unknown:
        raise BenchError(f"unknown control {', '.join(sorted(unknown))}")
    for name in CONTROLS:
        if points[name][-1][0] < now:
            points[name].append((now, values[name]))
    return points, spans, now


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


# bench frame

# SENSE is tie x VOUT + drive + the servo's clamped integral. GATE can be frozen at its
# present level by a sample held on gate_held, or pinned to gate_level, each through a
# 1 kS behavioural conductance behind the 0 V meter vgate_meter. The servo integrates
# the meter current, so with GATE pinned it finds the SENSE at which the amplifier
# drives no current into GATE. VOUT can be pinned to VREF the same way.
FRAME = """\
vin vin 0 pwl(0 0 {rise} {vin})
vsupply vin avin 0
vref vref 0 {vref}
xdut vin vout sense vref 0 gate avin ldo_bench
cload vout 0 {cload}
{controls}
bload vout 0 i = v(load) * min(1, max(0, v(vout) / {taper}))
bsense sense 0 v = v(tie) * v(vout) + v(drive) + {swing} * tanh(v(servo) / {swing})
vgate_meter gate gate_force 0
bgate_freeze gate_force 0 i = {stiffness:g} * v(gate_freeze) * (v(gate_force) - v(gate_held))
bgate_pin gate_force 0 i = {stiffness:g} * v(gate_pin) * (v(gate_force) - v(gate_level))
bgate_track 0 gate_held i = {tracking:g} * (1 - v(gate_freeze)) * (v(gate) - v(gate_held))
cgate_held gate_held 0 {hold:g}
vvout_meter vout vout_force 0
bvout_pin vout_force 0 i = {stiffness:g} * v(vout_pin) * (v(vout_force) - v(vref))
bservo servo 0 i = {servo:g} * v(servo_on) * i(vgate_meter)
cservo servo 0 {hold:g}
"""


@dataclass
class Deck:
    name: str
    title: str
    process: str
    temperature: float
    vin: float
    stretches: list
    vectors: tuple
    print_step: float
    start: dict = field(default_factory=dict)
    resistors: str = "typical"
    waves: tuple = ()
    body: str = ""
    spans: dict = field(default_factory=dict)
    stop: float = 0.0

    def build(self, cell, library=None):
        points, self.spans, self.stop = schedule(self.stretches, self.start)
        controls = "\n".join(f"v{name} {name} 0 {pwl(points[name])}" for name in CONTROLS)
        frame = FRAME.format(rise=SUPPLY_RISE, vin=self.vin, vref=VREF, cload=LOAD_CAPACITANCE,
                             controls=controls, taper=LOAD_TAPER, swing=SERVO_SWING,
                             stiffness=STIFFNESS, tracking=TRACKING, hold=HOLD_CAPACITANCE,
                             servo=SERVO_GAIN)
        vectors = " ".join(self.vectors)
        # integrate with Gear's method, because under the trapezoidal rule the current into
        # a pinned node flipped sign at every time step for as long as the pin held
        self.body = "\n".join([
            self.title, *library_lines(self.process, self.resistors, library),
            ".options method=gear", f".temp {self.temperature:g}", cell, frame.rstrip(),
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"save {vectors}",
            f"tran {self.print_step:g} {self.stop:.12g} 0 {self.print_step:g} uic",
            f"wrdata waves.data {vectors}", ".endc", ".end", ""])
        return self
