import argparse
import json
import sys
from pathlib import Path

from glaprim import loop, sim

BENCH = Path(__file__).parent / "benches" / "ref.sp"
LEAST_MARGIN = 45.0
SWEEP = "ac dec 20 10 1g"


def loop_deck(netlist, corner, root):
    """The ref bench's circuit with the loop cut at the follower's gate and an AC sweep of the loop gain."""
    broken, net = loop.break_loop(netlist, "lvds_ref", "Xfollower", 2)
    if net != "out2":
        raise ValueError(f"the follower's gate is on {net}, not out2")
    text = BENCH.read_text()
    lines = text[:text.index(".control")].replace("$ROOT", str(Path(root).resolve())).splitlines()
    # through the break's inductor alone the operating point starts from a singular matrix
    control = [".nodeset v(xdut.out2)=2.2 v(xdut.loop_in)=2.2", ".control", "set num_threads=1", SWEEP,
               "let t = -v(xdut.out2) / v(xdut.loop_in)", "wrdata loop.txt t",
               "let points = length(t)", 'echo "points = $&points"', ".endc", ".end", ""]
    return "\n".join([lines[0], sim.header(corner), broken, *lines[1:], *control])


def least(margins):
    """The corner with the least phase margin, from {corner: Margin}."""
    if not margins:
        raise ValueError("no phase margin to judge")
    return min(margins.items(), key=lambda item: item[1].phase_deg)


def characterise(netlist, root, folder, corners=None):
    corners = corners or sim.corners()
    text = Path(netlist).read_text()
    margins = {}
    for name, corner in corners.items():
        run = Path(folder) / name
        sim.run(loop_deck(text, corner, root), run, ["points"])
        margins[name] = loop.margin(*loop.read_gain(run / "loop.txt"))
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.ref_loop")
    parser.add_argument("--root", default=".")
    parser.add_argument("--netlist", default="build/spice/lvds_ref.spice")
    parser.add_argument("--out", default="build/sizing/lvds_ref_loop.json")
    args = parser.parse_args(argv)
    margins = characterise(args.netlist, args.root, Path(args.out).with_suffix(""))
    for name, found in margins.items():
        print(f"{name}: unity gain {found.crossover_hz / 1e6:.3g} MHz, phase margin {found.phase_deg:.1f} deg")
    worst, found = least(margins)
    record = {k: {"unity_hz": m.crossover_hz, "margin_deg": m.phase_deg} for k, m in margins.items()}
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"least margin {found.phase_deg:.1f} deg at {worst}")
    return 0 if found.phase_deg >= LEAST_MARGIN else 1


if __name__ == "__main__":
    sys.exit(main())
