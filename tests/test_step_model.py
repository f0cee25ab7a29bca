import math

import numpy as np
import pytest

from jurycell.sizing.pass_table import (NOTE, PassTable, PassTableError, deck, load,
                                        specification_corners, table_path)
from jurycell.sizing.step_model import (COMPARISON, SETTLING_LIMIT, UNDERSHOOT_LIMIT_MV,
                                        Amplifier, Booster, MarginUndefinedError, Regulator,
                                        comparison_regulator, corner_table, load_step, loop_gain,
                                        meets, run_comparison_deck, settling_time, simulate,
                                        step_figures, undershoot, worst)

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
    for name, (process, temperature) in specification_corners().items():
        path = table_path(name)
        assert path.read_text().splitlines()[0] == NOTE
        assert path.stat().st_size < 150_000
        table = load(path, 0.18)
        assert (table.process, table.temperature) == (process, temperature)


# transistor-level comparison

@pytest.fixture(scope="module")
def deck_figures():
    return run_comparison_deck()


@pytest.mark.parametrize("case", COMPARISON, ids=lambda case: case.name)
def test_model_follows_the_transistor_level_deck(deck_figures, case):
    model = step_figures(comparison_regulator(case))
    reference = deck_figures[case.name]
    assert model["undershoot_mv"] == pytest.approx(reference["undershoot_mv"], rel=0.15)
    assert model["minimum_ns"] == pytest.approx(reference["minimum_ns"], rel=0.15, abs=2.0)
