import math
from dataclasses import asdict, dataclass, field

from ..spice.library import inner_length_edges
from ..spice.session import number

DEVICES = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}

# widths in um, voltages in V
# the kit's smallest transistor width; a larger lower bin edge takes precedence
MIN_WIDTH = 0.42
GRID = 0.005
WIDTH_RELTOL = 1e-4
WIDTH_ABSTOL = 1e-4
VOLTAGE_RELTOL = 1e-4
VOLTAGE_ABSTOL = 1e-6
WIDTH_LIMIT = 40
GATE_LIMIT = 20


class SizingError(RuntimeError):
    pass


class WidthBoundError(SizingError):
    """A width step would leave the model's width range; the message names the bound."""

    def __init__(self, message, bound=None):
        super().__init__(message)
        self.bound = bound


class IterationLimitError(SizingError):
    """An iteration reached its step limit; the message names the last two iterates."""

    def __init__(self, message, iterates):
        super().__init__(message)
        self.iterates = list(iterates)


@dataclass
class WidthResult:
    width: float
    iterates: list
    calls: int
    alpha: float


def _close(new, old, reltol, abstol):
    return abs(new - old) < reltol * max(abs(new), abs(old)) + abstol


def _aitken(a, b, c):
    """Equation 11 of the sizing paper in its cancellation-free form, None if undefined."""
    denominator = c - 2 * b + a
    if denominator == 0:
        return None
    return c - (c - b) ** 2 / denominator


def width_iteration(current, target, w_min, w_max, damped=True, aitken=True, limit=WIDTH_LIMIT,
                    start=None, alpha=None, name="width iteration"):
    """Solve current(W) = target for W in um by the damped fixed-point iteration.

    Each step is W_n = W_(n-1) + (I(W_(n-1)) / target - 1) / (1 + alpha). With damping,
    alpha = -(g(10 W_min) - g(W_min)) / (9 W_min) for g(W) = W + I(W) / target - 1,
    measured once unless given, so every step is a secant step of constant slope.
    Without damping alpha = 0 and W_n = g(W_(n-1)). Every third step is an Aitken
    step over the three previous iterates. The iteration starts at 10 W_min unless
    told otherwise.
    """
    if not (target > 0 and math.isfinite(target)):
        raise ValueError(f"{name}: target current {target!r} is not a positive number")
    if not 0 < w_min < w_max:
        raise ValueError(f"{name}: width range {w_min!r} to {w_max!r} um is empty")
    calls = 0
    measured = {}

    def measure(width):
        nonlocal calls
        if width in measured:
            return measured.pop(width)
        calls += 1
        value = current(width)
        if not math.isfinite(value):
            raise SizingError(f"{name}: the current at W = {width:.6g} um is {value}")
        return value

    def check(width):
        if width < w_min:
            raise WidthBoundError(f"{name}: the step to W = {width:.6g} um leaves the model "
                                  f"range below its lower bound {w_min:g} um", w_min)
        if width > w_max:
            raise WidthBoundError(f"{name}: the step to W = {width:.6g} um leaves the model "
                                  f"range above its upper bound {w_max:g} um", w_max)

    if damped and alpha is None:
        if 10 * w_min > w_max:
            raise WidthBoundError(f"{name}: 10 W_min = {10 * w_min:g} um is above the upper "
                                  f"bound {w_max:g} um")
        low = measure(w_min)
        high = measured[10 * w_min] = measure(10 * w_min)
        g_low = w_min + low / target - 1
        g_high = 10 * w_min + high / target - 1
        alpha = -(g_high - g_low) / (9 * w_min)
        if not 1 + alpha < 0:
            raise SizingError(f"{name}: the current does not grow with width between "
                              f"{w_min:g} um ({low:.4g} A) and {10 * w_min:g} um ({high:.4g} A)")
    elif not damped:
        alpha = 0.0
    width = 10 * w_min if start is None else start
    check(width)
    iterates = [width]
    run = [width]
    for _ in range(limit):
        new = _aitken(*run) if aitken and len(run) == 3 else None
        # an extrapolation outside the range is dropped for a plain step, since only a
        # plain step says that the answer itself lies outside
        if new is not None and w_min <= new <= w_max:
            run = [new]
        else:
            new = width + (measure(width) / target - 1) / (1 + alpha)
            check(new)
            run = (run if len(run) < 3 else [width]) + [new]
        iterates.append(new)
        if _close(new, width, WIDTH_RELTOL, WIDTH_ABSTOL):
            return WidthResult(new, iterates, calls, alpha)
        width = new
    raise IterationLimitError(f"{name}: the width iteration reached its limit of {limit} "
                              f"steps, last iterates W = {iterates[-2]:.6g} and "
                              f"{iterates[-1]:.6g} um", iterates)


def snap(width):
    """Round a width in um to the 5 nm grid."""
    return round(round(width / GRID) * GRID, 3)


def simulated_current(session, device):
    """current(W) of one device in the session at its present bias."""
    kind = _kind(device)

    def current(width):
        session.set(kind, w=width)
        session.run()
        return session.get(kind, "id")

    return current


@dataclass
class OperatorResult:
    operator: str
    device: str
    corner: str
    temperature: float
    id: float
    m: int
    l: float
    w: float
    vth: float
    vd: float
    vg: float
    vs: float
    vb: float
    current: float
    calls: int
    steps: int
    iterates: list = field(repr=False)

    def as_dict(self):
        return asdict(self)


def _kind(device):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    return DEVICES[device]


def _prepare(session, device, current, length, m):
    kind = _kind(device)
    current = number("I_D", current)
    if current <= 0:
        raise ValueError(f"I_D = {current!r} A must be positive")
    if isinstance(m, bool) or not isinstance(m, int) or m < 1:
        raise ValueError(f"m = {m!r} must be a whole number of at least 1")
    length = number("L", length)
    # On a shared edge ngspice takes either bin by how the length was rounded, so a
    # literal length and a parameter can land in bins whose currents differ by up to 31%.
    edges = inner_length_edges(device, session.corner, session.library)
    if any(abs(length - edge) <= 1e-6 for edge in edges):
        raise SizingError(f"{device}: L = {length:g} um lies on an edge between two model bins "
                          f"({', '.join(f'{edge:g}' for edge in edges)} um); choose a length "
                          f"inside a bin")
    low, high = session.width_range(kind, length)
    return kind, current / m, length, max(MIN_WIDTH, low), high


def _result(operator, session, device, kind, total, m, length, calls, steps, iterates):
    state = session.state(kind)
    return OperatorResult(operator, device, session.corner, session.temperature, total, m,
                          length, state["w"], session.get(kind, "vth"), state["vd"],
                          state["vg"], state["vs"], state["vb"], session.get(kind, "id"),
                          session.calls - calls, steps, iterates)


def opw(session, device, current, length, vd, vg, vs, vb, m=1, limit=WIDTH_LIMIT):
    """OPW: W and V_TH of one finger carrying I_D / m at the given node voltages."""
    name = f"OPW {device}"
    kind, target, length, w_min, w_max = _prepare(session, device, current, length, m)
    voltages = {key: number(key.upper(), value)
                for key, value in dict(vd=vd, vg=vg, vs=vs, vb=vb).items()}
    calls = session.calls
    session.set(kind, w=10 * w_min, l=length, **voltages)
    found = width_iteration(simulated_current(session, device), target, w_min, w_max,
                            limit=limit, name=name)
    session.set(kind, w=snap(found.width))
    session.run()
    return _result("OPW", session, device, kind, current, m, length, calls,
                   len(found.iterates) - 1, found.iterates)


def _gate_loop(operator, session, device, current, length, veg, vd, vs, m, limit):
    # V_EG = |V_GS| - V_TH for both types, with V_TH the magnitude that the session
    # reports, so a pfet's gate sits at V_S - (V_EG + V_TH)
    name = f"{operator} {device}"
    kind, target, length, w_min, w_max = _prepare(session, device, current, length, m)
    veg = number("V_EG", veg)
    vs = number("V_S", vs)
    sign = 1.0 if kind == "nfet" else -1.0
    diode = vd is None
    vd = vs + sign * veg if diode else number("V_D", vd)
    calls = session.calls
    session.set(kind, w=10 * w_min, l=length, vd=vd, vg=vs + sign * veg, vs=vs, vb=vs)
    session.run()
    vth = session.get(kind, "vth")
    width, gate, alpha, outside = 10 * w_min, None, None, None
    steps, iterates, passes, run = 0, [], [], []
    for _ in range(GATE_LIMIT):
        new_gate = vs + sign * (veg + vth)
        # V_TH moves with W enough that the plain gate loop can oscillate with a ratio
        # near -0.9 (pfet at ss, -40 C), so every third pass is an Aitken step as well
        run.append(new_gate)
        if len(run) == 3:
            extrapolated = _aitken(*run)
            if extrapolated is not None:
                new_gate = extrapolated
            run = [new_gate]
        session.set(kind, vg=new_gate, **({"vd": new_gate} if diode else {}))
        # An early pass sets the gate from the threshold of a width far from the answer,
        # so its width may lie outside the range. Such a pass is held at the bound and the
        # loop goes on, and only a loop that settles there raises the bound error.
        try:
            found = width_iteration(simulated_current(session, device), target, w_min, w_max,
                                    limit=limit, start=width, alpha=alpha, name=name)
            alpha, outside = found.alpha, None
        except WidthBoundError as error:
            if error.bound is None or (outside is not None and outside.bound == error.bound
                                       and gate is not None and
                                       _close(new_gate, gate, VOLTAGE_RELTOL, VOLTAGE_ABSTOL)):
                raise
            found = WidthResult(error.bound, [error.bound], 0, None)
            alpha, outside = None, error
        steps += len(found.iterates) - 1
        iterates += found.iterates
        session.set(kind, w=found.width)
        session.run()
        vth = session.get(kind, "vth")
        passes.append((new_gate, found.width))
        done = (gate is not None and _close(new_gate, gate, VOLTAGE_RELTOL, VOLTAGE_ABSTOL)
                and _close(found.width, width, WIDTH_RELTOL, WIDTH_ABSTOL))
        width, gate = found.width, new_gate
        if done:
            if outside is not None:
                raise outside
            break
    else:
        (g1, w1), (g2, w2) = passes[-2:]
        raise IterationLimitError(f"{name}: the gate loop reached its limit of {GATE_LIMIT} "
                                  f"passes, last iterates V_G = {g1:.6g} and {g2:.6g} V, "
                                  f"W = {w1:.6g} and {w2:.6g} um", [w1, w2])
    session.set(kind, w=snap(width))
    session.run()
    return _result(operator, session, device, kind, current, m, length, calls, steps, iterates)


def opvg(session, device, current, length, veg, vd, vs, m=1, limit=WIDTH_LIMIT):
    """OPVG: V_G, W and V_TH of one finger carrying I_D / m, with V_B = V_S."""
    return _gate_loop("OPVG", session, device, current, length, veg, vd, vs, m, limit)


def opvgd(session, device, current, length, veg, vs, m=1, limit=WIDTH_LIMIT):
    """OPVGD: V_G = V_D, W and V_TH of a diode-connected finger, with V_B = V_S."""
    return _gate_loop("OPVGD", session, device, current, length, veg, None, vs, m, limit)


OPERATORS = {"OPW": opw, "OPVG": opvg, "OPVGD": opvgd}
