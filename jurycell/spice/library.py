import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

DEVICES = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")

# a size within this many um of a bin edge counts as on it, which is stricter than ngspice
EDGE_TOLERANCE = 1e-9

# The kit's own spinit asserts HSPICE compatibility, and sign-off runs with it too. Without
# it a kit transistor whose length lay on a bin edge took the other bin than in sign-off,
# with currents up to 31% apart, so every run here sets it.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


class LibraryError(ValueError):
    """The model library is missing, or has no such section or device."""


class UnknownCornerError(LibraryError):
    pass


class KitError(LibraryError):
    """PDK_ROOT is unset or holds no sky130A kit."""


class ModelRangeError(LibraryError):
    """A width or length lies outside every model bin of the device."""


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float


def kit_root():
    """The sky130A kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; set it to the folder that holds the sky130A kit")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no sky130A kit")
    return kit.resolve()


def default_library():
    return kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def _library_path(library):
    path = Path(library) if library is not None else default_library()
    if not path.is_file():
        raise LibraryError(f"no model library at {path}")
    return path.resolve()


@lru_cache(maxsize=None)
def _sections(path):
    found = {}
    current = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and current is None:
            current = words[1]
            found[current] = []
        elif words and words[0].lower() == ".endl":
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def corners(library=None):
    """Section names of the library, such as tt, ss and ff."""
    return tuple(_sections(_library_path(library)))


def check_corner(corner, library=None):
    path = _library_path(library)
    if corner not in _sections(path):
        raise UnknownCornerError(f"no corner {corner!r} in {path} "
                                 f"(sections: {', '.join(_sections(path))})")
    return path


def _cards(lines):
    """Join continuation lines into cards, skipping comments inside a card."""
    card = None
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if card is not None:
                card += " " + stripped[1:]
            continue
        if card is not None:
            yield card
        card = stripped
    if card is not None:
        yield card


def _included(path, lines, seen):
    for card in _cards(lines):
        words = card.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc") and len(words) > 1:
            child = (path.parent / words[1].strip("\"'")).resolve()
            if child not in seen:
                seen.add(child)
                yield from _file_cards(child, seen)
        elif keyword == ".lib" and len(words) > 2:
            child = (path.parent / words[1].strip("\"'")).resolve()
            if words[2] not in _sections(child):
                raise LibraryError(f"{path} asks for section {words[2]!r}, which {child} lacks")
            yield from _included(child, _sections(child)[words[2]], seen)
        else:
            yield card


def _file_cards(path, seen):
    yield from _included(path, path.read_text(errors="replace").splitlines(), seen)


def _bin(card):
    match = re.match(r"\.model\s+(\S+)\s+[np]mos\b", card, re.I)
    if not match:
        return None
    fields = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", card.lower()))
    if len(fields) != 4:
        return None
    # the bin limits are in metres, the instance sizes in um
    return Bin(match.group(1).lower(), *(round(float(fields[k]) * 1e6, 9)
                                         for k in ("lmin", "lmax", "wmin", "wmax")))


def bins(device, corner="tt", library=None):
    """The model bins that ngspice chooses from for a kit device, sizes in um."""
    if device not in DEVICES:
        raise LibraryError(f"unknown device {device!r} (known: {', '.join(DEVICES)})")
    # resolve the kit on every call, so that a cached read cannot hide a missing kit
    return _bins(device, corner, check_corner(corner, library))


@lru_cache(maxsize=None)
def _bins(device, corner, path):
    subckt = f"sky130_fd_pr__{device}"
    model = None
    inside = False
    local, outside = [], []
    for card in _included(path, _sections(path)[corner], {path}):
        words = card.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == subckt
        elif words[0] == ".ends":
            if inside and model and local:
                break
            inside = False
        elif inside and words[0].startswith("m") and len(words) > 5 and model is None:
            model = words[5]
        elif words[0] == ".model":
            found = _bin(card)
            if found:
                (local if inside else outside).append(found)
    if model is None:
        raise LibraryError(f"no subcircuit {subckt} in the {corner} section of {path}")
    # bins inside the subcircuit take precedence over global ones, as in ngspice
    chosen = [b for b in (local or outside) if b.name.rsplit(".", 1)[0] == model]
    if not chosen:
        raise LibraryError(f"no bins of model {model} for {subckt} in {path}")
    return tuple(chosen)


def _span(intervals, what, device):
    intervals = sorted(intervals)
    low, high = intervals[0]
    for start, end in intervals[1:]:
        if start > high + EDGE_TOLERANCE:
            raise ModelRangeError(f"{device}: the model bins leave a gap in {what} "
                                  f"between {high:g} and {start:g} um")
        high = max(high, end)
    return low, high


def length_range(device, corner="tt", library=None):
    """Lowest and highest length in um that finds a model bin."""
    return _span([(b.lmin, b.lmax) for b in bins(device, corner, library)], "length", device)


def inner_length_edges(device, corner="tt", library=None):
    """Lengths in um where one bin ends and the next begins."""
    found = bins(device, corner, library)
    return sorted({b.lmin for b in found} & {b.lmax for b in found})


def inner_width_edges(device, corner="tt", library=None):
    """Widths in um where one bin ends and another begins, at any length."""
    found = bins(device, corner, library)
    return sorted({b.wmin for b in found} & {b.wmax for b in found})


def kit_libraries():
    """The combined library that every run here loads, and the kit's binned library."""
    root = kit_root() / "libs.tech"
    return (root / "combined" / "sky130.lib.spice", root / "ngspice" / "sky130.lib.spice")


def size_edges(device, corner="tt"):
    """Width and length edges of the device in either of the kit's libraries.

    The binned library cuts widths much finer than the combined one (0.42 um is an nfet
    edge only there), and a size chosen now should hold whichever library a user loads.
    """
    widths, lengths = set(), set()
    for library in kit_libraries():
        widths.update(inner_width_edges(device, corner, library))
        lengths.update(inner_length_edges(device, corner, library))
    return sorted(widths), sorted(lengths)


def width_range(device, length, corner="tt", library=None):
    """Lowest and highest width in um that finds a model bin at this length."""
    low, high = length_range(device, corner, library)
    if not low - EDGE_TOLERANCE <= length <= high + EDGE_TOLERANCE:
        raise ModelRangeError(f"{device}: L = {length:g} um is outside the model range "
                              f"{low:g} to {high:g} um")
    found = [(b.wmin, b.wmax) for b in bins(device, corner, library)
             if b.lmin - EDGE_TOLERANCE <= length <= b.lmax + EDGE_TOLERANCE]
    return _span(found, "width", device)
