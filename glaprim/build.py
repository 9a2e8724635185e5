import argparse
import sys
from pathlib import Path

from glaprim import catalog, magic


def build(cell, root):
    root = Path(root)
    spice = root / "spice" / f"{cell.name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(cell.spice())
    magic.write_gds(cell, root / "gds" / f"{cell.name}.gds", root / "magic" / cell.name)
    return spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.build")
    parser.add_argument("--root", default="build")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("--only", nargs="+", metavar="CELL", help="build these cells of the catalog alone")
    args = parser.parse_args(argv)
    cells = catalog.cells(args.root)
    if args.only:
        unknown = sorted(set(args.only) - {c.name for c in cells})
        if unknown:
            parser.error(f"no cell {', '.join(unknown)} in the catalog")
        cells = [c for c in cells if c.name in args.only]
    if args.list:
        print("\n".join(c.name for c in cells))
        return 0
    for cell in cells:
        build(cell, args.root)
        print(f"built {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
