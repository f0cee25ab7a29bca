import argparse
import sys
from pathlib import Path

from .primitives.registry import family
from .sizes import load


def build_all(out_dir, names=None):
    table = load()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    built = []
    for name, size in table.items():
        if names and name not in names:
            continue
        layout, _ = family(size).build(name, size)
        path = out_dir / f"{name}.gds"
        layout.write(str(path))
        built.append(path)
    missing = set(names or []) - set(table)
    if missing:
        raise SystemExit(f"no such cell in the size table: {', '.join(sorted(missing))}")
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurycell.layout")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    for path in build_all(args.out, args.cells):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
