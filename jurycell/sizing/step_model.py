import argparse
import bisect
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from functools import cached_property, lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, root

from ..benches.deck import NETLIST, BenchError
from ..benches.step import design_point, run_comparison_deck
from ..ldo.topology import TABLE
from ..spice.library import LibraryError
from .pass_table import PassTable, PassTableError, table

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
UNDERSHOOT_LIMIT_MV = 200.0
SETTLING_LIMIT = 5e-6
SETTLING_BAND = 6e-3
RELATIVE_TOLERANCE = 1e-6
VOLTAGE_TOLERANCE = 1e-7
STEPS_PER_RAMP = 10
FREQUENCIES = np.logspace(1, 9, 801)


class StepModelError(RuntimeError):
    """The model has no operating point, or its integration failed."""


class MarginUndefinedError(StepModelError):
    """The loop gain has no unity crossing inside the sweep, so there is no phase margin."""


@dataclass(frozen=True)
class Amplifier:
    """Error amplifier: a limited transconductance from SENSE - VREF into the gate node.

    The output current is limit * tanh(gm (V_SENSE - VREF) / limit), with the
    source limit for a rising gate and the sink limit for a falling one, less
    g_o (V_G - rest). A rest of None puts VOUT on VREF at the initial load.
    """
    transconductance: float = 100e-6
    sink_limit: float = 8e-6
    source_limit: float = 8e-6
    output_conductance: float = 10e-9
    rest: float | None = None

    def current(self, sense, reference, gate, rest):
        error = self.transconductance * (sense - reference)
        limit = self.source_limit if error > 0 else self.sink_limit
        return limit * math.tanh(error / limit) - self.output_conductance * (gate - rest)

    def scaled(self, factor):
        """The same amplifier with its bias, and so gm, limits and g_o, scaled."""
        return replace(self, transconductance=self.transconductance * factor,
                       sink_limit=self.sink_limit * factor,
                       source_limit=self.source_limit * factor,
                       output_conductance=self.output_conductance * factor)


@dataclass(frozen=True)
class Booster:
    """Common-gate detector coupled to SENSE by C_b, mirrored onto the gate at gain K.

    The detector carries I_spec ln^2(1 + exp(u / 2)), where u falls by
    (V_S - V_S0) / (n U_T) and is set so that the rest current is the bias
    sink I_st. That is I_st exp((V_S0 - V_S) / (n U_T)) in weak inversion,
    growing only quadratically once past I_spec. A specific current of None
    keeps the pure exponential. The clamp sinks g_clamp (V_S - V_S0 - v_clamp)
    from the source node above v_clamp. The mirror pulls K (i_d - I_st) out
    of the gate. With a mirror capacitance its input is a diode of the same
    law loaded by that capacitance, so its pole moves with the current.
    A sink ratio above 1 subtracts that many rest currents ahead of the gain
    instead, so the gate sees K max(0, i_d - ratio I_st) and no standing current.
    """
    coupling: float = 2e-12
    gain: float = 30.0
    standing: float = 5e-6
    slope: float = 1.3
    specific_current: float | None = 50e-6
    source_capacitance: float = 50e-15
    clamp_conductance: float = 100e-6
    clamp_offset: float = 0.05
    mirror_capacitance: float = 0.0
    sink_ratio: float = 1.0

    def __post_init__(self):
        if not self.standing > 0:
            raise StepModelError(f"booster standing current {self.standing!r} is not positive")
        if not self.coupling + self.source_capacitance > 0:
            raise StepModelError("the booster's source node needs some capacitance")
        if not self.sink_ratio >= 1:
            raise StepModelError(f"booster sink ratio {self.sink_ratio!r} is below 1")

    def scaled(self, factor):
        """The same booster with its standing current scaled by the adaptive bias."""
        return replace(self, standing=self.standing * factor)

    @property
    def gate_standing(self):
        """Standing current of the mirror output and its matched pull-up on the gate."""
        return self.gain * self.standing if self.sink_ratio == 1 else 0.0

    @property
    def quiescent(self):
        """Supply current of detector, mirror output and pull-up at rest."""
        return self.standing + self.gate_standing

    def pull(self, current):
        """Current that the mirror output pulls out of the gate for a mirror input current."""
        if self.sink_ratio == 1:
            return self.gain * (current - self.standing)
        return self.gain * max(0.0, current - self.sink_ratio * self.standing)

    def device(self, rise, thermal):
        """Current of a device of the booster's law driven rise volts above its rest."""
        slope = self.slope * thermal
        if self.specific_current is None:
            return self.standing * math.exp(min(rise / slope, 60.0))
        rest = 2.0 * math.log(math.expm1(math.sqrt(self.standing / self.specific_current)))
        return self.specific_current * np.logaddexp(0.0, 0.5 * (rest + rise / slope)) ** 2

    def transconductance(self, thermal):
        step = 1e-6
        return (self.device(step, thermal) - self.device(-step, thermal)) / (2 * step)

    def mirror_time(self, thermal):
        """Time constant of the mirror input at rest."""
        return self.mirror_capacitance / self.transconductance(thermal)

    def clamp(self, drop):
        return self.clamp_conductance * max(0.0, drop - self.clamp_offset)


@dataclass(frozen=True)
class Load:
    """Piecewise-linear load current, ((time, current), ...), constant outside its points."""
    points: tuple

    def __post_init__(self):
        times = [t for t, _ in self.points]
        if not self.points or any(b < a for a, b in zip(times, times[1:])):
            raise StepModelError("load points need rising times")

    def current(self, time):
        times = [t for t, _ in self.points]
        index = bisect.bisect_right(times, time)
        if index == 0:
            return self.points[0][1]
        if index == len(self.points):
            return self.points[-1][1]
        (t0, i0), (t1, i1) = self.points[index - 1], self.points[index]
        return i0 + (i1 - i0) * (time - t0) / (t1 - t0)

    @property
    def start(self):
        """Time at which the load first changes."""
        for (t0, i0), (_, i1) in zip(self.points, self.points[1:]):
            if i1 != i0:
                return t0
        return self.points[0][0]

    @property
    def ramp(self):
        """Shortest ramp of the load, which sets the integration step."""
        spans = [t1 - t0 for (t0, i0), (t1, i1) in zip(self.points, self.points[1:])
                 if i1 != i0 and t1 > t0]
        return min(spans) if spans else None


def load_step(initial, final, at=0.2e-6, ramp=100e-9):
    return Load(((0.0, initial), (at, initial), (at + ramp, final)))


@dataclass(frozen=True, eq=False)
class Regulator:
    """The two-node circuit: pass array, amplifier, CC, C_OUT, C_LOAD, string and booster.

    A gate capacitance of None takes m cgg from the table at the bias of the
    moment, so the gate node carries the finger's own capacitance curve.
    """
    table: PassTable
    vin: float
    fingers: int = 400
    reference: float = 1.2
    compensation: float = 10e-12
    output_capacitance: float = 40e-12
    load_capacitance: float = 0.0
    string_resistance: float = 80e3
    gate_capacitance: float | None = None
    amplifier: Amplifier = field(default_factory=Amplifier)
    booster: Booster | None = None

    @property
    def thermal(self):
        return BOLTZMANN_OVER_CHARGE * (self.table.temperature + 273.15)

    def pass_current(self, gate, out):
        return self.fingers * self.table.finger_current(self.vin - gate, self.vin - out)


@dataclass(frozen=True)
class OperatingPoint:
    gate: float
    out: float
    rest: float
    load: float
    pass_current: float
    gate_capacitance: float


def operating_point(regulator, load, rest=None):
    """DC point at a load current, with the booster at rest and its mirror balanced.

    Without a given rest level for the amplifier output (and none in the
    amplifier), the rest level is the gate level that puts VOUT on VREF.
    """
    r = regulator
    rest = r.amplifier.rest if rest is None else rest
    if rest is None:
        need = r.reference / r.string_resistance + load
        low, high = r.vin - r.table.vsg[-1], r.vin - r.table.vsg[0]

        def excess(gate):
            return r.pass_current(gate, r.reference) - need

        if excess(low) < 0 or excess(high) > 0:
            raise StepModelError(f"the pass array cannot carry {need * 1e3:.4g} mA at "
                                 f"VOUT = {r.reference} V within the table")
        gate = brentq(excess, low, high, xtol=1e-12, rtol=1e-12, maxiter=200)
        out, rest = r.reference, gate
    else:
        def residual(x):
            gate, out = x
            return [r.amplifier.current(out, r.reference, gate, rest) * 1e6,
                    (r.pass_current(gate, out) - out / r.string_resistance - load) * 1e3]

        found = root(residual, [rest, r.reference], method="hybr", tol=1e-12)
        gate, out = found.x
        if not found.success or max(abs(v) for v in residual(found.x)) > 1e-6:
            raise StepModelError(f"no operating point at {load * 1e3:.4g} mA: {found.message}")
    c_gate = r.gate_capacitance
    if c_gate is None:
        c_gate = r.fingers * r.table.finger_cgg(r.vin - gate, r.vin - out)
    return OperatingPoint(gate, out, rest, load, r.pass_current(gate, out), c_gate)


class _Network:
    """Capacitance matrix and node currents of the regulator around one operating point.

    States are V_G, V_OUT, then with a booster the detector source deviation
    V_S - V_S0 and, with a mirror capacitance, the mirror input's deviation.
    The open form drives SENSE from outside and adds a replica detector node
    on VOUT, so that VOUT sees the same load that SENSE puts on it in the
    closed loop.
    """

    def __init__(self, regulator, point, open_loop=False):
        self.r = regulator
        self.point = point
        self.open = open_loop
        b = regulator.booster
        self.pole = b is not None and b.mirror_capacitance > 0
        self.size = 2 + (b is not None) + self.pole + (b is not None and open_loop)
        self.thermal = regulator.thermal
        self.fixed_gate = regulator.gate_capacitance is not None
        self.mass = self._mass()
        self.inverse = np.linalg.inv(self.mass)

    def _mass(self):
        r, b = self.r, self.r.booster
        cc = r.compensation
        m = np.zeros((self.size, self.size))
        m[0, 0] = self.point.gate_capacitance + cc
        m[0, 1] = m[1, 0] = -cc
        m[1, 1] = r.output_capacitance + r.load_capacitance + cc
        if b is not None:
            cs = b.coupling + b.source_capacitance
            m[1, 1] += b.coupling
            m[2, 2] = cs
            if self.pole:
                m[3, 3] = b.mirror_capacitance
            if self.open:
                replica = self.size - 1
                m[1, replica] = m[replica, 1] = -b.coupling
                m[replica, replica] = cs
            else:
                m[1, 2] = m[2, 1] = -b.coupling
        return m

    def mass_at(self, x):
        """Capacitance matrix with the gate capacitance at the bias of state x."""
        if self.fixed_gate:
            return self.mass
        r = self.r
        m = self.mass.copy()
        m[0, 0] += (r.fingers * r.table.finger_cgg(r.vin - x[0], r.vin - x[1])
                    - self.point.gate_capacitance)
        return m

    @property
    def injection(self):
        """Column by which dV_SENSE/dt drives the states in the open form."""
        column = np.zeros(self.size)
        if self.r.booster is not None:
            column[2] = self.r.booster.coupling
        return column

    def currents(self, x, sense, load):
        r, b = self.r, self.r.booster
        gate, out = x[0], x[1]
        f = np.empty(self.size)
        f[0] = r.amplifier.current(sense, r.reference, gate, self.point.rest)
        f[1] = r.pass_current(gate, out) - out / r.string_resistance - load
        if b is not None:
            detector = b.device(-x[2], self.thermal)
            f[2] = detector - b.standing - b.clamp(x[2])
            if self.pole:
                diode = b.device(x[3], self.thermal)
                f[3] = detector - diode
                f[0] -= b.pull(diode)
            else:
                f[0] -= b.pull(detector)
            if self.open:
                replica = x[self.size - 1]
                f[self.size - 1] = (b.device(-replica, self.thermal) - b.standing
                                    - b.clamp(replica))
        return f

    def rest_state(self):
        x = np.zeros(self.size)
        x[0], x[1] = self.point.gate, self.point.out
        return x


@dataclass(eq=False)
class Transient:
    regulator: Regulator
    load: Load
    initial: OperatingPoint
    time: np.ndarray
    gate: np.ndarray
    out: np.ndarray
    source: np.ndarray | None
    left_table: bool

    @cached_property
    def final(self):
        """DC point at the last load current, with the amplifier's rest level kept."""
        return operating_point(self.regulator, self.load.points[-1][1], self.initial.rest)


def simulate(regulator, load, duration, max_step=None, rtol=RELATIVE_TOLERANCE):
    """Integrate the regulator from its DC point at the initial load with Radau.

    The step is at most a tenth of the shortest load ramp, the relative
    tolerance 1e-6 and the absolute tolerance 0.1 uV on every state. The
    result is sampled at a fiftieth of the ramp or finer.
    """
    point = operating_point(regulator, load.current(0.0))
    network = _Network(regulator, point)
    ramp = load.ramp or duration
    max_step = max_step or ramp / STEPS_PER_RAMP
    atol = np.full(network.size, VOLTAGE_TOLERANCE)

    if network.fixed_gate:
        def rate(t, x):
            return network.inverse @ network.currents(x, x[1], load.current(t))
    else:
        def rate(t, x):
            return np.linalg.solve(network.mass_at(x), network.currents(x, x[1], load.current(t)))

    spacing = min(ramp / 50, duration / 2000)
    samples = np.linspace(0.0, duration, int(round(duration / spacing)) + 1)
    solution = solve_ivp(rate, (0.0, duration), network.rest_state(), method="Radau",
                         t_eval=samples, max_step=max_step, rtol=rtol, atol=atol)
    if not solution.success:
        raise StepModelError(f"integration failed: {solution.message}")
    gate, out = solution.y[0], solution.y[1]
    grid = regulator.table
    left = not all(grid.inside(regulator.vin - g, regulator.vin - o) for g, o in zip(gate, out))
    source = solution.y[2] if regulator.booster is not None else None
    return Transient(regulator, load, point, solution.t, gate, out, source, left)


def undershoot(transient):
    """Largest drop of VOUT below its initial DC value from the load step on, in mV."""
    after = transient.time >= transient.load.start
    return max(0.0, (transient.initial.out - float(np.min(transient.out[after]))) * 1e3)


def settling_time(transient, band=SETTLING_BAND, final=None):
    """Time from the load step until VOUT stays within band of its final DC value.

    A VOUT still outside the band at the end of the run gives infinity, since
    the run cannot show when it would settle.
    """
    final = transient.final.out if final is None else final
    start = transient.load.start
    after = transient.time >= start
    time, out = transient.time[after], transient.out[after]
    outside = np.abs(out - final) > band
    if outside[-1]:
        return math.inf
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    d0, d1 = abs(out[last] - final) - band, abs(out[last + 1] - final) - band
    crossing = time[last] + (time[last + 1] - time[last]) * d0 / (d0 - d1)
    return crossing - start


def meets(value, limit):
    """True when a figure is within its upper limit; a figure that is not a number fails."""
    return not math.isnan(value) and value <= limit


def worst(figures):
    """Name and value of the largest figure of a mapping of case name to figure.

    A figure that is not a number is the worst, since its case gave no answer.
    """
    if not figures:
        raise StepModelError("no cases to pick the worst from")
    name = None
    for key, value in figures.items():
        if math.isnan(value):
            return key, value
        if name is None or value > figures[name]:
            name = key
    return name, figures[name]


@dataclass(eq=False)
class LoopGain:
    frequency: np.ndarray
    gain: np.ndarray
    dc_gain_db: float
    unity_frequency: float
    phase_margin: float
    crossings: list


def _jacobian(function, x, steps):
    columns = []
    for k, step in enumerate(steps):
        up, down = x.copy(), x.copy()
        up[k] += step
        down[k] -= step
        columns.append((function(up) - function(down)) / (2 * step))
    return np.array(columns).T


def loop_gain(regulator, load, frequencies=FREQUENCIES):
    """L = -dV_OUT/dV_SENSE with SENSE driven apart from VOUT, both feedback paths open.

    The margin is the smallest 180 + phase over all unity crossings, and the
    unity frequency is the crossing that sets it. A loop gain that never
    crosses 1, or is still above 1 at the top of the sweep, raises
    MarginUndefinedError.
    """
    point = operating_point(regulator, load)
    network = _Network(regulator, point, open_loop=True)
    x0 = network.rest_state()
    steps = np.full(network.size, 1e-6)
    a = _jacobian(lambda x: network.currents(x, point.out, load), x0, steps)
    b = _jacobian(lambda u: network.currents(x0, u[0], load), np.array([point.out]), [1e-6])[:, 0]
    e = network.injection
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    system = s[:, None, None] * network.mass[None] - a[None]
    drive = b[None, :] + s[:, None] * e[None, :]
    response = np.linalg.solve(system, drive[..., None])[..., 0]
    gain = -response[:, 1]
    try:
        dc = np.linalg.solve(a, b)[1]
        dc_gain_db = 20 * math.log10(abs(dc)) if dc != 0 else -math.inf
    except np.linalg.LinAlgError:
        dc_gain_db = math.inf
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[-1] > 0:
        raise MarginUndefinedError(f"loop gain is still {math.exp(magnitude[-1]):.3g} at "
                                   f"{frequencies[-1]:.3g} Hz, so its crossing lies above "
                                   f"the sweep")
    crossings = []
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = math.log(frequencies[k]) + share * math.log(frequencies[k + 1] / frequencies[k])
        crossings.append((math.exp(log_f), 180.0 + phase[k] + share * (phase[k + 1] - phase[k])))
    if not crossings:
        raise MarginUndefinedError(f"loop gain stays below 1 from {frequencies[0]:.3g} Hz "
                                   f"(at most {math.exp(magnitude.max()):.3g})")
    frequency, margin = min(crossings, key=lambda c: c[1])
    return LoopGain(np.asarray(frequencies), gain, dc_gain_db, frequency, margin, crossings)


STEP = dict(initial=0.1e-3, final=10e-3, at=0.2e-6, ramp=100e-9)
STEP_RUN = 1.5e-6


@dataclass(frozen=True)
class ComparisonCase:
    """One transient of the comparison deck, in the order the deck runs them."""
    name: str
    gain: float
    standing: float
    mirror_capacitance: float = 0.0
    sink_ratio: float = 1.0
    coupling: float = 2e-12


COMPARISON = (
    ComparisonCase("no_booster", 0, 0.0),
    ComparisonCase("k30_standing_0u1", 30, 0.1e-6),
    ComparisonCase("k30_standing_1u5", 30, 1.5e-6),
    ComparisonCase("k30_standing_5u", 30, 5e-6),
    ComparisonCase("k100_standing_5u", 100, 5e-6),
    ComparisonCase("k30_gate_standing_5u", 30, 5e-6 / 30),
    ComparisonCase("k100_gate_standing_5u", 100, 5e-6 / 100),
    ComparisonCase("k30_gate_standing_5u_mirror_pole", 30, 5e-6 / 30, 155e-15),
    ComparisonCase("k30_dead_zone_standing_5u", 30, 5e-6, sink_ratio=2.0),
    ComparisonCase("k16_dead_zone_standing_3u_coupling_5p5", 16, 3e-6, sink_ratio=2.0,
                   coupling=5.4684e-12),
    ComparisonCase("k16_dead_zone_standing_3u_coupling_5p5_mirror_pole", 16, 3e-6, 85e-15,
                   sink_ratio=2.0, coupling=5.4684e-12),
)


@lru_cache(maxsize=None)
def corner_table(name):
    return table(name)


def comparison_regulator(case):
    booster = None
    if case.gain:
        booster = Booster(coupling=case.coupling, gain=case.gain, standing=case.standing,
                          mirror_capacitance=case.mirror_capacitance,
                          sink_ratio=case.sink_ratio)
    return Regulator(corner_table("ff_hot"), 1.95, booster=booster)


def step_figures(regulator):
    """Undershoot in mV and time of the minimum after the ramp start in ns, 0.1 to 10 mA."""
    run = simulate(regulator, load_step(**STEP), STEP_RUN)
    after = run.time >= run.load.start
    lowest = run.time[after][np.argmin(run.out[after])]
    return dict(undershoot_mv=undershoot(run), minimum_ns=(lowest - run.load.start) * 1e9)


SIZING_ROWS = (("ff_hot", 1.95), ("tt", 1.5), ("ss_cold", 1.5))
MARGIN_ROWS = (("ff_hot", 1.95), ("ss_cold", 1.5))
LOAD_CAPACITANCES = (0.0, 100e-12)
MARGIN_LOADS = (0.0, 0.1e-3, 10e-3)
NO_LOAD_BIAS = 15 / 115
UNDERSHOOT_TARGET_MV = 150.0
MARGIN_LIMIT = 45.0
# gate capacitance of one mirror unit device, so the mirror input carries (K + 1) of them
MIRROR_UNIT_CAPACITANCE = 5e-15


@dataclass(frozen=True)
class Candidate:
    """A booster sizing: CC, K, K C_b and the standing current K I_st on the gate at full bias."""
    compensation: float
    gain: float
    coupled: float
    gate_standing: float
    fingers: int = 400
    output_capacitance: float = 40e-12
    slope: float = 1.3

    @property
    def coupling(self):
        return self.coupled / self.gain

    @property
    def standing(self):
        return self.gate_standing / self.gain

    def booster(self):
        return Booster(coupling=self.coupling, gain=self.gain, standing=self.standing,
                       slope=self.slope,
                       mirror_capacitance=(self.gain + 1) * MIRROR_UNIT_CAPACITANCE)

    def regulator(self, corner, vin, load_capacitance, bias=1.0):
        return Regulator(corner_table(corner), vin, fingers=self.fingers,
                         compensation=self.compensation,
                         output_capacitance=self.output_capacitance,
                         load_capacitance=load_capacitance,
                         amplifier=Amplifier().scaled(bias),
                         booster=self.booster().scaled(bias))

    def within_plan(self, sink_limit=Amplifier.sink_limit):
        """K C_b at most half of CC, and the gate-side standing current at most half the sink."""
        return (self.coupled <= 0.5 * self.compensation * (1 + 1e-9)
                and self.gate_standing <= 0.5 * sink_limit * (1 + 1e-9))


def _label(corner, load_capacitance, load=None):
    text = f"{corner}_{load_capacitance * 1e12:.0f}pf"
    return text if load is None else f"{text}_{load * 1e3:g}ma"


def assess(candidate):
    """Undershoot rows and both-path margins of one candidate, by row label."""
    undershoots, margins = {}, {}
    for corner, vin in SIZING_ROWS:
        for capacitance in LOAD_CAPACITANCES:
            regulator = candidate.regulator(corner, vin, capacitance)
            undershoots[_label(corner, capacitance)] = step_figures(regulator)["undershoot_mv"]
    for corner, vin in MARGIN_ROWS:
        for capacitance in LOAD_CAPACITANCES:
            for load in MARGIN_LOADS:
                bias = NO_LOAD_BIAS if load == 0 else 1.0
                regulator = candidate.regulator(corner, vin, capacitance, bias)
                try:
                    margin = loop_gain(regulator, load).phase_margin
                except MarginUndefinedError:
                    margin = math.nan
                margins[_label(corner, capacitance, load)] = margin
    return undershoots, margins


def sizing_candidates():
    """The searched grid: 400 fingers over the whole grid, 600 and 800 within the plan's rules."""
    found = []
    for fingers in (400, 600, 800):
        for compensation in (10e-12, 15e-12, 20e-12, 30e-12):
            for gain in (10, 30, 100):
                for share in (0.25, 0.5, 1.0, 2.0):
                    for gate_standing in (4e-6, 8e-6, 16e-6, 32e-6, 64e-6):
                        candidate = Candidate(compensation, gain, share * compensation,
                                              gate_standing, fingers)
                        if fingers == 400 or candidate.within_plan():
                            found.append(candidate)
    return found


def _passes_margins(margins):
    return all(not math.isnan(m) and m >= MARGIN_LIMIT for m in margins.values())


def size(jobs=None):
    """Assess the grid and pick the recommended sets.

    within_plan_<fingers> is the lowest worst undershoot that keeps the plan's
    rules at that finger count. meets_limit and meets_target are the smallest
    gate-side standing current, then the smallest K C_b / CC, whose worst
    undershoot is within 200 and 150 mV. Every pick keeps all margins at
    45 deg or more. Each pick is assessed again with n = 1, the slope of a
    detector whose body sits at VSS. The summary gives, for each K C_b / CC
    and K I_st of the 400-finger grid, the lowest worst undershoot of a
    candidate that keeps its margins.
    """
    candidates = sizing_candidates()
    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        results = list(pool.map(assess, candidates))
        stable = [(c, u, m) for c, (u, m) in zip(candidates, results) if _passes_margins(m)]
        picks = {}
        for fingers in sorted({c.fingers for c in candidates}):
            plan = [e for e in stable if e[0].within_plan() and e[0].fingers == fingers]
            if plan:
                picks[f"within_plan_{fingers}"] = min(plan, key=lambda e: max(e[1].values()))
        for name, limit in (("meets_limit", UNDERSHOOT_LIMIT_MV),
                            ("meets_target", UNDERSHOOT_TARGET_MV)):
            good = [e for e in stable if max(e[1].values()) <= limit]
            if good:
                picks[name] = min(good, key=lambda e: (e[0].gate_standing,
                                                       e[0].coupled / e[0].compensation,
                                                       max(e[1].values())))
        steep = list(pool.map(assess, [replace(e[0], slope=1.0) for e in picks.values()]))
    summary = {}
    for candidate, undershoots, _ in stable:
        if candidate.fingers == 400:
            key = (round(candidate.coupled / candidate.compensation, 6), candidate.gate_standing)
            summary[key] = min(summary.get(key, math.inf), max(undershoots.values()))
    picks = {name: (*entry, again) for (name, entry), again in zip(picks.items(), steep)}
    return picks, dict(sorted(summary.items()))


DESIGN_ROWS = (("ff_hot", 1.95), ("tt", 1.5), ("ss_cold", 1.5), ("ss_hot", 1.5))
DESIGN_SINK_RATIO = 2.0
# every capacitor of the design is an array of 30 x 30 um MiM units of 1.8228 pF
MIM_MODEL = "cap_mim_m3_1"
MIM_UNIT_SIZE = 30.0
MIM_UNIT_CAPACITANCE = 1.8228e-12


@dataclass(frozen=True)
class DesignValues:
    """Capacitors in F and the booster's gain, from the sizing table."""
    compensation: float
    output_capacitance: float
    coupling: float
    gain: float


def design_values(sizes=TABLE):
    try:
        entries = json.loads(Path(sizes).read_text())
        capacitors, devices = entries["capacitors"], entries["devices"]
        found = {}
        for name in ("compensation", "output", "booster"):
            entry = capacitors[name]
            if (entry["model"] != MIM_MODEL or entry["w"] != MIM_UNIT_SIZE
                    or entry["l"] != MIM_UNIT_SIZE):
                raise StepModelError(f"{sizes}: capacitor {name} is not made of "
                                     f"{MIM_UNIT_SIZE:g} x {MIM_UNIT_SIZE:g} um {MIM_MODEL} units")
            found[name] = int(entry["m"]) * MIM_UNIT_CAPACITANCE
        diode, output = devices["booster_diode"], devices["booster_output"]
    except FileNotFoundError:
        raise StepModelError(f"no sizing table at {sizes}; "
                             f"python -m jurycell.sizing.ldo_plan writes it") from None
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise StepModelError(f"{sizes} lacks a capacitor or booster entry ({error})") from None
    if (diode["w"], diode["l"]) != (output["w"], output["l"]):
        raise StepModelError(f"{sizes}: booster_diode and booster_output differ in size")
    return DesignValues(found["compensation"], found["output"], found["booster"],
                        output["m"] / diode["m"])


def design_regulator(point, load_capacitance, values=None, sink_ratio=DESIGN_SINK_RATIO):
    """The chosen design in the model, with the amplifier and detector of an operating point.

    Both amplifier limits take the folding current, and the mirror input carries K + 1
    unit gates as in the sizing study.
    """
    values = values or design_values()
    amplifier = Amplifier(transconductance=point.transconductance,
                          sink_limit=point.fold_current, source_limit=point.fold_current)
    booster = Booster(coupling=values.coupling, gain=values.gain,
                      standing=point.detector_current, sink_ratio=sink_ratio,
                      mirror_capacitance=(values.gain + 1) * MIRROR_UNIT_CAPACITANCE)
    return Regulator(corner_table(point.corner), point.vin,
                     compensation=values.compensation,
                     output_capacitance=values.output_capacitance,
                     load_capacitance=load_capacitance, amplifier=amplifier, booster=booster)


def design(netlist=NETLIST):
    """Operating points and model figures of the chosen design, by row label.

    Each row is run with the sink ratio of 2 and again with the tail ratio of its
    operating point.
    """
    values = design_values()
    points, figures = {}, {}
    for corner, vin in DESIGN_ROWS:
        point = points[corner] = design_point(corner, vin, netlist)
        for capacitance in LOAD_CAPACITANCES:
            row = step_figures(design_regulator(point, capacitance, values))
            again = design_regulator(point, capacitance, values, max(1.0, point.tail_ratio))
            row["tail_ratio_undershoot_mv"] = step_figures(again)["undershoot_mv"]
            figures[_label(corner, capacitance)] = row
    return values, points, figures


def _print_figures(prefix, figures, digits=1):
    for key, value in figures.items():
        print(f"{prefix}{key} = {value:.{digits}f}")


def _print_pick(name, candidate, undershoots, margins, steep):
    thermal = BOLTZMANN_OVER_CHARGE * (125 + 273.15)
    booster = candidate.booster()
    print(f"{name}.fingers = {candidate.fingers}")
    print(f"{name}.cc_pf = {candidate.compensation * 1e12:g}")
    print(f"{name}.c_out_pf = {candidate.output_capacitance * 1e12:g}")
    print(f"{name}.k = {candidate.gain:g}")
    print(f"{name}.c_b_pf = {candidate.coupling * 1e12:.4g}")
    print(f"{name}.k_c_b_pf = {candidate.coupled * 1e12:.4g}")
    print(f"{name}.i_st_ua = {candidate.standing * 1e6:.4g}")
    print(f"{name}.k_i_st_ua = {candidate.gate_standing * 1e6:.4g}")
    print(f"{name}.n = {candidate.slope:g}")
    print(f"{name}.mirror_capacitance_ff = {booster.mirror_capacitance * 1e15:.4g}")
    print(f"{name}.mirror_time_ns_ff_hot = {booster.mirror_time(thermal) * 1e9:.3g}")
    print(f"{name}.mirror_time_no_load_ns_ff_hot = "
          f"{booster.scaled(NO_LOAD_BIAS).mirror_time(thermal) * 1e9:.3g}")
    print(f"{name}.booster_quiescent_no_load_ua = "
          f"{booster.scaled(NO_LOAD_BIAS).quiescent * 1e6:.3g}")
    print(f"{name}.within_plan = {int(candidate.within_plan())}")
    _print_figures(f"{name}.undershoot_mv.", undershoots)
    _print_figures(f"{name}.pm_deg.", margins)
    for label, (shoots, angles) in (("", (undershoots, margins)), ("n1.", steep)):
        row, value = worst(shoots)
        print(f"{name}.{label}worst_undershoot_mv = {value:.1f}")
        print(f"{name}.{label}worst_undershoot_row = {row}")
        row, value = worst({key: -angle for key, angle in angles.items()})
        print(f"{name}.{label}lowest_pm_deg = {-value:.1f}")
        print(f"{name}.{label}lowest_pm_row = {row}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurycell.sizing.step_model",
                                     description="Two-node load-step model of the regulator.")
    commands = parser.add_subparsers(dest="command")
    cases = commands.add_parser("cases", help="run the comparison cases in the model")
    cases.add_argument("names", nargs="*", metavar="NAME",
                       help=f"case names (default all): {', '.join(c.name for c in COMPARISON)}")
    commands.add_parser("compare", help="run the cases in the model and in ngspice")
    sizing = commands.add_parser("size", help="size the booster")
    sizing.add_argument("--jobs", type=int, default=None, help="worker processes")
    commands.add_parser("design", help="run the chosen design in the model, with the "
                                       "amplifier and detector of ngspice operating points")
    args = parser.parse_args(argv)
    unknown = set(getattr(args, "names", None) or []) - {c.name for c in COMPARISON}
    if unknown:
        parser.error(f"unknown case {', '.join(sorted(unknown))}")
    try:
        if args.command in (None, "cases"):
            chosen = set(getattr(args, "names", None) or [c.name for c in COMPARISON])
            for case in COMPARISON:
                if case.name in chosen:
                    _print_figures(f"model.{case.name}.",
                                   step_figures(comparison_regulator(case)), digits=2)
        elif args.command == "compare":
            deck = run_comparison_deck([case.name for case in COMPARISON])
            for case in COMPARISON:
                model = step_figures(comparison_regulator(case))
                _print_figures(f"model.{case.name}.", model, digits=2)
                _print_figures(f"ngspice.{case.name}.", deck[case.name], digits=2)
                error = model["undershoot_mv"] / deck[case.name]["undershoot_mv"] - 1
                print(f"error.{case.name}.undershoot_pct = {100 * error:+.2f}")
        elif args.command == "design":
            values, points, figures = design()
            print(f"design.cc_pf = {values.compensation * 1e12:.4g}")
            print(f"design.c_out_pf = {values.output_capacitance * 1e12:.4g}")
            print(f"design.c_b_pf = {values.coupling * 1e12:.4g}")
            print(f"design.k = {values.gain:g}")
            print(f"design.sink_ratio = {DESIGN_SINK_RATIO:g}")
            for corner, point in points.items():
                print(f"design.{corner}.vin_v = {point.vin:g}")
                print(f"design.{corner}.vout_v = {point.vout:.4f}")
                print(f"design.{corner}.gm_ea_us = {point.transconductance * 1e6:.2f}")
                print(f"design.{corner}.sink_limit_ua = {point.fold_current * 1e6:.3f}")
                print(f"design.{corner}.detector_ua = {point.detector_current * 1e6:.3f}")
                print(f"design.{corner}.tail_ua = {point.tail_current * 1e6:.3f}")
                print(f"design.{corner}.tail_ratio = {point.tail_ratio:.3f}")
            for label, row in figures.items():
                _print_figures(f"design.{label}.", row)
        else:
            picks, summary = size(args.jobs)
            for name in ("meets_limit", "meets_target"):
                if name not in picks:
                    print(f"{name} = none")
            for name, entry in picks.items():
                _print_pick(name, *entry)
            for (share, gate_standing), value in summary.items():
                print(f"best.k_c_b_{share:g}cc.k_i_st_{gate_standing * 1e6:g}ua"
                      f".worst_undershoot_mv = {value:.1f}")
    except (StepModelError, PassTableError, BenchError, LibraryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
