from . import guard_ring, mirror

FAMILIES = {
    "guard_ring": guard_ring,
    "mirror": mirror,
}


def family(size):
    try:
        return FAMILIES[size["family"]]
    except KeyError:
        raise ValueError(f"unknown primitive family {size.get('family')!r}") from None
