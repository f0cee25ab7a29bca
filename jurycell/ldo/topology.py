import json
from pathlib import Path

from ..spice.library import EDGE_TOLERANCE, LibraryError, size_edges

TABLE = Path(__file__).resolve().parents[2] / "design" / "ldo.sizes.json"

# drain, gate, source and body of every transistor of the amplifier cell
AMPLIFIER_FETS = {
    "bias_diode": ("bf", "bf", "VIN", "VIN"),
    "floor_source": ("nb", "bf", "VIN", "VIN"),
    "limit_source": ("cl", "bf", "VIN", "VIN"),
    "bias_follower": ("bf", "VREF", "rb", "VSS"),
    "load_sense": ("nb", "GATE", "cl", "VIN"),
    "bias_master": ("nb", "nb", "VSS", "VSS"),
    "tail": ("tail", "nb", "VSS", "VSS"),
    "fold_bias": ("bp", "nb", "VSS", "VSS"),
    "cascode_bias_sink": ("vbc", "nb", "VSS", "VSS"),
    "booster_sink": ("bx", "nb", "VSS", "VSS"),
    "input_sense": ("f1", "SENSE", "tail", "VSS"),
    "input_reference": ("f2", "VREF", "tail", "VSS"),
    "fold_diode": ("bp", "bp", "VIN", "VIN"),
    "fold_sense": ("f1", "bp", "VIN", "VIN"),
    "fold_output": ("f2", "bp", "VIN", "VIN"),
    "replica_source": ("vbd", "bp", "VIN", "VIN"),
    "cascode_sense": ("n1", "vbc", "f1", "VIN"),
    "cascode_output": ("GATE", "vbc", "f2", "VIN"),
    "cascode_bias": ("vbc", "vbc", "VIN", "VIN"),
    "mirror_diode": ("n1", "n1", "VSS", "VSS"),
    "mirror_output": ("GATE", "n1", "VSS", "VSS"),
    "replica_upper": ("vbd", "vbd", "xr", "VSS"),
    "replica_lower": ("xr", "xr", "VSS", "VSS"),
    "detector": ("dd", "vbd", "sb", "VSS"),
    "detector_clamp": ("sb", "sb", "VSS", "VSS"),
    "detector_load": ("dd", "dd", "VIN", "VIN"),
    "booster_copy": ("bx", "dd", "VIN", "VIN"),
    "booster_diode": ("bx", "bx", "VSS", "VSS"),
    "booster_output": ("GATE", "bx", "VSS", "VSS"),
}
# The booster capacitor's bottom plate goes to SENSE, which is driven, so that the
# plate's capacitance to the substrate does not load the detector's source.
AMPLIFIER_RESISTORS = {"bias_resistor": ("rb", "VSS", "VSS")}
AMPLIFIER_CAPACITORS = {"booster": ("sb", "SENSE")}
AMPLIFIER_PORTS = ["VIN", "GATE", "SENSE", "VREF", "VSS"]

REGULATOR_FETS = {"pass": ("VOUT", "GATE", "VIN", "VIN")}
REGULATOR_RESISTORS = {"string": ("VOUT", "VSS", "VSS")}
REGULATOR_CAPACITORS = {"compensation": ("GATE", "SENSE"), "output": ("VOUT", "VSS")}
REGULATOR_PORTS = ["VIN", "VOUT", "SENSE", "VREF", "VSS"]

KINDS = {"nfet_01v8": "nfet", "pfet_01v8": "pfet"}


class TableError(ValueError):
    pass


def load(path=TABLE):
    try:
        table = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"no sizing table at {path}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}") from None
    for group in ("devices", "resistors", "capacitors"):
        if not isinstance(table.get(group), dict):
            raise TableError(f"{path} has no {group} section")
    return table


def table_entry(table, group, name, keys):
    entry = table[group].get(name)
    if entry is None:
        raise TableError(f"the sizing table has no {group[:-1]} {name!r}")
    for key in keys:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise TableError(f"{name}: {key} = {value!r} is not a positive number")
    if int(entry["m"]) != entry["m"]:
        raise TableError(f"{name}: m = {entry['m']!r} is not a whole number")
    return entry


def fet_entry(table, name):
    """A transistor's entry, refused on an edge between two model bins of its device."""
    entry = table_entry(table, "devices", name, ("w", "l", "m"))
    model = entry.get("model")
    if model not in KINDS:
        raise TableError(f"{name}: model {model!r} is not a kit transistor")
    try:
        widths, lengths = size_edges(model)
        edges = {"W": widths, "L": lengths}
    except LibraryError as error:
        raise TableError(f"{name}: the model bins of {model} cannot be read ({error})") from None
    # Refuse hand-chosen sizes on an edge too, because ngspice takes either bin there
    # depending on how the size was written, and currents differed by up to 31%.
    for key, found in edges.items():
        size = entry[key.lower()]
        for edge in found:
            if abs(size - edge) <= EDGE_TOLERANCE:
                raise TableError(f"{name}: {model} {key} = {size:g} um lies on the edge at "
                                 f"{edge:g} um between two model bins; choose a size inside "
                                 f"one bin")
    return entry


def devices(table, fets, resistors, capacitors):
    """Device list in the form that jurycell.schematic draws, sizes from the table."""
    found = []
    for name, (d, g, s, b) in fets.items():
        entry = fet_entry(table, name)
        kind = KINDS[entry["model"]]
        found.append(dict(name=f"M{name}", kind=kind, w=entry["w"], l=entry["l"],
                          m=int(entry["m"]), d=d, g=g, s=s, b=b))
    for name, (p, n, body) in resistors.items():
        entry = table_entry(table, "resistors", name, ("l", "m"))
        found.append(dict(name=f"R{name}", kind="res", model=entry["model"], l=entry["l"],
                          m=int(entry["m"]), p=p, n=n, b=body))
    for name, (top, bottom) in capacitors.items():
        entry = table_entry(table, "capacitors", name, ("w", "l", "m"))
        found.append(dict(name=f"C{name}", kind="cap", w=entry["w"], l=entry["l"],
                          m=int(entry["m"]), top=top, bottom=bottom))
    return found
