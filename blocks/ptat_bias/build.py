import argparse
import json
import sys
from pathlib import Path

from glaprim.build import build

from blocks.ptat_bias import sizing
from blocks.ptat_bias.layout import ptat_bias
from blocks.records import write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.ptat_bias.build")
    parser.add_argument("--root", default="build")
    parser.add_argument("--keep-sizing", action="store_true",
                        help="take the sizing that the last build wrote instead of simulating it again")
    args = parser.parse_args(argv)
    root = Path(args.root)

    record = root / "sizing" / "ptat_bias.json"
    if args.keep_sizing:
        if not record.is_file():
            parser.error(f"--keep-sizing needs {record} from an earlier build")
        parameters = json.loads(record.read_text())
    else:
        parameters = sizing.size(root / "sizing" / "ptat_bias")
        write(parameters, record)
    cell = ptat_bias(parameters)
    build(cell, root)
    print(f"built {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
