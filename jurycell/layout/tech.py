from dataclasses import dataclass

GRID = 5  # nm, manufacturing grid


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int


LAYERS = {
    "nwell": Layer("nwell", 64, 20),
    "diff": Layer("diff", 65, 20),
    "tap": Layer("tap", 65, 44),
    "poly": Layer("poly", 66, 20),
    "licon": Layer("licon1", 66, 44),
    "npc": Layer("npc", 95, 20),
    "nsdm": Layer("nsdm", 93, 44),
    "psdm": Layer("psdm", 94, 20),
    "li": Layer("li1", 67, 20),
    "li_label": Layer("li1.label", 67, 5),
    "mcon": Layer("mcon", 67, 44),
    "met1": Layer("met1", 68, 20),
    "met1_label": Layer("met1.label", 68, 5),
    "via": Layer("via", 68, 44),
    "met2": Layer("met2", 69, 20),
    "met2_label": Layer("met2.label", 69, 5),
    "via2": Layer("via2", 69, 44),
    "met3": Layer("met3", 70, 20),
    "met3_label": Layer("met3.label", 70, 5),
    "via3": Layer("via3", 70, 44),
    "met4": Layer("met4", 71, 20),
    "met4_label": Layer("met4.label", 71, 5),
    "capm": Layer("capm", 89, 44),
    "poly_res": Layer("poly.res", 66, 13),
    "rpm": Layer("rpm", 86, 20),
    "urpm": Layer("urpm", 79, 20),
    "hvtp": Layer("hvtp", 78, 44),
}

LABEL_LAYER = {
    "li": "li_label",
    "met1": "met1_label",
    "met2": "met2_label",
    "met3": "met3_label",
    "met4": "met4_label",
}

# Rule values in nm, keyed by the rule names of the kit's periphery rules.
RULES = {
    "difftap.1": 150,    # diff and tap width
    "difftap.2": 420,    # transistor width
    "difftap.3": 270,    # diff and tap spacing
    "difftap.8": 180,    # nwell enclosure of p diff
    "difftap.9": 340,    # n diff to nwell spacing
    "difftap.10": 180,   # nwell enclosure of n tap
    "difftap.11": 130,   # p tap to nwell spacing
    "nwell.1": 840,      # nwell width
    "nwell.2a": 1270,    # nwell spacing
    "poly.1a": 150,      # poly width
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly on field to diff spacing
    "poly.7": 250,       # diff extension beyond gate
    "poly.8": 130,       # poly endcap beyond diff
    "licon.1": 170,      # licon size
    "licon.2": 170,      # licon spacing
    "licon.5a": 40,      # diff enclosure of licon
    "licon.5c": 60,      # diff enclosure of licon on one pair of sides
    "licon.7": 120,      # tap enclosure of licon in one direction
    "licon.8": 50,       # poly enclosure of licon
    "licon.8a": 80,      # poly enclosure of licon on one pair of sides
    "licon.11": 55,      # diff licon to gate spacing
    "licon.14": 190,     # poly licon to diff spacing
    "licon.15": 100,     # npc enclosure of poly licon
    "npc.1": 270,        # npc width
    "nsd.5a": 125,       # implant enclosure of diff
    "nsd.1": 380,        # implant width
    "li.1": 170,         # li width
    "li.3": 170,         # li spacing
    "li.5": 80,          # li enclosure of licon on two opposite sides
    "li.6": 56100,       # li area, nm2 / 1000 (0.0561 um2)
    "ct.1": 170,         # mcon size
    "ct.2": 190,         # mcon spacing
    "m1.1": 140,         # met1 width
    "m1.2": 140,         # met1 spacing
    "m1.4": 30,          # met1 enclosure of mcon
    "m1.5": 60,          # met1 enclosure of mcon on two adjacent sides
    "m1.6": 83000,       # met1 area (0.083 um2)
    "via.1a": 150,       # via size
    "via.2": 170,        # via spacing
    "via.4a": 55,        # met1 enclosure of via
    "via.5a": 85,        # met1 enclosure of via on two adjacent sides
    "m2.1": 140,         # met2 width
    "m2.2": 140,         # met2 spacing
    "m2.4": 55,          # met2 enclosure of via
    "m2.5": 85,          # met2 enclosure of via on two adjacent sides
    "m2.6": 67600,       # met2 area (0.0676 um2)
    "via2.1a": 200,      # via2 size
    "via2.2": 200,       # via2 spacing
    "via2.4": 40,        # met2 enclosure of via2
    "via2.5": 85,        # met2 enclosure of via2 on two adjacent sides
    "m3.1": 300,         # met3 width
    "m3.2": 300,         # met3 spacing
    "m3.4": 65,          # met3 enclosure of via2
    "via3.1": 200,       # via3 size
    "via3.2": 200,       # via3 spacing
    "via3.4": 60,        # met3 enclosure of via3
    "via3.5": 90,        # met3 enclosure of via3 on two adjacent sides
    "m4.1": 300,         # met4 width
    "m4.2": 300,         # met4 spacing
    "m4.3": 65,          # met4 enclosure of via3
    "capm.1": 1000,      # capm width
    "capm.2a": 840,      # capm spacing
    "capm.3": 140,       # met3 enclosure of capm
    "capm.4": 140,       # capm enclosure of via3
}

# cut layers with the metal below and above, cut size, cut spacing and enclosures
CUTS = {
    "licon": dict(size=170, space=170),
    "mcon": dict(below="li", above="met1", size=170, space=190, enclose_below=0,
                 enclose_above=(30, 60)),
    "via": dict(below="met1", above="met2", size=150, space=170, enclose_below=(55, 85),
                enclose_above=(55, 85)),
    "via2": dict(below="met2", above="met3", size=200, space=200, enclose_below=(40, 85),
                 enclose_above=(65, 65)),
    "via3": dict(below="met3", above="met4", size=200, space=200, enclose_below=(60, 90),
                 enclose_above=(65, 65)),
}

METAL_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
METAL_SPACE = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def snap_up(value):
    return -(-int(value) // GRID) * GRID
