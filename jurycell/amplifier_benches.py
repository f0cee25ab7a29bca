import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .benches.deck import (HOLD_CAPACITANCE, LOAD_CAPACITANCE, LOAD_TAPER, NETLIST,
                           RES_HIGH_SWAPS, SERVO_GAIN, SERVO_SWING, STIFFNESS, SUPPLY_RISE,
                           TRACKING, VREF, WINDOW, BenchError, Deck, Stretch, bench_cell,
                           corner_by_name, read_netlist, specification_corners)
from .benches.run import run_all

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc" / "amplifier_benches.md"
COMMAND = "python -m jurycell.amplifier_benches"

SUPPLIES = (1.5, 1.95)
LOADS = (0.0, 0.1e-3, 10e-3)

# power-up and settled stretches
POWER_UP = 30e-6
SETTLE = 20e-6
RETURN_SETTLE = 40e-6
LOAD_RAMP = 1e-6
VOLTAGE_DRIFT = 1e-6
CURRENT_DRIFT = 1e-5
CURRENT_FLOOR = 1e-15
DIFFERENCE_DRIFT = 1e-3

# small-signal steps
PERTURBATION = 5e-6
GM_STEPS = (1e-3, 2e-3)
LINEARITY = 0.01

GAIN_CORNER = "ss_cold"
GAIN_SUPPLY = 1.5
GAIN_LEVELS = tuple(round(0.2 + 0.05 * k, 3) for k in range(25))
GAIN_SHIFTS = (2e-3, 4e-3)
GAIN_SENSE_STEP = 1e-3
GAIN_WINDOW_DB = 6.0
GAIN_SETTLE = 15e-6
NULL_SETTLE = 15e-6
GAIN_PRINT = 50e-9
PAUSE = 0.2e-6
LEVEL_RAMP = 1e-6
SHIFT_RAMP = 0.1e-6
# a gate pinned, held or frozen may be off by this much
LEVEL_TOLERANCE = 1e-3
# DR8 gives the gate of a half-width pass device at 10 mA at the gain corner
HALF_WIDTH_GATE = 0.29
FULL_WIDTH_MARGIN = 0.040
HALF_WIDTH_MARGIN = 0.030

DR1_CORNER = "ff_hot"
DR1_SUPPLY = 1.95
DR1_HEADROOMS = tuple(round(0.05 + 0.025 * k, 3) for k in range(11))
DR1_SENSE_OFFSET = 0.030
DR1_FRACTION = 0.5
DR1_SETTLE = 5e-6
TOP_SETTLE = 800e-6
FREEZE_SETTLE = 1e-6
DR1_PRINT = 100e-9
PIN_RAMP = 0.1e-6

STEP_RAMP = 100e-9
STEP_LOAD = 0.1e-3
STEP_WINDOW = 20e-6
STEP_PRINT = 5e-9
SETTLE_BAND = 0.10
SETTLE_TARGET = 1e-6

SINK_SENSE_OFFSET = -0.100
SINK_SETTLE = 15e-6
SINK_RATIO = 2.0
STANDING_FLOOR = 1e-12

MASTER = "@m.xdut.xamplifier.xmbias_master.msky130_fd_pr__nfet_01v8[id]"
TAIL = "@m.xdut.xamplifier.xmtail.msky130_fd_pr__nfet_01v8[id]"
BOOSTER = "@m.xdut.xamplifier.xmbooster_output.msky130_fd_pr__nfet_01v8[id]"
INPUT_GM = "@m.xdut.xamplifier.xminput_sense.msky130_fd_pr__nfet_01v8[gm]"

VOUT = "v(vout)"
GATE = "v(gate)"
SENSE = "v(sense)"
SUPPLY = "i(vsupply)"
INPUT = "i(vin)"
GATE_CURRENT = "i(vgate_meter)"
VOUT_CURRENT = "i(vvout_meter)"
PASS = {INPUT: -1.0, SUPPLY: -1.0}
STRING = {INPUT: -1.0, SUPPLY: -1.0, VOUT_CURRENT: -1.0}


def supply_name(vin):
    return f"{vin:g}".replace(".", "v")


# decks

def corner_deck(corner, vin, cell, library=None, loads=LOADS):
    """Closed loop at each load rising, then gm_ea and the DR14 sink at each load falling."""
    stretches = [Stretch("l0_loop", POWER_UP, read=True)]
    for k, load in enumerate(loads[1:], 1):
        step = load == STEP_LOAD
        stretches.append(Stretch(f"l{k}_loop", SETTLE + (STEP_WINDOW if step else 0),
                                 dict(load=load), STEP_RAMP if step else LOAD_RAMP, read=True))
    for k in reversed(range(len(loads))):
        if k < len(loads) - 1:
            stretches.append(Stretch(f"l{k}_return", RETURN_SETTLE,
                                     dict(load=loads[k], tie=1, drive=0.0, gate_freeze=0),
                                     LOAD_RAMP, read=True))
        stretches.append(Stretch(f"l{k}_freeze", PERTURBATION, dict(gate_freeze=1), read=True))
        for j, step in enumerate(GM_STEPS, 1):
            stretches.append(Stretch(f"l{k}_gm{j}", PERTURBATION, dict(drive=step), read=True))
        stretches.append(Stretch(f"l{k}_sink", SINK_SETTLE,
                                 dict(tie=0, drive=round(VREF + SINK_SENSE_OFFSET, 6)),
                                 PIN_RAMP, read=True))
    title = (f"* amplifier benches, {corner.name} ({corner.process}, "
             f"{corner.temperature:g} C), VIN {vin:g} V")
    deck = Deck(f"{corner.name}_{supply_name(vin)}", title, corner.process,
                corner.temperature, vin, stretches,
                (VOUT, GATE, SENSE, SUPPLY, INPUT, GATE_CURRENT, MASTER, TAIL, BOOSTER,
                 INPUT_GM),
                STEP_PRINT, start=dict(load=loads[0]), waves=(MASTER,))
    return deck.build(cell, library)


def gain_deck(corner, vin, cell, levels=GAIN_LEVELS, library=None):
    """GATE pinned at each level and nulled by the servo on SENSE, then shifted either way."""
    stretches = [Stretch("power_up", POWER_UP)]
    for k, level in enumerate(levels):
        tag = f"g{k:02d}"
        stretches += [Stretch(f"{tag}_rest", PAUSE, dict(servo_on=0, drive=VREF)),
                      Stretch(f"{tag}_move", 2 * LEVEL_RAMP, dict(gate_level=level), LEVEL_RAMP),
                      Stretch(tag, GAIN_SETTLE, dict(servo_on=1), read=True),
                      Stretch(f"{tag}_pause", PAUSE, dict(servo_on=0)),
                      Stretch(f"{tag}_gm", PERTURBATION, dict(drive=VREF + GAIN_SENSE_STEP),
                              read=True)]
        for shift in GAIN_SHIFTS:
            for sign, side in ((-1, "minus"), (1, "plus")):
                name = f"{tag}_{side}{shift * 1e3:g}"
                stretches += [Stretch(f"{name}_rest", PAUSE, dict(servo_on=0, drive=VREF)),
                              Stretch(f"{name}_move", 10 * SHIFT_RAMP,
                                      dict(gate_level=round(level + sign * shift, 6)),
                                      SHIFT_RAMP),
                              Stretch(name, NULL_SETTLE, dict(servo_on=1), read=True)]
    title = f"* amplifier gain against output level, {corner.name}, VIN {vin:g} V"
    deck = Deck(f"gain_{corner.name}_{supply_name(vin)}", title, corner.process,
                corner.temperature, vin, stretches, (GATE, SENSE, GATE_CURRENT),
                GAIN_PRINT, start=dict(tie=0, drive=VREF, gate_pin=1, gate_level=levels[0],
                                  vout_pin=1))
    return deck.build(cell, library)


def dr1_deck(corner, vin, cell, resistors, library=None):
    """Pass current against gate level, the no-load loop and the amplifier's top level."""
    stretches = [Stretch("loop", POWER_UP, read=True)]
    for k, headroom in enumerate(DR1_HEADROOMS):
        stretches.append(Stretch(f"p{k:02d}", DR1_SETTLE,
                                 dict(tie=0, drive=VREF, gate_pin=1,
                                      gate_level=round(vin - headroom, 6), vout_pin=1),
                                 PIN_RAMP, read=True))
    stretches += [Stretch("top", TOP_SETTLE,
                          dict(gate_pin=0, vout_pin=0, drive=round(VREF + DR1_SENSE_OFFSET, 6)),
                          PIN_RAMP, read=True),
                  Stretch("top_freeze", FREEZE_SETTLE, dict(gate_freeze=1), PIN_RAMP),
                  Stretch("top_held", DR1_SETTLE, dict(vout_pin=1), PIN_RAMP, read=True)]
    title = f"* DR1 no-load bench, {corner.name}, VIN {vin:g} V, {resistors} resistors"
    deck = Deck(f"dr1_{resistors}", title, corner.process, corner.temperature, vin, stretches,
                (VOUT, GATE, SUPPLY, INPUT, VOUT_CURRENT), DR1_PRINT,
                start=dict(gate_level=round(vin - DR1_HEADROOMS[0], 6)), resistors=resistors)
    return deck.build(cell, library)


# checks

def check_settled(case, stretch, taken, voltages=(), currents=None):
    """Refuse a stretch whose voltages or currents still moved between its last two windows.

    currents maps a label to a vector name or to a weighted sum of vectors.
    """
    for name in voltages:
        drift = taken.drift(name)
        if not abs(drift) <= VOLTAGE_DRIFT:
            raise BenchError(f"{case}: {name} still moved {drift * 1e6:+.3g} uV over the last "
                             f"{WINDOW * 1e6:g} us of stretch {stretch}")
    for label, weights in (currents or {}).items():
        if isinstance(weights, str):
            weights = {weights: 1.0}
        value, drift = taken.combined(weights)
        if not abs(drift) <= CURRENT_DRIFT * abs(value) + CURRENT_FLOOR:
            raise BenchError(f"{case}: {label} {value:.6g} still moved {drift:+.3g} over "
                             f"the last {WINDOW * 1e6:g} us of stretch {stretch}")


def check_difference_settled(case, label, difference, drifts):
    """Refuse a small-signal difference whose ends moved by more than a part in a thousand of it."""
    moved = sum(abs(d) for d in drifts)
    if not moved <= DIFFERENCE_DRIFT * abs(difference):
        raise BenchError(f"{case}: the readings of {label} still moved {moved:.3g} against a "
                         f"difference of {difference:.3g}")


def linearity(first, second):
    """Relative difference of a figure taken with the larger step against the smaller."""
    if not (math.isfinite(first) and math.isfinite(second)) or first == 0:
        raise BenchError(f"a small-signal figure of {first!r} and {second!r} cannot be compared")
    return second / first - 1


def check_linear(case, label, first, second, limit=LINEARITY):
    difference = linearity(first, second)
    if not abs(difference) <= limit:
        raise BenchError(f"{case}: {label} differs by {difference * 100:+.2f}% between its two "
                         f"step sizes, more than {limit * 100:g}%, so the steps are not small")
    return difference


def check_operating_points(name, load, f):
    """Refuse a case whose runs did not all sit at the closed loop's operating point."""
    case = f"{name} at {load * 1e3:g} mA"
    if not 0 < f["pass"] < load + 1e-3:
        raise BenchError(f"{case}: pass current {f['pass']:g} A is not physical")
    if not VREF + f["offset"] >= LOAD_TAPER:
        raise BenchError(f"{case}: VOUT {VREF + f['offset']:g} V lies below the "
                         f"{LOAD_TAPER:g} V where the load tapers, so the load was not drawn")
    if not (abs(f["freeze_gate"] - f["gate"]) <= LEVEL_TOLERANCE
            and abs(f["freeze_offset"] - f["offset"]) <= LEVEL_TOLERANCE):
        raise BenchError(f"{case}: GATE was frozen at {f['freeze_gate']:g} V with VOUT "
                         f"{VREF + f['freeze_offset']:g} V, not at the closed loop's "
                         f"{f['gate']:g} V and {VREF + f['offset']:g} V")
    if not abs(f["sink_gate"] - f["gate"]) <= LEVEL_TOLERANCE:
        raise BenchError(f"{case}: the sink run held GATE at {f['sink_gate']:g} V, "
                         f"not at {f['gate']:g} V")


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


def transconductance(base, stepped):
    """Change of the GATE meter current over the change of SENSE between two readings."""
    step = stepped[SENSE] - base[SENSE]
    current = stepped[GATE_CURRENT] - base[GATE_CURRENT]
    if not (math.isfinite(step) and math.isfinite(current)) or step == 0:
        raise BenchError(f"a SENSE step of {step!r} V with a current change of {current!r} A "
                         "gives no gm")
    return current / step


def released_gate_error(current, gm, gain):
    """How far GATE would move from its pinned level if released, from the current into it.

    The output conductance is gm / gain, so a residual current I moves GATE by I gain / gm.
    Shifts that did not move SENSE give an infinite gain, and such a level cannot be held.
    """
    if not (math.isfinite(gm) and gm != 0 and math.isfinite(current)) or math.isnan(gain):
        raise BenchError(f"gm {gm!r} S, gain {gain!r} and current {current!r} A give no "
                         "gate error")
    if math.isinf(gain):
        return math.inf
    return current * abs(gain) / abs(gm)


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


def load_case(run, k, load):
    """The closed-loop, gm_ea and sink figures of one load of a corner run, checked."""
    case = f"{run.name} at {load * 1e3:g} mA"
    loop = run.reading(f"l{k}_loop")
    check_settled(case, f"l{k}_loop", loop, (VOUT, GATE),
                  {"supply current": SUPPLY, "pass current": PASS, "master current": MASTER,
                   "tail current": TAIL, "booster current": BOOSTER, "gm_input": INPUT_GM})
    if f"l{k}_return" in run.readings:
        returned = run.reading(f"l{k}_return")
        check_settled(case, f"l{k}_return", returned, (VOUT, GATE))
    frozen = run.reading(f"l{k}_freeze")
    gms = []
    for j in range(1, len(GM_STEPS) + 1):
        stepped = run.reading(f"l{k}_gm{j}")
        check_difference_settled(case, f"gm_ea at step {j}",
                                 stepped[GATE_CURRENT] - frozen[GATE_CURRENT],
                                 (stepped.drift(GATE_CURRENT), frozen.drift(GATE_CURRENT)))
        gms.append(transconductance(frozen, stepped))
    gm_linearity = check_linear(case, "gm_ea", *gms)
    sink = run.reading(f"l{k}_sink")
    check_settled(case, f"l{k}_sink", sink, (GATE,), {"sink current": GATE_CURRENT})
    f = {"offset": loop[VOUT] - VREF, "gate": loop[GATE], "supply": loop[SUPPLY],
         "master": loop[MASTER], "tail": loop[TAIL], "booster": loop[BOOSTER],
         "gm_input": loop[INPUT_GM], "pass": loop.combined(PASS)[0],
         "freeze_gate": frozen[GATE], "freeze_offset": frozen[VOUT] - VREF,
         "gm_ea": gms[0], "gm_linearity": gm_linearity, "sink": -sink[GATE_CURRENT],
         "sink_gate": sink[GATE]}
    check_operating_points(run.name, load, f)
    return f


def closed_loop(results):
    rows = []
    for corner in results.corners:
        for vin in SUPPLIES:
            run = results.runs[f"{corner.name}_{supply_name(vin)}"]
            for k, load in enumerate(LOADS):
                f = load_case(run, k, load)
                ratio = sink_ratio(f["sink"], f["booster"])
                rows.append(dict(corner=corner, vin=vin, load=load, ratio=ratio, **f))
    return rows


def settling(results):
    rows = []
    step = LOADS.index(STEP_LOAD)
    for corner in results.corners:
        for vin in SUPPLIES:
            run = results.runs[f"{corner.name}_{supply_name(vin)}"]
            t, master = run.waves[MASTER]
            start = run.spans[f"l{step}_loop"][0]
            end = start + STEP_WINDOW
            if t[-1] < end:
                raise BenchError(f"the run of {run.name} ends at {t[-1]:g} s, before the "
                                 f"step window closes at {end:g} s")
            inside = (t > start) & (t < end)
            window = np.concatenate(([start], t[inside], [end]))
            wave = np.interp(window, t, master)
            final = run.reading(f"l{step}_loop")[MASTER]
            rest = run.reading(f"l{step - 1}_loop")[MASTER]
            if not abs(wave[0] - rest) <= 0.01 * rest:
                raise BenchError(f"the step of {run.name} starts with a master current of "
                                 f"{wave[0]:g} A, not the closed loop's {rest:g} A")
            rows.append(dict(corner=corner, vin=vin, rest=rest, final=final, end=wave[-1],
                             settle=settle_time(window, wave, start, final)))
    return rows


def gain_level(run, k, level):
    """The pinned gate, the nulling SENSE, gm_ea and the gain at one level, checked."""
    tag = f"g{k:02d}"
    case = f"{run.name} at {level:g} V"
    main, stepped = run.reading(tag), run.reading(f"{tag}_gm")
    if not abs(main[GATE] - level) <= LEVEL_TOLERANCE:
        raise BenchError(f"{case}: GATE sat at {main[GATE]:g} V, not at its pinned level")
    gm = transconductance(main, stepped)
    gains, drifts = [], []
    for shift in GAIN_SHIFTS:
        low = run.reading(f"{tag}_minus{shift * 1e3:g}")
        high = run.reading(f"{tag}_plus{shift * 1e3:g}")
        difference = high[SENSE] - low[SENSE]
        gains.append(2 * shift / difference if difference else math.inf)
        drifts.append((difference, (low.drift(SENSE), high.drift(SENSE))))
    error = released_gate_error(main[GATE_CURRENT], gm, gains[0])
    row = dict(level=level, gate=main[GATE], sense=main[SENSE], gm=gm, gain=gains[0],
               gain_linearity=None, error=error, held=abs(error) <= LEVEL_TOLERANCE)
    if row["held"]:
        check_settled(case, tag, main, (SENSE,))
        if not (gm > 0 and gains[0] > 0):
            raise BenchError(f"{case}: gm_ea {gm:g} S and gain {gains[0]:g}, so SENSE does "
                             "not drive GATE the right way")
        for shift, (difference, ends) in zip(GAIN_SHIFTS, drifts):
            check_difference_settled(case, f"the {shift * 1e3:g} mV shifts", difference, ends)
        row["gain_linearity"] = check_linear(case, "the gain", *gains)
    return row


def gain_sweep(results):
    corner = corner_by_name(GAIN_CORNER, results.corners)
    run = results.runs[f"gain_{corner.name}_{supply_name(GAIN_SUPPLY)}"]
    rows = [gain_level(run, k, level) for k, level in enumerate(GAIN_LEVELS)]
    held = [row for row in rows if row["held"]]
    if not held:
        raise BenchError("the servo held the gate at no level")
    floor = gain_floor([r["level"] for r in held], [r["gain"] for r in held])
    peak = max(held, key=lambda r: r["gain"])
    loop = results.runs[f"{corner.name}_{supply_name(GAIN_SUPPLY)}"]
    heavy_gate = loop.reading(f"l{LOADS.index(10e-3)}_loop")[GATE]
    return dict(corner=corner, rows=rows, floor=floor, peak=peak, heavy_gate=heavy_gate)


def dr1(results):
    out = {}
    for resistors in ("typical", "high"):
        run = results.runs[f"dr1_{resistors}"]
        case = run.name
        loop = run.reading("loop")
        check_settled(case, "loop", loop, (VOUT, GATE), {"pass current": PASS})
        table = []
        for k, headroom in enumerate(DR1_HEADROOMS):
            point = run.reading(f"p{k:02d}")
            if not abs(point[GATE] - (DR1_SUPPLY - headroom)) <= LEVEL_TOLERANCE:
                raise BenchError(f"{case}: GATE sat at {point[GATE]:g} V, "
                                 f"not at VIN - {headroom:g} V")
            check_settled(case, f"p{k:02d}", point, (),
                          {"pass current": PASS, "string current": STRING})
            table.append(dict(headroom=headroom, gate=point[GATE],
                              current=point.combined(PASS)[0],
                              string=point.combined(STRING)[0]))
        top, held = run.reading("top"), run.reading("top_held")
        check_settled(case, "top", top, (VOUT, GATE))
        check_settled(case, "top_held", held, (),
                      {"pass current": PASS, "string current": STRING})
        if not abs(held[GATE] - top[GATE]) <= LEVEL_TOLERANCE:
            raise BenchError(f"{case}: GATE was held at {held[GATE]:g} V, "
                             f"not at the highest level {top[GATE]:g} V")
        out[resistors] = dict(table=table, loop_vout=loop[VOUT], loop_gate=loop[GATE],
                              loop_pass=loop.combined(PASS)[0], top_gate=top[GATE],
                              top_vout=top[VOUT], top_held_gate=held[GATE],
                              top_pass=held.combined(PASS)[0],
                              top_string=held.combined(STRING)[0])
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


def _percent(value):
    return "" if value is None else f"{value * 100:+.3f}"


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
    gm_linearity = largest_magnitude({_case(r) + f", {_load(r['load'])} mA": r["gm_linearity"]
                                      for r in loop})
    gain_linearity = largest_magnitude({f"{r['level']:.2f} V": r["gain_linearity"]
                                        for r in gain["rows"] if r["held"]})
    return dict(loop=loop, steps=steps, gain=gain, dr1=no_load,
                offset=(offset_case, offset), settle=(settle_case, settle),
                ratio=(ratio_case, ratio), gm_linearity=gm_linearity,
                gain_linearity=gain_linearity,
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
    gm_case, gm_linearity = figures["gm_linearity"]
    level_case, gain_linearity = figures["gain_linearity"]
    high = no_load["high"]
    gain_corner = gain["corner"]
    dr1_corner = corner_by_name(DR1_CORNER, results.corners)
    steps_mv = " and ".join(f"{s * 1e3:g}" for s in GM_STEPS)
    shifts_mv = " and ".join(f"{s * 1e3:g}" for s in GAIN_SHIFTS)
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
        "VIN current less the amplifier's. VREF is an ideal 1.2 V source and "
        f"{LOAD_CAPACITANCE * 1e12:g} pF sits on VOUT in every bench.",
        "",
        "SENSE is a behavioural source of value tie × VOUT + drive + "
        f"{SERVO_SWING:g} V tanh(servo / {SERVO_SWING:g} V), where tie and drive are "
        "piecewise-linear controls and servo is the voltage on a "
        f"{HOLD_CAPACITANCE * 1e9:g} nF capacitor. The 0 V "
        "meter `vgate_meter` leads from GATE to two behavioural conductances of "
        f"{STIFFNESS:g} S. One freezes GATE at a sample that tracks it with a "
        f"{HOLD_CAPACITANCE / TRACKING * 1e9:g} ns time constant until the freeze, and the "
        "other pins GATE to a set level. The meter "
        "current is then the current the amplifier drives into GATE. VOUT can be pinned "
        "to VREF the same way through the meter `vvout_meter`. When the servo is on, "
        f"{SERVO_GAIN:g} times the GATE meter current discharges its capacitor, so with "
        "GATE pinned the servo finds the SENSE at which the amplifier drives no current "
        "into GATE. The load is a behavioural current that tapers to zero as VOUT falls "
        f"below {LOAD_TAPER:g} V.",
        "",
        "## Stretches and readings",
        "",
        "Every deck runs one transient from zero with `uic`. VIN rises from 0 in "
        f"{SUPPLY_RISE * 1e6:g} us and the loop settles for {POWER_UP * 1e6:g} us, and "
        "the controls then step the load, SENSE, the pins and the servo through a "
        "sequence of stretches. Each figure is the time average over the last "
        f"{WINDOW * 1e6:g} us of a stretch. The command refuses a figure that moved "
        f"between the last two {WINDOW * 1e6:g} us windows of its stretch by more than "
        f"{VOLTAGE_DRIFT * 1e6:g} uV for a voltage, or by more than "
        f"{CURRENT_DRIFT * 1e6:g} ppm plus {CURRENT_FLOOR * 1e15:g} fA for a current or gm. "
        "It refuses a small-signal difference whose two readings together moved by more "
        f"than {DIFFERENCE_DRIFT * 1e3:g} part in a thousand of it. Each small-signal "
        "figure is taken with steps of two sizes, and the command refuses one that "
        f"differs between them by more than {LINEARITY * 100:g}%, since the steps would "
        "then not be small.",
        "",
        "No bench solves an operating point, because ngspice's `op` can settle on the "
        "string's second DC solution (Regulator design, section Simulation hazards), "
        "where the pass device carries some 0.6 A. The transient starts from zero and "
        "follows the circuit to the physical solution. The command refuses a pass current outside 0 to the "
        f"load plus 1 mA, a closed-loop VOUT below the {LOAD_TAPER:g} V where the load "
        "tapers, a frozen or pinned gate off its level by more than "
        f"{LEVEL_TOLERANCE * 1e3:g} mV, and a load step that does not start at the closed "
        "loop's master current.",
        "",
        "Every deck integrates with Gear's method, because under the trapezoidal rule the "
        "current into a pinned node flipped sign at every time step for as long as the "
        "pin held.",
        "",
        "## Model library",
        "",
        "Each deck copies the cards of one process section (tt, ss or ff) of "
        "`sky130.lib.spice`, found by `jurycell.spice.library.default_library()`, with "
        "absolute include paths in place of a `.lib` card. The files and parameters are "
        "those of the section, and they load in about 0.4 s where a `.lib` card of that "
        "file takes about 4 s. The res-high decks include "
        + ", ".join(f"`{new}` in place of `{old}`" for old, new in RES_HIGH_SWAPS)
        + ". The continuous parameter file has to be swapped because it sets the sheet "
        "resistance of res_xhigh_po, `sw_sky130_fd_pr__res_xhigh_po_rs` (2000 Ω nominal, "
        "2300 Ω high), while the rescap files carry only the legacy resistor parameters. "
        "The continuous capacitor parameters stay nominal, which moves no settled "
        "figure. "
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
            [f"largest gm_ea difference between the {steps_mv} mV steps",
             f"{gm_linearity * 100:+.3f}%", gm_case, f"within {LINEARITY * 100:g}%",
             "meets"],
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
            ["peak gain", f"{gain['peak']['gain']:.1f} V/V at {gain['peak']['level']:.2f} V",
             f"{gain_corner.name} at {GAIN_SUPPLY:g} V", "", ""],
            [f"largest gain difference between the {shifts_mv} mV shifts",
             f"{gain_linearity * 100:+.3f}%", f"{gain_corner.name} at {level_case}",
             f"within {LINEARITY * 100:g}%", "meets"],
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
        "SENSE is tied to VOUT and the load rises through "
        + ", ".join(f"{_load(load)}" for load in LOADS[:-1]) + f" and {_load(LOADS[-1])} mA. "
        f"The {_load(LOADS[0])} mA stretch is the power-up, the "
        f"{_load(STEP_LOAD)} mA stretch lasts {(SETTLE + STEP_WINDOW) * 1e6:g} us and the "
        f"others {SETTLE * 1e6:g} us. The load ramps in {LOAD_RAMP * 1e6:g} us, except "
        "for the step described under the adaptive bias response. The offset is "
        "VOUT - VREF. The master current is the drain current of bias_master, which "
        "carries the floor current and the adaptive branch, and the tail current is that "
        "of tail. gm_input is the BSIM4 gm of input_sense.",
        "",
        "GATE is then frozen at each load in turn, from the highest down. Before each "
        f"lower load the loop is closed again and settles for {RETURN_SETTLE * 1e6:g} us. "
        f"With GATE frozen, SENSE, still tied to VOUT, is raised by {steps_mv} mV for "
        f"{PERTURBATION * 1e6:g} us each. gm_ea is the change in the GATE meter current "
        f"over the change in SENSE for the {GM_STEPS[0] * 1e3:g} mV step, and the table "
        f"gives how much the {GM_STEPS[1] * 1e3:g} mV step differs from it. The command "
        "refuses a case whose frozen GATE or VOUT differs from the rising stretch's by "
        f"more than {LEVEL_TOLERANCE * 1e3:g} mV, so gm_ea belongs to the closed loop's "
        "operating point. With the pair balanced and the mirror folding the sense side "
        "onto GATE, gm_ea should come out just below gm_input.",
        "",
        _made("the decks named after each corner and VIN"),
        "",
        _table(["corner", "VIN (V)", "load (mA)", "VOUT - VREF (mV)", "V_G (V)",
                "supply (uA)", "master (uA)", "tail (uA)", "gm_ea (uS)",
                f"{GM_STEPS[1] * 1e3:g} mV step (%)", "gm_input (uS)"],
               [[r["corner"].name, f"{r['vin']:g}", _load(r["load"]),
                 f"{r['offset'] * 1e3:+.3f}", f"{r['gate']:.4f}", f"{r['supply'] * 1e6:.3f}",
                 f"{r['master'] * 1e6:.3f}", f"{r['tail'] * 1e6:.3f}",
                 f"{r['gm_ea'] * 1e6:.2f}", _percent(r["gm_linearity"]),
                 f"{r['gm_input'] * 1e6:.2f}"]
                for r in figures["loop"]]),
        "",
        "## Adaptive bias response",
        "",
        f"The loop is closed with {LOAD_CAPACITANCE * 1e12:g} pF on VOUT, and the load "
        f"rises from 0 to {STEP_LOAD * 1e3:g} mA in {STEP_RAMP * 1e9:g} ns at the end of "
        f"the power-up, with a time step of at most {STEP_PRINT * 1e9:g} ns. The settle "
        "time runs from the start of the ramp until the master current stays within "
        f"{SETTLE_BAND * 100:g}% of its value at the end of the {_load(STEP_LOAD)} mA "
        f"stretch. The window ends {STEP_WINDOW * 1e6:g} us after the step, and a current "
        "still outside the band there is reported as not settled and counts as infinite. "
        f"Design-review finding DR11 asks for about {SETTLE_TARGET * 1e6:g} us.",
        "",
        _made("the decks named after each corner and VIN"),
        "",
        _table(["corner", "VIN (V)", "master at 0 mA (uA)",
                f"master at {STEP_LOAD * 1e3:g} mA (uA)", "at the end of the window (uA)",
                "settle (us)"],
               [[r["corner"].name, f"{r['vin']:g}", f"{r['rest'] * 1e6:.3f}",
                 f"{r['final'] * 1e6:.3f}", f"{r['end'] * 1e6:.3f}", _time(r["settle"])]
                for r in figures["steps"]]),
        "",
        "## Gain against output level",
        "",
        f"At {gain_corner.name} ({gain_corner.process}, {gain_corner.temperature:g} C) and "
        f"VIN {GAIN_SUPPLY:g} V, GATE is pinned at each level and VOUT at VREF. VOUT "
        "is no pin of the amplifier and reaches GATE only through capacitance, and the "
        "kit's transistor models carry no gate current, so pinning it moves no DC figure "
        "of this bench and keeps the slow settling of VOUT on the string out of the GATE "
        f"meter. The level moves in {LEVEL_RAMP * 1e6:g} us with the servo off, and the "
        f"servo then nulls the GATE current for {GAIN_SETTLE * 1e6:g} us. The level is "
        "then shifted by "
        + ", ".join(f"{sign}{shift * 1e3:g}" for shift in GAIN_SHIFTS[:-1] for sign in "-+")
        + f", -{GAIN_SHIFTS[-1] * 1e3:g} and +{GAIN_SHIFTS[-1] * 1e3:g} mV in turn. The "
        "servo is off while GATE moves, so that the charge of the gate capacitance does "
        f"not enter it, and then nulls the current again for {NULL_SETTLE * 1e6:g} us. "
        "The gain is the DC slope 2 × shift / (SENSE at +shift - SENSE at -shift) for the "
        f"{GAIN_SHIFTS[0] * 1e3:g} mV shift, and the table gives how much the "
        f"{GAIN_SHIFTS[1] * 1e3:g} mV shift differs from it.",
        "",
        "A level counts as held when GATE would move by at most "
        f"{LEVEL_TOLERANCE * 1e3:g} mV if released. That movement is the residual GATE "
        "current times gain / gm_ea, where gm_ea comes from a "
        f"{GAIN_SENSE_STEP * 1e3:g} mV step of SENSE with the servo off. Only held levels "
        "enter the floor. The floor is the lowest level reached from the gain peak "
        f"downwards with the gain within {GAIN_WINDOW_DB:g} dB of the peak.",
        "",
        _made(f"the deck gain_{gain_corner.name}_{supply_name(GAIN_SUPPLY)}"),
        "",
        _table(["level (V)", "V_G (V)", "SENSE - VREF (mV)", "gain (V/V)", "gain (dB)",
                f"{GAIN_SHIFTS[1] * 1e3:g} mV shift (%)", "gm_ea (uS)", "released (mV)",
                "held"],
               [[f"{r['level']:.2f}", f"{r['gate']:.4f}", f"{(r['sense'] - VREF) * 1e3:+.4f}",
                 f"{r['gain']:.1f}", f"{20 * math.log10(abs(r['gain'])):.1f}",
                 _percent(r["gain_linearity"]), f"{r['gm'] * 1e6:.2f}",
                 f"{r['error'] * 1e3:+.2g}", "yes" if r["held"] else "no"]
                for r in gain["rows"]]),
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
        f"{DR1_SUPPLY:g} V the loop first settles with no load. GATE and VOUT are then "
        f"pinned, for {DR1_SETTLE * 1e6:g} us at each gate level, while the pass array's "
        "current is measured as the VIN current less the amplifier's supply current. The "
        "string current is the pass current less the current into the VOUT pin.",
        "",
        _made("the decks dr1_typical and dr1_high"),
        "",
        _table(["VIN - V_G (V)", "V_G (V)", "pass, typical (uA)", "pass, res high (uA)",
                "share of the res-high string"],
               [[f"{t['headroom']:.3f}", f"{t['gate']:.3f}", f"{t['current'] * 1e6:.3f}",
                 f"{h['current'] * 1e6:.3f}", f"{h['current'] / h['string']:.3f}"]
                for t, h in zip(no_load["typical"]["table"], high["table"])]),
        "",
        "The pins are then released, and the amplifier is driven with SENSE "
        f"{DR1_SENSE_OFFSET * 1e3:g} mV above VREF and VOUT on the string alone for "
        f"{TOP_SETTLE * 1e6:g} us to find its highest output level. GATE is frozen there "
        f"and VOUT pinned at {VREF:g} V, and the pass current is read "
        f"{DR1_SETTLE * 1e6:g} us later. The rule asks for that current to be at most "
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
        "In each case the booster_output drain current is read in the rising stretch of "
        "the closed loop. After the gm_ea steps, with GATE still frozen, SENSE is untied "
        f"from VOUT and driven {-SINK_SENSE_OFFSET * 1e3:g} mV below VREF for "
        f"{SINK_SETTLE * 1e6:g} us, and the sink is the current the amplifier cell pulls "
        "out of GATE, booster_output included. The ratio divides it by the standing "
        f"current, floored at {STANDING_FLOOR * 1e12:g} pA so that a booster that carries "
        f"nothing does not divide by zero. DR14 asks for at least {SINK_RATIO:g}.",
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
        "folder, whose `.spiceinit` sets one thread and the kit's HSPICE compatibility "
        "mode, and whose control block sets one thread again. Nothing in the benches is "
        "random.",
        "",
        _made("every deck"),
        "",
        _table(["deck", "stretches read", "time points", "run time (s)"],
               [[name, len(run.readings), run.points, f"{run.seconds:.1f}"]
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
        f"gm_ea {figures['gm'][0] * 1e6:.2f} to {figures['gm'][1] * 1e6:.2f} uS, steps differ "
        f"by at most {figures['gm_linearity'][1] * 100:+.3f}% at {figures['gm_linearity'][0]}",
        f"gain shifts differ by at most {figures['gain_linearity'][1] * 100:+.3f}% at "
        f"{figures['gain_linearity'][0]}",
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
