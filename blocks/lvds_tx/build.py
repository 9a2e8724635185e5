import argparse
import sys
from pathlib import Path

from glaprim.build import build

from blocks.lvds_tx import sizing
from blocks.lvds_tx.cmfb import lvds_cmamp
from blocks.lvds_tx.stage import lvds_stage


def bench_parameters(parameters):
    """Reference currents and tail device sizes for the stage bench."""
    lines = ["* written by blocks/lvds_tx/build.py from the sizing"]
    for part, name in (("source", "source"), ("sink_fixed", "fixed"), ("sink_control", "control")):
        values = parameters[part]
        units = values["output_units"]
        lines.append(f".param iref_{name}={values['reference_ua']:.6g}u")
        lines.append(f".param w_{name}={2 * values['w'] * units:.6g}u l_{name}={values['l']:g}u ng_{name}={2 * units}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.build")
    parser.add_argument("--root", default="build")
    args = parser.parse_args(argv)
    root = Path(args.root)

    parameters = sizing.size(root / "sizing" / "lvds_tx")
    sizing.write(parameters, root / "sizing" / "lvds_tx.json")
    (root / "sizing" / "lvds_stage.param").write_text(bench_parameters(parameters))
    for cell in (lvds_stage(parameters), lvds_cmamp(parameters)):
        build(cell, root)
        print(f"built {cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
