import argparse
import json
import math
import sys

from jurycell.spice.library import LibraryError, UnknownCornerError
from jurycell.spice.session import Session, SimulatorError

from .operators import DEVICES, OPERATORS, WIDTH_LIMIT, SizingError

INPUTS = {
    "OPW": ("vd", "vg", "vs", "vb"),
    "OPVG": ("veg", "vd", "vs"),
    "OPVGD": ("veg", "vs"),
}
OUTPUTS = {
    "OPW": ("w", "vth"),
    "OPVG": ("vg", "w", "vth"),
    "OPVGD": ("vg", "vd", "w", "vth"),
}
HELP = {
    "vd": "drain voltage in V",
    "vg": "gate voltage in V",
    "vs": "source voltage in V",
    "vb": "bulk voltage in V",
    "veg": "V_EG = |V_GS| - |V_TH| in V",
}


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is less than 1")
    return value


def parser():
    main = argparse.ArgumentParser(prog="python3 -m jurycell.sizing",
                                   description="Size one transistor finger by simulation.")
    operators = main.add_subparsers(dest="operator", required=True, metavar="OPERATOR")
    for name, inputs in INPUTS.items():
        sub = operators.add_parser(name, help=f"computes {', '.join(OUTPUTS[name])}")
        sub.add_argument("device", choices=sorted(DEVICES))
        sub.add_argument("--corner", default="tt", help="section of the model library")
        sub.add_argument("--temp", type=finite, default=27.0, help="temperature in C")
        sub.add_argument("--id", type=finite, required=True, help="drain current in A")
        sub.add_argument("--l", type=finite, required=True, help="length in um")
        for key in inputs:
            sub.add_argument(f"--{key}", type=finite, required=True, help=HELP[key])
        sub.add_argument("--m", type=whole, default=1, help="fingers sharing the current")
        sub.add_argument("--limit", type=whole, default=WIDTH_LIMIT,
                         help="step limit of the width iteration")
    return main


def main(argv=None):
    arguments = parser()
    args = arguments.parse_args(argv)
    values = {key: getattr(args, key) for key in INPUTS[args.operator]}
    try:
        session = Session(args.corner, args.temp)
        result = OPERATORS[args.operator](session, args.device, args.id, args.l, m=args.m,
                                          limit=args.limit, **values)
    except UnknownCornerError as error:
        arguments.error(str(error))
    except (ValueError, LibraryError, SizingError, SimulatorError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report = {"operator": result.operator, "device": result.device, "corner": result.corner,
              "temperature": result.temperature, "id": result.id, "m": result.m,
              "l": result.l}
    report.update({key: getattr(result, key) for key in OUTPUTS[args.operator]})
    report.update({"finger_current": result.current, "simulator_calls": result.calls})
    print(json.dumps(report, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
