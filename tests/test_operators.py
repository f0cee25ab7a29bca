import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jurycell.sizing.operators import (GRID, IterationLimitError, SizingError, WidthBoundError, opvg, opvgd,
                                       opw, simulated_current, width_iteration)
from jurycell.spice.library import ModelRangeError, UnknownCornerError, width_range
from jurycell.spice.session import Session, SessionReplacedError, SimulatorError

ROOT = Path(__file__).resolve().parents[1]
NFET_BIAS = dict(l=0.6, vd=0.9, vg=0.7, vs=0.0, vb=0.0)


@pytest.fixture(scope="module")
def sessions():
    """One Session per corner, loaded again only when a later Session replaced it."""
    loaded = {}

    def session(corner="tt", temperature=27.0):
        key = corner, temperature
        if key not in loaded or not loaded[key].active:
            loaded[key] = Session(corner, temperature)
        return loaded[key]

    return session


def cli(*args):
    return subprocess.run([sys.executable, "-m", "jurycell.sizing", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_linear_current_lands_in_one_step():
    def current(width):
        return 2e-6 * width + 3e-7

    answer = 7.3
    found = width_iteration(current, current(answer), 0.42, 1010)
    assert found.iterates[0] == pytest.approx(4.2)
    assert found.iterates[1] == pytest.approx(answer, rel=1e-12)
    assert found.width == pytest.approx(answer, rel=1e-12)
    assert found.calls == 3


def test_aitken_saves_calls_on_a_curved_current():
    def current(width):
        return 1e-6 * width ** 0.8

    target = current(50.0)
    accelerated = width_iteration(current, target, 0.42, 1010)
    plain = width_iteration(current, target, 0.42, 1010, aitken=False)
    assert accelerated.width == pytest.approx(50.0, rel=1e-3)
    assert plain.width == pytest.approx(50.0, rel=1e-3)
    assert accelerated.calls < plain.calls


def test_undamped_iteration_moves_away_from_the_answer(sessions):
    session = sessions()
    session.set("nfet", w=2.0, **NFET_BIAS)
    session.run()
    target = session.get("nfet", "id")
    current = simulated_current(session, "nfet_01v8")
    low, high = session.width_range("nfet", NFET_BIAS["l"])
    answer = width_iteration(current, target, low, high).width
    with pytest.raises(IterationLimitError) as raised:
        width_iteration(current, target, low, high, damped=False, aitken=False,
                        start=answer + 0.05, limit=3)
    iterates = raised.value.iterates
    distances = [abs(width - answer) for width in iterates]
    assert len(iterates) == 4
    assert all(later > earlier for earlier, later in zip(distances, distances[1:])), distances
    assert all(low <= width <= high for width in iterates), iterates


CASES = [
    (opw, "nfet_01v8", dict(current=10e-6, length=0.6, vd=0.9, vg=0.7, vs=0.0, vb=0.0)),
    (opw, "pfet_01v8", dict(current=10e-6, length=0.6, vd=0.9, vg=0.6, vs=1.8, vb=1.8)),
    (opvg, "nfet_01v8", dict(current=10e-6, length=1.2, veg=0.15, vd=0.9, vs=0.2)),
    (opvg, "pfet_01v8", dict(current=5e-6, length=1.2, veg=0.15, vd=0.6, vs=1.8)),
    (opvgd, "nfet_01v8", dict(current=20e-6, length=0.6, veg=0.1, vs=0.0, m=4)),
    (opvgd, "pfet_01v8", dict(current=8e-6, length=2.4, veg=0.05, vs=1.5)),
]


@pytest.mark.parametrize("operator, device, inputs", CASES,
                         ids=[f"{op.__name__}-{device}" for op, device, _ in CASES])
def test_operator_width_reproduces_current(sessions, operator, device, inputs):
    session = sessions()
    result = operator(session, device, **inputs)
    kind = device[:4]
    m = inputs.get("m", 1)
    assert result.w == pytest.approx(round(result.w / GRID) * GRID, abs=1e-9)
    low, high = width_range(device, inputs["length"])
    assert low <= result.w <= high
    if operator is not opw:
        sign = 1 if kind == "nfet" else -1
        assert result.vb == result.vs
        assert sign * (result.vg - result.vs) == pytest.approx(inputs["veg"] + result.vth,
                                                               abs=1e-3)
    if operator is opvgd:
        assert result.vd == result.vg
    session.set(kind, w=result.w, l=result.l, vd=result.vd, vg=result.vg, vs=result.vs,
                vb=result.vb)
    session.run()
    assert session.get(kind, "id") == pytest.approx(inputs["current"] / m, rel=0.01)
    assert result.calls > 0


def test_width_past_the_widest_bin_names_the_bound(sessions):
    session = sessions()
    bias = dict(vd=1.2, vg=0.5, vs=1.5, vb=1.5)
    assert width_range("pfet_01v8", 0.2) == (0.42, 1010.0)
    session.set("pfet", w=1000.0, l=0.2, **bias)
    session.run()
    target = 2 * session.get("pfet", "id")
    with pytest.raises(WidthBoundError, match="upper bound 1010 um"):
        opw(session, "pfet_01v8", target, 0.2, **bias)


@pytest.mark.parametrize("device,length", [("pfet_01v8", 0.18), ("nfet_01v8", 0.5),
                                           ("nfet_01v8", 2.0)])
def test_length_on_a_bin_edge_is_refused(sessions, device, length):
    with pytest.raises(SizingError, match="edge between two model bins"):
        opw(sessions(), device, 1e-6, length, 0.9, 0.7, 0.0, 0.0)


def test_length_just_inside_a_bin_is_sized(sessions):
    result = opw(sessions(), "nfet_01v8", 10e-6, 0.501, 0.9, 0.7, 0.0, 0.0)
    assert abs(result.current / 10e-6 - 1) < 0.01


def test_session_refuses_a_width_with_no_model_and_runs_the_bin_edge(sessions):
    session = sessions()
    with pytest.raises(ModelRangeError, match="upper bound 1010 um"):
        session.set("pfet", w=1020.0, l=0.18)
    with pytest.raises(ModelRangeError, match="lower bound 0.42 um"):
        session.set("nfet", w=0.36, l=0.5)
    session.set("pfet", w=1010.0, l=0.18, vd=1.2, vg=0.5, vs=1.5, vb=1.5)
    session.run()
    assert session.get("pfet", "w") == pytest.approx(1010.0)
    assert session.get("pfet", "id") > 0


def test_width_change_reaches_the_instance(sessions):
    session = sessions()
    session.set("nfet", w=1.0, **NFET_BIAS)
    session.run()
    narrow = session.get("nfet", "id")
    resets = session.resets
    session.set("nfet", w=5.0)
    session.run()
    assert session.resets == resets + 1
    assert session.get("nfet", "w") == pytest.approx(5.0)
    assert session.get("nfet", "id") > 3 * narrow


def test_drain_current_is_positive_for_both_types_and_either_direction(sessions):
    session = sessions()
    session.set("pfet", w=2.0, l=0.5, vd=0.9, vg=0.6, vs=1.8, vb=1.8)
    session.run()
    forward = {name: session.get("pfet", name) for name in ("id", "vth", "gm", "gds", "cgg")}
    assert all(value > 0 for value in forward.values()), forward
    session.set("pfet", vd=1.8, vs=0.9)
    session.run()
    assert session.get("pfet", "id") == pytest.approx(forward["id"], rel=1e-6)
    session.set("nfet", w=2.0, **NFET_BIAS)
    session.run()
    forward = session.get("nfet", "id")
    session.set("nfet", vd=0.0, vs=0.9)
    session.run()
    assert forward > 0
    assert session.get("nfet", "id") == pytest.approx(forward, rel=1e-6)


def test_session_refuses_bad_requests(sessions):
    session = sessions()
    session.set("nfet", vg=0.8)
    with pytest.raises(SimulatorError, match="call run"):
        session.get("nfet", "id")
    session.run()
    with pytest.raises(ValueError, match="unknown device"):
        session.set("qfet", w=1.0)
    with pytest.raises(ValueError, match="unknown nfet setting"):
        session.set("nfet", nf=2)
    with pytest.raises(ValueError, match="not a number"):
        session.set("nfet", vg="0.7x")
    with pytest.raises(ValueError, match="unknown quantity"):
        session.get("nfet", "idd")
    with pytest.raises(SimulatorError, match="no vector"):
        session._engine.value("@m.xq.msky130_fd_pr__nfet_01v8[id]")


def test_nokit_corner_fails_before_loading(sessions):
    session = sessions()
    with pytest.raises(UnknownCornerError, match="nokit"):
        Session("nokit")
    with pytest.raises(UnknownCornerError, match="nokit"):
        width_range("pfet_01v8", 0.18, corner="nokit")
    assert session.active


def test_iteration_limit_of_one_names_operator_device_and_iterates(sessions):
    session = sessions()
    with pytest.raises(IterationLimitError,
                       match=r"OPW nfet_01v8: .* limit of 1 steps, last iterates "
                             r"W = 4\.2 and [0-9.]+ um"):
        opw(session, "nfet_01v8", 10e-6, 0.6, 0.9, 0.7, 0.0, 0.0, limit=1)


@pytest.mark.parametrize("args, message", [
    (["--id", "10e-6x"], "'10e-6x' is not a number"),
    (["--id", "nan"], "is not a finite number"),
    ([], "required: --id"),
])
def test_cli_refuses_garbled_or_missing_input(args, message):
    done = cli("OPW", "nfet_01v8", "--l", "0.5", "--vd", "0.9", "--vg", "0.7", "--vs", "0",
               "--vb", "0", *args)
    assert done.returncode != 0
    assert message in done.stderr


def test_cli_refuses_an_unknown_device_and_the_nokit_corner():
    done = cli("OPVGD", "qfet_01v8", "--id", "1e-5", "--l", "0.5", "--veg", "0.1", "--vs", "0")
    assert done.returncode != 0 and "invalid choice" in done.stderr
    done = cli("OPVGD", "nfet_01v8", "--corner", "nokit", "--id", "1e-5", "--l", "0.5",
               "--veg", "0.1", "--vs", "0")
    assert done.returncode != 0 and "no corner 'nokit'" in done.stderr


def test_cli_prints_the_result_as_json():
    done = cli("OPVGD", "nfet_01v8", "--corner", "tt", "--temp", "27", "--id", "10e-6",
               "--l", "0.6", "--veg", "0.1", "--vs", "0")
    assert done.returncode == 0, done.stderr
    report = json.loads(done.stdout)
    assert {"w", "vth", "vg", "vd", "simulator_calls"} <= set(report)
    assert report["vg"] == report["vd"]
    assert report["finger_current"] == pytest.approx(10e-6, rel=0.01)


# the tests below replace the module's tt session, so they run last

def test_second_session_reloads_the_circuit_and_detaches_the_first(sessions):
    first = sessions("tt")
    first.set("nfet", w=2.0, **NFET_BIAS)
    first.run()
    typical = first.get("nfet", "id")
    second = sessions("ss")
    assert second.active and not first.active
    with pytest.raises(SessionReplacedError):
        first.run()
    second.set("nfet", w=2.0, **NFET_BIAS)
    second.run()
    assert 0 < second.get("nfet", "id") < typical


def test_gate_loop_settles_where_the_plain_loop_oscillates(sessions):
    session = sessions("ss", -40.0)
    result = opvg(session, "pfet_01v8", 8e-6, 1.2, veg=0.15, vd=0.6, vs=1.5, m=2)
    session.set("pfet", w=result.w, l=result.l, vd=result.vd, vg=result.vg, vs=result.vs,
                vb=result.vb)
    session.run()
    assert session.get("pfet", "id") == pytest.approx(4e-6, rel=0.01)


def test_ngspice_error_on_load_raises(tmp_path):
    library = tmp_path / "empty.lib.spice"
    library.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(SimulatorError, match="circuit load failed"):
        Session("tt", library=library)


def test_gate_loop_holds_an_early_pass_at_the_bound_and_settles_inside(sessions):
    # The first pass of this weak-inversion diode sets its gate from the threshold of a
    # 4.2 um finger, where even the narrowest finger carries more than the target.
    result = opvgd(sessions("ss", -40.0), "pfet_01v8", 0.8e-6, 0.6, -0.11, 1.5, m=10)
    assert 0.42 < result.w < 10
    assert abs(result.current / 0.08e-6 - 1) < 0.01


def test_gate_loop_that_settles_below_the_range_names_the_bound(sessions):
    with pytest.raises(WidthBoundError, match="lower bound 0.42 um"):
        opvgd(sessions("tt", 27.0), "nfet_01v8", 1e-12, 1.2, 0.3, 0.0)


def test_session_runs_in_the_kits_compatibility_mode(sessions):
    from jurycell.spice.session import _shared_engine

    sessions()
    values = dict(line.split("\t", 1) for line in
                  (text.partition(" ")[2] for text in _shared_engine().command("set"))
                  if "\t" in line)
    assert values.get("ngbehavior", "").strip() == "hsa"


def test_bin_edge_length_takes_another_model_as_a_literal(tmp_path):
    # the reason the operators refuse a length on a bin edge
    from jurycell.spice.library import SPICEINIT, default_library

    deck = (ROOT / "tests" / "cases" / "bin_edge" / "literal_and_parameter.cir").read_text()
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    (tmp_path / "deck.cir").write_text(deck.replace("LIBRARY", str(default_library())))
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    found = {name: abs(float(value)) for name, value in
             re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    assert set(found) == {"edge_literal", "edge_parameter", "inside_literal",
                          "inside_parameter"}, done.stdout
    assert found["edge_parameter"] / found["edge_literal"] > 1.15
    assert found["inside_parameter"] == pytest.approx(found["inside_literal"], rel=1e-6)
