import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .extracted import NetlistError, extract, renamed
from .ldo.topology import REGULATOR_PORTS
from .spice.library import SPICEINIT, LibraryError, default_library

LIMIT_MV = 15.0
PIECE = re.compile(r"^(?:xdut\.)?(vin|vout)(?:\.[tn]\d+)?$")

# The load is drawn at the VOUT pin with SENSE on the same pin, as in the benches, and
# the guard diode and nodeset keep the operating point off the string's spurious one.
DECK = """* drop along VIN and VOUT at full load
.lib {lib} {corner}
.temp {temp}
.include {netlist}
Vin VIN 0 {vin}
Vref VREF 0 1.2
xdut VIN VOUT VOUT VREF 0 ldo
Iload VOUT 0 {load}
Dguard 0 VOUT guard
.model guard D(IS=1e-18 CJO=0 N=1)
.nodeset v(VOUT)=1.2
.options klu {options}
.control
op
print all
.endc
.end
"""


class WiringError(ValueError):
    pass


def node_voltages(text):
    """Voltages of the VIN and VOUT pins and their pieces from ngspice's 'print all'."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name = words[0].strip().lower()
        if not PIECE.match(name):
            continue
        try:
            found[name] = float(words[1])
        except ValueError:
            raise WiringError(f"unreadable voltage in {line!r}") from None
    return found


def drops(voltages):
    """Largest drop in mV from the VIN pin into its net and from the VOUT net to its pin."""
    result = {}
    for net in ("vin", "vout"):
        pin = voltages.get(net)
        if pin is None:
            raise WiringError(f"no voltage for the {net.upper()} pin")
        pieces = [v for k, v in voltages.items() if k.startswith(f"xdut.{net}.")]
        if not pieces:
            raise WiringError(f"no extracted piece of {net.upper()}: the netlist has no wiring "
                              "resistance on it")
        if net == "vin":
            result[net] = 1e3 * max(pin - v for v in pieces)
        else:
            result[net] = 1e3 * max(abs(v - pin) for v in pieces)
    return result


def measure(gds, corner="tt", temp=27, vin=1.5, load="10m", work=None):
    lib = default_library()
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(work or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "ldo.rc.spice"
        netlist.write_text(renamed(extract(gds, "ldo", folder, mode="rc"), "ldo",
                                   REGULATOR_PORTS))
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = folder / "drop.cir"
        deck.write_text(DECK.format(lib=lib, corner=corner, temp=temp, netlist=netlist, vin=vin,
                                    load=load, options=""))
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                             text=True, timeout=1800)
        if run.returncode != 0 or "error" in run.stdout.lower():
            raise WiringError(f"ngspice failed on {deck}: {run.stdout[-600:]}{run.stderr[-300:]}")
        return drops(node_voltages(run.stdout))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurycell.wiring")
    parser.add_argument("gds")
    parser.add_argument("--work", help="folder to keep the netlist, deck and log in")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds, work=args.work)
    except (WiringError, NetlistError, LibraryError, OSError, subprocess.TimeoutExpired) as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 2
    print(f"vin_drop_mv = {result['vin']:.2f}")
    print(f"vout_drop_mv = {result['vout']:.2f}")
    worst = max(result.values())
    if worst > LIMIT_MV:
        print(f"wiring: FAIL, {worst:.2f} mV over {LIMIT_MV} mV at 10 mA")
        return 1
    print(f"wiring: pass, at most {worst:.2f} mV at 10 mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
