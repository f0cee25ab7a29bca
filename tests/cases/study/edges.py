import argparse
import re
import sys
from pathlib import Path

from jurycell.spice.library import EDGE_TOLERANCE, LibraryError, size_edges

STUDY = Path(__file__).resolve().parent
ELEMENT = re.compile(r"^X\S*\s.*\bsky130_fd_pr__(\w*fet\w*)\b", re.I)


class NetlistError(ValueError):
    pass


def transistors(path):
    """Kit transistors of a netlist as (instance, device, W, L)."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+"):
            raise NetlistError(f"{path}:{number}: continuation lines are not read")
        match = ELEMENT.match(line)
        if not match:
            continue
        sizes = dict((key.upper(), value) for key, value in
                     re.findall(r"\b([WL])\s*=\s*([0-9.]+(?:e[+-]?[0-9]+)?)(?=\s|$)", line, re.I))
        if set(sizes) != {"W", "L"}:
            raise NetlistError(f"{path}:{number}: no literal W and L in: {line}")
        found.append((line.split()[0], match.group(1).lower(),
                      float(sizes["W"]), float(sizes["L"])))
    return found


def on_edges(device, width, length, corner):
    hits = []
    widths, lengths = size_edges(device, corner)
    for key, size, edges in (("W", width, widths), ("L", length, lengths)):
        hits += [f"{key} {edge:g}" for edge in edges if abs(size - edge) <= EDGE_TOLERANCE]
    return hits


def rows(folder=STUDY, corner="tt"):
    netlists = sorted(folder.glob("*/*.spice"))
    if not netlists:
        raise NetlistError(f"no trial netlists under {folder}")
    found = []
    for path in netlists:
        for instance, device, width, length in transistors(path):
            hits = on_edges(device, width, length, corner)
            if hits:
                found.append((path.parent.name, path.name, instance, device, width, length,
                              " and ".join(hits)))
    return found


def table(found):
    lines = ["| attempt | netlist | instance | device | W (um) | L (um) | edge (um) |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {a} | {n} | {i} | {d} | {w:g} | {l:g} | {e} |" for a, n, i, d, w, l, e in found]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tests.cases.study.edges")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        print(table(rows(corner=args.corner)))
    except (NetlistError, LibraryError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
