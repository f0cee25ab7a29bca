import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .spice.library import SPICEINIT, LibraryError, check_corner, default_library

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
DOC = ROOT / "doc" / "amplifier_benches.md"
COMMAND = "python -m jurycell.amplifier_benches"

SUPPLIES = (1.5, 1.95)
VREF = 1.2
LOADS = (0.0, 0.1e-3, 10e-3)
LOAD_CAPACITANCE = 100e-12
TIMEOUT = 600

GAIN_CORNER = "ss_cold"
GAIN_SUPPLY = 1.5
GAIN_LEVELS = tuple(round(0.2 + 0.05 * k, 3) for k in range(25))
GAIN_FREQUENCY = 10.0
GAIN_WINDOW_DB = 6.0
# a gate held by a source or the servo, or solved twice, may be off by this much
LEVEL_TOLERANCE = 1e-3
SERVO_GAIN = 1000.0
SERVO_SWING = 0.3
# DR8 gives the gate of a half-width pass device at 10 mA at the gain corner
HALF_WIDTH_GATE = 0.29
FULL_WIDTH_MARGIN = 0.040
HALF_WIDTH_MARGIN = 0.030

DR1_CORNER = "ff_hot"
DR1_SUPPLY = 1.95
DR1_HEADROOMS = tuple(round(0.05 + 0.025 * k, 3) for k in range(11))
DR1_SENSE_OFFSET = 0.030
DR1_FRACTION = 0.5

STEP_START = 1e-6
STEP_RAMP = 100e-9
STEP_LOAD = 0.1e-3
STEP_END = 21e-6
STEP_PRINT = 5e-9
SETTLE_BAND = 0.10
SETTLE_TARGET = 1e-6

SINK_SENSE_OFFSET = -0.100
SINK_RATIO = 2.0
STANDING_FLOOR = 1e-12

MASTER = "@m.xdut.xamplifier.xmbias_master.msky130_fd_pr__nfet_01v8[id]"
TAIL = "@m.xdut.xamplifier.xmtail.msky130_fd_pr__nfet_01v8[id]"
BOOSTER = "@m.xdut.xamplifier.xmbooster_output.msky130_fd_pr__nfet_01v8[id]"
INPUT_GM = "@m.xdut.xamplifier.xminput_sense.msky130_fd_pr__nfet_01v8[gm]"

# the res-high library swaps these files of the corner's section
RES_HIGH_SWAPS = (
    ("continuous/parameters_res_nom.spice", "continuous/parameters_res_high.spice"),
    ("rescap/res_typical__cap_typical.spice", "rescap/res_high__cap_high.spice"),
    ("rescap/res_typical__cap_typical__lin.spice", "rescap/res_high__cap_high__lin.spice"),
)

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")


class BenchError(RuntimeError):
    """A deck could not be built, ngspice failed, or a figure is missing or garbled."""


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


def supply_name(vin):
    return f"{vin:g}".replace(".", "v")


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

CELL_HEADER = ".subckt ldo VIN VOUT SENSE VREF VSS"
CELL_AMPLIFIER = "xamplifier VIN GATE SENSE VREF VSS ldo_amplifier"
BENCH_HEADER = ".subckt ldo_bench VIN VOUT SENSE VREF VSS GATE AVIN"
BENCH_AMPLIFIER = "xamplifier AVIN GATE SENSE VREF VSS ldo_amplifier"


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


# SENSE is the sum of four series sources, so one deck switches between closed
# loop, a DC-only tie for the ac runs, a fixed drive and the gate servo by alter
# alone. The low-passes that give vout_dc and gate_dc are driven by unit-gain copies.
# A node tied through 1 TOhm alone passes the current tolerance while volts off, and
# at ff, -40 C it let the operating point settle with VOUT at 2.8 V and the string's
# inner nodes at +-70 V.
FRAME = """\
vin vin 0 {vin}
vsupply vin avin 0
vref vref 0 {vref}
xdut vin vout sense vref 0 gate avin ldo_bench
cload vout 0 {cload}
iload vout 0 dc 0
istep vout 0 dc 0 pwl(0 0 {start} 0 {top} {step})
esense_full sense sense_a vout 0 1
esense_dc sense_a sense_b vout_dc 0 0
vsense_drive sense_b sense_c dc 0 ac 0
bsense_servo sense_c 0 v = v(servo_on) * {swing} * tanh({servo} * (v(level) - v(gate_dc)) / {swing})
vservo_on servo_on 0 0
vlevel level 0 0
evout_copy vout_copy 0 vout 0 1
rvout_filter vout_copy vout_dc 1e3
cvout_filter vout_dc 0 1e6
egate_copy gate_copy 0 gate 0 1
rgate_filter gate_copy gate_dc 1e3
cgate_filter gate_dc 0 1e6
cgate_ac gate gate_ac 1e-18
vgate_ac gate_ac 0 0
rgate_hold gate gate_hold 1e15
vgate_hold gate_hold 0 0
rvout_hold vout vout_hold 1e15
vvout_hold vout_hold 0 {vref}
"""


def mode(tie=0, dc_tie=0, drive=0.0, drive_ac=0, servo=0, level=0.0, gate_ac=False,
         gate_hold=None, vout_hold=False):
    """alter commands that set every switch of the frame, so no earlier mode leaks in."""
    hold = gate_hold if gate_hold is not None else 0
    return [f"alter esense_full gain = {tie}",
            f"alter esense_dc gain = {dc_tie}",
            f"alter vsense_drive dc = {drive}",
            f"alter vsense_drive ac = {drive_ac}",
            f"alter vservo_on dc = {servo}",
            f"alter vlevel dc = {level}",
            f"alter cgate_ac = {1 if gate_ac else 1e-18}",
            f"alter rgate_hold = {1e-3 if gate_hold is not None else 1e15}",
            f"alter vgate_hold dc = {hold}",
            f"alter rvout_hold = {1e-3 if vout_hold else 1e15}"]


CLOSED = dict(tie=1)
GM = dict(dc_tie=1, drive_ac=1, gate_ac=True)


@dataclass
class Deck:
    name: str
    lines: list = field(default_factory=list)
    expected: list = field(default_factory=list)
    waves: list = field(default_factory=list)
    body: str = ""

    def figure(self, name, expression):
        if name in self.expected:
            raise BenchError(f"deck {self.name} echoes {name} twice")
        self.expected.append(name)
        self.lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']

    def analysis(self, command, settings, load=0.0):
        # a failed analysis leaves the previous plot current, so every plot is dropped
        # first and a stale vector cannot be echoed as a new figure
        self.lines += ["destroy all", *mode(**settings), f"alter iload dc = {load:g}", command]

    def text(self, title, library, temperature, cell, vin):
        frame = FRAME.format(vin=vin, vref=VREF, cload=LOAD_CAPACITANCE, start=STEP_START,
                             top=STEP_START + STEP_RAMP, step=STEP_LOAD, swing=SERVO_SWING,
                             servo=SERVO_GAIN)
        return "\n".join([title, *library, f".temp {temperature:g}", cell, frame.rstrip(),
                          ".control", "set num_threads=1", f"save all {MASTER}",
                          *self.lines, ".endc", ".end", ""])


def pass_current(deck, name):
    deck.figure(name, "-i(vin) - i(vsupply)")


def corner_deck(corner, vin, cell, library=None, loads=LOADS, step=True):
    """Closed loop at each load, gm_ea, the DR14 sink, and the adaptive-bias step."""
    deck = Deck(f"{corner.name}_{supply_name(vin)}")
    for k, load in enumerate(loads):
        tag = f"l{k}"
        deck.analysis("op", CLOSED, load)
        deck.figure(f"{tag}_offset", f"v(vout) - {VREF}")
        deck.figure(f"{tag}_gate", "v(gate)")
        deck.figure(f"{tag}_supply", "i(vsupply)")
        deck.figure(f"{tag}_master", MASTER)
        deck.figure(f"{tag}_tail", TAIL)
        deck.figure(f"{tag}_booster", BOOSTER)
        deck.figure(f"{tag}_gm_input", INPUT_GM)
        pass_current(deck, f"{tag}_pass")
        deck.lines.append(f'set {tag}_level = "$&v(gate)"')
        # the ac run solves this operating point again, so the op shows the point it
        # linearises about, which must be the closed loop's
        deck.analysis("op", GM, load)
        deck.figure(f"{tag}_gm_gate", "v(gate)")
        deck.figure(f"{tag}_gm_offset", f"v(vout) - {VREF}")
        deck.analysis(f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}", GM, load)
        deck.figure(f"{tag}_gm_ea", "real(i(vgate_ac)) / real(v(sense))")
        deck.analysis("op", dict(drive=round(VREF + SINK_SENSE_OFFSET, 6),
                                 gate_hold=f"${tag}_level"), load)
        deck.figure(f"{tag}_sink", "-i(vgate_hold)")
        deck.figure(f"{tag}_sink_gate", "v(gate)")
    if step:
        deck.analysis(f"tran {STEP_PRINT:g} {STEP_END:g} 0 {STEP_PRINT:g}", CLOSED)
        deck.lines.append(f"wrdata step.data {MASTER}")
        deck.waves.append("step.data")
    title = (f"* amplifier benches, {corner.name} ({corner.process}, "
             f"{corner.temperature:g} C), VIN {vin:g} V")
    deck.body = deck.text(title, library_lines(corner.process, library=library),
                          corner.temperature, cell, vin)
    return deck


def gain_deck(corner, vin, cell, levels=GAIN_LEVELS, library=None):
    """Gate held at each level by the servo on SENSE, VOUT on the string alone."""
    deck = Deck(f"gain_{corner.name}_{supply_name(vin)}")
    for k, level in enumerate(levels):
        settings = dict(drive=VREF, drive_ac=1, servo=1, level=level)
        deck.analysis("op", settings)
        deck.figure(f"g{k:02d}_gate", "v(gate)")
        deck.figure(f"g{k:02d}_sense", "v(sense)")
        deck.analysis(f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}", settings)
        deck.figure(f"g{k:02d}_gain", "mag(v(gate) / v(sense))")
        deck.figure(f"g{k:02d}_gain_real", "real(v(gate) / v(sense))")
    title = f"* amplifier gain against output level, {corner.name}, VIN {vin:g} V"
    deck.body = deck.text(title, library_lines(corner.process, library=library),
                          corner.temperature, cell, vin)
    return deck


def dr1_deck(corner, vin, cell, resistors, library=None):
    """Pass current against gate level, the no-load loop and the amplifier's top level."""
    deck = Deck(f"dr1_{resistors}")
    deck.analysis("op", CLOSED)
    deck.figure("loop_vout", "v(vout)")
    deck.figure("loop_gate", "v(gate)")
    pass_current(deck, "loop_pass")
    for k, headroom in enumerate(DR1_HEADROOMS):
        deck.analysis("op", dict(drive=VREF, gate_hold=round(vin - headroom, 6),
                                 vout_hold=True))
        deck.figure(f"p{k:02d}_gate", "v(gate)")
        pass_current(deck, f"p{k:02d}_pass")
        deck.figure(f"p{k:02d}_string", "-i(vin) - i(vsupply) - i(vvout_hold)")
    deck.analysis("op", dict(drive=round(VREF + DR1_SENSE_OFFSET, 6)))
    deck.figure("top_gate", "v(gate)")
    deck.figure("top_vout", "v(vout)")
    deck.lines.append('set top_level = "$&v(gate)"')
    deck.analysis("op", dict(drive=VREF, gate_hold="$top_level", vout_hold=True))
    deck.figure("top_held_gate", "v(gate)")
    pass_current(deck, "top_pass")
    deck.figure("top_string", "-i(vin) - i(vsupply) - i(vvout_hold)")
    title = f"* DR1 no-load bench, {corner.name}, VIN {vin:g} V, {resistors} resistors"
    deck.body = deck.text(title, library_lines(corner.process, resistors, library),
                          corner.temperature, cell, vin)
    return deck


# runs

@dataclass
class Run:
    name: str
    figures: dict
    waves: dict
    seconds: float


def parse_figures(text, expected):
    """The name = value lines of a run, each expected name exactly once and a finite number."""
    expected = list(expected)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in expected:
            raise BenchError(f"line {number}: unexpected figure {line.strip()!r}")
        if name in found:
            raise BenchError(f"line {number}: figure {name} appears twice")
        try:
            number_value = float(value)
        except ValueError:
            raise BenchError(f"line {number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise BenchError(f"line {number}: {name} = {value!r} is not finite")
        found[name] = number_value
    missing = [name for name in expected if name not in found]
    if missing:
        raise BenchError(f"missing figure{'s' if len(missing) > 1 else ''}: "
                         + ", ".join(missing[:6]) + (" ..." if len(missing) > 6 else ""))
    return found


def errors_in(text):
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*error\b", line, re.I) or "timestep too small" in line.lower()]


def read_wave(path):
    """Time and value columns of a one-vector wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} is not a finite two-column table")
    return data[:, 0], data[:, 1]


def run_deck(deck, timeout=TIMEOUT):
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="amplifier_bench_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "bench.spice").write_text(deck.body)
        try:
            result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder,
                                    capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"deck {deck.name} ran past {timeout} s") from None
        problems = errors_in(result.stdout + "\n" + result.stderr)
        if result.returncode != 0 or problems:
            raise BenchError(f"ngspice failed on deck {deck.name} (exit {result.returncode}): "
                             + (" | ".join(problems[:3]) or "no error line"))
        figures = parse_figures(result.stdout, deck.expected)
        waves = {name: read_wave(folder / name) for name in deck.waves}
    return Run(deck.name, figures, waves, time.monotonic() - started)


def run_all(decks, workers=None, timeout=TIMEOUT):
    workers = min(workers or os.cpu_count() or 1, os.cpu_count() or 1, len(decks))
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_deck, deck, timeout): deck.name for deck in decks}
        for future in concurrent.futures.as_completed(futures):
            runs[futures[future]] = future.result()
    return runs, workers


# measurements

def settle_time(time_axis, values, start, final, band=SETTLE_BAND):
    """Time from start until the values stay within band x |final| of final.

    A waveform still outside the band at its last point gives infinity, since the
    run cannot show when it would settle.
    """
    time_axis = np.asarray(time_axis, dtype=float)
    values = np.asarray(values, dtype=float)
    after = time_axis >= start
    if after.sum() < 2:
        raise BenchError("the waveform ends before the step")
    t, y = time_axis[after], values[after]
    width = band * abs(final)
    distance = np.abs(y - final) - width
    outside = distance > 0
    if outside[-1]:
        return math.inf
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    d0, d1 = distance[last], distance[last + 1]
    crossing = t[last] + (t[last + 1] - t[last]) * d0 / (d0 - d1)
    return crossing - start


def gain_floor(levels, gains, window_db=GAIN_WINDOW_DB):
    """Lowest level reached from the gain peak downwards with the gain within the window.

    The walk stops at the first level below the window, so a lower level whose gain
    happens to return into the window does not count.
    """
    pairs = sorted(zip(levels, gains))
    if not pairs:
        raise BenchError("no gain points")
    if any(not g > 0 or not math.isfinite(g) for _, g in pairs):
        raise BenchError("a gain is not a positive number")
    peak = max(range(len(pairs)), key=lambda k: pairs[k][1])
    limit = pairs[peak][1] / 10 ** (window_db / 20)
    floor = peak
    while floor > 0 and pairs[floor - 1][1] >= limit:
        floor -= 1
    return pairs[floor][0]


def sink_ratio(sink, standing, floor=STANDING_FLOOR):
    return sink / max(standing, floor)


def meets_sink_rule(ratio, rule=SINK_RATIO):
    return not math.isnan(ratio) and ratio >= rule


def _pick(figures, better):
    if not figures:
        raise BenchError("no cases to pick the worst from")
    name = None
    for key, value in figures.items():
        if math.isnan(value):
            return key, value
        if name is None or better(value, figures[name]):
            name = key
    return name, figures[name]


def largest_magnitude(figures):
    """Case and value of the figure farthest from zero; a figure that is not a number is worst."""
    return _pick(figures, lambda a, b: abs(a) > abs(b))


def longest(figures):
    return _pick(figures, lambda a, b: a > b)


def smallest(figures):
    return _pick(figures, lambda a, b: a < b)


# results

@dataclass
class Results:
    corners: tuple
    runs: dict
    workers: int
    seconds: float


def decks(cell, corners, library=None):
    found = []
    for corner in corners:
        for vin in SUPPLIES:
            found.append(corner_deck(corner, vin, cell, library))
    found.append(gain_deck(corner_by_name(GAIN_CORNER, corners), GAIN_SUPPLY, cell,
                           library=library))
    dr1 = corner_by_name(DR1_CORNER, corners)
    for resistors in ("typical", "high"):
        found.append(dr1_deck(dr1, DR1_SUPPLY, cell, resistors, library))
    return found


def check_operating_points(name, load, f):
    """Refuse a case whose runs did not all sit at the closed loop's operating point."""
    case = f"{name} at {load * 1e3:g} mA"
    if not 0 < f["pass"] < load + 1e-3:
        raise BenchError(f"{case}: pass current {f['pass']:g} A is not physical")
    if abs(f["gm_gate"] - f["gate"]) > LEVEL_TOLERANCE or \
            abs(f["gm_offset"] - f["offset"]) > LEVEL_TOLERANCE:
        raise BenchError(f"{case}: the ac run's operating point (V_G {f['gm_gate']:g} V) "
                         f"is not the closed loop's (V_G {f['gate']:g} V)")
    if abs(f["sink_gate"] - f["gate"]) > LEVEL_TOLERANCE:
        raise BenchError(f"{case}: the sink run held GATE at {f['sink_gate']:g} V, "
                         f"not at {f['gate']:g} V")


def closed_loop(results):
    rows = []
    for corner in results.corners:
        for vin in SUPPLIES:
            run = results.runs[f"{corner.name}_{supply_name(vin)}"]
            for k, load in enumerate(LOADS):
                f = {key[len(f"l{k}_"):]: value for key, value in run.figures.items()
                     if key.startswith(f"l{k}_")}
                check_operating_points(run.name, load, f)
                ratio = sink_ratio(f["sink"], f["booster"])
                rows.append(dict(corner=corner, vin=vin, load=load, ratio=ratio, **f))
    return rows


def settling(results):
    rows = []
    step_load = LOADS.index(STEP_LOAD)
    for corner in results.corners:
        for vin in SUPPLIES:
            run = results.runs[f"{corner.name}_{supply_name(vin)}"]
            t, master = run.waves["step.data"]
            if t[-1] < STEP_END * (1 - 1e-6):
                raise BenchError(f"the step of {run.name} ends at {t[-1]:g} s")
            final = run.figures[f"l{step_load}_master"]
            rest = run.figures["l0_master"]
            if abs(master[0] - rest) > 0.01 * rest:
                raise BenchError(f"the step of {run.name} starts with a master current of "
                                 f"{master[0]:g} A, not the closed loop's {rest:g} A")
            rows.append(dict(corner=corner, vin=vin, rest=rest,
                             final=final, end=master[-1],
                             settle=settle_time(t, master, STEP_START, final)))
    return rows


def gain_sweep(results):
    corner = corner_by_name(GAIN_CORNER, results.corners)
    run = results.runs[f"gain_{corner.name}_{supply_name(GAIN_SUPPLY)}"]
    rows = []
    for k, level in enumerate(GAIN_LEVELS):
        gate = run.figures[f"g{k:02d}_gate"]
        rows.append(dict(level=level, gate=gate, sense=run.figures[f"g{k:02d}_sense"],
                         gain=run.figures[f"g{k:02d}_gain"],
                         real=run.figures[f"g{k:02d}_gain_real"],
                         held=abs(gate - level) <= LEVEL_TOLERANCE))
    for row in rows:
        if row["held"] and not row["real"] > 0:
            raise BenchError(f"the gain at {row['level']:g} V has a real part of "
                             f"{row['real']:g}, so SENSE does not drive GATE the right way")
    held = [row for row in rows if row["held"]]
    if not held:
        raise BenchError("the servo held the gate at no level")
    floor = gain_floor([r["level"] for r in held], [r["gain"] for r in held])
    peak = max(held, key=lambda r: r["gain"])
    loop = results.runs[f"{corner.name}_{supply_name(GAIN_SUPPLY)}"]
    heavy_gate = loop.figures[f"l{LOADS.index(10e-3)}_gate"]
    return dict(corner=corner, rows=rows, floor=floor, peak=peak, heavy_gate=heavy_gate)


def dr1(results):
    out = {}
    for resistors in ("typical", "high"):
        f = results.runs[f"dr1_{resistors}"].figures
        for k, headroom in enumerate(DR1_HEADROOMS):
            if abs(f[f"p{k:02d}_gate"] - (DR1_SUPPLY - headroom)) > LEVEL_TOLERANCE:
                raise BenchError(f"dr1_{resistors}: GATE sat at {f[f'p{k:02d}_gate']:g} V, "
                                 f"not at VIN - {headroom:g} V")
        if abs(f["top_held_gate"] - f["top_gate"]) > LEVEL_TOLERANCE:
            raise BenchError(f"dr1_{resistors}: GATE was held at {f['top_held_gate']:g} V, "
                             f"not at the highest level {f['top_gate']:g} V")
        table = [dict(headroom=h, gate=f[f"p{k:02d}_gate"], current=f[f"p{k:02d}_pass"],
                      string=f[f"p{k:02d}_string"]) for k, h in enumerate(DR1_HEADROOMS)]
        out[resistors] = dict(table=table, loop_vout=f["loop_vout"], loop_gate=f["loop_gate"],
                              loop_pass=f["loop_pass"], top_gate=f["top_gate"],
                              top_vout=f["top_vout"],
                              top_pass=f["top_pass"], top_string=f["top_string"])
    high = out["high"]
    high["limit"] = DR1_FRACTION * high["top_string"]
    out["holds"] = high["top_pass"] <= high["limit"]
    out["string_ratio"] = out["typical"]["top_string"] / high["top_string"]
    return out


# document

def _case(row):
    return f"{row['corner'].name} at {row['vin']:g} V"


def _load(load):
    return f"{load * 1e3:g}"


def _time(value):
    return "not settled" if math.isinf(value) else f"{value * 1e6:.3f}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _made(what):
    return f"Made by `{COMMAND}` from {what}."


def summary(results):
    loop = closed_loop(results)
    steps = settling(results)
    gain = gain_sweep(results)
    no_load = dr1(results)
    offset_case, offset = largest_magnitude({_case(r) + f", {_load(r['load'])} mA": r["offset"]
                                            for r in loop})
    settle_case, settle = longest({_case(r): r["settle"] for r in steps})
    ratio_case, ratio = smallest({_case(r) + f", {_load(r['load'])} mA": r["ratio"]
                                  for r in loop})
    return dict(loop=loop, steps=steps, gain=gain, dr1=no_load,
                offset=(offset_case, offset), settle=(settle_case, settle),
                ratio=(ratio_case, ratio),
                gm=(min(r["gm_ea"] for r in loop), max(r["gm_ea"] for r in loop)),
                supply=(min(r["supply"] for r in loop), max(r["supply"] for r in loop)),
                master={load: (min(r["master"] for r in loop if r["load"] == load),
                               max(r["master"] for r in loop if r["load"] == load))
                        for load in LOADS})


def document(results, figures):
    gain, no_load = figures["gain"], figures["dr1"]
    full_margin = gain["heavy_gate"] - gain["floor"]
    half_margin = gain["floor"] - HALF_WIDTH_GATE
    settle_case, settle = figures["settle"]
    ratio_case, ratio = figures["ratio"]
    offset_case, offset = figures["offset"]
    high = no_load["high"]
    gain_corner = gain["corner"]
    dr1_corner = corner_by_name(DR1_CORNER, results.corners)
    out = [
        "# Error amplifier benches",
        "",
        f"Generated by `{COMMAND}`. Do not edit by hand.",
        "",
        "## Bench circuit",
        "",
        "The benches run the schematic netlist of the ldo cell, written by `make netlists` "
        "from the schematics that `python -m jurycell.regulator` generates. Each deck "
        "copies the cell as `ldo_bench`, whose subcircuit line adds the ports GATE and "
        "AVIN and whose `xamplifier` instance takes its VIN pin from AVIN. Every device "
        "line stays as generated. The deck joins AVIN to VIN through the 0 V source "
        "`vsupply`, so the amplifier's supply current is the current of that source and "
        "includes the bias, the adaptive branch and the booster. The pass current is the "
        "VIN current less the amplifier's. VIN and VREF are ideal sources and VREF is "
        f"{VREF:g} V. {LOAD_CAPACITANCE * 1e12:g} pF sits on VOUT in every bench, which "
        "changes no DC figure.",
        "",
        "SENSE is driven by four sources in series, and `alter` commands switch between "
        "the benches inside one deck. A unit-gain copy of VOUT closes the loop. A second "
        "copy through a 1 kΩ and 1 MF low-pass closes it at DC only, so an ac source on "
        "SENSE sees the closed-loop operating point with the loop open. A fixed drive "
        "sets SENSE alone, and a servo adds "
        f"{SERVO_SWING:g} V tanh({SERVO_GAIN:g} (level - V_G,dc) / {SERVO_SWING:g} V) "
        "to VREF, where V_G,dc is the gate through the same kind of low-pass. GATE is "
        "held at ac by 1 F through the 0 V source `vgate_ac`, or at DC by a source through "
        "1 mΩ, and VOUT can be held at VREF the same way. A switched-off element is "
        "1 aF or 1 PΩ. The low-passes are driven by unit-gain copies because a node tied "
        "through 1 TΩ alone let one operating point converge with VOUT at 2.8 V.",
        "",
        "Every analysis is preceded by `destroy all`, so a failed analysis leaves no "
        "vector behind to be read as a new figure. Before each ac run an op in the same "
        "setting gives the operating point that the ac run linearises about, and the "
        f"command refuses a case where its gate or VOUT differs from the closed loop's by "
        f"more than {LEVEL_TOLERANCE * 1e3:g} mV. It also refuses a pass current outside 0 "
        "to the load plus 1 mA, a held gate off its level, and a load step that does not "
        "start at the closed loop's master current.",
        "",
        "## Model library",
        "",
        "Each deck copies the cards of one process section (tt, ss or ff) of "
        "`sky130.lib.spice`, found by `jurycell.spice.library.default_library()`, with "
        "absolute include paths in place of a `.lib` card. The files and parameters are "
        "those of the section, and they load in about 0.4 s where a `.lib` card of that "
        "file takes about 4 s. The res-high decks include "
        + ", ".join(f"`{new}` in place of `{old}`" for old, new in RES_HIGH_SWAPS)
        + ". The capacitor parameters stay nominal, since those decks are DC only. The "
        "continuous parameter file has to be swapped because it sets the sheet "
        "resistance of res_xhigh_po, `sw_sky130_fd_pr__res_xhigh_po_rs` (2000 Ω nominal, "
        "2300 Ω high), while the rescap files carry only the legacy resistor parameters. "
        f"The string current at VOUT {VREF:g} V falls from "
        f"{no_load['typical']['top_string'] * 1e6:.3f} to {high['top_string'] * 1e6:.3f} uA "
        f"with res high, a resistance {(no_load['string_ratio'] - 1) * 100:.1f}% higher.",
        "",
        "## Summary",
        "",
        _made("every deck"),
        "",
        _table(["figure", "value", "case", "target", "result"], [
            ["largest systematic offset VOUT - VREF", f"{offset * 1e3:+.2f} mV",
             offset_case, "", ""],
            ["gm_ea", f"{figures['gm'][0] * 1e6:.2f} to {figures['gm'][1] * 1e6:.2f} uS",
             "all", "", ""],
            ["amplifier supply current",
             f"{figures['supply'][0] * 1e6:.2f} to {figures['supply'][1] * 1e6:.2f} uA",
             "all", "", ""],
            *[[f"master current at {_load(load)} mA",
               f"{low * 1e6:.3f} to {high_value * 1e6:.3f} uA", "all", "", ""]
              for load, (low, high_value) in figures["master"].items()],
            ["longest adaptive-bias settle", f"{_time(settle)} us", settle_case,
             f"about {SETTLE_TARGET * 1e6:g} us (DR11)",
             "meets" if settle <= SETTLE_TARGET else "misses"],
            ["smallest DR14 sink ratio", f"{ratio:.3g}", ratio_case,
             f"at least {SINK_RATIO:g}", "meets" if meets_sink_rule(ratio) else "misses"],
            ["gain floor", f"{gain['floor']:.2f} V",
             f"{gain_corner.name} at {GAIN_SUPPLY:g} V", "", ""],
            ["full-width gate at 10 mA above the floor", f"{full_margin * 1e3:+.0f} mV",
             f"{gain_corner.name} at {GAIN_SUPPLY:g} V",
             f"at least {FULL_WIDTH_MARGIN * 1e3:g} mV (DR8)",
             "meets" if full_margin >= FULL_WIDTH_MARGIN else "misses"],
            [f"half-width gate ({HALF_WIDTH_GATE:g} V) below the floor",
             f"{half_margin * 1e3:+.0f} mV", f"{gain_corner.name} at {GAIN_SUPPLY:g} V",
             f"at least {HALF_WIDTH_MARGIN * 1e3:g} mV (DR8)",
             "meets" if half_margin >= HALF_WIDTH_MARGIN else "misses"],
            ["pass current at the highest gate level, res high",
             f"{high['top_pass'] * 1e6:.2f} uA", f"{dr1_corner.name} at {DR1_SUPPLY:g} V",
             f"at most {high['limit'] * 1e6:.2f} uA (DR1)",
             "meets" if no_load["holds"] else "misses"],
        ]),
        "",
        "## Closed loop",
        "",
        "SENSE is tied to VOUT and a DC load is drawn from VOUT. The offset is "
        "VOUT - VREF. The master current is the drain current of bias_master, which "
        "carries the floor current and the adaptive branch, and the tail current is that "
        "of tail. gm_ea is the current from the amplifier into GATE per volt on SENSE at "
        f"{GAIN_FREQUENCY:g} Hz, with GATE held at ac and SENSE tied to VOUT at DC only. "
        "gm_input is the BSIM4 gm of input_sense at the same operating point. With the "
        "pair balanced and the mirror folding the sense side onto GATE, gm_ea should come "
        "out just below gm_input.",
        "",
        _made("the decks named after each corner and VIN"),
        "",
        _table(["corner", "VIN (V)", "load (mA)", "VOUT - VREF (mV)", "V_G (V)",
                "supply (uA)", "master (uA)", "tail (uA)", "gm_ea (uS)", "gm_input (uS)"],
               [[r["corner"].name, f"{r['vin']:g}", _load(r["load"]),
                 f"{r['offset'] * 1e3:+.3f}", f"{r['gate']:.4f}", f"{r['supply'] * 1e6:.3f}",
                 f"{r['master'] * 1e6:.3f}", f"{r['tail'] * 1e6:.3f}",
                 f"{r['gm_ea'] * 1e6:.2f}", f"{r['gm_input'] * 1e6:.2f}"]
                for r in figures["loop"]]),
        "",
        "## Adaptive bias response",
        "",
        f"The loop is closed with {LOAD_CAPACITANCE * 1e12:g} pF on VOUT, and the load "
        f"rises from 0 to {STEP_LOAD * 1e3:g} mA in {STEP_RAMP * 1e9:g} ns from "
        f"{STEP_START * 1e6:g} us. The settle time runs from the start of the ramp until "
        f"the master current stays within {SETTLE_BAND * 100:g}% of its DC value at "
        f"{STEP_LOAD * 1e3:g} mA from the same deck. The run ends "
        f"{(STEP_END - STEP_START) * 1e6:g} us after the step, and a current still outside "
        "the band there is reported as not settled and counts as infinite. Design-review "
        f"finding DR11 asks for about {SETTLE_TARGET * 1e6:g} us.",
        "",
        _made("the decks named after each corner and VIN"),
        "",
        _table(["corner", "VIN (V)", "master at 0 mA (uA)", f"master at {STEP_LOAD * 1e3:g} mA (uA)",
                "at the end of the run (uA)", "settle (us)"],
               [[r["corner"].name, f"{r['vin']:g}", f"{r['rest'] * 1e6:.3f}",
                 f"{r['final'] * 1e6:.3f}", f"{r['end'] * 1e6:.3f}", _time(r["settle"])]
                for r in figures["steps"]]),
        "",
        "## Gain against output level",
        "",
        f"At {gain_corner.name} ({gain_corner.process}, {gain_corner.temperature:g} C) and "
        f"VIN {GAIN_SUPPLY:g} V the servo holds GATE at each level while VOUT rests on the "
        "pass device and the string alone. The gain is |v(gate) / v(sense)| at "
        f"{GAIN_FREQUENCY:g} Hz. A level counts as held when the gate lies within "
        f"{LEVEL_TOLERANCE * 1e3:g} mV of it, and only held levels enter the floor. The "
        f"floor is the lowest level reached from the gain peak downwards with the gain "
        f"within {GAIN_WINDOW_DB:g} dB of the peak.",
        "",
        _made(f"the deck gain_{gain_corner.name}_{supply_name(GAIN_SUPPLY)}"),
        "",
        _table(["level (V)", "V_G (V)", "SENSE - VREF (mV)", "gain (V/V)", "gain (dB)",
                "held"],
               [[f"{r['level']:.2f}", f"{r['gate']:.4f}", f"{(r['sense'] - VREF) * 1e3:+.3f}",
                 f"{r['gain']:.1f}", f"{20 * math.log10(r['gain']):.1f}",
                 "yes" if r["held"] else "no"] for r in gain["rows"]]),
        "",
        f"The gain peaks at {gain['peak']['gain']:.1f} V/V "
        f"({20 * math.log10(gain['peak']['gain']):.1f} dB) at {gain['peak']['level']:.2f} V, "
        f"and the floor is {gain['floor']:.2f} V. The closed-loop gate at 10 mA in the same "
        f"corner is {gain['heavy_gate']:.4f} V, {abs(full_margin) * 1e3:.0f} mV "
        f"{'above' if full_margin >= 0 else 'below'} the floor, where design-review finding "
        f"DR8 asks for at least {FULL_WIDTH_MARGIN * 1e3:g} mV above. DR8 gives "
        f"{HALF_WIDTH_GATE:g} V for the gate of a half-width pass device, which lies "
        f"{abs(half_margin) * 1e3:.0f} mV {'below' if half_margin >= 0 else 'above'} the "
        f"floor, where DR8 asks for at least {HALF_WIDTH_MARGIN * 1e3:g} mV below.",
        "",
        "## No-load rule",
        "",
        f"At {dr1_corner.name} ({dr1_corner.process}, {dr1_corner.temperature:g} C) and VIN "
        f"{DR1_SUPPLY:g} V, GATE and VOUT are held while the pass array's current is "
        "measured as the VIN current less the amplifier's supply current. The string "
        "current is the pass current less the current into the VOUT holding source.",
        "",
        _made("the decks dr1_typical and dr1_high"),
        "",
        _table(["VIN - V_G (V)", "V_G (V)", "pass, typical (uA)", "pass, res high (uA)",
                "share of the res-high string"],
               [[f"{t['headroom']:.3f}", f"{t['gate']:.3f}", f"{t['current'] * 1e6:.3f}",
                 f"{h['current'] * 1e6:.3f}", f"{h['current'] / h['string']:.3f}"]
                for t, h in zip(no_load["typical"]["table"], high["table"])]),
        "",
        "The loop is then closed with no load, and the amplifier is driven with SENSE "
        f"{DR1_SENSE_OFFSET * 1e3:g} mV above VREF and VOUT on the string alone to find its "
        f"highest output level. The pass current there is taken with GATE held at that "
        f"level and VOUT at {VREF:g} V. The rule asks for that current to be at most "
        f"{DR1_FRACTION:g} of the string current with res high.",
        "",
        _made("the decks dr1_typical and dr1_high"),
        "",
        _table(["figure", "typical resistors", "res high"], [
            ["no-load VOUT in closed loop (V)", *(f"{no_load[r]['loop_vout']:.4f}"
                                                  for r in ("typical", "high"))],
            ["no-load V_G in closed loop (V)", *(f"{no_load[r]['loop_gate']:.4f}"
                                                 for r in ("typical", "high"))],
            ["no-load pass current in closed loop (uA)",
             *(f"{no_load[r]['loop_pass'] * 1e6:.3f}" for r in ("typical", "high"))],
            [f"highest V_G, SENSE at VREF + {DR1_SENSE_OFFSET * 1e3:g} mV (V)",
             *(f"{no_load[r]['top_gate']:.4f}" for r in ("typical", "high"))],
            ["VIN - highest V_G (mV)",
             *(f"{(DR1_SUPPLY - no_load[r]['top_gate']) * 1e3:.1f}" for r in ("typical", "high"))],
            ["VOUT on the string there (V)", *(f"{no_load[r]['top_vout']:.4f}"
                                               for r in ("typical", "high"))],
            [f"pass current at the highest V_G, VOUT {VREF:g} V (uA)",
             *(f"{no_load[r]['top_pass'] * 1e6:.3f}" for r in ("typical", "high"))],
            [f"string current at VOUT {VREF:g} V (uA)",
             *(f"{no_load[r]['top_string'] * 1e6:.3f}" for r in ("typical", "high"))],
        ]),
        "",
        f"With res high the pass current at the highest level is {high['top_pass'] * 1e6:.3f} uA "
        f"against a limit of {high['limit'] * 1e6:.3f} uA, so the rule "
        + ("holds." if no_load["holds"] else "fails."),
        "",
        "## Sink against booster standing current",
        "",
        "In each closed-loop case the gate level and the drain current of booster_output "
        "are taken first. GATE is then held at that level, SENSE is driven "
        f"{-SINK_SENSE_OFFSET * 1e3:g} mV below VREF, and the sink is the current the "
        "amplifier cell pulls out of GATE, booster_output included. The ratio divides it by "
        f"the standing current, floored at {STANDING_FLOOR * 1e12:g} pA so that a booster "
        f"that carries nothing does not divide by zero. DR14 asks for at least {SINK_RATIO:g}.",
        "",
        _made("the decks named after each corner and VIN"),
        "",
        _table(["corner", "VIN (V)", "load (mA)", "held V_G (V)", "sink (uA)",
                "booster standing (pA)", "ratio", "rule"],
               [[r["corner"].name, f"{r['vin']:g}", _load(r["load"]), f"{r['sink_gate']:.4f}",
                 f"{r['sink'] * 1e6:.3f}", f"{r['booster'] * 1e12:.3g}", f"{r['ratio']:.3g}",
                 "meets" if meets_sink_rule(r["ratio"]) else "misses"]
                for r in figures["loop"]]),
        "",
        "## Run",
        "",
        f"The command ran {len(results.runs)} ngspice decks on {results.workers} workers in "
        f"{results.seconds:.1f} s. Each deck ran as `ngspice -b` in its own temporary "
        "folder, whose `.spiceinit` and whose control block both set one thread. Nothing "
        "in the benches is random.",
        "",
        _made("every deck"),
        "",
        _table(["deck", "figures", "run time (s)"],
               [[name, len(run.figures), f"{run.seconds:.1f}"]
                for name, run in sorted(results.runs.items())]),
        "",
    ]
    return "\n".join(out)


def report(figures, results):
    gain, no_load = figures["gain"], figures["dr1"]
    lines = [
        f"decks {len(results.runs)}, workers {results.workers}, {results.seconds:.1f} s",
        f"gain floor {gain['floor']:.2f} V, peak {gain['peak']['gain']:.1f} V/V at "
        f"{gain['peak']['level']:.2f} V, gate at 10 mA {gain['heavy_gate']:.4f} V",
        f"largest offset {figures['offset'][1] * 1e3:+.3f} mV at {figures['offset'][0]}",
        f"gm_ea {figures['gm'][0] * 1e6:.2f} to {figures['gm'][1] * 1e6:.2f} uS",
        f"supply {figures['supply'][0] * 1e6:.2f} to {figures['supply'][1] * 1e6:.2f} uA",
    ]
    for load, (low, high) in figures["master"].items():
        lines.append(f"master at {_load(load)} mA {low * 1e6:.3f} to {high * 1e6:.3f} uA")
    lines += [
        f"longest settle {_time(figures['settle'][1])} us at {figures['settle'][0]}",
        f"smallest sink ratio {figures['ratio'][1]:.3g} at {figures['ratio'][0]}",
    ]
    for resistors in ("typical", "high"):
        r = no_load[resistors]
        lines.append(f"DR1 {resistors}: no-load VOUT {r['loop_vout']:.4f} V, V_G "
                     f"{r['loop_gate']:.4f} V, highest V_G {r['top_gate']:.4f} V, pass there "
                     f"{r['top_pass'] * 1e6:.3f} uA, string {r['top_string'] * 1e6:.3f} uA")
    lines.append("DR1 rule " + ("holds" if no_load["holds"] else "fails")
                 + f" ({no_load['high']['top_pass'] * 1e6:.3f} against "
                 f"{no_load['high']['limit'] * 1e6:.3f} uA)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--workers", type=int, default=None)
    args = parser.parse_args(argv)
    started = time.monotonic()
    corners = specification_corners()
    cell = bench_cell(read_netlist(args.netlist))
    runs, workers = run_all(decks(cell, corners), args.workers)
    results = Results(corners, runs, workers, time.monotonic() - started)
    figures = summary(results)
    Path(args.doc).write_text(document(results, figures))
    print(report(figures, results))
    print(args.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
