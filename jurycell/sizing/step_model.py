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
from ..benches.step import booster_nodes, design_point, run_comparison_deck
from ..ldo.topology import TABLE
from ..spice.library import LibraryError
from .pass_table import PassTable, PassTableError, table

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
UNDERSHOOT_LIMIT_MV = 200.0
# the model's design figures are held to the schematic's step bench within this share
AGREEMENT = 0.2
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


@dataclass(frozen=True, eq=False)
class MirrorNode:
    """The node between the PMOS copy and the NMOS mirror, held near VSS by its sink at rest.

    Each row gives, at one level of the node, the currents of the sink, of the mirror's
    diode and of its output onto the gate, the copy's current relative to its value at
    the level where its gain was taken, and the node's capacitance. Currents are
    interpolated linearly on asinh(I / floor), so that an exponential law stays exact
    between rows, and the capacitance linearly.
    """
    voltage: tuple
    sink: tuple
    diode: tuple
    output: tuple
    copy: tuple
    capacitance: tuple
    floor: float = 1e-12

    def __post_init__(self):
        columns = (self.sink, self.diode, self.output, self.copy, self.capacitance)
        if len(self.voltage) < 2 or any(len(c) != len(self.voltage) for c in columns):
            raise StepModelError("mirror node rows need a voltage and five values each")
        values = np.array([self.voltage, *columns], dtype=float)
        if not np.all(np.isfinite(values)):
            raise StepModelError("mirror node rows hold a value that is not a number")
        if np.any(np.diff(values[0]) <= 0):
            raise StepModelError("mirror node rows need rising voltages")
        if np.any(values[5] <= 0):
            raise StepModelError("mirror node capacitance must be positive")
        object.__setattr__(self, "_levels", values[0])
        object.__setattr__(self, "_currents", np.arcsinh(values[1:5] / self.floor))
        object.__setattr__(self, "_capacitance", values[5])

    def _current(self, row, level):
        return self.floor * math.sinh(float(np.interp(level, self._levels, self._currents[row])))

    def sink_current(self, level):
        return self._current(0, level)

    def diode_current(self, level):
        return self._current(1, level)

    def output_current(self, level):
        return self._current(2, level)

    def copy_factor(self, level):
        return self._current(3, level)

    def capacitance_at(self, level):
        return float(np.interp(level, self._levels, self._capacitance))

    def rest(self, copy):
        """Level at which the copy's current equals the sink's and the diode's together."""
        def excess(level):
            return (copy * self.copy_factor(level) - self.sink_current(level)
                    - self.diode_current(level))

        low, high = self._levels[0], self._levels[-1]
        if excess(low) < 0 or excess(high) > 0:
            raise StepModelError(f"the mirror node has no rest level for a copy current of "
                                 f"{copy * 1e6:.4g} uA within its rows")
        return brentq(excess, low, high, xtol=1e-12, rtol=1e-12, maxiter=200)

    def turn_on(self, copy):
        """Level above rest at which the diode carries as much as the sink."""
        def share(level):
            return self.diode_current(level) - self.sink_current(level)

        low, high = self.rest(copy), self._levels[-1]
        if share(high) < 0:
            raise StepModelError("the mirror's diode never carries the sink's current "
                                 "within the rows")
        return brentq(share, low, high, xtol=1e-9)

    def sink_ratio(self, copy):
        """The sink's current at turn-on over the copy's current at rest.

        This is the dead zone: the copy's current must rise by this ratio before
        the mirror node charges towards the diode's threshold.
        """
        return self.sink_current(self.turn_on(copy)) / copy

    def charge(self, low, high):
        """Charge that takes the node from one level to another."""
        levels = np.linspace(low, high, 201)
        values = np.interp(levels, self._levels, self._capacitance)
        return float(np.sum((values[1:] + values[:-1]) * np.diff(levels)) / 2)


@dataclass(frozen=True)
class Booster:
    """Common-gate detector coupled to SENSE by C_b, mirrored onto the gate at gain K.

    The detector carries I_spec ln^2(1 + exp(u / 2)), where u falls by
    (V_S - V_S0) / (n U_T) and is set so that the rest current is the bias
    sink I_st. That is I_st exp((V_S0 - V_S) / (n U_T)) in weak inversion,
    growing only quadratically once past I_spec. A specific current of None
    keeps the pure exponential. The clamp sinks g_clamp (V_S - V_S0 - v_clamp)
    from the source node above v_clamp. With a clamp slope, a diode of that
    slope replaces the bias sink and the clamp, carrying I_st exp((V_S - V_S0)
    / (n_c U_T)). The mirror pulls K (i_d - I_st) out of the gate.

    The detector's current may pass, in order, a PMOS copy whose diode node
    carries copy_capacitance (a diode of slope copy_slope, or of the detector's
    law), a copy gain, and either a mirror input of mirror_capacitance loaded by
    a diode of the detector's law or a mirror node. A sink ratio above 1 subtracts
    that many rest currents ahead of the gain, so the gate sees K max(0, i_d -
    ratio I_st) and no standing current. A mirror node carries its own sink,
    which sets the dead zone, and pulls its output's current, less that at rest,
    out of the gate.

    A rising booster is the pull-up: its detector acts on a rising SENSE and its
    mirror pushes its current into the gate.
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
    clamp_slope: float | None = None
    copy_capacitance: float = 0.0
    copy_slope: float | None = None
    copy_gain: float = 1.0
    mirror_node: MirrorNode | None = None
    drain_level: float | None = None
    rising: bool = False

    def __post_init__(self):
        if not self.standing > 0:
            raise StepModelError(f"booster standing current {self.standing!r} is not positive")
        if not self.coupling + self.source_capacitance > 0:
            raise StepModelError("the booster's source node needs some capacitance")
        if not self.sink_ratio >= 1:
            raise StepModelError(f"booster sink ratio {self.sink_ratio!r} is below 1")
        for name in ("clamp_slope", "copy_slope"):
            value = getattr(self, name)
            if value is not None and not value > 0:
                raise StepModelError(f"booster {name.replace('_', ' ')} {value!r} "
                                     f"is not positive")
        if not self.copy_capacitance >= 0:
            raise StepModelError(f"booster copy capacitance {self.copy_capacitance!r} "
                                 f"is negative")
        if not self.copy_gain > 0:
            raise StepModelError(f"booster copy gain {self.copy_gain!r} is not positive")
        if self.mirror_node is not None and (self.mirror_capacitance or self.sink_ratio != 1):
            raise StepModelError("a mirror node carries its own sink, so it takes neither "
                                 "a mirror capacitance nor a sink ratio")
        if self.mirror_node is None and self.copy_gain != 1:
            raise StepModelError("a copy gain needs a mirror node, whose sink takes the "
                                 "copied standing current")
        if self.drain_level is not None and not (self.drain_level > 0
                                                 and self.copy_capacitance > 0):
            raise StepModelError("a detector drain level must be positive and needs the "
                                 "copy's diode node, which sets the drain")

    def scaled(self, factor):
        """The same booster with its standing current scaled by the adaptive bias."""
        if self.mirror_node is not None:
            raise StepModelError("a mirror node's sink is fixed, so the booster cannot be scaled")
        return replace(self, standing=self.standing * factor)

    @property
    def sign(self):
        """+1 when the path pulls the gate down on a falling SENSE, -1 for the pull-up."""
        return -1 if self.rising else 1

    @property
    def gate_standing(self):
        """Standing current of the mirror output and its matched pull-up on the gate."""
        if self.mirror_node is not None:
            return 0.0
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

    def detector(self, drive, drain, thermal):
        """Current of the detector driven drive volts in its acting direction.

        With a drain level the law is the forward current less the reverse current
        at drain volts from source to drain, I_spec (F(u) - F(u - V_DS / (n U_T)))
        with F(u) = ln^2(1 + exp(u / 2)), so that the current falls as the drain
        closes on the source. Without one the detector is saturated.
        """
        if self.drain_level is None:
            return self.device(drive, thermal)
        slope = self.slope * thermal
        if self.specific_current is None:
            share = math.expm1(-drain / slope) / math.expm1(-self.drain_level / slope)
            return self.standing * math.exp(min(drive / slope, 60.0)) * share
        level = forward_level(self.standing / self.specific_current, self.drain_level / slope)
        forward = level + drive / slope
        return self.specific_current * _channel(forward, drain / slope)

    def sink(self, drive, thermal):
        """Current that the bias sink and the clamp draw from the source node.

        drive is the source's move in the detector's acting direction, so the clamp
        conducts on a negative drive.
        """
        if self.clamp_slope is None:
            return self.standing + self.clamp(-drive)
        return self.standing * math.exp(min(-drive / (self.clamp_slope * thermal), 60.0))

    def copy_diode(self, rise, thermal):
        """Current of the PMOS copy's diode driven rise volts above its rest."""
        if self.copy_slope is None:
            return self.device(rise, thermal)
        return self.standing * math.exp(min(rise / (self.copy_slope * thermal), 60.0))

    def transconductance(self, thermal):
        step = 1e-6
        return (self.device(step, thermal) - self.device(-step, thermal)) / (2 * step)

    def mirror_time(self, thermal):
        """Time constant of the mirror input at rest."""
        return self.mirror_capacitance / self.transconductance(thermal)

    def copy_time(self, thermal):
        """Time constant of the PMOS copy's diode node at rest."""
        step = 1e-6
        conductance = (self.copy_diode(step, thermal)
                       - self.copy_diode(-step, thermal)) / (2 * step)
        return self.copy_capacitance / conductance

    def coupling_share(self):
        """Share of a step of SENSE that reaches the detector's source."""
        return self.coupling / (self.coupling + self.source_capacitance)

    def node_rest(self):
        """Rest level of the mirror node."""
        return self.mirror_node.rest(self.copy_gain * self.standing)

    def clamp(self, drop):
        return self.clamp_conductance * max(0.0, drop - self.clamp_offset)


def _channel(level, drop):
    """I / I_spec of the EKV law, forward level less the reverse level drop below it."""
    return (np.logaddexp(0.0, 0.5 * level) ** 2
            - np.logaddexp(0.0, 0.5 * (level - drop)) ** 2)


@lru_cache(maxsize=None)
def forward_level(ratio, drop):
    """Forward level u at which the EKV law carries ratio I_spec with the drain drop below it."""
    return brentq(lambda level: _channel(level, drop) - ratio, -200.0, 200.0, xtol=1e-12)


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
    """The two-node circuit: pass array, amplifier, CC, C_OUT, C_LOAD, string, booster, pull-up.

    A gate capacitance of None takes m cgg from the table at the bias of the
    moment, so the gate node carries the finger's own capacitance curve. The
    pull-up is a rising booster and is absent unless given.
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
    pull_up: Booster | None = None

    def __post_init__(self):
        if self.booster is not None and self.booster.rising:
            raise StepModelError("the booster must act on a falling SENSE")
        if self.pull_up is not None and not self.pull_up.rising:
            raise StepModelError("the pull-up must act on a rising SENSE")

    @property
    def thermal(self):
        return BOLTZMANN_OVER_CHARGE * (self.table.temperature + 273.15)

    @property
    def paths(self):
        """The booster and the pull-up, where present, by name."""
        return {name: path for name, path in (("booster", self.booster),
                                              ("pull_up", self.pull_up)) if path is not None}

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

    States are V_G and V_OUT, then for the booster and for the pull-up in turn the
    detector source deviation V_S - V_S0 and, where present, the copy's diode rise,
    the mirror input's rise and the mirror node's level. The open form drives SENSE
    from outside and adds a replica detector node on VOUT for each path, so that
    VOUT sees the same load that SENSE puts on it in the closed loop.
    """

    def __init__(self, regulator, point, open_loop=False):
        self.r = regulator
        self.point = point
        self.open = open_loop
        self.thermal = regulator.thermal
        self.paths = []
        size = 2
        for name, path in regulator.paths.items():
            index = {}
            for state, present in (("source", True), ("copy", path.copy_capacitance > 0),
                                   ("mirror", path.mirror_capacitance > 0),
                                   ("node", path.mirror_node is not None),
                                   ("replica", open_loop)):
                if present:
                    index[state] = size
                    size += 1
            rest = path.node_rest() if path.mirror_node is not None else None
            self.paths.append((name, path, index, rest))
        self.size = size
        self.fixed = (regulator.gate_capacitance is not None
                      and all(rest is None for *_, rest in self.paths))
        self.mass = self._mass()
        self.inverse = np.linalg.inv(self.mass)

    def _mass(self):
        r = self.r
        cc = r.compensation
        m = np.zeros((self.size, self.size))
        m[0, 0] = self.point.gate_capacitance + cc
        m[0, 1] = m[1, 0] = -cc
        m[1, 1] = r.output_capacitance + r.load_capacitance + cc
        for _, path, index, rest in self.paths:
            source = index["source"]
            cs = path.coupling + path.source_capacitance
            m[1, 1] += path.coupling
            m[source, source] = cs
            if self.open:
                replica = index["replica"]
                m[1, replica] = m[replica, 1] = -path.coupling
                m[replica, replica] = cs
            else:
                m[1, source] = m[source, 1] = -path.coupling
            if "copy" in index:
                m[index["copy"], index["copy"]] = path.copy_capacitance
            if "mirror" in index:
                m[index["mirror"], index["mirror"]] = path.mirror_capacitance
            if "node" in index:
                m[index["node"], index["node"]] = path.mirror_node.capacitance_at(rest)
        return m

    def mass_at(self, x):
        """Capacitance matrix with the gate's and the mirror nodes' capacitances of state x."""
        if self.fixed:
            return self.mass
        r = self.r
        m = self.mass.copy()
        if r.gate_capacitance is None:
            m[0, 0] += (r.fingers * r.table.finger_cgg(r.vin - x[0], r.vin - x[1])
                        - self.point.gate_capacitance)
        for _, path, index, _ in self.paths:
            if "node" in index:
                node = index["node"]
                m[node, node] = path.mirror_node.capacitance_at(x[node])
        return m

    @property
    def injection(self):
        """Column by which dV_SENSE/dt drives the states in the open form."""
        column = np.zeros(self.size)
        for _, path, index, _ in self.paths:
            column[index["source"]] = path.coupling
        return column

    def _detector(self, path, x, node, f, rise=0.0):
        """Current of a detector whose source deviation is state node, after its node sums.

        rise is the copy diode's rise, by which the detector's drain follows its source.
        """
        drive = -path.sign * x[node]
        drain = None if path.drain_level is None else path.drain_level + drive - rise
        detector = path.detector(drive, drain, self.thermal)
        f[node] = path.sign * (detector - path.sink(drive, self.thermal))
        return detector

    def currents(self, x, sense, load):
        r = self.r
        gate, out = x[0], x[1]
        f = np.empty(self.size)
        f[0] = r.amplifier.current(sense, r.reference, gate, self.point.rest)
        f[1] = r.pass_current(gate, out) - out / r.string_resistance - load
        for _, path, index, rest in self.paths:
            rise = x[index["copy"]] if "copy" in index else 0.0
            current = self._detector(path, x, index["source"], f, rise)
            if "copy" in index:
                copy = index["copy"]
                diode = path.copy_diode(x[copy], self.thermal)
                f[copy] = current - diode
                current = diode
            current *= path.copy_gain
            if "node" in index:
                node, level = path.mirror_node, x[index["node"]]
                f[index["node"]] = (current * node.copy_factor(level) - node.sink_current(level)
                                    - node.diode_current(level))
                pull = node.output_current(level) - node.output_current(rest)
            elif "mirror" in index:
                mirror = index["mirror"]
                diode = path.device(x[mirror], self.thermal)
                f[mirror] = current - diode
                pull = path.pull(diode)
            else:
                pull = path.pull(current)
            f[0] -= path.sign * pull
            if self.open:
                self._detector(path, x, index["replica"], f)
        return f

    def rest_state(self):
        x = np.zeros(self.size)
        x[0], x[1] = self.point.gate, self.point.out
        for _, _, index, rest in self.paths:
            if rest is not None:
                x[index["node"]] = rest
        return x

    def named(self, states):
        """The rows of the path states by name, booster.source, pull_up.node and so on."""
        return {f"{name}.{state}": states[row] for name, _, index, _ in self.paths
                for state, row in index.items()}


@dataclass(eq=False)
class Transient:
    regulator: Regulator
    load: Load
    initial: OperatingPoint
    time: np.ndarray
    gate: np.ndarray
    out: np.ndarray
    nodes: dict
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

    if network.fixed:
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
    return Transient(regulator, load, point, solution.t, gate, out,
                     network.named(solution.y), left)


def undershoot(transient):
    """Largest drop of VOUT below its initial DC value from the load step on, in mV."""
    after = transient.time >= transient.load.start
    return max(0.0, (transient.initial.out - float(np.min(transient.out[after]))) * 1e3)


def overshoot(transient):
    """Largest rise of VOUT above its initial DC value from the load change on, in mV."""
    after = transient.time >= transient.load.start
    return max(0.0, (float(np.max(transient.out[after])) - transient.initial.out) * 1e3)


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


def agrees(model, bench, share=AGREEMENT):
    """True when a model figure is a number within a share of the bench's figure."""
    return not math.isnan(model) and abs(model - bench) <= share * abs(bench)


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
# the step bench reads the release's peak over the 6 us after its start
RELEASE = dict(initial=10e-3, final=0.0, at=0.2e-6, ramp=100e-9)
RELEASE_RUN = 6.2e-6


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


def release_figures(regulator):
    """Overshoot in mV and time of the peak after the ramp start in ns, 10 to 0 mA."""
    run = simulate(regulator, load_step(**RELEASE), RELEASE_RUN)
    after = run.time >= run.load.start
    highest = run.time[after][np.argmax(run.out[after])]
    return dict(overshoot_mv=overshoot(run), peak_ns=(highest - run.load.start) * 1e9)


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


DESIGN_ROWS = (("ss_hot", 1.5), ("ff_hot", 1.95), ("ss_cold", 1.5))
HEAVY_LOAD = 10e-3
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


def detector_law(point, thermal):
    """Specific current and drain level of the detector's law, from its operating point.

    Driven at its source with its body at VSS, the detector follows the EKV law with a
    slope of 1. Its source transconductance g_ms = gm + gmbs + gds and its current fix
    the forward level u and I_spec at the drain level V_DS of the point, by
    g_ms U_T / I = q (1 - exp(-q)) / (F(u) - F(u - V_DS / U_T)) with q = sqrt(F(u)).
    A ratio at or above the weak-inversion value 1 / (1 - exp(-V_DS / U_T)) gives the
    pure exponential.
    """
    drain = point.copy_node - point.source
    if not drain > 0:
        raise StepModelError(f"the detector at {point.corner} has its drain at or below "
                             f"its source ({drain:.4g} V)")
    drop = drain / thermal
    ratio = point.source_transconductance * thermal / point.detector_current
    if not ratio > 0:
        raise StepModelError(f"the detector at {point.corner} has no source transconductance")
    if ratio * -math.expm1(-drop) >= 1:
        return None, drain

    def excess(level):
        charge = float(np.logaddexp(0.0, 0.5 * level))
        return charge * -math.expm1(-charge) / _channel(level, drop) - ratio

    low, high = -60.0, 400.0
    if excess(high) > 0:
        raise StepModelError(f"the detector at {point.corner} has a source transconductance "
                             f"too low for its law (g_ms U_T / I = {ratio:.4g})")
    level = brentq(excess, low, high, xtol=1e-12)
    return point.detector_current / _channel(level, drop), drain


def design_mirror_node(point, nodes):
    """The mirror node of a design point's sweep, with the copy's current relative to rest."""
    reference = float(np.interp(point.mirror_node, nodes.mirror_voltage, nodes.mirror_copy))
    return MirrorNode(nodes.mirror_voltage, nodes.mirror_sink, nodes.mirror_diode,
                      nodes.mirror_output, tuple(np.array(nodes.mirror_copy) / reference),
                      nodes.mirror_capacitance)


def design_booster(point, nodes, values, thermal):
    """The booster of the schematic at a design point.

    The detector, the clamp diode and the copy's diode take their rest currents and
    slopes from the regulator's operating point, the source and copy capacitances and
    the mirror node from the kit's devices held at that point's node levels.
    """
    specific, drain = detector_law(point, thermal)
    return Booster(coupling=values.coupling, gain=values.gain,
                   standing=point.detector_current, slope=1.0, specific_current=specific,
                   drain_level=drain, source_capacitance=nodes.source_capacitance,
                   clamp_slope=point.clamp_current / (point.clamp_conductance * thermal),
                   copy_capacitance=nodes.copy_capacitance,
                   copy_slope=point.load_current / (point.load_conductance * thermal),
                   copy_gain=point.copy_current / point.detector_current,
                   mirror_node=design_mirror_node(point, nodes))


def design_regulator(point, nodes, load_capacitance, values=None):
    """The chosen design in the model, with the amplifier and booster of an operating point.

    Both amplifier limits take the folding current.
    """
    values = values or design_values()
    table = corner_table(point.corner)
    thermal = BOLTZMANN_OVER_CHARGE * (table.temperature + 273.15)
    amplifier = Amplifier(transconductance=point.transconductance,
                          sink_limit=point.fold_current, source_limit=point.fold_current)
    return Regulator(table, point.vin, compensation=values.compensation,
                     output_capacitance=values.output_capacitance,
                     load_capacitance=load_capacitance, amplifier=amplifier,
                     booster=design_booster(point, nodes, values, thermal))


def booster_figures(booster, thermal):
    """The booster's parameters as the design command prints them."""
    node = booster.mirror_node
    copy = booster.copy_gain * booster.standing
    rest, on = node.rest(copy), node.turn_on(copy)
    specific = booster.specific_current
    return dict(detector_ua=booster.standing * 1e6,
                specific_current_ua=math.inf if specific is None else specific * 1e6,
                drain_level_v=booster.drain_level,
                source_capacitance_ff=booster.source_capacitance * 1e15,
                coupling_share=booster.coupling_share(),
                clamp_slope=booster.clamp_slope,
                copy_capacitance_ff=booster.copy_capacitance * 1e15,
                copy_slope=booster.copy_slope,
                copy_time_ns=booster.copy_time(thermal) * 1e9,
                copy_gain=booster.copy_gain,
                mirror_rest_v=rest, mirror_turn_on_v=on,
                mirror_capacitance_rest_ff=node.capacitance_at(rest) * 1e15,
                mirror_capacitance_turn_on_ff=node.capacitance_at(on) * 1e15,
                mirror_charge_fc=node.charge(rest, on) * 1e15,
                dead_zone=node.sink_ratio(copy))


def design_row(corner, vin, netlist=NETLIST):
    """Operating points, booster nodes and model figures of one corner.

    The undershoot starts from the point at 0.1 mA and the overshoot from the point
    at 10 mA, each at 0 and 100 pF.
    """
    values = design_values()
    light = design_point(corner, vin, netlist)
    heavy = design_point(corner, vin, netlist, load=HEAVY_LOAD)
    light_nodes, heavy_nodes = booster_nodes(light), booster_nodes(heavy)
    figures = {}
    for capacitance in LOAD_CAPACITANCES:
        suffix = "_cmax" if capacitance else ""
        step = step_figures(design_regulator(light, light_nodes, capacitance, values))
        release = release_figures(design_regulator(heavy, heavy_nodes, capacitance, values))
        figures[f"undershoot{suffix}_mv"] = step["undershoot_mv"]
        figures[f"minimum{suffix}_ns"] = step["minimum_ns"]
        figures[f"overshoot{suffix}_mv"] = release["overshoot_mv"]
        figures[f"peak{suffix}_ns"] = release["peak_ns"]
    thermal = BOLTZMANN_OVER_CHARGE * (corner_table(corner).temperature + 273.15)
    boosters = {load: booster_figures(design_booster(point, nodes, values, thermal), thermal)
                for load, point, nodes in (("light", light, light_nodes),
                                           ("heavy", heavy, heavy_nodes))}
    return dict(light=light, heavy=heavy, boosters=boosters, figures=figures)


def design(netlist=NETLIST, jobs=None):
    """Operating points, booster parameters and model figures of the chosen design, by corner."""
    with ProcessPoolExecutor(max_workers=jobs or len(DESIGN_ROWS)) as pool:
        rows = pool.map(design_row, *zip(*DESIGN_ROWS), [netlist] * len(DESIGN_ROWS))
        return dict(zip((corner for corner, _ in DESIGN_ROWS), rows))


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
            values = design_values()
            print(f"design.cc_pf = {values.compensation * 1e12:.4g}")
            print(f"design.c_out_pf = {values.output_capacitance * 1e12:.4g}")
            print(f"design.c_b_pf = {values.coupling * 1e12:.4g}")
            print(f"design.k = {values.gain:g}")
            for corner, row in design().items():
                for load in ("light", "heavy"):
                    point = row[load]
                    prefix = f"design.{corner}.{load}"
                    print(f"{prefix}.vin_v = {point.vin:g}")
                    print(f"{prefix}.load_ma = {point.load * 1e3:g}")
                    print(f"{prefix}.vout_v = {point.vout:.4f}")
                    print(f"{prefix}.gm_ea_us = {point.transconductance * 1e6:.2f}")
                    print(f"{prefix}.sink_limit_ua = {point.fold_current * 1e6:.3f}")
                    print(f"{prefix}.tail_ua = {point.tail_current * 1e6:.3f}")
                    _print_figures(f"{prefix}.", row["boosters"][load], digits=4)
                _print_figures(f"design.{corner}.", row["figures"])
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
