import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from jurycell import measure
from jurycell.benches.deck import BenchError
from jurycell.benches import probe as probe_module
from jurycell.benches.probe import (CASES, ROWS, capacitors_on, capacitors_to_sense,
                                    loop_figures, split_gate)
from jurycell.spice.library import SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "ldo.spice"
PLANTED = ROOT / "tests" / "faults" / "probe" / "compensation_on_output.patch"
STUDY = ROOT / "tests" / "cases" / "study" / "combo_4"

# the plan's tolerances between the two probes at 10 mA, and its margin
MARGIN_AGREEMENT = 0.5
CROSSOVER_AGREEMENT = 0.02
MARGIN_LIMIT = 45.0
# a probe that misses a loop reads a crossover at least this much below the true one
BLIND_RATIO = 2.0
# dip spacing against the crossover's period, for a design that rings
RINGING_AGREEMENT = 0.25
DIP_DEPTH = 0.02
DIP_REBOUND = 0.02
STEP_START = 31e-6
STEP_END = 33e-6



def corners():
    return {"tt": ("tt", 27, 1.5), "ff_hot": ("ff", 125, 1.95)}


def run_loop(netlist_text, corner, probe, folder):
    return probe_module.run_loop(netlist_text, *corners()[corner], probe, folder)


def schematic():
    if not NETLIST.is_file():
        raise BenchError(f"no schematic netlist {NETLIST}; run make netlists first")
    return NETLIST.read_text()


def planted(folder):
    """The schematic netlist with CC's plate back on VOUT, by the planted patch."""
    if not shutil.which("patch"):
        raise BenchError("the patch command is missing")
    return apply_patch(schematic(), PLANTED.read_text(), folder)


def apply_patch(text, patch, folder):
    work = Path(folder) / "planted"
    (work / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    (work / "build" / "netlist" / "ldo.spice").write_text(text)
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-F", "0"], cwd=work,
                          input=patch, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"the planted patch does not apply: {done.stdout}{done.stderr}")
    return (work / "build" / "netlist" / "ldo.spice").read_text()


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("two_probe")
    jobs = {}
    for corner in corners():
        for probe in ("sense", "gate"):
            jobs[("design", corner, probe)] = (schematic(), corner, probe)
    for probe in ("sense", "gate"):
        jobs[("planted", "ff_hot", probe)] = (planted(folder / probe), "ff_hot", probe)
    study = capacitors_to_sense((STUDY / "ldo.spice").read_text())
    jobs[("study", "ff_hot", "sense")] = (study, "ff_hot", "sense")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = {key: pool.submit(run_loop, *job, folder / "_".join(key))
                   for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def test_no_capacitor_joins_vout_but_to_ground(tmp_path):
    assert capacitors_on(schematic(), "VOUT") == []
    assert len(capacitors_on(planted(tmp_path), "VOUT")) == 1


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("capacitance", ["1f", "100p"])
def test_gate_probe_reads_the_sense_margin_at_10_mA(loops, corner, capacitance):
    sense = loops[("design", corner, "sense")][(capacitance, "10m")]
    gate = loops[("design", corner, "gate")][(capacitance, "10m")]
    assert gate[1] == pytest.approx(sense[1], abs=MARGIN_AGREEMENT)
    assert gate[0] == pytest.approx(sense[0], rel=CROSSOVER_AGREEMENT)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("case", [("1f", "0"), ("100p", "0"), ("1f", "100u"), ("100p", "100u")])
def test_both_probes_keep_45_deg_at_light_load(loops, corner, case):
    for probe in ("sense", "gate"):
        assert loops[("design", corner, probe)][case][1] >= MARGIN_LIMIT, probe


@pytest.mark.parametrize("capacitance", ["1f", "100p"])
def test_planted_compensation_on_output_is_seen(loops, capacitance):
    sense = loops[("planted", "ff_hot", "sense")][(capacitance, "10m")]
    gate = loops[("planted", "ff_hot", "gate")][(capacitance, "10m")]
    assert gate[0] > BLIND_RATIO * sense[0]


def test_ringing_study_design_has_its_low_margin_and_period(loops, tmp_path):
    """DR18: combo_4 with its capacitors on SENSE, probed at SENSE, against its step's dips."""
    crossover, margin = loops[("study", "ff_hot", "sense")][("100p", "10m")]
    assert margin < MARGIN_LIMIT
    netlist = tmp_path / "ldo.spice"
    netlist.write_text(capacitors_to_sense((STUDY / "ldo.spice").read_text()))
    (tmp_path / "deck.cir").write_text(step_deck((STUDY / "step_probe.cir").read_text()))
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=1200,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-800:]
    data = np.loadtxt(tmp_path / "step.txt")
    time, vout = data[:, 0], data[:, 1]
    level = float(np.interp(STEP_START - 10e-9, time, vout))
    dips = measure.dips(time, vout, STEP_START, level, DIP_DEPTH, DIP_REBOUND)
    assert len(dips) >= 3, dips
    spacing = (dips[-1][0] - dips[0][0]) / (len(dips) - 1)
    assert spacing == pytest.approx(1 / crossover, rel=RINGING_AGREEMENT)


def step_deck(text):
    """The study's step probe cut after the step, writing VOUT alone."""
    lines = []
    for line in text.splitlines():
        if line.startswith("tran "):
            line = f"tran 0.5n {STEP_END:g} 0 uic"
        elif line.startswith("wrdata "):
            line = "wrdata step.txt v(vout)"
        lines.append(line)
    if not any(line.startswith("tran ") for line in lines):
        raise BenchError("the step probe has no tran line")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    ("crossover = 1e6\npm_no_load_deg = 60\n", "expected 6"),
    ("".join(f"crossover = 1e6\n{ROWS[load]}_{'deg' if c == '1f' else 'cmax_deg'} = 60\n"
             for c, load in CASES).replace("= 60\n", "= sixty\n", 1), "garbled"),
    ("".join(f"crossover = 1e6\n{ROWS[load]}_{'deg' if c == '1f' else 'cmax_deg'} = 60\n"
             for c, load in CASES).replace("pm_light", "pm_heavy", 1), "was expected"),
    ("Error: no such vector\n", "ngspice failed"),
])
def test_garbled_loop_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        loop_figures(text)


def test_split_refuses_a_netlist_without_the_gate():
    with pytest.raises(BenchError, match="no transistor"):
        split_gate(".subckt ldo VIN VOUT SENSE VREF VSS\n.ends\n"
                   ".subckt ldo_amplifier VIN GATE SENSE VREF VSS\n.ends\n")
    with pytest.raises(BenchError, match="lacks subcircuit"):
        split_gate(".subckt ldo VIN VOUT SENSE VREF VSS\n"
                   "XMpass VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 L=0.2 W=5 m=1\n.ends\n")
