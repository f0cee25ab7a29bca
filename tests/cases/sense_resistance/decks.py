import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ROOT / "build" / "benches"
# the user's wire from VOUT at the load to the SENSE pin, on the pin's side of the probe
INSTANCES = {
    "loop": ("xdut VIN VOUT SENSE VREF 0 ldo",
             "xdut VIN VOUT SENSE_PIN VREF 0 ldo\nRsense SENSE SENSE_PIN {resistance}"),
    "step": ("xdut VIN VOUT VOUT VREF 0 ldo",
             "xdut VIN VOUT SENSE_PIN VREF 0 ldo\nRsense VOUT SENSE_PIN {resistance}"),
}


def with_resistance(text, bench, resistance):
    old, new = INSTANCES[bench]
    if text.count(old) != 1:
        raise ValueError(f"the {bench} bench holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new.format(resistance=resistance))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tests/cases/sense_resistance/decks.py")
    parser.add_argument("resistance", help="ohms in series with SENSE")
    parser.add_argument("--out", default=str(ROOT / "build" / "sense_resistance"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for bench in INSTANCES:
            text = (BENCHES / f"{bench}.spice").read_text()
            (out / f"{bench}.spice").write_text(with_resistance(text, bench, args.resistance))
    except (OSError, ValueError) as error:
        print(f"decks: {error}", file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
