import importlib

FAMILIES = ("guard_ring", "mirror", "diffpair", "divider", "mimcap", "pass_array")


def family(size):
    name = size.get("family")
    if name not in FAMILIES:
        raise ValueError(f"unknown primitive family {name!r}")
    return importlib.import_module(f"{__package__}.{name}")
