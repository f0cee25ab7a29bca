import os
import re
import subprocess
from pathlib import Path

from ..spice.library import SPICEINIT, LibraryError, check_corner
from .deck import ROOT, BenchError

LOOP_BENCH = ROOT / "build" / "benches" / "loop.spice"
# the loop bench's order: loads 0, 0.1 and 10 mA, first without and then with 100 pF
CASES = [(c, load) for c in ("1f", "100p") for load in ("0", "100u", "10m")]
ROWS = {"0": "pm_no_load", "100u": "pm_light", "10m": "pm_heavy"}

GATE = "GATE"
GATE_LOAD = "GATE_LOAD"
CELLS = ("ldo", "ldo_amplifier")
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_01v8")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m3_1")

# the loop bench's probe between VOUT and SENSE, and the same probe on the gate net
SENSE_PROBE = {
    "xdut VIN VOUT SENSE VREF 0 ldo": f"xdut VIN VOUT SENSE VREF 0 {GATE} {GATE_LOAD} ldo",
    "Vprobe SENSE VOUT dc 0 ac 0": f"Vsense SENSE VOUT 0\nVprobe {GATE_LOAD} {GATE} dc 0 ac 0",
    "Iprobe 0 SENSE dc 0 ac 0": f"Iprobe 0 {GATE_LOAD} dc 0 ac 0",
    "{$voltage_run}.v(vout)/{$voltage_run}.v(sense)":
        "{$voltage_run}.v(gate)/{$voltage_run}.v(gate_load)",
}


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_gate(text):
    """The regulator's netlist with its gate net split for a probe.

    Every transistor whose gate lies on GATE (the pass device, load_sense and any clamp's
    sense device) takes it from GATE_LOAD instead, and the devices that drive GATE stay
    on it, the compensation capacitors included. Both subcircuits bring GATE_LOAD out as
    a port, and ldo brings out GATE too.
    """
    out = []
    cell = None
    moved = 0
    headers = set()
    for line in _joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1] if len(words) > 1 else None
            if cell == "ldo":
                line += f" {GATE} {GATE_LOAD}"
                headers.add(cell)
            elif cell == "ldo_amplifier":
                if GATE not in words[2:]:
                    raise BenchError("ldo_amplifier has no GATE port")
                line += f" {GATE_LOAD}"
                headers.add(cell)
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell in CELLS and words and words[0][0] in "Xx":
            if any(TRANSISTOR.fullmatch(w) for w in words[1:]) and len(words) > 5:
                if words[2] == GATE:
                    words[2] = GATE_LOAD
                    moved += 1
                    line = " ".join(words)
            elif "ldo_amplifier" in words and cell == "ldo":
                position = words.index("ldo_amplifier")
                words.insert(position, GATE_LOAD)
                line = " ".join(words)
        out.append(line)
    if headers != set(CELLS):
        raise BenchError(f"the netlist lacks subcircuit {sorted(set(CELLS) - headers)}")
    if not moved:
        raise BenchError(f"no transistor has its gate on {GATE}")
    return "\n".join(out) + "\n"


def gate_probe_body(lines):
    """The loop bench's body with its Tian probe moved from SENSE onto the split gate net."""
    text = "\n".join(lines)
    for old, new in SENSE_PROBE.items():
        count = text.count(old)
        if count != 1:
            raise BenchError(f"the loop bench holds {count} copies of {old!r}, not one")
        text = text.replace(old, new)
    return text.splitlines()


def _capacitor_nodes(words):
    if words and words[0][0] in "Cc":
        return words[1:3]
    if words and words[0][0] in "Xx" and any(CAPACITOR.fullmatch(w) for w in words):
        return words[1:3]
    return None


def capacitors_on(text, net, other="VSS"):
    """Capacitor lines of the netlist that join net to anything but other."""
    found = []
    for line in _joined(text):
        nodes = _capacitor_nodes(line.split())
        if nodes and net in nodes and other not in nodes:
            found.append(line)
    return found


def capacitors_to_sense(text):
    """The netlist with every capacitor plate on VOUT moved to SENSE, but C_OUT's."""
    out = []
    for line in _joined(text):
        words = line.split()
        nodes = _capacitor_nodes(words)
        if nodes and "VOUT" in nodes and "VSS" not in nodes:
            words[1:3] = ["SENSE" if node == "VOUT" else node for node in nodes]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


def bench_body(path=LOOP_BENCH):
    """The lines of a netlisted bench between its **.subckt and **.ends comments."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no bench netlist {path}; run make netlists benches first")
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith("**.subckt")]
    ends = [k for k, line in enumerate(lines) if line.startswith("**.ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"{path} holds no single bench body")
    return lines[starts[0] + 1:ends[0]]


def run_loop(netlist_text, process, temperature, vdd, probe, folder, timeout=1200):
    """Crossover in Hz and margin in deg of each case of the loop bench on the netlist,
    probed at SENSE or on the split gate net."""
    if probe not in ("sense", "gate"):
        raise BenchError(f"unknown probe {probe!r} (known: sense, gate)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    body = bench_body()
    if probe == "gate":
        netlist_text, body = split_gate(netlist_text), gate_probe_body(body)
    try:
        library = check_corner(process)
    except LibraryError as error:
        raise BenchError(str(error)) from None
    (folder / "ldo.spice").write_text(netlist_text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text("\n".join([
        f"* loop probed at {probe}", f".lib {library} {process}", f".temp {temperature:g}",
        f".param vdd={vdd:g}", f".include {folder / 'ldo.spice'}", *body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True,
                          text=True, timeout=timeout,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    return loop_figures(done.stdout, done.returncode)


def loop_figures(text, returncode=0):
    """The six (crossover, margin) pairs of the loop bench's output, keyed by case."""
    if returncode or re.search(r"^\s*error", text, re.I | re.M):
        raise BenchError(f"ngspice failed: {text[-800:]}")
    crossovers = re.findall(r"^crossover\s+=\s+(\S+)", text, re.M)
    margins = re.findall(r"^(pm_\w+?)_(?:cmax_)?deg = (\S+)$", text, re.M)
    if len(crossovers) != len(CASES) or len(margins) != len(CASES):
        raise BenchError(f"expected {len(CASES)} crossovers and margins, found "
                         f"{len(crossovers)} and {len(margins)}")
    found = {}
    for (capacitance, load), crossover, (row, margin) in zip(CASES, crossovers, margins):
        if row != ROWS[load]:
            raise BenchError(f"margin {row} where {ROWS[load]} was expected")
        try:
            found[(capacitance, load)] = (float(crossover), float(margin))
        except ValueError:
            raise BenchError(f"garbled figure {crossover!r} or {margin!r}") from None
    return found
