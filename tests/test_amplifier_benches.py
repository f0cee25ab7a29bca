import math

import numpy as np
import pytest

from jurycell.amplifier_benches import (SETTLE_TARGET, BenchError, Corner, bench_cell,
                                        corner_deck, gain_floor, largest_magnitude,
                                        library_lines, longest, meets_sink_rule,
                                        parse_figures, read_netlist, run_deck, settle_time,
                                        sink_ratio, smallest)

CHATTER = """\
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Warning: Eta0 = -0.00235736 is negative.
No. of Data Rows : 1
"""


# figure parser

def test_figures_are_read_among_the_simulator_chatter():
    text = CHATTER + "l0_offset = -8.34968E-04\nl0_gate = 0.370051\n"
    assert parse_figures(text, ["l0_offset", "l0_gate"]) == {"l0_offset": -8.34968e-4,
                                                              "l0_gate": 0.370051}


@pytest.mark.parametrize("line", ["l0_gate = ", "l0_gate = 0.37x", "l0_gate = 0.37 0.38",
                                  "l0_gate = nan", "l0_gate = inf", "l0_gate = 1,2"])
def test_garbled_figure_is_refused(line):
    with pytest.raises(BenchError):
        parse_figures(CHATTER + line + "\n", ["l0_gate"])


def test_missing_figure_is_refused():
    with pytest.raises(BenchError, match="l0_gate"):
        parse_figures(CHATTER + "l0_offset = 1e-3\n", ["l0_offset", "l0_gate"])


def test_repeated_or_unknown_figure_is_refused():
    with pytest.raises(BenchError):
        parse_figures("l0_gate = 0.3\nl0_gate = 0.3\n", ["l0_gate"])
    with pytest.raises(BenchError):
        parse_figures("l0_gate = 0.3\nl0_gates = 0.3\n", ["l0_gate"])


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
def test_longest_settle_counts_an_unsettled_run_as_longest(order):
    cases = list({"tt": 0.4e-6, "ss_cold": 0.9e-6}.items())[::order]
    assert longest(dict(cases)) == ("ss_cold", 0.9e-6)
    cases = list({"tt": 0.4e-6, "ss_hot": math.inf}.items())[::order]
    assert longest(dict(cases)) == ("ss_hot", math.inf)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_ratio_is_picked(order):
    cases = list({"tt": 40.0, "ff_hot": 3.5}.items())[::order]
    assert smallest(dict(cases)) == ("ff_hot", 3.5)


def test_a_case_without_a_number_is_the_worst():
    name, value = smallest({"tt": 40.0, "ff_hot": math.nan, "ss_cold": 3.0})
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


# hand calculation

def test_gm_ea_is_the_gm_of_one_input_device():
    """Driving SENSE alone, the tail node follows by half, so each input device passes
    gm v / 2. The output side gives its half to GATE directly and the mirror folds the
    sense side's half onto GATE, so gm_ea is the gm of input_sense, a little less for
    the current lost in the folding nodes, and positive since SENSE up drives GATE up."""
    deck = corner_deck(Corner("tt", "tt", 27.0), 1.5, bench_cell(read_netlist()),
                       loads=(0.1e-3,), step=False)
    figures = run_deck(deck, timeout=120).figures
    assert 0.9 < figures["l0_gm_ea"] / figures["l0_gm_input"] < 1.02
    assert abs(figures["l0_gm_gate"] - figures["l0_gate"]) < 1e-3
    assert figures["l0_sink"] > 0
