import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2
from spicelib import RawRead

from .library import SPICEINIT, LibraryError, check_corner

MODELS = ("nfet_01v8", "pfet_01v8")
TOLERANCE = 0.01
TEMPLATE = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
).get_template("op.spice.j2")


class OpCheckError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    vd: float
    vg: float
    vs: float
    vb: float
    m: int = 1

    def __post_init__(self):
        if self.model not in MODELS:
            raise OpCheckError(f"{self.name}: unknown model {self.model!r}")
        if not re.fullmatch(r"[a-z][a-z0-9]*", self.name):
            raise OpCheckError(f"{self.name!r} is not a plain lower-case device name")
        for key in ("w", "l", "vd", "vg", "vs", "vb"):
            value = getattr(self, key)
            if not isinstance(value, (int, float)) or value != value:
                raise OpCheckError(f"{self.name}: {key} = {value!r} is not a number")
        if self.w <= 0 or self.l <= 0 or int(self.m) != self.m or self.m < 1:
            raise OpCheckError(f"{self.name}: w, l and m must be positive, m whole")


def deck(devices, corner="tt", temperature=27.0):
    try:
        library = check_corner(corner)
    except LibraryError as error:
        raise OpCheckError(str(error)) from None
    names = [d.name for d in devices]
    if not devices or len(set(names)) != len(names):
        raise OpCheckError("the deck needs devices with distinct names")
    return TEMPLATE.render(devices=devices, corner=corner, temperature=temperature,
                           library=library)


def simulate(devices, corner="tt", temperature=27.0, folder=None):
    """Run one batch .op of all devices and return their operating points by name."""
    text = deck(devices, corner, temperature)
    with tempfile.TemporaryDirectory(dir=folder) as run:
        run = Path(run)
        (run / ".spiceinit").write_text(SPICEINIT)
        (run / "op.spice").write_text(text)
        result = subprocess.run(["ngspice", "-b", "-r", "op.raw", "-o", "op.log", "op.spice"],
                                cwd=run, capture_output=True, text=True, timeout=600)
        log = (run / "op.log").read_text() if (run / "op.log").exists() else ""
        if result.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
            raise OpCheckError(f"ngspice failed (exit {result.returncode}): "
                               f"{_first_error(log + result.stderr)}")
        if not (run / "op.raw").exists():
            raise OpCheckError("ngspice wrote no raw file")
        raw = RawRead(run / "op.raw", verbose=False)
        traces = {name.lower(): name for name in raw.get_trace_names()}

        def value(name):
            key = name.lower()
            if key not in traces:
                raise OpCheckError(f"vector {name} is missing from the raw file")
            return float(raw.get_trace(traces[key]).get_wave(0)[0])

        points = {}
        for d in devices:
            instance = f"@m.x{d.name}.msky130_fd_pr__{d.model}"
            points[d.name] = dict(
                id=abs(value(f"i(vd_{d.name})")),
                vgs=d.vg - d.vs, vds=d.vd - d.vs,
                vth=value(f"v({instance}[vth])"),
                gm=value(f"{instance}[gm]"),
                gds=value(f"{instance}[gds]"),
            )
        return points


def _first_error(text):
    for line in text.splitlines():
        if "error" in line.lower():
            return line.strip()
    return text.strip().splitlines()[-1] if text.strip() else "no output"


def compare(targets, points, tolerance=TOLERANCE):
    """Relative drain-current error of each device against its target, and the misses."""
    errors, misses = {}, []
    for name, target in targets.items():
        if name not in points:
            raise OpCheckError(f"{name} was not simulated")
        if not target > 0:
            raise OpCheckError(f"{name}: target current {target!r} is not positive")
        error = points[name]["id"] / target - 1
        errors[name] = error
        if abs(error) > tolerance:
            misses.append(f"{name}: {points[name]['id']:.4e} A against {target:.4e} A "
                          f"({100 * error:+.2f}%)")
    return errors, misses
