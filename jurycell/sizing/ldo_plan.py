import argparse
import json
import sys
import time
from pathlib import Path

from ..spice.opcheck import Device, compare, simulate
from ..spice.passives import MIM_UNIT, mim_capacitance, resistor_length
from ..spice.session import Session
from .graph import Node, Plan, procedure
from .operators import opvg, opvgd, opw

CORNER = "ss"
TEMPERATURE = -40.0
GENERATOR = "python -m jurycell.sizing.ldo_plan"

# The design point is the worst corner for headroom: ss, -40 C, VIN 1.5 V and 10 mA of
# load, where the adaptive bias is at its full value. Currents in A, voltages in V,
# lengths in um.
INPUTS = {
    "VIN": 1.5,
    "VREF": 1.2,
    "VOUT": 1.2,
    "I_LOAD": 10e-3,
    "I_STRING": 15e-6,
    "I_FIX": 0.8e-6,
    "M_BIAS": 10,
    "M_FLOOR": 1,
    "M_LIMIT": 29,
    "M_MASTER": 3,
    "M_TAIL": 8,
    "M_FOLD": 8,
    "M_REPLICA": 4,
    "M_SINK": 8,
    "V_EG_BIAS": -0.11,
    "V_EG_MASTER": 0.039,
    "V_EG_FOLD": 0.09,
    "V_EG_MIRROR": 0.111,
    "V_EG_CASCODE": 0.0235,
    "V_EG_BOOST": 0.15,
    "I_BOOST": 10e-6,
    "V_RB": 0.4723,
    "V_TAIL": 0.4686,
    "V_FOLD": 1.235,
    "V_XR": 0.579,
    "V_VBD": 1.317,
    "V_DD": 0.53,
    "V_PASS_GATE": 0.335,
    "N_PASS": 400,
    "C_CC": 18e-12,
    "C_OUT": 40e-12,
    "C_B": 5.5e-12,
}

# Lengths and finger counts of every device, by role. Every length lies inside a model
# bin, because on a shared edge ngspice picks a bin by rounding.
LENGTHS = {
    "bias_diode": 0.6, "bias_follower": 1.2, "bias_master": 2.4, "fold_diode": 2.4,
    "input": 1.2, "mirror": 4.5, "cascode": 0.6, "cascode_bias": 9.0, "replica": 0.6,
    "detector_load": 0.3, "boost": 0.6, "pass": 0.2,
}
FINGERS = {
    "bias_follower": 2, "input": 4, "mirror": 2, "cascode": 4, "cascode_bias": 1,
    "replica_lower": 16, "replica_upper": 4, "detector_load": 12, "boost": 1, "sense": 10,
    "booster_gain": 16,
}


class Recorder:
    """Operator results of a plan, kept for the plain .op re-check and the record."""

    def __init__(self):
        self.results = {}


def operator_node(recorder, name, inputs, outputs, call):
    def function(*values):
        result = call(*values)
        recorder.results[name] = result
        return {key: pick(result) for key, pick in outputs.items()}
    return Node(name, function, tuple(inputs), tuple(outputs))


def ldo_plan(session):
    record = Recorder()
    plan = Plan(INPUTS)
    L, M = LENGTHS, FINGERS

    # bias from VREF
    plan.add(operator_node(
        record, "bias_diode", ["I_FIX", "M_BIAS", "V_EG_BIAS", "VIN"],
        {"W_BIAS": lambda r: r.w, "V_BF": lambda r: r.vg},
        lambda i, m, veg, vin: opvgd(session, "pfet_01v8", i, L["bias_diode"], veg, vin, m=m)))
    plan.add(operator_node(
        record, "bias_follower", ["I_FIX", "V_BF", "VREF", "V_RB"],
        {"W_FOLLOWER": lambda r: r.w},
        lambda i, vbf, vref, vrb: opw(session, "nfet_01v8", i, L["bias_follower"], vbf, vref,
                                      vrb, 0.0, m=M["bias_follower"])))

    @procedure(inputs=["V_RB", "I_FIX"], outputs=["L_BIAS_RESISTOR"])
    def bias_resistor(voltage, current):
        return {"L_BIAS_RESISTOR": resistor_length(voltage / current, CORNER, TEMPERATURE)}

    @procedure(inputs=["I_FIX", "M_BIAS", "M_FLOOR", "M_LIMIT"], outputs=["I_MASTER"])
    def full_bias(current, bias, floor, limit):
        return {"I_MASTER": current * (floor + limit) / bias}

    plan.add(bias_resistor, full_bias)

    # master of the adaptive bias and its copies
    plan.add(operator_node(
        record, "bias_master", ["I_MASTER", "M_MASTER", "V_EG_MASTER"],
        {"W_MASTER": lambda r: r.w, "V_NB": lambda r: r.vg},
        lambda i, m, veg: opvgd(session, "nfet_01v8", i, L["bias_master"], veg, 0.0, m=m)))

    @procedure(inputs=["I_MASTER", "M_MASTER", "M_TAIL", "M_FOLD", "M_SINK"],
               outputs=["I_TAIL", "I_FOLD", "I_SINK"])
    def amplifier_currents(master, m_master, tail, fold, sink):
        unit = master / m_master
        return {"I_TAIL": unit * tail, "I_FOLD": unit * fold, "I_SINK": unit * sink}

    @procedure(inputs=["I_FOLD", "I_TAIL"], outputs=["I_BRANCH"])
    def branch_current(fold, tail):
        if not fold > tail / 2:
            raise ValueError(f"folding current {fold:.3g} A leaves no cascode current "
                             f"against half the tail {tail / 2:.3g} A")
        return {"I_BRANCH": fold - tail / 2}

    plan.add(amplifier_currents, branch_current)

    # folded cascode
    plan.add(operator_node(
        record, "fold_diode", ["I_FOLD", "M_FOLD", "V_EG_FOLD", "VIN"],
        {"W_FOLD": lambda r: r.w, "V_BP": lambda r: r.vg},
        lambda i, m, veg, vin: opvgd(session, "pfet_01v8", i, L["fold_diode"], veg, vin, m=m)))
    plan.add(operator_node(
        record, "input_pair", ["I_TAIL", "V_FOLD", "VREF", "V_TAIL"],
        {"W_INPUT": lambda r: r.w},
        lambda i, vf, vref, vt: opw(session, "nfet_01v8", i / 2, L["input"], vf, vref, vt, 0.0,
                                    m=M["input"])))
    plan.add(operator_node(
        record, "mirror_diode", ["I_BRANCH", "V_EG_MIRROR"],
        {"W_MIRROR": lambda r: r.w, "V_N1": lambda r: r.vg},
        lambda i, veg: opvgd(session, "nfet_01v8", i, L["mirror"], veg, 0.0, m=M["mirror"])))
    plan.add(operator_node(
        record, "cascode", ["I_BRANCH", "V_EG_CASCODE", "V_N1", "V_FOLD"],
        {"W_CASCODE": lambda r: r.w, "V_BC": lambda r: r.vg},
        lambda i, veg, vn1, vf: opvg(session, "pfet_01v8", i, L["cascode"], veg, vn1, vf,
                                     m=M["cascode"])))
    plan.add(operator_node(
        record, "cascode_bias", ["I_MASTER", "M_MASTER", "V_BC", "VIN"],
        {"W_CASCODE_BIAS": lambda r: r.w},
        lambda i, m, vbc, vin: opw(session, "pfet_01v8", i / m, L["cascode_bias"], vbc, vbc, vin,
                                   vin, m=M["cascode_bias"])))

    # booster: replica, detector, its load and the gain device
    @procedure(inputs=["I_FOLD", "M_FOLD", "M_REPLICA"], outputs=["I_REPLICA"])
    def replica_current(fold, m_fold, m_replica):
        return {"I_REPLICA": fold * m_replica / m_fold}

    plan.add(replica_current)
    plan.add(operator_node(
        record, "replica_lower", ["I_REPLICA", "V_XR"], {"W_REPLICA_LOWER": lambda r: r.w},
        lambda i, vxr: opw(session, "nfet_01v8", i, L["replica"], vxr, vxr, 0.0, 0.0,
                           m=M["replica_lower"])))
    plan.add(operator_node(
        record, "replica_upper", ["I_REPLICA", "V_VBD", "V_XR"],
        {"W_REPLICA_UPPER": lambda r: r.w},
        lambda i, vbd, vxr: opw(session, "nfet_01v8", i, L["replica"], vbd, vbd, vxr, 0.0,
                                m=M["replica_upper"])))
    plan.add(operator_node(
        record, "detector_load", ["I_REPLICA", "V_DD", "VIN"], {"W_LOAD": lambda r: r.w},
        lambda i, vdd, vin: opw(session, "pfet_01v8", i, L["detector_load"], vdd, vdd, vin, vin,
                                m=M["detector_load"])))
    plan.add(operator_node(
        record, "booster_diode", ["I_BOOST", "V_EG_BOOST"], {"W_BOOST": lambda r: r.w},
        lambda i, veg: opvgd(session, "nfet_01v8", i, L["boost"], veg, 0.0, m=M["boost"])))

    @procedure(inputs=["I_SINK", "I_REPLICA"], outputs=["SINK_RATIO"])
    def dead_zone(sink, replica):
        # The sink must take more than the detector's rest current at every corner, so
        # that no standing current reaches the gain device.
        ratio = sink / replica
        if ratio < 1.5:
            raise ValueError(f"booster sink {sink:.3g} A is only {ratio:.2f} times the "
                             f"detector's rest current {replica:.3g} A")
        return {"SINK_RATIO": ratio}

    plan.add(dead_zone)

    # pass finger and the elements around it
    plan.add(operator_node(
        record, "pass_finger", ["I_LOAD", "I_STRING", "N_PASS", "VOUT", "V_PASS_GATE", "VIN"],
        {"W_PASS": lambda r: r.w},
        lambda load, string, n, vout, gate, vin: opw(session, "pfet_01v8", load + string,
                                                     L["pass"], vout, gate, vin, vin, m=n)))

    @procedure(inputs=["VOUT", "I_STRING"], outputs=["L_STRING"])
    def string(voltage, current):
        return {"L_STRING": resistor_length(voltage / current, CORNER, TEMPERATURE)}

    @procedure(inputs=["C_CC", "C_OUT", "C_B"], outputs=["N_CC", "N_OUT", "N_B"])
    def capacitors(cc, cout, cb):
        unit = mim_capacitance(*MIM_UNIT)
        return {"N_CC": max(1, round(cc / unit)), "N_OUT": max(1, round(cout / unit)),
                "N_B": max(1, round(cb / unit))}

    plan.add(string, capacitors)
    return plan, record


def table(values):
    """The sizing table that the schematic and the layout read."""
    L, M = LENGTHS, FINGERS
    i = INPUTS

    def fet(model, w, length, m):
        return {"model": model, "w": round(w, 3), "l": length, "m": int(m)}

    nb = values["W_MASTER"]
    devices = {
        "bias_diode": fet("pfet_01v8", values["W_BIAS"], L["bias_diode"], i["M_BIAS"]),
        "floor_source": fet("pfet_01v8", values["W_BIAS"], L["bias_diode"], i["M_FLOOR"]),
        "limit_source": fet("pfet_01v8", values["W_BIAS"], L["bias_diode"], i["M_LIMIT"]),
        "bias_follower": fet("nfet_01v8", values["W_FOLLOWER"], L["bias_follower"],
                             M["bias_follower"]),
        "load_sense": fet("pfet_01v8", values["W_PASS"], L["pass"], M["sense"]),
        "bias_master": fet("nfet_01v8", nb, L["bias_master"], i["M_MASTER"]),
        "tail": fet("nfet_01v8", nb, L["bias_master"], i["M_TAIL"]),
        "fold_bias": fet("nfet_01v8", nb, L["bias_master"], i["M_FOLD"]),
        "cascode_bias_sink": fet("nfet_01v8", nb, L["bias_master"], M["cascode_bias"]),
        "booster_sink": fet("nfet_01v8", nb, L["bias_master"], i["M_SINK"]),
        "input_sense": fet("nfet_01v8", values["W_INPUT"], L["input"], M["input"]),
        "input_reference": fet("nfet_01v8", values["W_INPUT"], L["input"], M["input"]),
        "fold_diode": fet("pfet_01v8", values["W_FOLD"], L["fold_diode"], i["M_FOLD"]),
        "fold_sense": fet("pfet_01v8", values["W_FOLD"], L["fold_diode"], i["M_FOLD"]),
        "fold_output": fet("pfet_01v8", values["W_FOLD"], L["fold_diode"], i["M_FOLD"]),
        "replica_source": fet("pfet_01v8", values["W_FOLD"], L["fold_diode"], i["M_REPLICA"]),
        "cascode_sense": fet("pfet_01v8", values["W_CASCODE"], L["cascode"], M["cascode"]),
        "cascode_output": fet("pfet_01v8", values["W_CASCODE"], L["cascode"], M["cascode"]),
        "cascode_bias": fet("pfet_01v8", values["W_CASCODE_BIAS"], L["cascode_bias"],
                            M["cascode_bias"]),
        "mirror_diode": fet("nfet_01v8", values["W_MIRROR"], L["mirror"], M["mirror"]),
        "mirror_output": fet("nfet_01v8", values["W_MIRROR"], L["mirror"], M["mirror"]),
        "replica_upper": fet("nfet_01v8", values["W_REPLICA_UPPER"], L["replica"],
                             M["replica_upper"]),
        "replica_lower": fet("nfet_01v8", values["W_REPLICA_LOWER"], L["replica"],
                             M["replica_lower"]),
        "detector": fet("nfet_01v8", values["W_REPLICA_UPPER"], L["replica"],
                        M["replica_upper"]),
        "detector_clamp": fet("nfet_01v8", values["W_REPLICA_LOWER"], L["replica"],
                              M["replica_lower"]),
        "detector_load": fet("pfet_01v8", values["W_LOAD"], L["detector_load"],
                             M["detector_load"]),
        "booster_copy": fet("pfet_01v8", values["W_LOAD"], L["detector_load"],
                            M["detector_load"]),
        "booster_diode": fet("nfet_01v8", values["W_BOOST"], L["boost"], M["boost"]),
        "booster_output": fet("nfet_01v8", values["W_BOOST"], L["boost"], M["booster_gain"]),
        "pass": fet("pfet_01v8", values["W_PASS"], L["pass"], i["N_PASS"]),
    }
    width, length = MIM_UNIT
    return {
        "generator": GENERATOR,
        "note": "generated; do not edit by hand",
        "design_point": {"corner": CORNER, "temperature": TEMPERATURE, "vin": i["VIN"],
                         "load": i["I_LOAD"]},
        "devices": devices,
        "resistors": {
            "bias_resistor": {"model": "res_xhigh_po_0p35",
                              "l": round(values["L_BIAS_RESISTOR"], 2), "m": 1},
            "string": {"model": "res_xhigh_po_0p35", "l": round(values["L_STRING"], 2),
                       "m": 1},
        },
        "capacitors": {
            "compensation": {"model": "cap_mim_m3_1", "w": width, "l": length,
                             "m": values["N_CC"]},
            "output": {"model": "cap_mim_m3_1", "w": width, "l": length, "m": values["N_OUT"]},
            "booster": {"model": "cap_mim_m3_1", "w": width, "l": length, "m": values["N_B"]},
        },
    }


def recheck(record):
    """All operator results of the plan in one plain .op deck, against their targets."""
    devices, targets = [], {}
    for name, result in record.results.items():
        key = name.replace("_", "")
        devices.append(Device(key, result.device, result.w, result.l, result.vd, result.vg,
                              result.vs, result.vb, result.m))
        targets[key] = result.id
    points = simulate(devices, CORNER, TEMPERATURE)
    errors, misses = compare(targets, points)
    return errors, misses, points


def solve():
    started = time.perf_counter()
    session = Session(CORNER, TEMPERATURE)
    loaded = time.perf_counter()
    plan, record = ldo_plan(session)
    values, order = plan.solve()
    finished = time.perf_counter()
    return dict(plan=plan, record=record, values=values, order=order, calls=session.calls,
                load_seconds=loaded - started, solve_seconds=finished - loaded)


def render(solution, errors):
    record, values = solution["record"], solution["values"]
    lines = ["# Error amplifier and regulator design plan", "",
             f"Generated by `{GENERATOR}`. Do not edit by hand.", "",
             f"The plan was evaluated at {CORNER}, {TEMPERATURE:g} C, VIN {INPUTS['VIN']} V and "
             f"{INPUTS['I_LOAD'] * 1e3:g} mA of load. It took {solution['calls']} simulator calls "
             f"and {solution['solve_seconds']:.2f} s after {solution['load_seconds']:.2f} s of "
             "model loading. Table V of Analog Circuits Sizing Using the Fixed Point Iteration "
             "Algorithm with Transistor Compact Models gives 45 iterations and 20 ms for its "
             "folded-cascode graph.", "",
             "## Operator results", "",
             "Each result is run again in one plain ngspice .op deck. The error is the drain "
             "current of that run against the operator's target.", "",
             "| node | operator | device | W (um) | L (um) | fingers | I_D (uA) | V_G (V) | "
             "V_TH (V) | calls | .op error |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, r in record.results.items():
        lines.append(f"| {name} | {r.operator} | {r.device} | {r.w:g} | {r.l:g} | {r.m} | "
                     f"{r.id * 1e6:.4g} | {r.vg:.4f} | {r.vth:.4f} | {r.calls} | "
                     f"{100 * errors[name.replace('_', '')]:+.3f}% |")
    lines += ["", "## Inputs", "", "| parameter | value |", "| --- | --- |"]
    lines += [f"| {name} | {value:g} |" for name, value in INPUTS.items()]
    lines += ["", "## Computed parameters", "", "| parameter | value |", "| --- | --- |"]
    kinds = solution["plan"].kinds()
    lines += [f"| {name} | {values[name]:.6g} |" for name in kinds if kinds[name] != "P_in"]
    lines += ["", "## Evaluation order", "", ", ".join(solution["order"]), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--table", default="design/ldo.sizes.json")
    parser.add_argument("--record", default="doc/ldo_plan.md")
    args = parser.parse_args(argv)
    solution = solve()
    errors, misses, _ = recheck(solution["record"])
    Path(args.table).write_text(json.dumps(table(solution["values"]),
                                           indent=2) + "\n")
    Path(args.record).write_text(render(solution, errors))
    for miss in misses:
        print("miss:", miss, file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
