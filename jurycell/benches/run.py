import concurrent.futures
import os
import re
import subprocess
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..spice.library import SPICEINIT, kit_root
from .deck import WINDOW, BenchError

TIMEOUT = 600


@dataclass(frozen=True)
class Reading:
    """Means over the last window of a stretch and how far they moved from the window before."""
    values: dict
    drifts: dict

    def __getitem__(self, name):
        if name not in self.values:
            raise BenchError(f"no reading of {name}")
        return self.values[name]

    def drift(self, name):
        if name not in self.drifts:
            raise BenchError(f"no drift of {name}")
        return self.drifts[name]

    def combined(self, weights):
        return (sum(w * self[n] for n, w in weights.items()),
                sum(w * self.drift(n) for n, w in weights.items()))


@dataclass
class Run:
    name: str
    readings: dict
    waves: dict
    spans: dict
    points: int
    seconds: float

    def reading(self, stretch):
        if stretch not in self.readings:
            raise BenchError(f"deck {self.name} has no reading of stretch {stretch}")
        return self.readings[stretch]


def read_waves(path, vectors, stop):
    """The time axis and named columns of a wrdata file with one time column and a header."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"no waveform file {Path(path).name}") from None
    if not lines:
        raise BenchError(f"{Path(path).name} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise BenchError(f"{Path(path).name} does not start with a time column")
    columns = {}
    for name in vectors:
        count = header.count(name)
        if count != 1:
            raise BenchError(f"{Path(path).name} holds {name} {count} times")
        columns[name] = header.index(name)
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]
                         if line.strip()])
    except ValueError as error:
        raise BenchError(f"{Path(path).name}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchError(f"{Path(path).name} is not a table of {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{Path(path).name} holds a value that is not finite")
    time_axis = data[:, 0]
    if np.any(np.diff(time_axis) <= 0):
        raise BenchError(f"time does not increase in {Path(path).name}")
    if time_axis[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{Path(path).name} ends at {time_axis[-1]:g} s, before {stop:g} s")
    return time_axis, {name: data[:, index] for name, index in columns.items()}


def window_mean(time_axis, values, start, end):
    """Time average of a sampled waveform between start and end, linear between samples."""
    # the span ends are sums of stretch lengths, so the run's last point may fall short by rounding
    if not time_axis[0] <= start < end <= time_axis[-1] * (1 + 1e-9):
        raise BenchError(f"window {start:g} to {end:g} s lies outside the run")
    end = min(end, time_axis[-1])
    inside = (time_axis > start) & (time_axis < end)
    t = np.concatenate(([start], time_axis[inside], [end]))
    y = np.interp(t, time_axis, values)
    return float(np.trapezoid(y, t) / (end - start))


def reading(time_axis, columns, end, window=WINDOW):
    values, drifts = {}, {}
    for name, y in columns.items():
        last = window_mean(time_axis, y, end - window, end)
        values[name] = last
        drifts[name] = last - window_mean(time_axis, y, end - 2 * window, end - window)
    return Reading(values, drifts)


def errors_in(text):
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*error\b", line, re.I) or "timestep too small" in line.lower()]


def run_deck(deck, timeout=TIMEOUT):
    started = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="amplifier_bench_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "bench.spice").write_text(deck.body)
        try:
            result = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder,
                                    capture_output=True, text=True, timeout=timeout)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"deck {deck.name} ran past {timeout} s") from None
        problems = errors_in(result.stdout + "\n" + result.stderr)
        if result.returncode != 0 or problems:
            raise BenchError(f"ngspice failed on deck {deck.name} (exit {result.returncode}): "
                             + (" | ".join(problems[:3]) or "no error line"))
        time_axis, columns = read_waves(folder / "waves.data", deck.vectors, deck.stop)
    readings = {s.name: reading(time_axis, columns, deck.spans[s.name][1])
                for s in deck.stretches if s.read}
    waves = {name: (time_axis, columns[name]) for name in deck.waves}
    return Run(deck.name, readings, waves, deck.spans, len(time_axis),
               time.monotonic() - started)


def run_all(decks, workers=None, timeout=TIMEOUT):
    workers = min(workers or os.cpu_count() or 1, os.cpu_count() or 1, len(decks))
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_deck, deck, timeout): deck.name for deck in decks}
        for future in concurrent.futures.as_completed(futures):
            runs[futures[future]] = future.result()
    return runs, workers


def run_batch(text, name):
    """Run a deck in batch in a fresh folder with the project's .spiceinit, return its output.

    The deck is copied next to the .spiceinit, because ngspice also reads a .spiceinit
    from the deck's own folder. The deck must echo its ngbehavior, and a run whose mode
    is not the kit's HSPICE compatibility mode fails.
    """
    root = kit_root().parent
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / name).write_text(text)
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                                text=True, env={**os.environ, "PDK_ROOT": str(root)})
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        bad = [line for line in output.splitlines() if "error" in line.lower()]
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): "
                         f"{bad[0] if bad else output.strip()[-200:]}")
    mode = re.search(r"^mode (\S*)", output, re.M)
    if mode is None or mode.group(1) != "hsa":
        raise BenchError(f"{name} ran in mode {mode.group(1) if mode else 'unknown'!r}, "
                         f"not hsa")
    return output
