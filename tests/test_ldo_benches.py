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

from jurycell import measure
from jurycell.benches import probe
from jurycell.benches.deck import BenchError
from jurycell.spice.library import SPICEINIT, check_corner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ldo_benches"
REVIEW_CASES = ROOT / "tests" / "cases" / "transient_review"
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
EXCURSION_TOLERANCE = 0.5
IQ_TOLERANCE = 0.02
# dB; the estimate with the loop opened is exact by superposition
PSRR_TOLERANCE = 3.0

STEP_START = 31e-6
STEP_RAMP = 100e-9
STEP_RISE = 9.9e-3
STEP_LOAD_CAPACITANCE = 1e-15
RELEASE_START = 40e-6
RELEASE_END = 46e-6
RELEASE_FALL = 10e-3
TRAIN_START = 31e-6
# the combination that train.cir runs, and the eight that the bench prints
TRAIN_CASE = ("0", "5e-7", "100p")
TRAIN_CASES = 8
# the plan's settling band and row, and a mirror node at rest moves by less than this
RECOVERY_BAND = 6e-3
RECOVERY_LIMIT = 5e-6
REST_TOLERANCE = 0.02
# a dip counts 20 mV below the settled level, parted from the last by a 20 mV rise
DIP_DEPTH = 0.02
DIP_REBOUND = 0.02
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
    try:
        return probe.bench_body(Path(folder) / f"{name}.spice")
    except BenchError as error:
        raise CheckError(str(error)) from None


def template(name, folder=CASES):
    return (folder / f"{name}.cir").read_text().splitlines()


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


def overshoot(times, values, start, end):
    """Highest value from start to end less the value 10 ns before start, and its time."""
    inside = (times >= start) & (times <= end)
    if not inside.any() or times[0] > start - 10e-9:
        raise CheckError(f"the waveform does not span {start:g} to {end:g} s")
    highest = np.argmax(np.where(inside, values, -np.inf))
    return values[highest] - np.interp(start - 10e-9, times, values), times[highest]


def released_charge(time):
    """Charge the load stops drawing from the release's start to time."""
    elapsed = max(0.0, time - RELEASE_START)
    if elapsed <= STEP_RAMP:
        return RELEASE_FALL * elapsed ** 2 / (2 * STEP_RAMP)
    return RELEASE_FALL * (elapsed - STEP_RAMP / 2)


def train_cases(text):
    """The bench's deviation of each train, keyed by low current, period and capacitance."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("train at "):
            continue
        match = re.fullmatch(r"train at (\S+) A,? period (\S+) s,? (\S+): (\S+) mV", line.strip())
        if not match:
            raise CheckError(f"cannot read the train line {line!r}")
        try:
            found[match.group(1, 2, 3)] = float(match.group(4))
        except ValueError:
            raise CheckError(f"not a number in the train line {line!r}") from None
    if len(found) != TRAIN_CASES:
        raise CheckError(f"the bench printed {len(found)} trains, expected {TRAIN_CASES}")
    return found


def train_deviation(times, values, start, end):
    """Largest distance from the value 10 ns before start, from start to end."""
    inside = (times >= start) & (times <= end)
    if not inside.any() or times[0] > start - 10e-9:
        raise CheckError(f"the waveform does not span {start:g} to {end:g} s")
    level = np.interp(start - 10e-9, times, values)
    return np.max(np.abs(values[inside] - level)), level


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


def excursions_agree(bench, second):
    return abs(bench - second) <= EXCURSION_TOLERANCE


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
        "train": deck(FAST_HOT, template("train")),
        "release_review": deck(FAST_HOT, template("release", REVIEW_CASES)),
        "step_review": deck(FAST_HOT, template("step_dips", REVIEW_CASES)),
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
    assert excursions_agree(167.5, 167.5 + 0.99 * EXCURSION_TOLERANCE)
    assert not excursions_agree(167.5, 167.5 + 1.01 * EXCURSION_TOLERANCE)
    assert not excursions_agree(2 * 167.5, 167.5)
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
    assert excursions_agree(bench, 1e3 * second), (bench, 1e3 * second)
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


def test_overshoot_matches_the_waveform_and_the_release_bound(runs):
    bench = figure(runs["step_bench"].wait(), "overshoot_mv")
    run = runs["release_review"]
    run.wait()
    columns = read_columns(run.folder / "release_1f.txt")
    times, vout = columns["time"], columns["v(vout)"]
    check_level(np.interp(RELEASE_START - 10e-9, times, vout), "just before the release")
    second, peak = overshoot(times, vout, RELEASE_START, RELEASE_END)
    capacitance = output_capacitance(schematic()) + STEP_LOAD_CAPACITANCE
    # Had the pass current stayed at 10 mA, all the charge that the load stopped drawing
    # would have gone onto C_OUT and the load's capacitance, so the rise is at most that.
    bound = released_charge(peak) / capacitance
    print(f"overshoot_mv at {FAST_HOT}: bench {bench:.3f} mV, waveform {1e3 * second:.3f} mV, "
          f"difference {bench - 1e3 * second:+.4f} mV; peak at "
          f"{1e9 * (peak - RELEASE_START):.1f} ns after the release, bound {1e3 * bound:.0f} mV")
    assert excursions_agree(bench, 1e3 * second), (bench, 1e3 * second)
    assert within_bound(bench, 1e3 * bound), (bench, 1e3 * bound)


def test_train_matches_the_waveform_and_the_worst_of_the_eight(runs):
    output = runs["step_bench"].wait()
    bench = figure(output, "train_mv")
    cases = train_cases(output)
    run = runs["train"]
    run.wait()
    times, values = read_table(run.folder / "train.txt", 2)
    end = TRAIN_START + 10 * float(TRAIN_CASE[1])
    second, level = train_deviation(times, values, TRAIN_START, end)
    check_level(level, "before the train")
    print(f"train at {FAST_HOT}: bench {cases[TRAIN_CASE]:.3f} mV for low {TRAIN_CASE[0]} A, "
          f"period {TRAIN_CASE[1]} s, {TRAIN_CASE[2]}; waveform {1e3 * second:.3f} mV; "
          f"train_mv {bench:.3f} mV, largest of the eight {max(cases.values()):.3f} mV")
    assert excursions_agree(cases[TRAIN_CASE], 1e3 * second), (cases[TRAIN_CASE], second)
    assert bench == pytest.approx(max(cases.values()), abs=1e-3)


def test_release_of_a_fall_gives_a_negative_overshoot():
    times = np.array([39.9e-6, 39.99e-6, 40.1e-6, 41e-6])
    value, _ = overshoot(times, np.array([1.2, 1.2, 1.15, 1.19]), RELEASE_START, RELEASE_END)
    assert value == pytest.approx(-0.01)
    assert not within_bound(1e3 * value, 100)
    value, peak = overshoot(times, np.array([1.2, 1.2, 1.45, 1.3]), RELEASE_START, RELEASE_END)
    assert value == pytest.approx(0.25) and peak == 40.1e-6


def test_released_charge_of_the_ramp():
    assert released_charge(RELEASE_START + STEP_RAMP) == pytest.approx(0.5e-9)
    assert released_charge(RELEASE_START + 1e-6) == pytest.approx(9.5e-9)
    assert released_charge(RELEASE_START - 1e-6) == 0


@pytest.mark.parametrize("text, reason", [
    ("train at 0 A period 1e-6 s 1f: 12.5 mV\n", "expected 8"),
    ("train at 0 A period 1e-6 s 1f: abc mV\n", "not a number"),
    ("train at 0 A period 1e-6 1f: 12.5 mV\n", "cannot read"),
])
def test_garbled_or_missing_train_lines_are_refused(text, reason):
    with pytest.raises(CheckError, match=reason):
        train_cases(text)


def test_train_deviation_takes_either_sign():
    times = np.array([30.9e-6, 30.99e-6, 31.2e-6, 31.5e-6, 32e-6])
    above, _ = train_deviation(times, np.array([1.2, 1.2, 1.1, 1.5, 1.2]), TRAIN_START, 32e-6)
    below, _ = train_deviation(times, np.array([1.2, 1.2, 1.5, 0.8, 1.2]), TRAIN_START, 32e-6)
    assert above == pytest.approx(0.3) and below == pytest.approx(0.4)


# cases of the review of transient paths in both directions

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (DR15): after a 10 to 0 mA release at ff, 125 C, VIN 1.95 V the dead-zone "
    "booster fires while VOUT falls back from above 1.2 V (bx up 278 and 289 mV), and VOUT "
    "comes back within 6 mV after 8.3 and 9.6 us with 0 and 100 pF"))
@pytest.mark.parametrize("capacitance", ["1f", "100p"])
def test_release_recovers_with_the_booster_at_rest(runs, capacitance):
    run = runs["release_review"]
    no_load = figure(run.wait(), "no_load")
    check_level(no_load, "at no load")
    columns = read_columns(run.folder / f"release_{capacitance}.txt")
    times, vout = columns["time"], columns["v(vout)"]
    mirror = columns["v(xdut.xamplifier.bx)"]
    check_level(np.interp(RELEASE_START - 10e-9, times, vout), "just before the release")
    recovery = measure.settling_time(list(times), list(vout), no_load, RECOVERY_BAND,
                                     RELEASE_START)
    begin, end = measure.falling_window(list(times), list(vout), RELEASE_START, 1.2)
    rest = np.interp(RELEASE_START - 10e-9, times, mirror)
    departure = measure.largest_departure(list(times), list(mirror), rest, begin, end)
    print(f"release with {capacitance} at {FAST_HOT}: back within 6 mV of {no_load:.4f} V "
          f"after {1e6 * recovery:.2f} us; bx from {rest:.4f} V moves {1e3 * departure:.1f} mV "
          f"between the peak at {1e6 * (begin - RELEASE_START):.3f} us and "
          f"{1e6 * (end - RELEASE_START):.3f} us after the release")
    assert recovery <= RECOVERY_LIMIT, recovery
    assert departure <= REST_TOLERANCE, departure


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (DR16): a 0.1 to 10 mA step with 100 pF at ff, 125 C, VIN 1.95 V dips twice "
    "(1.017 V at 26 ns, 1.081 V at 100 ns), since the dead-zone booster overcorrects"))
def test_step_dips_once(runs):
    run = runs["step_review"]
    run.wait()
    times, vout = read_table(run.folder / "step_dips.txt", 2)
    level = np.interp(39.9e-6, times, vout)
    check_level(level, "at 10 mA")
    found = measure.dips(list(times), list(vout), STEP_START, level, DIP_DEPTH, DIP_REBOUND)
    print(f"step with 100 pF at {FAST_HOT}: settled at {level:.4f} V, dips "
          + ", ".join(f"{value:.4f} V at {1e9 * (time - STEP_START):.0f} ns"
                      for time, value in found))
    assert len(found) == 1, found
