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
