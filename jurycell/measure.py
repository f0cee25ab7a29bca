import argparse
import math
import os
import sys
from pathlib import Path

SETTLING_BAND = 6e-3
SETTLING_STEP = 31e-6
STARTUP_TARGET = 1.2
STARTUP_BAND = 0.036
STARTUP_START = 1e-6
# A waveform still outside its band at the end of the run reports this many times the
# run's length past the start, so that the figure lies above any limit it is held to.
UNSETTLED_FACTOR = 10.0


class MeasureError(ValueError):
    pass


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file, with at least two points."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasureError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: not a finite number in {line!r}")
        if times and time <= times[-1]:
            raise MeasureError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    return times, values


def read_value(path):
    """The number that ends the one line of a file that the bench writes with echo."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no value file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"{path} holds {len(lines)} lines, expected one")
    try:
        value = float(lines[0].split()[-1])
    except ValueError:
        raise MeasureError(f"{path}: not a number in {lines[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {value} is not finite")
    return value


def settling_time(times, values, final, band, start):
    """Time from start until the waveform stays within band of final, in s."""
    if not band > 0:
        raise MeasureError(f"band {band!r} is not positive")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start!r} s lies outside the run "
                           f"({times[0]!r} to {times[-1]!r} s)")
    if abs(values[-1] - final) > band:
        return UNSETTLED_FACTOR * (times[-1] - start)
    last = None
    for k in range(len(times) - 1, -1, -1):
        if times[k] < start:
            break
        if abs(values[k] - final) > band:
            last = k
            break
    if last is None:
        return 0.0
    # the crossing back into the band, between the last point outside and the next
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - final), abs(values[last + 1] - final)
    crossing = t0 + (e0 - band) / (e0 - e1) * (t1 - t0)
    return max(crossing, start) - start


def _check_run(times, values, start):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("time does not increase")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start!r} s lies outside the run "
                           f"({times[0]!r} to {times[-1]!r} s)")


def dips(times, values, start, level, depth, rebound):
    """Minima after start that lie more than depth below level, as (time, value).

    A minimum ends when the waveform rises more than rebound above it, and the next
    one begins once it has fallen more than rebound below the highest point since.
    """
    if not (depth > 0 and rebound > 0):
        raise MeasureError(f"depth {depth!r} and rebound {rebound!r} must be positive")
    _check_run(times, values, start)
    found = []
    lowest = None
    highest = None
    for time, value in zip(times, values):
        if time < start:
            continue
        if lowest is None:
            highest = value if highest is None else max(highest, value)
            if value < highest - rebound:
                lowest = (time, value)
        elif value < lowest[1]:
            lowest = (time, value)
        elif value > lowest[1] + rebound:
            if lowest[1] < level - depth:
                found.append(lowest)
            lowest, highest = None, value
    if lowest is not None and lowest[1] < level - depth:
        found.append(lowest)
    return found


def falling_window(times, values, start, threshold):
    """From the highest point after start to the first fall below threshold, in s.

    A waveform that never falls below threshold again gives the end of the run.
    """
    _check_run(times, values, start)
    after = [k for k, time in enumerate(times) if time >= start]
    peak = max(after, key=lambda k: values[k])
    if values[peak] <= threshold:
        raise MeasureError(f"the waveform stays at or below {threshold!r} after {start!r} s")
    for k in range(peak, len(times)):
        if values[k] < threshold:
            return times[peak], times[k]
    return times[peak], times[-1]


def largest_departure(times, values, rest, begin, end):
    """Largest distance of the waveform from rest between begin and end."""
    inside = [abs(value - rest) for time, value in zip(times, values) if begin <= time <= end]
    if not inside:
        raise MeasureError(f"no point between {begin!r} and {end!r} s")
    return max(inside)


def settling(folder):
    times, values = read_waveform(Path(folder) / "settling.txt")
    final = read_value(Path(folder) / "settling_final.txt")
    return settling_time(times, values, final, SETTLING_BAND, SETTLING_STEP)


def startup(folder):
    times, values = read_waveform(Path(folder) / "startup.txt")
    return settling_time(times, values, STARTUP_TARGET, STARTUP_BAND, STARTUP_START)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurycell.measure")
    parser.add_argument("figure", choices=("settling", "startup"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        if args.figure == "settling":
            print(f"settling_no_load_us = {1e6 * settling(args.folder):.4g}")
        else:
            print(f"startup_us = {1e6 * startup(args.folder):.4g}")
    except MeasureError as error:
        print(f"python -m jurycell.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
