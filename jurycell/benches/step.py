import re
from dataclasses import dataclass
from pathlib import Path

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
                 "tail_current": ("tail", "nfet_01v8", "id")}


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
    """Values of the transistor-level regulator at 0.1 mA that the model takes over."""
    corner: str
    vin: float
    vout: float
    transconductance: float
    fold_current: float
    detector_current: float
    tail_current: float

    @property
    def tail_ratio(self):
        """Tail current over the detector's rest current.

        booster_sink is the tail's twin on the same bias, so this is the sink ratio
        that the transistors set, less the copy's own gain.
        """
        return self.tail_current / self.detector_current


def design_point_deck(corner, vin, netlist=NETLIST, library=None):
    """Deck that powers the regulator up at 0.1 mA and echoes VOUT and the probed values.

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
    lines = [
        f"regulator at {DESIGN_LOAD * 1e3:g} mA, {process} at {temperature:g} C, "
        f"VIN {vin:g} V",
        f".lib {path} {process}",
        f".temp {temperature:g}",
        f".include {Path(netlist).resolve()}",
        f"vin vin 0 pwl(0 0 1u {vin:g})",
        "vref vref 0 1.2",
        "xdut vin vout vout vref 0 ldo",
        "* the load tapers below 0.6 V so that no solution far below ground can carry it",
        f"bload vout 0 i = {DESIGN_LOAD:g}*min(1, max(0, v(vout)/0.6))",
        f".save v(vout) {' '.join(probes.values())}",
        ".control",
        'echo "mode $ngbehavior"',
        f"tran 10n {POWER_UP * 1e6:g}u uic",
        "let last = length(time) - 1",
        f"meas tran early find v(vout) at={(POWER_UP - 1e-6) * 1e6:g}u",
        "let final_vout = v(vout)[last]",
        'echo "point vout $&final_vout"',
        'echo "point early $&early"',
    ]
    for key, probe in probes.items():
        lines += [f"let {key} = {probe}[last]", f'echo "point {key} $&{key}"']
    return "\n".join(lines + [".endc", ".end", ""])


def design_point(corner, vin, netlist=NETLIST):
    """VOUT, gm_ea, the folding current and the detector current at 0.1 mA after power-up."""
    output = run_batch(design_point_deck(corner, vin, netlist), f"{corner}.spice")
    found = {key: float(value)
             for key, value in re.findall(r"^point (\w+) (\S+)", output, re.M)}
    return accepted_point(corner, vin, found)


def accepted_point(corner, vin, found):
    """The design point of echoed values, refused unless VOUT is in its window and settled."""
    missing = {"vout", "early", *DESIGN_PROBES} - set(found)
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
    return DesignPoint(corner, vin, found["vout"], found["transconductance"],
                       abs(found["fold_current"]), abs(found["detector_current"]),
                       abs(found["tail_current"]))
