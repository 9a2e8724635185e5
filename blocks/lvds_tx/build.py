import argparse
import json
import sys
from pathlib import Path

from glaprim import sim
from glaprim.build import build

from blocks.lvds_tx import sizing, start
from blocks.lvds_tx.cmfb import lvds_cmamp
from blocks.lvds_tx.predriver import lvds_predriver
from blocks.lvds_tx.reference import bench_parameters as reference_parameters, lvds_ref
from blocks.lvds_tx.shifter import lvds_shifter
from blocks.lvds_tx.stage import lvds_stage
from blocks.lvds_tx.transmitter import lvds_tx


def bench_parameters(parameters):
    """Reference currents and tail device sizes for the stage bench."""
    lines = ["* written by blocks/lvds_tx/build.py from the sizing"]
    for part, name in (("source", "source"), ("sink_fixed", "fixed"), ("sink_control", "control")):
        values = parameters[part]
        units = values["output_units"]
        lines.append(f".param iref_{name}={values['reference_ua']:.6g}u")
        lines.append(f".param w_{name}={2 * values['w'] * units:.6g}u l_{name}={values['l']:g}u ng_{name}={2 * units}")
    return "\n".join(lines) + "\n"


def predriver_parameters(parameters):
    """Switch sizes and load bias for the pre-driver bench."""
    lines = ["* written by blocks/lvds_tx/build.py from the sizing"]
    for channel in ("p", "n"):
        values = parameters[f"switch_{channel}"]
        lines.append(f".param w_switch_{channel}={values['w'] * values['fingers']:.6g}u "
                     f"l_switch_{channel}={values['l']:g}u ng_switch_{channel}={values['fingers']}")
    lines.append(f".param tail_p_drop={sizing.LOAD_TAIL_P_DROP:g} tail_n={sizing.LOAD_TAIL_N:g}")
    return "\n".join(lines) + "\n"


def shifter_parameters():
    """Output load of the level shifter bench."""
    return ("* written by blocks/lvds_tx/build.py from the sizing\n"
            f".param shifter_load={sizing.SHIFTER_LOAD * 1e15:g}f\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.build")
    parser.add_argument("--root", default="build")
    parser.add_argument("--only", nargs="+", metavar="CELL", help="build these cells alone")
    parser.add_argument("--keep-sizing", action="store_true",
                        help="take the sizing that the last build wrote instead of simulating it again")
    args = parser.parse_args(argv)
    root = Path(args.root)

    record = root / "sizing" / "lvds_tx.json"
    if args.keep_sizing:
        if not record.is_file():
            parser.error(f"--keep-sizing needs {record} from an earlier build")
        parameters = json.loads(record.read_text())
    else:
        parameters = sizing.size(root / "sizing" / "lvds_tx")
        sizing.write(parameters, record)
    (root / "sizing" / "lvds_stage.param").write_text(bench_parameters(parameters))
    (root / "sizing" / "lvds_predriver.param").write_text(predriver_parameters(parameters))
    (root / "sizing" / "lvds_shifter.param").write_text(shifter_parameters())
    (root / "sizing" / "lvds_ref.param").write_text(reference_parameters(parameters, sim.corners()))
    generators = [lvds_stage, lvds_shifter, lvds_predriver, lvds_ref, lvds_cmamp, lvds_tx]
    names = [generator.__name__ for generator in generators]
    unknown = sorted(set(args.only or []) - set(names))
    if unknown:
        parser.error(f"no cell {', '.join(unknown)} in blocks.lvds_tx")
    for generator in generators:
        if args.only and generator.__name__ not in args.only:
            continue
        cell = generator(parameters)
        build(cell, root)
        print(f"built {cell.name}")
    if not args.only or "lvds_tx" in args.only:
        for path in start.write(root, sim.corners()):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
