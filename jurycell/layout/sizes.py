import tomllib
from pathlib import Path

TABLE = Path(__file__).resolve().parents[2] / "design" / "primitives.toml"


def load(path=TABLE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def nm(value_um):
    """Convert um to nm on the 5 nm grid, refusing off-grid sizes."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % 5:
        raise ValueError(f"{value_um} um is off the 5 nm grid")
    return int(value)
