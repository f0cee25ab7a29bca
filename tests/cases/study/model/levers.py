import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from functools import partial

import numpy as np
from scipy.optimize import brentq

from jurycell.benches.deck import NETLIST, BenchError
from jurycell.benches.step import booster_nodes, design_point
from jurycell.sizing.step_model import (DESIGN_ROWS, HEAVY_LOAD, LOAD_CAPACITANCES, RELEASE,
                                        RELEASE_RUN, STEP, STEP_RUN, Load,
                                        MarginUndefinedError, StepModelError,
                                        design_regulator, design_values, load_step, loop_gain,
                                        overshoot, simulate, undershoot, worst)

LIGHT_LOAD = 0.1e-3
TRAIN_LOWS = (0.0, LIGHT_LOAD)
TRAIN_PERIODS = (1e-6, 0.5e-6)
TRAIN_EDGE = 100e-9
TRAIN_START = 0.2e-6
TRAIN_PERIOD_COUNT = 10
SIGN_RULE_ERROR = 20e-3


def scaled_node(booster, sink=1.0, diode=1.0, capacitance=1.0):
    """The booster with booster_sink's and booster_diode's currents and bx's capacitance scaled."""
    node = booster.mirror_node
    node = replace(node, sink=tuple(np.multiply(node.sink, sink)),
                   diode=tuple(np.multiply(node.diode, diode)),
                   capacitance=tuple(np.multiply(node.capacitance, capacitance)))
    return replace(booster, mirror_node=node)


def with_gain(booster, factor):
    # K changes by the diode's width, so that bx keeps the output device's gate load
    return scaled_node(booster, diode=1 / factor)


def copy_rise(booster, fall, thermal):
    """Copy current over its rest value once SENSE has fallen fast by fall volts."""
    drive = booster.coupling_share() * fall

    def balance(rise):
        drain = booster.drain_level + drive - rise
        return booster.copy_diode(rise, thermal) - booster.detector(drive, drain, thermal)

    rise = brentq(balance, -0.5, 1.0, xtol=1e-12)
    return booster.copy_diode(rise, thermal) / booster.standing


def dead_zone(booster):
    copy = booster.copy_gain * booster.standing
    return booster.mirror_node.sink_ratio(copy)


def standing_current(booster):
    """Current of booster_output at the mirror node's rest level."""
    return booster.mirror_node.output_current(booster.node_rest())


def with_dead_zone_at(booster, fall, thermal):
    """The booster with booster_sink scaled so that it fires after a fast fall of SENSE."""
    target = copy_rise(booster, fall, thermal)

    def excess(scale):
        try:
            return dead_zone(scaled_node(booster, sink=scale)) - target
        except (StepModelError, ValueError):
            # below a dead zone of 1 the diode conducts at rest and turn-on is undefined
            return -target

    return scaled_node(booster, sink=brentq(excess, 0.1, 10.0, xtol=1e-6))


def with_standing(booster, current):
    """The booster with booster_sink lowered until booster_output carries current at rest."""
    def excess(scale):
        return standing_current(scaled_node(booster, sink=scale)) - current

    return scaled_node(booster, sink=brentq(excess, 0.02, 1.0, xtol=1e-6))


def mirrored(booster, gain=1.0, coupling=1.0):
    """A pull-up of the booster's form with its own gain and coupling capacitor scaled."""
    pull_up = replace(booster, rising=True, coupling=booster.coupling * coupling)
    return with_gain(pull_up, gain) if gain != 1 else pull_up


def booster_variant(change):
    def apply(regulator):
        return replace(regulator, booster=change(regulator, regulator.booster))
    return apply


def pull_up_variant(gain=1.0, coupling=1.0, change=None):
    def apply(regulator):
        booster = regulator.booster
        if change is not None:
            booster = change(regulator, booster)
        return replace(regulator, booster=booster,
                       pull_up=mirrored(booster, gain, coupling))
    return apply


def sign_rule(regulator, booster):
    return with_dead_zone_at(booster, SIGN_RULE_ERROR, regulator.thermal)


def standing_share(share, gain=1.0):
    def change(regulator, booster):
        return with_standing(with_gain(booster, gain), share * regulator.amplifier.sink_limit)
    return change


VARIANTS = {
    "today": lambda regulator: regulator,
    "pull_up": pull_up_variant(),
    "pull_up_gain_0.5": pull_up_variant(gain=0.5),
    "pull_up_gain_2": pull_up_variant(gain=2.0),
    "pull_up_coupling_0.5": pull_up_variant(coupling=0.5),
    "pull_up_coupling_2": pull_up_variant(coupling=2.0),
    "dead_zone_20mv": booster_variant(sign_rule),
    "pull_up_dead_zone_20mv": pull_up_variant(change=sign_rule),
    "mirror_capacitance_0.5": booster_variant(lambda r, b: scaled_node(b, capacitance=0.5)),
    "mirror_capacitance_0.25": booster_variant(lambda r, b: scaled_node(b, capacitance=0.25)),
    "gain_2": booster_variant(lambda r, b: with_gain(b, 2.0)),
    "gain_4": booster_variant(lambda r, b: with_gain(b, 4.0)),
    "mirror_capacitance_0.25_gain_2": booster_variant(
        lambda r, b: with_gain(scaled_node(b, capacitance=0.25), 2.0)),
    "standing_quarter_sink": booster_variant(standing_share(0.25)),
    "standing_half_sink": booster_variant(standing_share(0.5)),
    "standing_half_sink_gain_2": booster_variant(standing_share(0.5, 2.0)),
    "fingers_300": lambda regulator: replace(regulator, fingers=300),
    "fingers_250": lambda regulator: replace(regulator, fingers=250),
}
TRAIN_VARIANTS = ("today", "pull_up", "pull_up_gain_0.5", "pull_up_gain_2",
                  "pull_up_coupling_0.5", "pull_up_coupling_2", "pull_up_dead_zone_20mv")


def load_train(low, period):
    """Ten periods of 10 mA, high for the first half with 100 ns edges, as the step bench."""
    points = [(0.0, low)]
    for index in range(TRAIN_PERIOD_COUNT):
        start = TRAIN_START + index * period
        points += [(start, low), (start + TRAIN_EDGE, 10e-3),
                   (start + period / 2, 10e-3), (start + period / 2 + TRAIN_EDGE, low)]
    return Load(tuple(points))


def gate_above_supply(run, until):
    """Highest gate level above VIN in mV up to a time, a level that only the model reaches."""
    before = run.time <= until
    return max(0.0, 1e3 * (float(run.gate[before].max()) - run.regulator.vin))


def release_figures(regulator):
    """Overshoot and the gate's excursion above VIN up to the peak, in mV."""
    run = simulate(regulator, load_step(**RELEASE), RELEASE_RUN)
    peak = run.time[np.argmax(np.where(run.time >= run.load.start, run.out, -np.inf))]
    return overshoot(run), gate_above_supply(run, peak)


def train_deviation(regulator, low, period):
    """Largest move of VOUT from its level at the low current during the train, in mV.

    The gate's excursion above VIN is taken up to the time of that move.
    """
    end = TRAIN_START + TRAIN_PERIOD_COUNT * period
    run = simulate(regulator, load_train(low, period), end + 0.2e-6)
    during = (run.time >= TRAIN_START) & (run.time <= end)
    level = run.initial.out
    deviation = np.where(during, np.abs(run.out - level), -np.inf)
    worst_index = int(np.argmax(deviation))
    return 1e3 * deviation[worst_index], gate_above_supply(run, run.time[worst_index])


def attempt(function, count=1):
    try:
        return function()
    except (StepModelError, MarginUndefinedError, ValueError):
        return math.nan if count == 1 else (math.nan,) * count


def corner_points(corner, vin, netlist):
    points = {}
    for name, load in (("light", LIGHT_LOAD), ("heavy", HEAVY_LOAD), ("none", 0.0)):
        point = design_point(corner, vin, netlist, load=load)
        points[name] = (point, booster_nodes(point))
    return points


def regulators(points, values, capacitance):
    return {name: design_regulator(point, nodes, capacitance, values)
            for name, (point, nodes) in points.items()}


def assess_corner(corner, vin, netlist, names, train):
    values = design_values()
    points = corner_points(corner, vin, netlist)
    figures = {}
    for name in names:
        found = {}
        for capacitance in LOAD_CAPACITANCES:
            suffix = "_cmax" if capacitance else ""
            built = {key: VARIANTS[name](regulator) for key, regulator
                     in regulators(points, values, capacitance).items()}
            light, heavy, none = built["light"], built["heavy"], built["none"]
            if not capacitance:
                found["dead_zone"] = attempt(partial(dead_zone, light.booster))
                found["standing_ua"] = 1e6 * standing_current(light.booster)
            if train:
                trains = {f"{low * 1e3:g}ma_{1e-6 / period:g}mhz": attempt(
                    partial(train_deviation, none if low == 0 else light, low, period), 2)
                    for low in TRAIN_LOWS for period in TRAIN_PERIODS}
                case, value = worst({key: value for key, (value, _) in trains.items()})
                found[f"train{suffix}_mv"] = value
                found[f"train{suffix}_case"] = case
                found[f"train{suffix}_gate_above_vin_mv"] = trains[case][1]
                continue
            found[f"undershoot{suffix}_mv"] = attempt(
                lambda: undershoot(simulate(light, load_step(**STEP), STEP_RUN)))
            (found[f"overshoot{suffix}_mv"],
             found[f"overshoot{suffix}_gate_above_vin_mv"]) = attempt(
                partial(release_figures, heavy), 2)
            if capacitance:
                found["margin_no_load_cmax_deg"] = attempt(
                    lambda: loop_gain(none, 0.0).phase_margin)
        figures[name] = found
    return corner, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tests.cases.study.model.levers",
                                     description="Transient-path levers in the load-step model.")
    parser.add_argument("names", nargs="*", metavar="VARIANT",
                        help=f"variants (default all): {', '.join(VARIANTS)}")
    parser.add_argument("--train", action="store_true",
                        help="run the load trains instead of the step and release, by "
                             f"default for {', '.join(TRAIN_VARIANTS)}")
    parser.add_argument("--netlist", default=str(NETLIST), help="regulator netlist")
    args = parser.parse_args(argv)
    unknown = set(args.names) - set(VARIANTS)
    if unknown:
        parser.error(f"unknown variant {', '.join(sorted(unknown))}")
    names = args.names or (TRAIN_VARIANTS if args.train else tuple(VARIANTS))
    corners, supplies = zip(*DESIGN_ROWS)
    count = len(DESIGN_ROWS)
    try:
        with ProcessPoolExecutor(max_workers=count) as pool:
            rows = dict(pool.map(assess_corner, corners, supplies, [args.netlist] * count,
                                 [names] * count, [args.train] * count))
    except (StepModelError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in names:
        for corner in corners:
            for key, value in rows[corner][name].items():
                if isinstance(value, str):
                    print(f"{name}.{corner}.{key} = {value}")
                else:
                    print(f"{name}.{corner}.{key} = {value:.{3 if key == 'dead_zone' else 1}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
