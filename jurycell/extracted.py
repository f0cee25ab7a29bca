import argparse
import subprocess
import sys
import tempfile
from collections import OrderedDict
from pathlib import Path

from .spice.library import LibraryError, kit_root

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "magic" / "extract.tcl"
# junction sizes, averaged over the fingers that become one line with m
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with SPICE continuations joined and comments dropped.

    Magic ends the capacitor line of a node without a device terminal with a
    '$ **FLOATING' comment, which goes with the rest of the comments.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def ports(text, cell):
    """Port order of cell in a netlist."""
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise NetlistError(f"no subcircuit {cell} in the netlist")


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    value = text.lower()
    try:
        if value[-1] in scale:
            return float(value[:-1]) * scale[value[-1]]
        return float(value)
    except (ValueError, IndexError):
        raise NetlistError(f"not a number: {text!r}") from None


def _device(words):
    """Nodes, model and parameters of a Magic device line."""
    params = OrderedDict()
    rest = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            rest.append(word)
    if len(rest) < 3:
        raise NetlistError(f"device line without nodes and model: {' '.join(words)}")
    return tuple(rest[:-1]), rest[-1], params


def _canonical(nodes, model, params):
    """A transistor with drain and source in name order, its junctions swapped with them.

    Magic names either diffusion the drain, so two fingers in parallel may
    come out with their ends exchanged; the kit's transistors are symmetric.
    """
    if "fet" not in model or len(nodes) != 4 or nodes[0] <= nodes[2]:
        return nodes, params
    swapped = OrderedDict(params)
    for a, b in (("ad", "as"), ("pd", "ps")):
        if a in params and b in params:
            swapped[a], swapped[b] = params[b], params[a]
    return (nodes[2], nodes[1], nodes[0], nodes[3]), swapped


def renamed(text, cell, order):
    """Magic's flat netlist with its subcircuit named cell and its ports in the given order."""
    found = ports(text, f"{cell}_flat")
    if sorted(found) != sorted(order):
        raise NetlistError(f"extracted ports {found} differ from {order}")
    return text.replace(f".subckt {cell}_flat {' '.join(found)}", f".subckt {cell} {' '.join(order)}")


def merged_devices(devices):
    """Instance lines with the devices of the same nodes, model and sizes on one line each.

    The junction areas and perimeters are averaged per finger. The kit's models scale
    their mismatch by mult, so mult is set to m as well, and the merged instance keeps
    the averaging of its fingers' mismatch.
    """
    groups = OrderedDict()
    for nodes, model, params in devices:
        nodes, params = _canonical(nodes, model, params)
        sizes = tuple((k, v) for k, v in params.items() if k not in JUNCTIONS + ("m", "mult"))
        groups.setdefault((nodes, model, sizes), []).append(params)
    out = []
    for k, ((nodes, model, sizes), members) in enumerate(groups.items()):
        count = sum(int(_number(p.get("m", "1"))) for p in members)
        words = [f"X{k}", *nodes, model]
        words += [f"{key}={value}" for key, value in sizes]
        for key in JUNCTIONS:
            if all(key in p for p in members):
                total = sum(_number(p[key]) * _number(p.get("m", "1")) for p in members)
                words.append(f"{key}={total / count:.6g}")
        words += [f"mult={count}", f"m={count}"]
        out.append(" ".join(words))
    return out


def merge(text, cell, order):
    """The flat subcircuit of a Magic netlist with parallel devices on one line each.

    Devices with the same nodes, model and sizes become one instance with m, as
    merged_devices gives it. The subcircuit is renamed to cell with the ports in
    the given order.
    """
    lines = logical_lines(text)
    heads = [k for k, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    if len(heads) != 1:
        raise NetlistError(f"expected one flat subcircuit, found {len(heads)}")
    head = lines[heads[0]].split()
    found = [w for w in head[2:] if "=" not in w]
    missing = [p for p in order if p not in found]
    extra = [p for p in found if p not in order]
    if missing or extra:
        raise NetlistError(f"ports differ from the schematic: missing {missing}, extra {extra}")
    if not any(line.lower() == ".ends" for line in lines):
        raise NetlistError("the subcircuit has no .ends")

    devices = []
    capacitors = []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        first = words[0][0].upper()
        if words[0].lower() == ".ends":
            break
        if first == "X":
            devices.append(_device(words))
        elif first == "C":
            if len(words) != 4:
                raise NetlistError(f"capacitor line not of four words: {line}")
            _number(words[3])
            capacitors.append(words[1:])
        elif first == "R":
            raise NetlistError(f"a resistor of wiring in a netlist extracted without them: {line}")
        else:
            raise NetlistError(f"unexpected line in the subcircuit: {line}")
    if not devices:
        raise NetlistError("the subcircuit holds no device")

    out = [f".subckt {cell} {' '.join(order)}"]
    out += merged_devices(devices)
    for k, (a, b, value) in enumerate(capacitors):
        out.append(f"C{k} {a} {b} {value}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def extract(gds, cell, out_dir, mode="c"):
    """Magic's flat netlist of cell with capacitance, and wiring resistance in mode rc."""
    rc = kit_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    target = Path(out_dir) / f"{cell}.magic.spice"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT),
                          str(Path(gds).resolve()), cell, str(target.resolve()), mode],
                         cwd=out_dir, capture_output=True, text=True, timeout=600)
    if run.returncode != 0 or "extract:" in run.stderr or not target.is_file():
        raise NetlistError(f"magic did not extract {cell}: {run.stderr.strip()[-400:]}")
    return target.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurycell.extracted")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("schematic", help="netlist that gives the port order")
    parser.add_argument("out")
    parser.add_argument("--mode", choices=("c", "rc"), default="c",
                        help="rc adds the wiring resistance")
    parser.add_argument("--unmerged", action="store_true",
                        help="keep every finger on a line of its own")
    args = parser.parse_args(argv)
    if args.mode == "rc" and not args.unmerged:
        parser.error("a netlist with wiring resistance cannot be merged; add --unmerged")
    try:
        order = ports(Path(args.schematic).read_text(), args.cell)
        with tempfile.TemporaryDirectory() as work:
            text = extract(args.gds, args.cell, work, args.mode)
        if args.unmerged:
            netlist, how = renamed(text, args.cell, order), "renamed"
        else:
            netlist, how = merge(text, args.cell, order), "merged"
    except (NetlistError, LibraryError, OSError, subprocess.TimeoutExpired) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {args.cell}, extracted by magic/extract.tcl in mode {args.mode} and "
                   f"{how} by python -m jurycell.extracted\n" + netlist)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
