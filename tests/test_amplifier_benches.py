import math

import numpy as np
import pytest

from jurycell.amplifier_benches import (
    CURRENT_DRIFT, CURRENT_FLOOR, DIFFERENCE_DRIFT, GAIN_SENSE_STEP, GAIN_SHIFTS, GATE,
    GATE_CURRENT, LEVEL_TOLERANCE, LINEARITY, SENSE, SETTLE_TARGET, VOLTAGE_DRIFT, VOUT,
    check_difference_settled, check_linear, check_operating_points, check_settled, corner_deck,
    gain_floor, gain_level, largest_magnitude, load_case, longest, meets_sink_rule,
    released_gate_error, settle_time, sink_ratio, smallest, transconductance)
from jurycell.benches.deck import (LOAD_TAPER, BenchError, Corner, Stretch, bench_cell,
                                   library_lines, read_netlist, schedule)
from jurycell.benches.run import Reading, Run, read_waves, reading, run_deck, window_mean

HEADER = "time v(vout) v(gate)"


def write_waves(tmp_path, rows, header=HEADER):
    path = tmp_path / "waves.data"
    path.write_text(" " + header + "\n" + "".join(" " + row + "\n" for row in rows))
    return path


# waveform reader

def test_waves_are_read_by_name(tmp_path):
    path = write_waves(tmp_path, ["0 0 0", "1e-6 1.2 0.9", "2e-6 1.2 0.8"])
    t, columns = read_waves(path, ["v(gate)", "v(vout)"], 2e-6)
    assert list(t) == [0, 1e-6, 2e-6]
    assert list(columns["v(gate)"]) == [0, 0.9, 0.8]


@pytest.mark.parametrize("row", ["2e-6 1.2 0.8x", "2e-6 1.2", "2e-6 1.2 0.8 0.7",
                                 "2e-6 1.2 nan", "2e-6 inf 0.8", "2e-6 1,2 0.8"])
def test_garbled_waveform_row_is_refused(tmp_path, row):
    path = write_waves(tmp_path, ["0 0 0", "1e-6 1.2 0.9", row])
    with pytest.raises(BenchError):
        read_waves(path, ["v(vout)", "v(gate)"], 2e-6)


def test_missing_or_repeated_vector_is_refused(tmp_path):
    rows = ["0 0 0", "1e-6 1.2 0.9"]
    with pytest.raises(BenchError, match="v\\(sense\\)"):
        read_waves(write_waves(tmp_path, rows), ["v(vout)", "v(sense)"], 1e-6)
    with pytest.raises(BenchError, match="2 times"):
        read_waves(write_waves(tmp_path, rows, "time v(vout) v(vout)"), ["v(vout)"], 1e-6)
    with pytest.raises(BenchError, match="time"):
        read_waves(write_waves(tmp_path, rows, "v(gate) v(vout) v(sense)"), ["v(vout)"], 1e-6)


def test_waveform_that_stops_early_or_turns_back_is_refused(tmp_path):
    with pytest.raises(BenchError, match="ends"):
        read_waves(write_waves(tmp_path, ["0 0 0", "1e-6 1.2 0.9"]), ["v(vout)"], 2e-6)
    with pytest.raises(BenchError, match="increase"):
        read_waves(write_waves(tmp_path, ["0 0 0", "2e-6 1.2 0.9", "1e-6 1.2 0.9"]),
                   ["v(vout)"], 1e-6)
    with pytest.raises(BenchError):
        read_waves(write_waves(tmp_path, ["0 0 0"]), ["v(vout)"], 0.0)
    with pytest.raises(BenchError, match="no waveform"):
        read_waves(tmp_path / "absent.data", ["v(vout)"], 1e-6)


# readings

def test_window_mean_of_a_ramp_is_its_middle():
    t = np.array([0.0, 0.3e-6, 1.1e-6, 4e-6])
    y = 2.0 * t / 4e-6
    assert window_mean(t, y, 1e-6, 3e-6) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        window_mean(t, y, 3e-6, 5e-6)


def test_reading_gives_the_last_window_and_its_drift():
    t = np.linspace(0.0, 10e-6, 101)
    got = reading(t, {"v(gate)": 0.5 + 1e3 * t}, 10e-6, window=2e-6)
    assert got["v(gate)"] == pytest.approx(0.5 + 9e-3)
    assert got.drift("v(gate)") == pytest.approx(2e-3)
    with pytest.raises(BenchError):
        got[VOUT]


def settled_reading(name, value, drift):
    return Reading({name: value}, {name: drift})


def test_voltage_drift_just_past_its_limit_is_refused():
    check_settled("case", "l0_loop", settled_reading(VOUT, 1.2, 0.99 * VOLTAGE_DRIFT), (VOUT,))
    with pytest.raises(BenchError, match="still moved"):
        check_settled("case", "l0_loop", settled_reading(VOUT, 1.2, -1.01 * VOLTAGE_DRIFT),
                      (VOUT,))


def test_current_drift_just_past_its_limit_is_refused():
    limit = CURRENT_DRIFT * 10e-6 + CURRENT_FLOOR
    check_settled("case", "l0_loop", settled_reading("i(vsupply)", 10e-6, 0.99 * limit),
                  currents={"supply": "i(vsupply)"})
    with pytest.raises(BenchError, match="supply"):
        check_settled("case", "l0_loop", settled_reading("i(vsupply)", 10e-6, 1.01 * limit),
                      currents={"supply": "i(vsupply)"})


def test_settle_check_without_its_vector_or_with_a_nan_drift_fails():
    with pytest.raises(BenchError):
        check_settled("case", "l0_loop", settled_reading(GATE, 0.7, 0.0), (VOUT,))
    with pytest.raises(BenchError):
        check_settled("case", "l0_loop", settled_reading(VOUT, 1.2, math.nan), (VOUT,))


def test_difference_whose_ends_moved_just_too_far_is_refused():
    half = DIFFERENCE_DRIFT * 20e-9 / 2
    check_difference_settled("case", "gm_ea", 20e-9, (0.99 * half, -0.99 * half))
    with pytest.raises(BenchError):
        check_difference_settled("case", "gm_ea", 20e-9, (1.01 * half, -1.01 * half))
    with pytest.raises(BenchError):
        check_difference_settled("case", "gm_ea", 20e-9, (math.nan, 0.0))


def test_gm_is_the_current_change_over_the_sense_change():
    base = Reading({SENSE: 1.2, GATE_CURRENT: 1e-12}, {})
    stepped = Reading({SENSE: 1.201, GATE_CURRENT: 1e-12 + 20e-9}, {})
    assert transconductance(base, stepped) == pytest.approx(20e-6)
    with pytest.raises(BenchError):
        transconductance(base, base)
    with pytest.raises(BenchError):
        transconductance(base, Reading({SENSE: 1.201}, {}))


# schedule

def test_schedule_ramps_a_control_at_the_start_of_its_stretch():
    points, spans, stop = schedule([Stretch("a", 10e-6), Stretch("b", 5e-6, dict(load=1e-3),
                                                                 ramp=1e-6)])
    expected = [(0.0, 0.0), (10e-6, 0.0), (11e-6, 1e-3), (15e-6, 1e-3)]
    assert np.allclose(points["load"], expected, rtol=1e-12, atol=0)
    assert np.allclose(points["tie"], [(0.0, 1.0), (15e-6, 1.0)], rtol=1e-12, atol=0)
    assert np.allclose([spans["a"], spans["b"]], [(0.0, 10e-6), (10e-6, 15e-6)], rtol=1e-12,
                       atol=0)
    assert stop == pytest.approx(15e-6)


@pytest.mark.parametrize("stretches", [
    [Stretch("a", 10e-6, dict(loud=1.0))],
    [Stretch("a", 1e-6, dict(load=1e-3), ramp=1e-6)],
    [Stretch("a", 10e-6), Stretch("a", 10e-6)],
    [Stretch("a", 3e-6, read=True)],
])
def test_schedule_refuses_an_unknown_control_a_long_ramp_a_repeat_or_a_short_reading(stretches):
    with pytest.raises(BenchError):
        schedule(stretches)


# operating points and small-signal steps

def case_figures(**changes):
    figures = {"pass": 15e-6, "gate": 0.93, "offset": 0.9e-3, "freeze_gate": 0.93,
               "freeze_offset": 0.9e-3, "sink_gate": 0.93}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("name", ["freeze_gate", "sink_gate"])
def test_gate_off_the_closed_loop_level_just_past_1_mv_is_refused(name):
    check_operating_points("tt_1v5", 0.0, case_figures(**{name: 0.93 + 0.999e-3}))
    for gate in (0.93 - 1.001e-3, math.nan):
        with pytest.raises(BenchError):
            check_operating_points("tt_1v5", 0.0, case_figures(**{name: gate}))


def test_frozen_vout_off_the_closed_loop_just_past_1_mv_is_refused():
    check_operating_points("tt_1v5", 0.0, case_figures(freeze_offset=0.9e-3 + 0.999e-3))
    with pytest.raises(BenchError):
        check_operating_points("tt_1v5", 0.0, case_figures(freeze_offset=0.9e-3 + 1.001e-3))


def test_vout_just_below_the_load_taper_is_refused():
    def low(vout):
        return case_figures(offset=vout - 1.2, freeze_offset=vout - 1.2)

    check_operating_points("tt_1v5", 10e-3, low(LOAD_TAPER * 1.001))
    with pytest.raises(BenchError, match="tapers"):
        check_operating_points("tt_1v5", 10e-3, low(LOAD_TAPER * 0.999))
    with pytest.raises(BenchError):
        check_operating_points("tt_1v5", 10e-3, low(math.nan))


@pytest.mark.parametrize("current", [0.591956, 0.0, -1e-6, 1.0001e-3])
def test_pass_current_of_the_second_solution_is_refused(current):
    with pytest.raises(BenchError, match="not physical"):
        check_operating_points("tt_1v95", 0.0, case_figures(**{"pass": current}))


def test_step_sizes_that_disagree_just_past_1_percent_are_refused():
    assert check_linear("case", "gm_ea", 20e-6, 20e-6 * (1 + 0.99 * LINEARITY)) > 0
    with pytest.raises(BenchError, match="not small"):
        check_linear("case", "gm_ea", 20e-6, 20e-6 * (1 - 1.01 * LINEARITY))
    for first, second in ((0.0, 20e-6), (math.nan, 20e-6), (20e-6, math.inf)):
        with pytest.raises(BenchError):
            check_linear("case", "gm_ea", first, second)


def test_released_gate_error_is_the_residual_current_over_the_output_conductance():
    # 20 uS and a gain of 400 give 50 nS, so 50 pA moves a released gate by 1 mV
    assert released_gate_error(50e-12, 20e-6, 400.0) == pytest.approx(1e-3)
    assert released_gate_error(1e-12, 20e-6, math.inf) == math.inf
    for gm, gain in ((0.0, 400.0), (math.nan, 400.0), (20e-6, math.nan)):
        with pytest.raises(BenchError):
            released_gate_error(1e-12, gm, gain)


def gain_run(level=0.5, gain=400.0, second_gain=None, current=0.0, gm=20e-6, gate=None,
             drop=()):
    """Readings of one level of the gain deck for a given gain, gm and residual current."""
    base = 1.2

    def make(sense, meter, pinned=level):
        return Reading({GATE: pinned, SENSE: sense, GATE_CURRENT: meter},
                       {GATE: 0.0, SENSE: 0.0, GATE_CURRENT: 0.0})

    readings = {"g00": make(base, current, level if gate is None else gate),
                "g00_gm": make(base + GAIN_SENSE_STEP, current + gm * GAIN_SENSE_STEP)}
    for shift, slope in zip(GAIN_SHIFTS, (gain, second_gain or gain)):
        readings[f"g00_minus{shift * 1e3:g}"] = make(base - shift / slope, 0.0)
        readings[f"g00_plus{shift * 1e3:g}"] = make(base + shift / slope, 0.0)
    for name in drop:
        del readings[name]
    return Run("gain_ss_cold_1v5", readings, {}, {}, 0, 0.0)


def test_level_is_held_just_inside_1_mv_and_not_just_past():
    limit = LEVEL_TOLERANCE * 20e-6 / 400.0
    assert gain_level(gain_run(current=0.99 * limit), 0, 0.5)["held"]
    row = gain_level(gain_run(current=-1.01 * limit), 0, 0.5)
    assert not row["held"] and row["gain_linearity"] is None


def test_held_level_with_shifts_just_past_1_percent_apart_is_refused():
    row = gain_level(gain_run(second_gain=400.0 * (1 + 0.99 * LINEARITY)), 0, 0.5)
    assert row["gain"] == pytest.approx(400.0)
    with pytest.raises(BenchError, match="not small"):
        gain_level(gain_run(second_gain=400.0 * (1 + 1.01 * LINEARITY)), 0, 0.5)


def test_held_level_where_sense_drives_gate_the_wrong_way_is_refused():
    with pytest.raises(BenchError, match="right way"):
        gain_level(gain_run(gain=-400.0), 0, 0.5)


def test_load_case_without_its_readings_fails():
    with pytest.raises(BenchError, match="l0_loop"):
        load_case(Run("tt_1v5", {}, {}, {}, 0, 0.0), 0, 0.0)


def test_gain_level_with_a_missing_reading_or_an_unpinned_gate_fails():
    with pytest.raises(BenchError, match="plus2"):
        gain_level(gain_run(drop=("g00_plus2",)), 0, 0.5)
    with pytest.raises(BenchError, match="pinned"):
        gain_level(gain_run(gate=0.5 + 1.01 * LEVEL_TOLERANCE), 0, 0.5)


# worst-case picks

def test_gain_floor_is_the_same_in_both_orders():
    levels = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45]
    gains = [100.0, 190.0, 260.0, 400.0, 380.0, 300.0]
    # 400 / 2 = 200 at 6 dB, so 0.30 V is the last level inside and 0.25 V falls out
    assert gain_floor(levels, gains) == 0.30
    assert gain_floor(levels[::-1], gains[::-1]) == 0.30


def test_gain_floor_stops_at_the_first_level_below_the_window():
    levels = [0.20, 0.25, 0.30, 0.35]
    gains = [300.0, 150.0, 350.0, 400.0]
    assert gain_floor(levels, gains) == 0.30
    assert gain_floor(levels[::-1], gains[::-1]) == 0.30


@pytest.mark.parametrize("order", [1, -1])
def test_largest_offset_magnitude_wins_whatever_its_sign(order):
    cases = list({"tt": 2.0e-3, "ff_hot": -3.0e-3}.items())[::order]
    assert largest_magnitude(dict(cases)) == ("ff_hot", -3.0e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_size_difference_wins_whatever_its_sign(order):
    cases = list({"tt at 1.5 V, 0 mA": 2.1e-4, "ff_cold at 1.95 V, 0 mA": -3.8e-4}.items())
    assert largest_magnitude(dict(cases[::order])) == ("ff_cold at 1.95 V, 0 mA", -3.8e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_settle_counts_an_unsettled_run_as_longest(order):
    cases = list({"tt": 0.4e-6, "ss_cold": 0.9e-6}.items())[::order]
    assert longest(dict(cases)) == ("ss_cold", 0.9e-6)
    cases = list({"tt": 0.4e-6, "ss_hot": math.inf}.items())[::order]
    assert longest(dict(cases)) == ("ss_hot", math.inf)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_ratio_is_picked(order):
    cases = list({"tt": 40.0, "ff_hot": 3.5}.items())[::order]
    assert smallest(dict(cases)) == ("ff_hot", 3.5)


@pytest.mark.parametrize("order", [1, -1])
def test_a_case_without_a_number_is_the_worst(order):
    cases = list({"tt": 40.0, "ff_hot": math.nan, "ss_cold": 3.0}.items())[::order]
    name, value = smallest(dict(cases))
    assert name == "ff_hot" and math.isnan(value)


# settle time

def exponential_step(tau, start=1e-6, end=21e-6, step=1e-9, rest=0.6e-6, final=2.0e-6):
    t = np.arange(0.0, end + step / 2, step)
    y = np.where(t < start, rest, final + (rest - final) * np.exp(-(t - start) / tau))
    return t, y, start, final


def test_settle_still_outside_the_band_at_the_end_is_above_the_target():
    # |y - final| = 1.4 exp(-x / tau) uA falls to the 0.2 uA band 1% after the run ends
    t, y, start, final = exponential_step(tau=1.01 * 20e-6 / math.log(7.0))
    settle = settle_time(t, y, start, final)
    assert settle > SETTLE_TARGET and settle > t[-1]


def test_settle_just_inside_the_band_gives_its_true_time():
    # |y - final| = 1.4 exp(-x / tau) uA falls to 0.2 uA at x = tau ln 7
    tau = 0.99 * 20e-6 / math.log(7.0)
    t, y, start, final = exponential_step(tau)
    assert settle_time(t, y, start, final) == pytest.approx(tau * math.log(7.0), rel=1e-4)


def test_settle_of_a_ringing_wave_is_its_last_entry():
    t = np.arange(0.0, 10e-6, 1e-9)
    y = np.where(t < 1e-6, 1.0, 2.0 + 0.5 * np.cos(2 * np.pi * (t - 1e-6) / 1e-6)
                 * np.exp(-(t - 1e-6) / 1e-6))
    settle = settle_time(t, y, 1e-6, 2.0)
    # the trough at 0.5 us (0.30 off) is outside the 0.2 band and the crest at 1 us
    # (0.18 off) inside, so the last entry lies between them
    assert 0.5e-6 < settle < 0.75e-6


# DR14 rule

def test_ratio_just_below_two_fails_and_just_above_passes():
    assert not meets_sink_rule(sink_ratio(1.999e-6, 1e-6))
    assert meets_sink_rule(sink_ratio(2.001e-6, 1e-6))
    assert not meets_sink_rule(math.nan)


def test_standing_current_is_floored_at_one_picoampere():
    assert sink_ratio(1e-6, 0.0) == pytest.approx(1e6)
    assert sink_ratio(1e-6, -1e-15) == pytest.approx(1e6)


# deck building

def test_netlist_without_the_amplifier_instance_is_refused():
    text = read_netlist().replace("xamplifier VIN GATE", "xother VIN GATE")
    with pytest.raises(BenchError):
        bench_cell(text)


def test_unknown_corner_is_refused():
    with pytest.raises(BenchError):
        library_lines("nokit")


def test_res_high_swaps_the_resistor_parameters():
    high = "\n".join(library_lines("ff", "high"))
    typical = "\n".join(library_lines("ff"))
    assert "parameters_res_high.spice" in high and "parameters_res_nom.spice" not in high
    assert "res_high__cap_high.spice" in high and "res_typical__cap_typical" not in high
    assert "parameters_res_nom.spice" in typical and "parameters_fet_ff.spice" in high


def test_no_deck_solves_an_operating_point():
    deck = corner_deck(Corner("tt", "tt", 27.0), 1.5, bench_cell(read_netlist()))
    control = deck.body.split(".control", 1)[1].lower().split()
    assert "op" not in control and "ac" not in control and "uic" in control


# runs

def test_power_up_reaches_the_physical_solution_where_op_does_not():
    """At tt, 1.95 V and no load ngspice's op settles with a pass current of 0.59 A,
    on the second solution of the string's model. Powered up from zero, the regulator
    carries the string's 15 uA and holds VOUT within a few mV of VREF."""
    deck = corner_deck(Corner("tt", "tt", 27.0), 1.95, bench_cell(read_netlist()),
                       loads=(0.0,))
    figures = load_case(run_deck(deck, timeout=120), 0, 0.0)
    assert 10e-6 < figures["pass"] < 20e-6
    assert abs(figures["offset"]) < 5e-3


def test_gm_ea_is_the_gm_of_one_input_device():
    """Driving SENSE alone, the tail node follows by half, so each input device passes
    gm v / 2. The output side gives its half to GATE directly and the mirror folds the
    sense side's half onto GATE, so gm_ea is the gm of input_sense, a little less for
    the current lost in the folding nodes, and positive since SENSE up drives GATE up."""
    deck = corner_deck(Corner("tt", "tt", 27.0), 1.5, bench_cell(read_netlist()),
                       loads=(0.1e-3,))
    figures = load_case(run_deck(deck, timeout=120), 0, 0.1e-3)
    assert 0.9 < figures["gm_ea"] / figures["gm_input"] < 1.02
    assert abs(figures["gm_linearity"]) < LINEARITY
    assert figures["sink"] > 0
