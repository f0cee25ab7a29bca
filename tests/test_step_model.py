import json
import math

import numpy as np
import pytest

from jurycell.benches.deck import BenchError
from jurycell.benches.run import run_batch
from jurycell.benches.step import (accepted_point, design_point, design_point_deck,
                                   run_comparison_deck)
from jurycell.ldo.topology import TABLE
from jurycell.sizing import pass_table
from jurycell.sizing.pass_table import (NOTE, PassTable, PassTableError, deck, design_finger,
                                        load, specification_corners, table_path)
from jurycell.sizing.step_model import (COMPARISON, SETTLING_LIMIT, UNDERSHOOT_LIMIT_MV,
                                        Amplifier, Booster, MarginUndefinedError, Regulator,
                                        StepModelError, comparison_regulator, corner_table,
                                        design_regulator, design_values, load_step, loop_gain,
                                        meets, settling_time, simulate, step_figures,
                                        undershoot, worst)

GRID = np.round(np.arange(0, 1.95 + 1e-9, 0.05), 6)
# an amplifier limit far above any current here keeps the amplifier linear
UNLIMITED = 1e3


def linear_table(gm, gds, offset=0.5):
    """A finger whose current is gm (V_SG - offset) + gds V_SD, interpolated linearly.

    A current floor of 1 kA keeps asinh(I / floor) linear in I to well below 1e-9.
    """
    current = gm * (GRID[:, None] - offset) + gds * GRID[None, :]
    return PassTable(GRID, GRID, current, np.full(current.shape, 1e-15), current_floor=1e3)


def frozen_gate(gds=0.0, gm=10e-6, c_out=40e-12, c_load=0.0, compensation=10e-12):
    """Gate held by 1 uF with no amplifier drive, so VOUT sees only capacitors and gds."""
    return Regulator(linear_table(gm, gds), 1.5, fingers=1, compensation=compensation,
                     output_capacitance=c_out, load_capacitance=c_load,
                     string_resistance=1e15, gate_capacitance=1e-6,
                     amplifier=Amplifier(0.0, UNLIMITED, UNLIMITED, 1e-9))


def series(compensation, gate=1e-6):
    return compensation * gate / (compensation + gate)


# closed-form cases

def test_undamped_loop_matches_the_closed_form():
    gm_pass, gm_ea, c_gate, c_out = 1e-3, 0.25e-3, 10e-12, 40e-12
    step, ramp = 0.1e-3, 100e-9
    regulator = Regulator(linear_table(gm_pass, 0.0), 1.5, fingers=1, compensation=0.0,
                          output_capacitance=c_out, string_resistance=1e15,
                          gate_capacitance=c_gate,
                          amplifier=Amplifier(gm_ea, UNLIMITED, UNLIMITED, 0.0))
    run = simulate(regulator, load_step(0.5e-3, 0.5e-3 + step, at=0.1e-6, ramp=ramp), 0.6e-6)
    # C_OUT x'' + (gm_pass gm_ea / C_gate) x = -dI/dt, a pulse of height step / ramp.
    # The drop is (a / w^2)(1 - cos wt) during the ramp and swings by 2 (a / w^2) sin(wT / 2)
    # about zero after it.
    omega = math.sqrt(gm_pass * gm_ea / (c_gate * c_out))
    scale = step / (ramp * c_out * omega ** 2)
    during = scale * (1 - math.cos(min(omega * ramp, math.pi)))
    after = 2 * scale * abs(math.sin(omega * ramp / 2))
    assert after > during
    assert after * 1e3 == pytest.approx(75.92, abs=0.01)
    assert undershoot(run) == pytest.approx(after * 1e3, rel=2e-3)
    assert not run.left_table


@pytest.mark.parametrize("c_out, c_load, compensation", [(40e-12, 0.0, 10e-12),
                                                         (40e-12, 100e-12, 30e-12)])
def test_pure_capacitor_drop_is_charge_over_capacitance(c_out, c_load, compensation):
    step, at, ramp, duration = 1e-3, 0.1e-6, 10e-9, 0.2e-6
    regulator = frozen_gate(c_out=c_out, c_load=c_load, compensation=compensation)
    run = simulate(regulator, load_step(10e-6, 10e-6 + step, at, ramp), duration)
    total = c_out + c_load + series(compensation)
    assert undershoot(run) == pytest.approx(step * (duration - at - ramp / 2) / total * 1e3,
                                            rel=1e-4)


@pytest.mark.parametrize("target, passes", [(200.5, False), (199.5, True)])
def test_undershoot_just_past_the_limit_fails(target, passes):
    step, at, ramp = 1e-3, 0.1e-6, 10e-9
    total = 40e-12 + series(10e-12)
    duration = at + ramp / 2 + target * 1e-3 * total / step
    run = simulate(frozen_gate(), load_step(10e-6, 10e-6 + step, at, ramp), duration)
    assert undershoot(run) == pytest.approx(target, abs=0.02)
    assert meets(undershoot(run), UNDERSHOOT_LIMIT_MV) is passes


@pytest.mark.parametrize("figures", [{"tt_0pf": 150.0, "ff_hot_0pf": 200.5},
                                     {"ff_hot_0pf": 200.5, "tt_0pf": 150.0}])
def test_worst_case_pick_names_the_worst(figures):
    assert worst(figures) == ("ff_hot_0pf", 200.5)


def test_worst_case_pick_takes_an_unsettled_case():
    assert worst({"slow": math.inf, "fast": 1e-6}) == ("slow", math.inf)
    assert worst({"fast": 1e-6, "slow": math.inf}) == ("slow", math.inf)


# settling

def settling_case(tau, duration):
    """First-order recovery: gds alone holds VOUT, with tau = C / gds and a 60 mV final shift."""
    total = 40e-12 + series(10e-12)
    gds = total / tau
    step = 60e-3 * gds
    run = simulate(frozen_gate(gds=gds), load_step(10e-6, 10e-6 + step, 0.2e-6, 100e-9),
                   duration)
    return run, total / gds


def test_settling_just_inside_gives_its_true_time():
    ramp, band = 100e-9, 6e-3
    run, tau = settling_case(2e-6, 7e-6)
    assert run.final.out == pytest.approx(run.initial.out - 60e-3, rel=1e-6)
    expected = ramp + tau * math.log(60e-3 * (tau / ramp) * (1 - math.exp(-ramp / tau)) / band)
    assert expected == pytest.approx(4.655e-6, rel=1e-3)
    assert settling_time(run, band) == pytest.approx(expected, rel=2e-3)
    assert meets(settling_time(run, band), SETTLING_LIMIT)


def test_settling_still_outside_at_the_end_fails_the_limit():
    run, _ = settling_case(6e-6, 6e-6)
    assert abs(run.out[-1] - run.final.out) > 6e-3
    assert settling_time(run, 6e-3) > SETTLING_LIMIT
    assert not meets(settling_time(run, 6e-3), SETTLING_LIMIT)


# small signal

def test_margin_matches_the_two_pole_hand_calculation():
    gm_pass, gds, c_gate, compensation, c_out = 1.4e-3, 5e-6, 1.4e-12, 10e-12, 40e-12
    r_string, gm_ea, g_out = 80e3, 100e-6, 10e-9
    regulator = Regulator(linear_table(gm_pass, gds), 1.5, fingers=1,
                          compensation=compensation, output_capacitance=c_out,
                          string_resistance=r_string, gate_capacitance=c_gate,
                          amplifier=Amplifier(gm_ea, UNLIMITED, UNLIMITED, g_out))
    result = loop_gain(regulator, 0.1e-3)

    # nodal analysis of gate and VOUT: L = gm_ea (gm_pass - s CC) / (a2 s^2 + a1 s + a0)
    g_load = 1 / r_string + gds
    a2 = c_gate * c_out + compensation * (c_gate + c_out)
    a1 = (c_gate + compensation) * g_load + g_out * (c_out + compensation) + compensation * gm_pass
    a0 = g_out * g_load
    frequency = np.logspace(5, 8, 30001)
    s = 2j * np.pi * frequency
    hand = gm_ea * (gm_pass - s * compensation) / (a2 * s ** 2 + a1 * s + a0)
    k = int(np.argmin(np.abs(np.abs(hand) - 1)))
    assert result.unity_frequency == pytest.approx(frequency[k], rel=2e-3)
    assert result.phase_margin == pytest.approx(180 + np.degrees(np.angle(hand[k])), abs=0.2)
    assert result.dc_gain_db == pytest.approx(20 * math.log10(gm_ea * gm_pass / a0), abs=0.01)
    assert 60 < result.phase_margin < 80


def test_margin_without_a_crossing_raises():
    regulator = Regulator(linear_table(1.4e-3, 5e-6), 1.5, fingers=1, gate_capacitance=1.4e-12,
                          amplifier=Amplifier(1e-9, UNLIMITED, UNLIMITED, 1e-6))
    with pytest.raises(MarginUndefinedError):
        loop_gain(regulator, 0.1e-3)


@pytest.mark.parametrize("load, recorded", [(0.1e-3, 57.9), (0.0, 11.9)])
def test_both_paths_match_the_second_review_deck(load, recorded):
    # booster_probe.cir: 0.12 mS from the coupled node to the gate at gain 30, 2 pF, 1 MOhm
    # at the amplifier output, booster on SENSE; margins from tests/cases/review2/README.rst
    thermal = 8.617333262e-5 * (125 + 273.15)
    booster = Booster(coupling=2e-12, gain=30, standing=0.12e-3 / 30 * 1.3 * thermal,
                      specific_current=None, source_capacitance=0.0)
    regulator = Regulator(corner_table("ff_hot"), 1.95, booster=booster,
                          amplifier=Amplifier(output_conductance=1e-6))
    assert loop_gain(regulator, load).phase_margin == pytest.approx(recorded, abs=1.5)


# booster

@pytest.mark.parametrize("current, pulled", [(0.0, 0.0), (3e-6, 0.0), (5.9e-6, 0.0),
                                             (6e-6, 0.0), (6.5e-6, 8e-6), (9e-6, 48e-6)])
def test_dead_zone_pull_is_zero_below_the_ratio_and_k_times_the_excess_above(current, pulled):
    booster = Booster(gain=16, standing=3e-6, sink_ratio=2)
    assert booster.pull(current) == pytest.approx(pulled, rel=1e-12, abs=1e-18)
    assert booster.gate_standing == 0 and booster.quiescent == 3e-6


def test_balanced_pull_returns_the_standing_current():
    booster = Booster(gain=16, standing=3e-6)
    assert booster.pull(1e-6) == pytest.approx(-32e-6, rel=1e-12)
    assert booster.pull(9e-6) == pytest.approx(96e-6, rel=1e-12)
    assert booster.gate_standing == pytest.approx(48e-6, rel=1e-12)


def test_sink_ratio_below_one_is_refused():
    with pytest.raises(StepModelError, match="below 1"):
        Booster(sink_ratio=0.9)


@pytest.mark.parametrize("final, acts", [(0.2e-3, False), (10e-3, True)])
def test_dead_zone_booster_acts_only_on_a_large_step(final, acts):
    def figure(gain):
        booster = Booster(coupling=5.5e-12, gain=gain, standing=3e-6, sink_ratio=2)
        regulator = Regulator(corner_table("ff_hot"), 1.95, booster=booster)
        return undershoot(simulate(regulator, load_step(0.1e-3, final), 1.5e-6))

    assert (figure(16) < 0.9 * figure(0)) is acts
    if not acts:
        assert figure(16) == pytest.approx(figure(0), rel=1e-6)


# pass tables

def small_table(path):
    grid = np.array([0.0, 0.5, 1.0])
    current = 1e-6 * (grid[:, None] + 1) * (grid[None, :] + 0.1)
    PassTable(grid, grid, current, np.full((3, 3), 1e-15)).write(path)
    return path


def test_table_round_trip(tmp_path):
    table = load(small_table(tmp_path / "round.csv"))
    assert table.finger_current(0.5, 1.0) == pytest.approx(1e-6 * 1.5 * 1.1, rel=1e-6)
    assert table.process == "tt" and table.temperature == 27


def test_missing_table_fails(tmp_path):
    with pytest.raises(PassTableError, match="no pass table"):
        load(tmp_path / "absent.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:5] + ["0.500,0.500,abc,1e-15"] + rows[6:], "not a number"),
    (lambda rows: rows[:5] + ["0.500,0.500,1e-6"] + rows[6:], "columns"),
    (lambda rows: rows[:5] + rows[6:], "missing"),
])
def test_garbled_or_holed_table_fails(tmp_path, edit, message):
    path = small_table(tmp_path / "table.csv")
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(PassTableError, match=message):
        load(path)


def test_unknown_corner_fails():
    with pytest.raises(PassTableError, match="nokit"):
        deck("nokit", 27.0)


def test_committed_tables_cover_the_specification_corners():
    entry = json.loads(TABLE.read_text())["devices"]["pass"]
    for name, (process, temperature) in specification_corners().items():
        path = table_path(name)
        assert path.read_text().splitlines()[0] == NOTE
        assert path.stat().st_size < 150_000
        table = load(path, entry["w"], entry["l"])
        assert (table.process, table.temperature) == (process, temperature)


def test_table_of_another_finger_is_refused(tmp_path):
    small_table(tmp_path / "table.csv")
    with pytest.raises(PassTableError, match="not 0.25 um"):
        load(tmp_path / "table.csv", length=0.25)
    with pytest.raises(PassTableError, match="not 7 um"):
        load(tmp_path / "table.csv", width=7.0)


# pass finger

def test_finger_defaults_to_the_sizing_table():
    entry = json.loads(TABLE.read_text())["devices"]["pass"]
    finger = design_finger()
    assert (finger.width, finger.length, finger.count) == (entry["w"], entry["l"], entry["m"])
    assert f"w={entry['w']:g} l={entry['l']:g} nf=1 m=1" in deck("tt", 27.0)
    assert "w=6 l=0.3 nf=1 m=1" in deck("tt", 27.0, width=6.0, length=0.3)


def test_missing_sizing_table_fails(tmp_path):
    with pytest.raises(PassTableError, match="no sizing table"):
        design_finger(tmp_path / "absent.json")


@pytest.mark.parametrize("width, length, message", [(5.745, 0.18, "L = 0.18 um lies on the edge"),
                                                     (5.745, 0.25, "L = 0.25 um lies on the edge"),
                                                     (5.0, 0.2, "W = 5 um lies on the edge"),
                                                     (5.745, 0.1, "outside the model range")])
def test_finger_on_a_bin_edge_or_outside_the_bins_is_refused(width, length, message):
    with pytest.raises(PassTableError, match=message):
        deck("tt", 27.0, width=width, length=length)


def test_generator_refuses_a_length_on_a_bin_edge(tmp_path, capsys):
    assert pass_table.main(["--length", "0.18", "--corner", "tt", "--out", str(tmp_path)]) == 1
    assert "edge between two model bins" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# transistor-level comparison

@pytest.fixture(scope="module")
def deck_figures():
    return run_comparison_deck([case.name for case in COMPARISON])


@pytest.mark.parametrize("case", COMPARISON, ids=lambda case: case.name)
def test_model_follows_the_transistor_level_deck(deck_figures, case):
    model = step_figures(comparison_regulator(case))
    reference = deck_figures[case.name]
    assert model["undershoot_mv"] == pytest.approx(reference["undershoot_mv"], rel=0.15)
    assert model["minimum_ns"] == pytest.approx(reference["minimum_ns"], rel=0.15, abs=2.0)


def test_comparison_deck_has_dead_zone_cases():
    assert sum(case.sink_ratio == 2 for case in COMPARISON) == 3


# design cases

def design_figures(vout=1.2, early=1.2):
    return dict(vout=vout, early=early, transconductance=54e-6, fold_current=-5.9e-6,
                detector_current=3.1e-6, tail_current=5.8e-6)


def test_design_point_within_the_window_is_accepted():
    point = accepted_point("ff_hot", 1.95, design_figures())
    assert (point.vout, point.fold_current, point.detector_current) == (1.2, 5.9e-6, 3.1e-6)
    assert point.tail_ratio == pytest.approx(5.8 / 3.1, rel=1e-12)


@pytest.mark.parametrize("figures, message", [
    (design_figures(vout=-17.0, early=-17.0), "outside 1 to 1.4 V"),
    (design_figures(vout=1.45, early=1.45), "outside 1 to 1.4 V"),
    (design_figures(vout=1.2, early=1.21), "still moved"),
    ({"vout": 1.2, "early": 1.2}, "lacks"),
])
def test_design_point_off_its_solution_or_unsettled_is_refused(figures, message):
    with pytest.raises(BenchError, match=message):
        accepted_point("ff_hot", 1.95, figures)


def test_design_point_of_an_unknown_corner_fails():
    with pytest.raises(BenchError, match="nokit"):
        design_point_deck("nokit", 1.5)


def test_design_values_come_from_the_sizing_table(tmp_path):
    entries = json.loads(TABLE.read_text())
    values = design_values()
    assert values.compensation == pytest.approx(
        entries["capacitors"]["compensation"]["m"] * 1.8228e-12, rel=1e-12)
    assert values.coupling == pytest.approx(entries["capacitors"]["booster"]["m"] * 1.8228e-12,
                                            rel=1e-12)
    assert values.gain == (entries["devices"]["booster_output"]["m"]
                           / entries["devices"]["booster_diode"]["m"])
    entries["capacitors"]["booster"]["w"] = 20.0
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(entries))
    with pytest.raises(StepModelError, match="capacitor booster"):
        design_values(path)


def test_design_point_runs_the_regulator_netlist():
    point = design_point("ff_hot", 1.95)
    assert 1.19 < point.vout < 1.21
    assert 10e-6 < point.transconductance < 500e-6
    assert 0.5e-6 < point.detector_current < point.fold_current < 50e-6
    booster = design_regulator(point, 0.0).booster
    assert (booster.gain, booster.sink_ratio, booster.standing) == (16, 2,
                                                                    point.detector_current)


@pytest.mark.parametrize("mode, passes", [("", False), ('echo "mode $ngbehavior"', True)])
def test_batch_run_proves_its_compatibility_mode(mode, passes):
    text = "\n".join(["mode check", "r1 a 0 1", "v1 a 0 1", ".control", mode, "op", ".endc",
                      ".end", ""])
    if passes:
        assert "mode hsa" in run_batch(text, "mode.spice")
    else:
        with pytest.raises(BenchError, match="not hsa"):
            run_batch(text, "mode.spice")
