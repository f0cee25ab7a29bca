import json
import math
from dataclasses import replace

import numpy as np
import pytest

from jurycell.benches.deck import BenchError
from jurycell.benches.run import run_batch
from jurycell.benches.step import (DESIGN_NODES, DESIGN_PROBES, MIRROR_STEP, accepted_nodes,
                                   accepted_point, booster_nodes_deck, booster_sizes,
                                   design_point_deck, run_comparison_deck)
from jurycell.ldo.topology import TABLE
from jurycell.sizing import pass_table
from jurycell.sizing.pass_table import (NOTE, PassTable, PassTableError, deck, design_finger,
                                        load, specification_corners, table_path)
from jurycell.sizing.step_model import (AGREEMENT, BOLTZMANN_OVER_CHARGE, COMPARISON,
                                        SETTLING_LIMIT, UNDERSHOOT_LIMIT_MV, Amplifier, Booster,
                                        Load, MarginUndefinedError, MirrorNode, Regulator,
                                        StepModelError, agrees, comparison_regulator,
                                        corner_table, design, design_booster, design_values,
                                        detector_law, load_step, loop_gain, meets, overshoot,
                                        settling_time, simulate, step_figures, undershoot, worst)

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


# booster elements

THERMAL_27 = BOLTZMANN_OVER_CHARGE * (27 + 273.15)


def coupled(booster, step=20e-6, at=0.1e-6, ramp=1e-9, duration=0.6e-6):
    """A booster on a frozen gate whose VOUT falls at a constant rate after a load step."""
    regulator = replace(frozen_gate(), booster=booster)
    return simulate(regulator, load_step(10e-6, 10e-6 + step, at, ramp), duration)


def late_rate(run, start=0.4e-6):
    """Rate of fall of VOUT once the source node carries a steady current."""
    keep = run.time >= start
    return -np.polyfit(run.time[keep], run.out[keep], 1)[0]


def lagged(t, slow, fast):
    """Rise of a first-order lag of time constant slow behind a lag of time constant fast."""
    return 1 - (slow * np.exp(-t / slow) - fast * np.exp(-t / fast)) / (slow - fast)


def linear_mirror(capacitance, conductance, gain=1.0, sink=None):
    """A mirror node whose diode and output are conductances and whose sink is a function."""
    levels = np.linspace(0.0, 2.0, 401)
    sinks = np.zeros_like(levels) if sink is None else sink(levels)
    return MirrorNode(tuple(levels), tuple(sinks), tuple(conductance * levels),
                      tuple(gain * conductance * levels), tuple(np.ones_like(levels)),
                      tuple(np.full(levels.shape, capacitance)), floor=1e3)


def test_mirror_node_charges_with_its_rc_time_constant():
    conductance, capacitance, standing, coupling = 50e-6, 5e-12, 50e-6, 5e-12
    booster = Booster(coupling=coupling, standing=standing, specific_current=None,
                      source_capacitance=0.0,
                      mirror_node=linear_mirror(capacitance, conductance))
    run = coupled(booster)
    node = run.nodes["booster.node"]
    assert node[0] == pytest.approx(standing / conductance, rel=1e-9)
    slow = capacitance / conductance
    fast = coupling * 1.3 * THERMAL_27 / standing
    assert (slow, fast) == (pytest.approx(100e-9), pytest.approx(3.36e-9, rel=1e-2))
    final = coupling * late_rate(run) / conductance
    for delay in (50e-9, 100e-9, 200e-9):
        k = np.searchsorted(run.time, 0.1e-6 + delay)
        expected = final * lagged(run.time[k] - 0.1e-6, slow, fast)
        assert node[k] - node[0] == pytest.approx(expected, rel=1e-2)


def test_copy_pole_lags_with_its_diode_time_constant():
    standing, coupling, capacitance, slope = 50e-6, 5e-12, 100e-12, 1.8
    booster = Booster(coupling=coupling, standing=standing, specific_current=None,
                      source_capacitance=0.0, copy_capacitance=capacitance, copy_slope=slope)
    slow = capacitance * slope * THERMAL_27 / standing
    assert booster.copy_time(THERMAL_27) == pytest.approx(slow, rel=1e-6)
    run = coupled(booster)
    copied = standing * np.expm1(run.nodes["booster.copy"] / (slope * THERMAL_27))
    fast = coupling * 1.3 * THERMAL_27 / standing
    final = coupling * late_rate(run)
    for delay in (50e-9, 100e-9, 200e-9):
        k = np.searchsorted(run.time, 0.1e-6 + delay)
        expected = final * lagged(run.time[k] - 0.1e-6, slow, fast)
        assert copied[k] == pytest.approx(expected, rel=1e-2)


def test_clamp_capacitance_divides_the_coupling():
    coupling, clamp = 2e-12, 0.5e-12
    booster = Booster(coupling=coupling, standing=1e-12, specific_current=None,
                      source_capacitance=clamp)
    assert booster.coupling_share() == pytest.approx(0.8, rel=1e-12)
    pulse = Load(((0.0, 0.0), (0.1e-6, 0.0), (0.101e-6, 1e-3), (0.111e-6, 1e-3),
                  (0.112e-6, 0.0)))
    run = simulate(replace(frozen_gate(), booster=booster), pulse, 0.2e-6)
    drop = run.out - run.initial.out
    assert drop[-1] == pytest.approx(-0.218, rel=0.02)
    assert run.nodes["booster.source"][-1] == pytest.approx(0.8 * drop[-1], rel=1e-4)


@pytest.mark.parametrize("specific_current", [None, 1e3])
def test_detector_current_falls_as_its_drain_closes(specific_current):
    slope = 1.0 * THERMAL_27
    booster = Booster(standing=1e-6, slope=1.0, specific_current=specific_current,
                      drain_level=0.02, copy_capacitance=1e-13)
    assert booster.detector(0.0, 0.02, THERMAL_27) == pytest.approx(1e-6, rel=1e-6)
    assert booster.detector(0.03, 0.0, THERMAL_27) == pytest.approx(0.0, abs=1e-15)
    for drive, drain in ((0.03, 0.01), (0.05, 0.2), (-0.02, 0.005)):
        weak = (1e-6 * math.exp(drive / slope) * math.expm1(-drain / slope)
                / math.expm1(-0.02 / slope))
        assert booster.detector(drive, drain, THERMAL_27) == pytest.approx(weak, rel=1e-4)


def law_point(specific, forward, drain, thermal, current=2e-6):
    """Figures of a design point whose detector follows the EKV law of slope 1."""
    def channel(level):
        return (np.logaddexp(0, level / 2) ** 2
                - np.logaddexp(0, (level - drain / thermal) / 2) ** 2)

    scale = current / channel(forward)
    charge = float(np.logaddexp(0, forward / 2))
    source = scale * charge * -math.expm1(-charge) / thermal
    figures = dict(design_figures(), detector_current=current,
                   detector_gate_transconductance=source, detector_body_transconductance=0.0,
                   detector_output_conductance=0.0, source=0.4, copy_node=0.4 + drain)
    return accepted_point("ss_hot", 1.5, figures), scale * specific


@pytest.mark.parametrize("forward, drain", [(-1.0, 0.5), (3.0, 0.5), (0.5, 0.017)])
def test_detector_law_recovers_its_specific_current_and_drain(forward, drain):
    thermal = BOLTZMANN_OVER_CHARGE * (125 + 273.15)
    point, specific = law_point(1.0, forward, drain, thermal)
    found, level = detector_law(point, thermal)
    assert level == pytest.approx(drain, rel=1e-9)
    assert found == pytest.approx(specific, rel=1e-6)


@pytest.mark.parametrize("drain", [0.5, 0.017])
def test_detector_beyond_weak_inversion_takes_the_exponential(drain):
    thermal = BOLTZMANN_OVER_CHARGE * (125 + 273.15)
    source = 1.001 * 2e-6 / (thermal * -math.expm1(-drain / thermal))
    figures = dict(design_figures(), detector_current=2e-6,
                   detector_gate_transconductance=source, detector_body_transconductance=0.0,
                   detector_output_conductance=0.0, source=0.4, copy_node=0.4 + drain)
    point = accepted_point("ss_hot", 1.5, figures)
    assert detector_law(point, thermal) == (None, pytest.approx(drain))


def test_detector_with_its_drain_below_its_source_fails():
    point = accepted_point("ss_cold", 1.5, dict(design_figures(), source=0.55, copy_node=0.55))
    with pytest.raises(StepModelError, match="at or below its source"):
        detector_law(point, 0.02)


def test_mirror_node_dead_zone_is_the_sink_over_the_copy():
    def sink(level):
        return 5e-6 * -np.expm1(-level / 0.05)

    levels = np.linspace(0.0, 1.5, 1501)
    diode = 1e-12 * np.exp(levels / (1.4 * 0.0343))
    node = MirrorNode(tuple(levels), tuple(sink(levels)), tuple(diode), tuple(16 * diode),
                      tuple(np.ones_like(levels)), tuple(np.full(levels.shape, 1e-13)))
    copy = 3e-6
    assert node.rest(copy) == pytest.approx(-0.05 * math.log(1 - copy / 5e-6), rel=1e-3)
    assert node.sink_ratio(copy) == pytest.approx(5 / 3, rel=1e-3)
    assert node.charge(0.2, 0.7) == pytest.approx(0.5e-13, rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (dict(voltage=(0.0, 0.2, 0.1)), "rising voltages"),
    (dict(sink=(0.0, math.nan, 1e-6)), "not a number"),
    (dict(capacitance=(1e-13, 0.0, 1e-13)), "must be positive"),
    (dict(diode=(0.0, 1e-9)), "five values"),
])
def test_garbled_mirror_node_fails(edit, message):
    rows = dict(voltage=(0.0, 0.1, 0.2), sink=(0.0, 1e-6, 2e-6), diode=(0.0, 1e-9, 1e-8),
                output=(0.0, 1.6e-8, 1.6e-7), copy=(1.0, 1.0, 1.0),
                capacitance=(1e-13, 1e-13, 1e-13))
    with pytest.raises(StepModelError, match=message):
        MirrorNode(**{**rows, **edit})


def test_copy_gain_without_a_mirror_node_is_refused():
    with pytest.raises(StepModelError, match="needs a mirror node"):
        Booster(copy_gain=1.3)


# pull-up

# model figures of the comparison cases before the pull-up was added (Load-step model,
# section Comparison with the transistor level)
RECORDED = {"no_booster": (371.24, 100.00), "k30_standing_0u1": (190.38, 17.50),
            "k30_standing_1u5": (119.99, 12.25), "k30_standing_5u": (88.80, 10.00),
            "k100_standing_5u": (57.21, 7.00), "k30_gate_standing_5u": (177.92, 16.75),
            "k100_gate_standing_5u": (174.33, 16.00),
            "k30_gate_standing_5u_mirror_pole": (213.82, 18.25),
            "k30_dead_zone_standing_5u": (213.63, 100.00),
            "k16_dead_zone_standing_3u_coupling_5p5": (133.58, 13.00),
            "k16_dead_zone_standing_3u_coupling_5p5_mirror_pole": (138.77, 13.00)}


@pytest.mark.parametrize("case", COMPARISON, ids=lambda case: case.name)
def test_pull_up_is_off_by_default_and_leaves_the_figures(case):
    regulator = comparison_regulator(case)
    assert regulator.pull_up is None
    figures = step_figures(regulator)
    assert figures["undershoot_mv"] == pytest.approx(RECORDED[case.name][0], abs=0.005)
    assert figures["minimum_ns"] == pytest.approx(RECORDED[case.name][1], abs=0.005)


def test_pull_up_mirrors_the_booster_on_a_linear_regulator():
    booster = Booster(coupling=5e-12, gain=30, standing=2e-6, specific_current=None,
                      copy_capacitance=50e-15, mirror_capacitance=60e-15, sink_ratio=2)
    table = linear_table(5e-3, 5e-6)

    def run(path, final):
        regulator = Regulator(table, 1.5, fingers=1, gate_capacitance=2e-12,
                              amplifier=Amplifier(50e-6, UNLIMITED, UNLIMITED, 10e-9), **path)
        return simulate(regulator, load_step(2e-3, final), 0.6e-6)

    down = run(dict(booster=booster), 3e-3)
    up = run(dict(pull_up=replace(booster, rising=True)), 1e-3)
    fall, rise = down.out - down.initial.out, up.out - up.initial.out
    assert undershoot(down) < 0.8 * undershoot(run({}, 3e-3))
    assert np.max(np.abs(fall + rise)) < 1e-4 * np.max(np.abs(fall))


@pytest.mark.parametrize("final, acts", [(9.8e-3, False), (0.1e-3, True)])
def test_dead_zone_pull_up_acts_only_on_a_large_release(final, acts):
    def figure(gain):
        pull_up = Booster(coupling=5.5e-12, gain=gain, standing=3e-6, sink_ratio=2,
                          rising=True)
        regulator = Regulator(corner_table("ff_hot"), 1.95, pull_up=pull_up)
        return overshoot(simulate(regulator, load_step(10e-3, final), 1.5e-6))

    assert (figure(16) < 0.9 * figure(0)) is acts
    if not acts:
        assert figure(16) == pytest.approx(figure(0), rel=1e-6)


def test_paths_acting_the_wrong_way_are_refused():
    with pytest.raises(StepModelError, match="falling SENSE"):
        Regulator(corner_table("ff_hot"), 1.95, booster=Booster(rising=True))
    with pytest.raises(StepModelError, match="rising SENSE"):
        Regulator(corner_table("ff_hot"), 1.95, pull_up=Booster())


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
                detector_current=3.1e-6, tail_current=5.8e-6,
                detector_gate_transconductance=50e-6, detector_body_transconductance=10e-6,
                detector_output_conductance=0.4e-6, clamp_current=3.1e-6,
                clamp_transconductance=50e-6, clamp_output_conductance=0.5e-6,
                load_current=-3.1e-6, load_transconductance=42e-6,
                load_output_conductance=0.9e-6, copy_current=-3.4e-6, gate=1.0, source=0.41,
                copy_node=0.92, mirror_node=0.05, detector_gate=0.98, bias=0.56)


def test_design_point_within_the_window_is_accepted():
    point = accepted_point("ff_hot", 1.95, design_figures())
    assert (point.vout, point.fold_current, point.detector_current) == (1.2, 5.9e-6, 3.1e-6)
    assert (point.load_current, point.copy_current, point.mirror_node) == (3.1e-6, 3.4e-6, 0.05)
    assert point.source_transconductance == pytest.approx(60.4e-6, rel=1e-12)


@pytest.mark.parametrize("figures, message", [
    (design_figures(vout=-17.0, early=-17.0), "outside 1 to 1.4 V"),
    (design_figures(vout=1.45, early=1.45), "outside 1 to 1.4 V"),
    (design_figures(vout=1.2, early=1.21), "still moved"),
    ({"vout": 1.2, "early": 1.2}, "lacks"),
    ({key: value for key, value in design_figures().items() if key != "mirror_node"},
     "lacks mirror_node"),
])
def test_design_point_off_its_solution_or_unsettled_is_refused(figures, message):
    with pytest.raises(BenchError, match=message):
        accepted_point("ff_hot", 1.95, figures)


def test_design_point_deck_takes_its_load():
    text = design_point_deck("ss_hot", 1.5, load=10e-3)
    assert text.startswith("regulator at 10 mA, ss at 125 C, VIN 1.5 V")
    assert "bload vout 0 i = 0.01*min(1, max(0, v(vout)/0.6))" in text
    assert "let mirror_node = v(xdut.xamplifier.bx)[last]" in text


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


def test_booster_nodes_deck_takes_the_sizing_table_and_the_point():
    point = accepted_point("ss_hot", 1.5, design_figures())
    text = booster_nodes_deck(point)
    devices = json.loads(TABLE.read_text())["devices"]
    sink = devices["booster_sink"]
    assert (f"xmirror_sink mirror bias 0 0 sky130_fd_pr__nfet_01v8 w={sink['w']:g} "
            f"l={sink['l']:g} nf=1 mult={sink['m']} m={sink['m']}") in text
    assert "vbias bias 0 0.56" in text and "vcopy copy 0 dc 0.92 ac 1" in text
    assert text.count("alter vmirror dc = ") == round(1.5 / MIRROR_STEP) + 1


def test_booster_sizes_without_a_booster_device_fail(tmp_path):
    entries = json.loads(TABLE.read_text())
    del entries["devices"]["booster_sink"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(entries))
    with pytest.raises(BenchError, match="booster_sink"):
        booster_sizes(path)
    with pytest.raises(BenchError, match="no sizing table"):
        booster_sizes(tmp_path / "absent.json")


def nodes_output(rows=None, source="2.2e-13", copy="1.7e-13"):
    levels = np.arange(0, round(0.2 / MIRROR_STEP) + 1) * MIRROR_STEP
    rows = rows or [f"mirror {v:.4f} {5e-6 * v:.4g} {1e-9 * v:.4g} {1.6e-8 * v:.4g} 3.4e-06 "
                    f"1e-13" for v in levels]
    return "\n".join(["mode hsa", f"node source {source}", f"node copy {copy}", *rows])


def test_booster_nodes_are_read():
    point = accepted_point("ss_hot", 0.2, design_figures())
    nodes = accepted_nodes(point, nodes_output())
    assert (nodes.source_capacitance, nodes.copy_capacitance) == (2.2e-13, 1.7e-13)
    assert len(nodes.mirror_voltage) == 11 and nodes.mirror_copy[-1] == 3.4e-6


@pytest.mark.parametrize("output, message", [
    (nodes_output(rows=["mirror 0.0000 0 0 0 3.4e-06 1e-13"]), "1 of 11 mirror rows"),
    (nodes_output(source="nan"), "not finite"),
    (nodes_output(copy="-1e-13"), "not positive"),
    (nodes_output(rows=[f"mirror {v:.4f} 0 0 0 x 1e-13" for v in range(11)]), "could not"),
    (nodes_output(rows=[f"mirror {v:.4f} 0 0 3.4e-06 1e-13" for v in range(11)]), "six"),
    ("mode hsa\nnode copy 1e-13", "lack a node capacitance"),
])
def test_missing_or_garbled_booster_nodes_fail(output, message):
    point = accepted_point("ss_hot", 0.2, design_figures())
    with pytest.raises(BenchError, match=message):
        accepted_nodes(point, output)


def test_design_booster_takes_the_point_and_the_nodes():
    point = accepted_point("ss_hot", 0.2, design_figures())
    nodes = accepted_nodes(point, nodes_output())
    thermal = BOLTZMANN_OVER_CHARGE * (125 + 273.15)
    booster = design_booster(point, nodes, design_values(), thermal)
    assert booster.source_capacitance == 2.2e-13 and booster.copy_capacitance == 1.7e-13
    assert booster.clamp_slope == pytest.approx(3.1e-6 / (50.5e-6 * thermal), rel=1e-12)
    assert booster.copy_slope == pytest.approx(3.1e-6 / (42.9e-6 * thermal), rel=1e-12)
    assert booster.copy_gain == pytest.approx(3.4 / 3.1, rel=1e-12)
    assert booster.drain_level == pytest.approx(0.92 - 0.41, rel=1e-12)
    assert (booster.standing, booster.slope) == (3.1e-6, 1.0)
    assert booster.mirror_node.copy_factor(0.05) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("share, passes", [(0.199, True), (0.201, False)])
def test_agreement_just_past_its_share_fails(share, passes):
    assert agrees(200.0 * (1 - share), 200.0) is passes
    assert agrees(200.0 * (1 + share), 200.0) is passes
    assert not agrees(math.nan, 200.0)


# schematic step bench

# step bench on the schematic, from signoff sim tests/cases/step_model/schematic.toml step
# --schematic at corners ss_hot (VIN 1.5 V), ff_hot (--at vdd=1.95) and ss_cold (VIN 1.5 V)
BENCH = {"ss_hot": dict(undershoot_mv=205.97, undershoot_cmax_mv=200.72,
                        overshoot_mv=297.79, overshoot_cmax_mv=297.49),
         "ff_hot": dict(undershoot_mv=197.97, undershoot_cmax_mv=185.00,
                        overshoot_mv=465.49, overshoot_cmax_mv=421.03),
         "ss_cold": dict(undershoot_mv=195.42, undershoot_cmax_mv=190.54,
                         overshoot_mv=289.45, overshoot_cmax_mv=281.50)}


@pytest.fixture(scope="module")
def design_rows():
    return design()


def test_design_points_run_the_regulator_netlist(design_rows):
    for row in design_rows.values():
        for load, point in (("light", row["light"]), ("heavy", row["heavy"])):
            assert 1.19 < point.vout < 1.21
            assert point.load == (0.1e-3 if load == "light" else 10e-3)
            assert 10e-6 < point.transconductance < 500e-6
            assert 0.5e-6 < point.detector_current < point.fold_current < 50e-6
            booster = row["boosters"][load]
            assert 150 < booster["source_capacitance_ff"] < 300
            assert 100 < booster["copy_capacitance_ff"] < 300
            assert booster["mirror_capacitance_rest_ff"] > booster["mirror_capacitance_turn_on_ff"]
            assert 1 < booster["dead_zone"] < 4


@pytest.mark.parametrize("corner, figure", [(corner, figure) for corner in BENCH
                                            for figure in BENCH[corner]])
def test_design_follows_the_schematic_step_bench(design_rows, corner, figure):
    model, bench = design_rows[corner]["figures"][figure], BENCH[corner][figure]
    assert agrees(model, bench), (f"{corner} {figure}: model {model:.1f} mV, bench "
                                  f"{bench:.1f} mV, beyond {AGREEMENT:.0%}")


@pytest.mark.parametrize("mode, passes", [("", False), ('echo "mode $ngbehavior"', True)])
def test_batch_run_proves_its_compatibility_mode(mode, passes):
    text = "\n".join(["mode check", "r1 a 0 1", "v1 a 0 1", ".control", mode, "op", ".endc",
                      ".end", ""])
    if passes:
        assert "mode hsa" in run_batch(text, "mode.spice")
    else:
        with pytest.raises(BenchError, match="not hsa"):
            run_batch(text, "mode.spice")
