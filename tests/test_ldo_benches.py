import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from jurycell.spice.library import SPICEINIT, check_corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ldo_benches"
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
BENCHES = ROOT / "build" / "benches"

# An operating point outside this window is the string's second solution, or worse.
LEVEL_LOW = 1.0
LEVEL_HIGH = 1.4

# Both methods give the small-signal loop gain of the same circuit. The bench reads its
# crossing at 10 points a decade, interpolated linearly in frequency, and this file at 100
# a decade in log frequency, so the readings differ by a degree or two at most. 5 deg is a
# sixth of the gap between 30 and 60 deg, and a swapped sense moves a margin by 180 deg.
MARGIN_TOLERANCE = 5.0
# mV, for the same circuit and time steps, so that only the printed digits differ
UNDERSHOOT_TOLERANCE = 0.5
IQ_TOLERANCE = 0.02
# dB; the estimate with the loop opened is exact by superposition
PSRR_TOLERANCE = 3.0

STEP_START = 31e-6
STEP_RAMP = 100e-9
STEP_RISE = 9.9e-3
STEP_LOAD_CAPACITANCE = 1e-15
# the kit's typical MIM density, which every process section here includes
MIM_DENSITY = 2e-15

STARTUP_START = 1e-6
STARTUP_LOW = 1.164
STARTUP_HIGH = 1.236


class CheckError(ValueError):
    """A deck could not be built or run, or its output is missing or garbled."""


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: float
    vdd: float

    def __str__(self):
        return f"{self.process} {self.temperature:g} C, VIN {self.vdd:g} V"


TYPICAL = Corner("tt", 27, 1.5)
FAST_HOT = Corner("ff", 125, 1.95)
SLOW_COLD = Corner("ss", -40, 1.5)


# decks

def bench_body(name, folder=BENCHES):
    """The lines of a netlisted bench between its **.subckt and **.ends comments."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise CheckError(f"no bench netlist {path}; run make netlists benches first")
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("**.subckt")]
    ends = [k for k, line in enumerate(lines) if line.startswith("**.ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise CheckError(f"{path} holds no single **.subckt ... **.ends body")
    return lines[starts[0] + 1:ends[0]]


def template(name):
    return (CASES / f"{name}.cir").read_text().splitlines()


def schematic():
    if not NETLIST.is_file():
        raise CheckError(f"no schematic netlist {NETLIST}; run make netlists first")
    return NETLIST.read_text()


def deck(corner, body, extra=()):
    library = check_corner(corner.process)
    schematic()
    return "\n".join([f"* ldo bench check at {corner}", f".lib {library} {corner.process}",
                      f".temp {corner.temperature:g}", f".param vdd={corner.vdd:g}",
                      f".include {NETLIST}", *extra, *body, ".end", ""])


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    output = run.stdout + run.stderr
    errors = [line for line in output.splitlines()
              if re.match(r"\s*error\b", line, re.I) or "timestep too small" in line.lower()]
    if run.returncode or errors:
        reason = " | ".join(errors[:3]) if errors else output[-1000:]
        raise CheckError(f"ngspice failed in {folder}: {reason}")
    return run.stdout


# figures

def read_figures(text, counts):
    """Each expected 'name = number' line, in order, as many times as expected."""
    found = {name: [] for name in counts}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"(\w+)\s*=(.*)$", line.strip())
        if not match or match.group(1) not in counts:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"line {number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"line {number}: {name} = {text!r} is not finite")
        found[name].append(value)
    for name, count in counts.items():
        if len(found[name]) != count:
            raise CheckError(f"{name} printed {len(found[name])} times, expected {count}")
    return found


def figure(text, name):
    return read_figures(text, {name: 1})[name][0]


def check_level(vout, where):
    if not LEVEL_LOW <= vout <= LEVEL_HIGH:
        raise CheckError(f"VOUT is {vout:.4g} V {where}, outside {LEVEL_LOW} to "
                         f"{LEVEL_HIGH} V, so this is not the regulating operating point")


def read_columns(path):
    """Named columns of a wrdata file written with wr_vecnames."""
    if not Path(path).is_file():
        raise CheckError(f"no table {path}")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    names = lines[0].split() if lines else []
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise CheckError(f"{path} is not a table of numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2 \
            or not np.all(np.isfinite(rows)):
        raise CheckError(f"{path} is not a table of {len(names)} named columns")
    return {name: rows[:, k] for k, name in enumerate(names)}


def read_table(path, columns):
    if not Path(path).is_file() or not Path(path).read_text().strip():
        raise CheckError(f"no table at {path}")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if rows.shape[1] != columns or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise CheckError(f"{path} is not a finite table of {columns} columns")
    return rows.T


# second methods

def phase_margin(frequencies, loop_gain):
    """Margin at the first fall of |T| through 1, with the phase taken from within half a
    turn of zero at the lowest frequency, read in log frequency and log magnitude."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.floor((phase[0] + 180) / 360)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(falls):
        raise CheckError("the loop gain never falls through 1")
    k = falls[0]
    share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
    crossover = math.exp(math.log(frequencies[k]) +
                         share * math.log(frequencies[k + 1] / frequencies[k]))
    return 180 + phase[k] + share * (phase[k + 1] - phase[k]), crossover


def undershoot(times, values, start):
    """Value just before the step less the lowest value from the step on, and its time."""
    after = times >= start
    if not after.any() or after.all():
        raise CheckError(f"the waveform does not span the step at {start:g} s")
    lowest = np.argmin(np.where(after, values, np.inf))
    return values[~after][-1] - values[lowest], times[lowest]


def load_charge(time):
    """Charge the load draws above its 0.1 mA from the step's start to time."""
    elapsed = max(0.0, time - STEP_START)
    if elapsed <= STEP_RAMP:
        return STEP_RISE * elapsed ** 2 / (2 * STEP_RAMP)
    return STEP_RISE * (elapsed - STEP_RAMP / 2)


def output_capacitance(netlist_text):
    match = re.search(r"^XCoutput\s.*sky130_fd_pr__cap_mim_m3_1\b(.*)$", netlist_text,
                      re.M | re.I)
    if not match:
        raise CheckError("the ldo netlist holds no XCoutput MIM capacitor")
    sizes = dict(re.findall(r"\b(W|L|m)=([0-9.e+-]+)", match.group(1)))
    if set(sizes) != {"W", "L", "m"}:
        raise CheckError(f"XCoutput gives no W, L and m: {match.group(0)}")
    return MIM_DENSITY * float(sizes["W"]) * float(sizes["L"]) * float(sizes["m"])


def subcircuits(netlist_text):
    found, current = {}, None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and current is not None:
            found[current][1][-1] += [words[0][1:], *words[1:]]
        elif words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([port.lower() for port in words[2:]], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def supply_branches(netlist_text, top="ldo", supply="vin", path="xdut"):
    """Current vectors of the pfets whose source is the supply, through the hierarchy.

    Any other element on the supply is refused, since the sum would miss its current. A
    pfet with only its body there passes junction leakage alone and is left out.
    """
    cells = subcircuits(netlist_text)
    if top not in cells:
        raise CheckError(f"the netlist holds no subcircuit {top}")
    found = []

    def walk(cell, net, prefix):
        for words in cells[cell][1]:
            models = [k for k, word in enumerate(words[1:], 1)
                      if word.lower() in cells or word.startswith("sky130_fd_pr__")]
            if not models:
                raise CheckError(f"cannot read the element {' '.join(words)} in {cell}")
            nodes = [node.lower() for node in words[1:models[0]]]
            model, here = words[models[0]].lower(), f"{prefix}.{words[0].lower()}"
            if net not in nodes:
                continue
            if model in cells:
                for port, node in zip(cells[model][0], nodes):
                    if node == net:
                        walk(model, port, here)
            elif model == "sky130_fd_pr__pfet_01v8" and nodes[2:] == [net, net] \
                    and net not in nodes[:2]:
                found.append(f"@m.{here}.msky130_fd_pr__pfet_01v8[id]")
            elif not (model == "sky130_fd_pr__pfet_01v8" and nodes.index(net) == 3):
                raise CheckError(f"{words[0]} in {cell} meets {net} where the branch sum "
                                 "does not count it")

    walk(top, supply, path)
    if not found:
        raise CheckError(f"no pfet of {top} has its source on {supply}")
    return found


def settled_from(times, values, low, high, start):
    """Scanning forward, the first time from start after which values stay inside, and
    the time step that led to it."""
    entered = None
    for k in range(len(times)):
        if times[k] < start:
            continue
        if low <= values[k] <= high:
            if entered is None:
                entered = k
        else:
            entered = None
    if entered is None:
        raise CheckError(f"the waveform ends outside {low} to {high}")
    step = times[entered] - times[entered - 1] if entered else 0.0
    return times[entered] - start, step


def printed_resolution(value, digits=4):
    """Half a unit in the last place of a figure printed with %.4g."""
    return 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - digits + 1)


def psrr_db(supply_gain, loop_gain):
    return -20 * math.log10(abs(supply_gain / (1 + loop_gain)))


# comparisons

def margins_agree(bench, second):
    return abs(bench - second) <= MARGIN_TOLERANCE


def undershoots_agree(bench, second):
    return abs(bench - second) <= UNDERSHOOT_TOLERANCE


def within_bound(undershoot_mv, bound_mv):
    return 0 < undershoot_mv <= bound_mv


def currents_agree(bench, second):
    return abs(bench - second) <= IQ_TOLERANCE * abs(second)


def rejections_agree(bench, second):
    return abs(bench - second) <= PSRR_TOLERANCE


def startups_agree(bench_us, second, step):
    return abs(1e-6 * bench_us - second) <= step + 1e-6 * printed_resolution(bench_us)


# runs

@dataclass
class Run:
    folder: Path
    future: object

    def wait(self):
        """The run's printed output, once it has finished, or its error."""
        return self.future.result()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every simulation of this file, started together, one thread each."""
    folder = tmp_path_factory.mktemp("ldo_benches")
    branches = supply_branches(schematic())
    decks = {
        "loop_bench": deck(TYPICAL, bench_body("loop")),
        "loop_light": deck(TYPICAL, template("loop_break"), [".param iload=100u cload=1f"]),
        "loop_no_load_cmax": deck(TYPICAL, template("loop_break"),
                                  [".param iload=0 cload=100p"]),
        "step_bench": deck(FAST_HOT, bench_body("step")),
        "undershoot": deck(FAST_HOT, template("undershoot")),
        "dc_bench": deck(FAST_HOT, bench_body("dc")),
        "iq": deck(FAST_HOT, template("iq"), [".save v(vout) " + " ".join(branches)]),
        "startup_bench": deck(SLOW_COLD, bench_body("startup")),
    }
    with ThreadPoolExecutor(max_workers=min(len(decks), os.cpu_count() or 1)) as pool:
        return {name: Run(folder / name, pool.submit(simulate, text, folder / name))
                for name, text in decks.items()}


# parser

CHATTER = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
crossover           =  1.506028e+05
supply              =  -2.398006e-05 from=  2.800000e-05 to=  2.990363e-05
"""


def test_figures_are_read_among_the_simulator_chatter():
    text = CHATTER + "psrr_1k_db = 50.7911\niq_ua = 23.9801\npsrr_1k_db = 51.0359\n"
    assert read_figures(text, {"iq_ua": 1, "psrr_1k_db": 2}) == {
        "iq_ua": [23.9801], "psrr_1k_db": [50.7911, 51.0359]}


@pytest.mark.parametrize("text", ["", "iq_ua = 23.98\n", "psrr_1k_db = 50.79\n",
                                  "psrr_1k_db = 50.79\npsrr_1k_db = 51.03\n"
                                  "psrr_1k_db = 51.03\n"])
def test_missing_or_extra_figure_line_is_refused(text):
    with pytest.raises(CheckError):
        read_figures(CHATTER + text, {"iq_ua": 1, "psrr_1k_db": 2})


@pytest.mark.parametrize("line", ["iq_ua = ", "iq_ua = 23.9x", "iq_ua = 23.9 24.0",
                                  "iq_ua = nan", "iq_ua = inf", "iq_ua = 23,9",
                                  "iq_ua = operating_point_off_the_rails"])
def test_garbled_figure_is_refused(line):
    with pytest.raises(CheckError):
        figure(CHATTER + line + "\n", "iq_ua")


@pytest.mark.parametrize("text", [None, "", " 1e-9 1.2\n", " 1e-9 1.2\n 2e-9 1.2x\n",
                                  " 1e-9 1.2\n 2e-9 nan\n", " 1e-9 1.2\n 2e-9\n"])
def test_missing_or_garbled_waveform_is_refused(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError):
        read_table(path, 2)
    if text is not None:
        path.write_text(" time v(vout)\n" + text)
    with pytest.raises(CheckError):
        read_columns(path)


# deck building

def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        deck(Corner("nokit", 27, 1.5), [])


def test_missing_bench_netlist_is_refused(tmp_path):
    with pytest.raises(CheckError, match="make netlists benches"):
        bench_body("loop", tmp_path)


def test_bench_body_drops_the_cell_copies():
    body = bench_body("dc")
    assert any(line.startswith("xdut ") for line in body)
    assert not any(line.lower().startswith(".subckt") for line in body)


@pytest.mark.parametrize("vout", [0.999, 1.401, -17.0])
def test_operating_point_off_the_window_is_refused(vout):
    with pytest.raises(CheckError):
        check_level(vout, "at the test")


# phase margin

def two_pole_loop(first_pole=1e3, crossover=1e6):
    """A loop gain with its second pole at its crossover, where |T| is exactly 1, so its
    margin is 135 deg less the first pole's phase there."""
    frequencies = np.logspace(1, 9, 801)
    s = 2j * math.pi * frequencies
    gain = math.sqrt(2 * (1 + (crossover / first_pole) ** 2))
    loop = gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * crossover)))
    return frequencies, loop, 135 - math.degrees(math.atan(crossover / first_pole))


def test_margin_of_a_two_pole_loop():
    frequencies, loop, expected = two_pole_loop()
    margin, crossover = phase_margin(frequencies, loop)
    assert margin == pytest.approx(expected, abs=0.05)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_swapped_sense_moves_the_margin_by_half_a_turn():
    frequencies, loop, expected = two_pole_loop()
    margin, _ = phase_margin(frequencies, -loop)
    assert abs(margin - expected) == pytest.approx(180, abs=0.05)
    assert not margins_agree(expected, margin)


def test_loop_gain_below_unity_is_refused():
    frequencies, loop, _ = two_pole_loop()
    with pytest.raises(CheckError):
        phase_margin(frequencies, loop / 1e6)


def test_margin_difference_just_past_the_tolerance_fails():
    assert margins_agree(60.0, 60.0 + 0.99 * MARGIN_TOLERANCE)
    assert not margins_agree(60.0, 60.0 + 1.01 * MARGIN_TOLERANCE)
    assert not margins_agree(60.0, 30.0)


# undershoot

def dip(depth, low_time=STEP_START + 20e-9):
    times = np.arange(STEP_START - 3e-6, STEP_START + 3e-6, 1e-9)
    values = 1.2 - depth * np.exp(-((times - low_time) / 20e-9) ** 2) * (times >= STEP_START)
    return times, values


def test_undershoot_of_a_dip():
    value, low = undershoot(*dip(0.150), STEP_START)
    assert value == pytest.approx(0.150, abs=1e-6)
    assert low == pytest.approx(STEP_START + 20e-9, abs=1e-9)


def test_a_rise_gives_no_undershoot_and_fails_the_bound():
    value, _ = undershoot(*dip(-0.050), STEP_START)
    assert abs(value) < 1e-9
    assert not within_bound(1e3 * value, 300.0)


def test_load_charge_of_the_ramp():
    assert load_charge(STEP_START) == 0
    assert load_charge(STEP_START + STEP_RAMP) == pytest.approx(STEP_RISE * STEP_RAMP / 2)
    assert load_charge(STEP_START + 2 * STEP_RAMP) == pytest.approx(1.5 * STEP_RISE * STEP_RAMP)


def test_undershoot_just_past_each_limit_fails():
    assert undershoots_agree(167.5, 167.5 + 0.99 * UNDERSHOOT_TOLERANCE)
    assert not undershoots_agree(167.5, 167.5 + 1.01 * UNDERSHOOT_TOLERANCE)
    assert not undershoots_agree(2 * 167.5, 167.5)
    assert within_bound(300.0, 300.0)
    assert not within_bound(300.3, 300.0)
    assert not within_bound(0.0, 300.0)


def test_output_capacitance_is_read_from_the_netlist():
    text = "XCoutput VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=22\n"
    assert output_capacitance(text) == pytest.approx(39.6e-12)
    with pytest.raises(CheckError):
        output_capacitance(text.replace("XCoutput", "XCother"))


# iq

def test_supply_branches_of_the_schematic():
    branches = supply_branches(schematic())
    names = {re.search(r"\.(xm\w+)\.m", branch).group(1) for branch in branches}
    assert len(branches) == len(names) == 11
    assert "@m.xdut.xmpass.msky130_fd_pr__pfet_01v8[id]" in branches
    assert {"xmfold_diode", "xmcascode_bias", "xmbooster_copy"} <= names
    assert not {"xmload_sense", "xmcascode_output"} & names


@pytest.mark.parametrize("line", [
    "Rleak VIN GATE sky130_fd_pr__res_xhigh_po_0p35 L=10",
    "XMwrong VIN GATE VOUT VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1",
    "XMreversed VIN GATE VOUT VIN sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1",
])
def test_branch_the_sum_would_miss_is_refused(line):
    text = schematic().replace("XCoutput ", f"{line}\nXCoutput ", 1)
    with pytest.raises(CheckError):
        supply_branches(text)


def test_iq_difference_just_past_the_tolerance_fails():
    assert currents_agree(24.0 * (1 + 0.99 * IQ_TOLERANCE), 24.0)
    assert not currents_agree(24.0 * (1 + 1.01 * IQ_TOLERANCE), 24.0)
    assert not currents_agree(-24.0, 24.0)


# psrr

def test_psrr_of_a_known_loop():
    # a supply gain of 10 under a loop gain of 999 gives 1/100, which is 40 dB
    assert psrr_db(10.0, 999.0) == pytest.approx(40.0)


def test_psrr_difference_just_past_the_tolerance_fails():
    assert rejections_agree(50.0, 50.0 - 0.99 * PSRR_TOLERANCE)
    assert not rejections_agree(50.0, 50.0 - 1.01 * PSRR_TOLERANCE)


# start-up

def test_forward_scan_takes_the_last_entry():
    times = np.arange(0, 31e-6, 5e-9)
    values = np.interp(times, [0, 1e-6, 3e-6, 4e-6, 5e-6, 31e-6], [0, 0, 1.2, 1.25, 1.2, 1.2])
    settled, step = settled_from(times, values, STARTUP_LOW, STARTUP_HIGH, STARTUP_START)
    # down through 1.236 V on the way from 1.25 V at 4 us to 1.2 V at 5 us
    assert settled == pytest.approx(4.28e-6 - STARTUP_START, abs=5e-9)
    assert step == pytest.approx(5e-9)


def test_waveform_ending_outside_is_refused():
    times = np.arange(0, 31e-6, 5e-9)
    with pytest.raises(CheckError):
        settled_from(times, np.full(len(times), 1.1), STARTUP_LOW, STARTUP_HIGH, STARTUP_START)


def test_startup_difference_just_past_one_step_fails():
    step, bench_us = 5e-9, 4.101
    slack = step + 1e-6 * printed_resolution(bench_us)
    assert startups_agree(bench_us, 1e-6 * bench_us + 0.99 * slack, step)
    assert not startups_agree(bench_us, 1e-6 * bench_us + 1.01 * slack, step)
    assert not startups_agree(bench_us, 2e-6 * bench_us, step)


# benches against second methods

@pytest.mark.parametrize("name, run", [("pm_light_deg", "loop_light"),
                                       ("pm_no_load_cmax_deg", "loop_no_load_cmax")])
def test_phase_margin_matches_a_loop_broken_at_sense(runs, name, run):
    bench = figure(runs["loop_bench"].wait(), name)
    check_level(figure(runs[run].wait(), "vout_op"), f"in the {run} deck")
    frequency, real, imaginary = read_table(runs[run].folder / "loop_gain.txt", 3)
    second, crossover = phase_margin(frequency, real + 1j * imaginary)
    print(f"{name} at {TYPICAL}: bench {bench:.2f} deg, loop broken at SENSE "
          f"{second:.2f} deg (crossover {crossover / 1e3:.0f} kHz), "
          f"difference {bench - second:+.2f} deg")
    assert margins_agree(bench, second), (bench, second)


def test_undershoot_matches_the_waveform_and_the_capacitor_bound(runs):
    bench = figure(runs["step_bench"].wait(), "undershoot_mv")
    runs["undershoot"].wait()
    times, values = read_table(runs["undershoot"].folder / "undershoot.txt", 2)
    check_level(values[times < STEP_START][-1], "just before the step")
    second, low = undershoot(times, values, STEP_START)
    capacitance = output_capacitance(schematic()) + STEP_LOAD_CAPACITANCE
    # If the pass device gave nothing above its 0.1 mA until the low, C_OUT and the load's
    # capacitance alone would give up the load's added charge, so the drop is at most that.
    bound = load_charge(low) / capacitance
    print(f"undershoot_mv at {FAST_HOT}: bench {bench:.3f} mV, waveform {1e3 * second:.3f} mV, "
          f"difference {bench - 1e3 * second:+.4f} mV; low at {1e9 * (low - STEP_START):.1f} ns "
          f"after the step, bound {1e3 * bound:.0f} mV for {1e12 * capacitance:.1f} pF")
    assert undershoots_agree(bench, 1e3 * second), (bench, 1e3 * second)
    assert within_bound(bench, 1e3 * bound), (bench, 1e3 * bound)


def test_iq_matches_the_branch_currents(runs):
    bench = figure(runs["dc_bench"].wait(), "iq_ua")
    runs["iq"].wait()
    columns = read_columns(runs["iq"].folder / "iq.txt")
    check_level(columns["vout"][-1], "at the end of the power-up run")
    branches = supply_branches(schematic())
    missing = [name for name in branches if name not in columns]
    if missing:
        raise CheckError(f"iq.txt lacks {', '.join(missing)}")
    second = 1e6 * sum(columns[name][-1] for name in branches)
    print(f"iq_ua at {FAST_HOT}: bench {bench:.3f} uA, {len(branches)} branches "
          f"{second:.3f} uA, difference {100 * (bench - second) / second:+.3f}%")
    assert currents_agree(bench, second), (bench, second)


def loop_at_1k(output):
    check_level(figure(output, "vout_op"), "in the loop deck")
    return complex(figure(output, "loop_1k_real"), figure(output, "loop_1k_imag"))


def test_psrr_matches_the_loop_opened_supply_gain(runs):
    bench = read_figures(runs["loop_bench"].wait(), {"psrr_1k_db": 2})["psrr_1k_db"][0]
    output = runs["loop_light"].wait()
    supply = complex(figure(output, "open_real"), figure(output, "open_imag"))
    second = psrr_db(supply, loop_at_1k(output))
    print(f"psrr_1k_db at 0.1 mA, {TYPICAL}: bench {bench:.2f} dB, supply gain with SENSE "
          f"held over 1 + T {second:.2f} dB, difference {bench - second:+.2f} dB")
    assert rejections_agree(bench, second), (bench, second)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss: at 0.1 mA, tt 27 C, VIN 1.5 V the gate-held supply gain (18.9) over "
    "1 + T(1 kHz) gives 28.3 dB against the bench's 50.8 dB, since the amplifier's output "
    "follows VIN and the held gate leaves that out"))
def test_psrr_matches_the_gate_held_estimate(runs):
    bench = read_figures(runs["loop_bench"].wait(), {"psrr_1k_db": 2})["psrr_1k_db"][0]
    output = runs["loop_light"].wait()
    if not figure(output, "held_gate") < 1e-9:
        raise CheckError("the 1 TF capacitor does not hold the gate")
    supply = complex(figure(output, "held_real"), figure(output, "held_imag"))
    second = psrr_db(supply, loop_at_1k(output))
    print(f"psrr_1k_db at 0.1 mA, {TYPICAL}: bench {bench:.2f} dB, gate-held supply gain "
          f"{abs(supply):.3g} over 1 + T {second:.2f} dB, difference {bench - second:+.2f} dB")
    assert rejections_agree(bench, second), (bench, second)


def test_startup_matches_a_forward_scan(runs):
    run = runs["startup_bench"]
    run.wait()
    measured = subprocess.run([sys.executable, "-m", "jurycell.measure", "startup",
                               "--folder", str(run.folder)], cwd=ROOT, capture_output=True,
                              text=True)
    assert measured.returncode == 0, measured.stderr
    bench = figure(measured.stdout, "startup_us")
    times, values = read_table(run.folder / "startup.txt", 2)
    second, step = settled_from(times, values, STARTUP_LOW, STARTUP_HIGH, STARTUP_START)
    print(f"startup_us at {SLOW_COLD}: bench {bench:.4g} us, forward scan "
          f"{1e6 * second:.4f} us, difference {bench - 1e6 * second:+.4f} us, "
          f"time step {1e9 * step:.2f} ns")
    assert startups_agree(bench, second, step), (bench, second, step)
