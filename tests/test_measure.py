import math

import pytest

from jurycell import measure


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def exponential(final, start, tau, end, step=5e-9, offset=-0.1):
    times = [k * step for k in range(int(end / step) + 1)]
    values = [final if t < start else final + offset * math.exp(-(t - start) / tau)
              for t in times]
    return times, values


def test_settling_matches_the_exponential_it_follows():
    # 100 mV decaying with 1 us reaches 6 mV after ln(100/6) us
    times, values = exponential(1.2, 1e-6, 1e-6, 17e-6)
    value = measure.settling_time(times, values, 1.2, 6e-3, 1e-6)
    assert value == pytest.approx(math.log(100 / 6) * 1e-6, rel=1e-3)


def test_slow_case_outside_the_band_at_the_end_fails_the_row():
    times, values = exponential(1.2, 1e-6, 8e-6, 17e-6)
    assert abs(values[-1] - 1.2) > 6e-3
    value = measure.settling_time(times, values, 1.2, 6e-3, 1e-6)
    assert value > 5e-6
    assert value == pytest.approx(measure.UNSETTLED_FACTOR * 16e-6)


def test_case_just_inside_at_the_end_reports_its_true_time():
    # chosen to enter the band 0.5 us before the end of the run
    tau = 15.5e-6 / math.log(100 / 6)
    times, values = exponential(1.2, 1e-6, tau, 17e-6)
    value = measure.settling_time(times, values, 1.2, 6e-3, 1e-6)
    assert value == pytest.approx(15.5e-6, rel=1e-3)


def test_overshoot_from_above_counts_as_well():
    times, values = exponential(1.2, 1e-6, 1e-6, 17e-6, offset=+0.1)
    assert measure.settling_time(times, values, 1.2, 6e-3, 1e-6) == \
        pytest.approx(math.log(100 / 6) * 1e-6, rel=1e-3)


def test_bad_waveform_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform"):
        measure.read_waveform(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("0 1.2\n1e-9 abc\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_waveform(tmp_path / "garbled.txt")
    (tmp_path / "columns.txt").write_text("0 1.2 3\n1e-9 1.2 3\n")
    with pytest.raises(measure.MeasureError, match="expected time and value"):
        measure.read_waveform(tmp_path / "columns.txt")
    (tmp_path / "short.txt").write_text("0 1.2\n")
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.read_waveform(tmp_path / "short.txt")
    (tmp_path / "value.txt").write_text("1.95 nan\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_value(tmp_path / "value.txt")


def test_start_outside_the_run_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.settling_time([0, 1e-6], [1.2, 1.2], 1.2, 6e-3, 2e-6)


def test_command_prints_the_figure_and_fails_without_files(tmp_path, capsys):
    # the step bench steps the load at 31 us
    times, values = exponential(1.2, 31e-6, 1e-6, 47e-6)
    write(tmp_path / "settling.txt", zip(times, values))
    (tmp_path / "settling_final.txt").write_text(" 1.50000000e+00  1.20000000e+00 \n")
    assert measure.main(["settling", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("settling_no_load_us = 2.81")
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


# dips after a load step

def step_response(dip_levels, rebound_levels, level=1.2, step=1e-9):
    """A waveform that falls to each dip and rises to the following rebound in turn,
    then settles at level, in straight segments of 20 ns from 1 us on."""
    corners = [level]
    for k, low in enumerate(dip_levels):
        corners.append(low)
        corners.append(rebound_levels[k] if k < len(rebound_levels) else level)
    times, values = [0.0], [level]
    t = 1e-6
    for a, b in zip(corners, corners[1:]):
        for j in range(1, 21):
            times.append(t + j * step)
            values.append(a + (b - a) * j / 20)
        t += 20 * step
    times.append(t + 1e-6)
    values.append(level)
    return times, values


def test_one_dip_with_a_plain_recovery():
    times, values = step_response([1.012], [])
    found = measure.dips(times, values, 1e-6, 1.2, 0.02, 0.02)
    assert [round(v, 6) for _, v in found] == [1.012]


def test_rebound_between_two_dips_counts_both_in_either_order():
    for first, second in ((1.012, 1.080), (1.080, 1.012)):
        times, values = step_response([first, second], [1.154])
        found = measure.dips(times, values, 1e-6, 1.2, 0.02, 0.02)
        assert [round(v, 6) for _, v in found] == [first, second]


def test_dip_just_past_the_depth_counts_and_just_inside_does_not():
    past = step_response([1.012, 1.2 - 0.0201], [1.195])
    inside = step_response([1.012, 1.2 - 0.0199], [1.195])
    assert len(measure.dips(*past, 1e-6, 1.2, 0.02, 0.005)) == 2
    assert len(measure.dips(*inside, 1e-6, 1.2, 0.02, 0.005)) == 1


def test_rebound_just_past_the_limit_splits_and_just_under_does_not():
    past = step_response([1.012, 1.080], [1.080 + 0.0201])
    under = step_response([1.012, 1.080], [1.080 + 0.0199])
    assert len(measure.dips(*past, 1e-6, 1.2, 0.02, 0.02)) == 2
    assert len(measure.dips(*under, 1e-6, 1.2, 0.02, 0.02)) == 1


@pytest.mark.parametrize("times, values, start", [
    ([0.0, 1e-9, 2e-9], [1.2, 1.1], 0.0),
    ([0.0, 2e-9, 1e-9], [1.2, 1.1, 1.0], 0.0),
    ([0.0, 1e-9, 2e-9], [1.2, 1.1, 1.0], 3e-9),
    ([0.0], [1.2], 0.0),
])
def test_garbled_waveform_fails_the_dip_count(times, values, start):
    with pytest.raises(measure.MeasureError):
        measure.dips(times, values, start, 1.2, 0.02, 0.02)


def test_dip_count_needs_positive_depth_and_rebound():
    times, values = step_response([1.012], [])
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.dips(times, values, 1e-6, 1.2, 0.0, 0.02)
    with pytest.raises(measure.MeasureError, match="positive"):
        measure.dips(times, values, 1e-6, 1.2, 0.02, -0.02)


# the booster's mirror node while VOUT falls back

def test_falling_window_runs_from_the_peak_to_the_threshold():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [1.2, 1.6, 1.4, 1.19, 1.2]
    assert measure.falling_window(times, values, 0.5e-6, 1.2) == (1e-6, 3e-6)
    assert measure.falling_window(times[:3], values[:3], 0.5e-6, 1.2) == (1e-6, 2e-6)
    with pytest.raises(measure.MeasureError, match="stays at or below"):
        measure.falling_window(times, [1.2, 1.1, 1.0, 1.1, 1.2], 0.5e-6, 1.2)


def test_largest_departure_takes_either_sign_in_either_order():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    assert measure.largest_departure(times, [0.08, 0.33, 0.05, 0.08], 0.08, 0, 3e-6) == \
        pytest.approx(0.25)
    assert measure.largest_departure(times, [0.08, 0.05, 0.33, 0.08], 0.08, 0, 3e-6) == \
        pytest.approx(0.25)
    assert measure.largest_departure(times, [0.08, -0.3, 0.1, 0.08], 0.08, 0, 3e-6) == \
        pytest.approx(0.38)
    assert measure.largest_departure(times, [0.08, 0.33, 0.05, 0.08], 0.08, 2e-6, 3e-6) == \
        pytest.approx(0.03)
    with pytest.raises(measure.MeasureError, match="no point"):
        measure.largest_departure(times, [0.08] * 4, 0.08, 3.5e-6, 4e-6)
