import re
import subprocess
import tempfile
from pathlib import Path

from .library import SPICEINIT, LibraryError, check_corner

# typical sheet values of cap_mim_m3_1 in the kit's r+c model section
MIM_AREA_F_PER_UM2 = 2.0e-15
MIM_PERIMETER_F_PER_UM = 0.19e-15
MIM_UNIT = (30.0, 30.0)
PROBE_LENGTHS = (10.0, 100.0)


class PassiveError(RuntimeError):
    pass


def mim_capacitance(width, length):
    """Capacitance in F of one cap_mim_m3_1 plate of width x length um."""
    if not (width > 0 and length > 0):
        raise PassiveError(f"MiM plate {width!r} x {length!r} um is not positive")
    return MIM_AREA_F_PER_UM2 * width * length + MIM_PERIMETER_F_PER_UM * 2 * (width + length)


def resistances(lengths, corner="tt", temperature=27.0, model="res_xhigh_po_0p35"):
    """Resistance in ohm of one kit resistor body at each length, from one batch .op."""
    try:
        library = check_corner(corner)
    except LibraryError as error:
        raise PassiveError(str(error)) from None
    lines = [f"* resistor bodies of {model}", f".lib {library} {corner}", f".temp {temperature}"]
    for k, length in enumerate(lengths):
        if not length > 0:
            raise PassiveError(f"resistor length {length!r} um is not positive")
        lines += [f"v{k} a{k} 0 1", f"x{k} a{k} 0 0 sky130_fd_pr__{model} l={length}"]
    lines += [".control", "op"]
    for k in range(len(lengths)):
        lines += [f"let r{k} = -1/i(v{k})", f'echo "r{k} = $&r{k}"']
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        run = Path(folder)
        (run / ".spiceinit").write_text(SPICEINIT)
        (run / "r.spice").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "r.spice"], cwd=run, capture_output=True,
                                text=True, timeout=300)
    found = dict(re.findall(r"^r(\d+) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or len(found) != len(lengths):
        raise PassiveError(f"ngspice failed on the resistor deck (exit {result.returncode}): "
                           f"{(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    values = [float(found[str(k)]) for k in range(len(lengths))]
    if not all(value > 0 for value in values):
        raise PassiveError(f"resistances {values} are not all positive")
    return values


def resistor_length(resistance, corner="tt", temperature=27.0, model="res_xhigh_po_0p35"):
    """Body length in um that gives the resistance, from a straight line through two runs."""
    if not resistance > 0:
        raise PassiveError(f"resistance {resistance!r} ohm is not positive")
    short, long = PROBE_LENGTHS
    low, high = resistances(PROBE_LENGTHS, corner, temperature, model)
    slope = (high - low) / (long - short)
    length = short + (resistance - low) / slope
    if length <= 0:
        raise PassiveError(f"{resistance:g} ohm is below the end resistance of {model}")
    return length
