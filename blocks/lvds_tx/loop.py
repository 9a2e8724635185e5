import argparse
import cmath
import json
import math
import re
import sys
from pathlib import Path

from glaprim import sim

BENCH = Path(__file__).parent / "benches" / "ref.sp"
LEAST_MARGIN = 45.0
FREQUENCIES = (10, 1e9, 20)
# the loop is cut at the follower's gate: a huge inductor closes it for DC, a huge capacitor injects
BREAK = ["Lbreak out2 probe 1G", "Cinject probe inject 1G", "Vinject inject 0 dc 0 ac 1"]


def broken(netlist):
    """The lvds_ref subcircuit with its loop cut between the opamp's output and the follower's gate."""
    lines = netlist.splitlines()
    try:
        start = next(k for k, line in enumerate(lines) if line.startswith(".subckt lvds_ref "))
    except StopIteration:
        raise ValueError("the netlist holds no lvds_ref") from None
    follower = [k for k in range(start, len(lines)) if lines[k].startswith("Xfollower ")]
    if len(follower) != 1:
        raise ValueError("lvds_ref must hold exactly one Xfollower")
    fields = lines[follower[0]].split()
    if fields[2] != "out2":
        raise ValueError(f"the follower's gate is on {fields[2]}, not out2")
    fields[2] = "probe"
    lines[follower[0]] = " ".join(fields)
    lines[follower[0] + 1:follower[0] + 1] = BREAK
    return "\n".join(lines) + "\n"


def loop_deck(netlist, corner, root):
    """The ref bench's circuit with an AC sweep of the loop gain in place of its operating point."""
    text = BENCH.read_text()
    body = text[:text.index(".control")]
    start, stop, per_decade = FREQUENCIES
    # a first guess for the follower's gate, since through the inductor alone the operating point
    # starts from a singular matrix
    control = [".nodeset v(xdut.out2)=2.2 v(xdut.probe)=2.2", ".control", "set num_threads=1", f"ac dec {per_decade} {start:g} {stop:g}",
               "let loop = -v(xdut.out2) / v(xdut.probe)", "let re = real(loop)", "let im = imag(loop)",
               "wrdata loop.txt re im", "let points = length(loop)", 'echo "points = $&points"',
               ".endc", ".end", ""]
    folder_deck = body.replace("$ROOT", str(Path(root).resolve()))
    lines = folder_deck.splitlines()
    return "\n".join([lines[0], sim.header(corner), broken(netlist), *lines[1:], *control])


def read_loop(path):
    """Frequencies and complex loop gain from ngspice's wrdata of the real and imaginary parts."""
    frequencies, values = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}: a row of {len(fields)} columns, not 4: {line!r}")
        numbers = [float(f) for f in fields]
        if any(not math.isfinite(n) for n in numbers):
            raise ValueError(f"{path}: a value that is no number: {line!r}")
        frequencies.append(numbers[0])
        values.append(complex(numbers[1], numbers[3]))
    return frequencies, values


def phase_margin(frequencies, values):
    """Unity-gain frequency (Hz) and phase margin (degrees) at the first crossing of |T| = 1.

    The phase is unwrapped from the lowest frequency, where the loop gain
    must be above one and positive, as for negative feedback."""
    if len(frequencies) != len(values) or len(values) < 2:
        raise ValueError("the loop gain needs at least two points, one for each frequency")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies must rise")
    for value in values:
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError("a loop gain value is no number")
    if abs(values[0]) <= 1:
        raise ValueError(f"the loop gain is {abs(values[0]):.3g} at {frequencies[0]:g} Hz, not above one")
    if abs(cmath.phase(values[0])) > math.pi / 2:
        raise ValueError("the loop gain starts with a phase beyond 90 degrees, so the feedback is not negative")
    phases = [cmath.phase(values[0])]
    for value in values[1:]:
        step = cmath.phase(value) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)
    for k in range(1, len(values)):
        if abs(values[k]) <= 1:
            low, high = math.log10(abs(values[k - 1])), math.log10(abs(values[k]))
            share = low / (low - high)
            f0, f1 = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
            unity = 10 ** (f0 + share * (f1 - f0))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return unity, 180 + math.degrees(phase)
    raise ValueError(f"the loop gain never falls to one up to {frequencies[-1]:g} Hz")


def least(margins):
    """The corner with the least phase margin, from {corner: (unity, margin)}."""
    if not margins:
        raise ValueError("no phase margin to judge")
    return min(margins.items(), key=lambda item: item[1][1])


def characterise(netlist, root, folder, corners=None):
    corners = corners or sim.corners()
    text = Path(netlist).read_text()
    margins = {}
    for name, corner in corners.items():
        run = Path(folder) / name
        sim.run(loop_deck(text, corner, root), run, ["points"])
        margins[name] = phase_margin(*read_loop(run / "loop.txt"))
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.loop")
    parser.add_argument("--root", default=".")
    parser.add_argument("--netlist", default="build/spice/lvds_ref.spice")
    parser.add_argument("--out", default="build/sizing/lvds_ref_loop.json")
    args = parser.parse_args(argv)
    margins = characterise(args.netlist, args.root, Path(args.out).with_suffix(""))
    for name, (unity, margin) in margins.items():
        print(f"{name}: unity gain {unity / 1e6:.3g} MHz, phase margin {margin:.1f} deg")
    worst, (_, margin) = least(margins)
    Path(args.out).write_text(json.dumps({k: {"unity_hz": u, "margin_deg": m} for k, (u, m) in margins.items()},
                                         indent=1) + "\n")
    print(f"least margin {margin:.1f} deg at {worst}")
    return 0 if margin >= LEAST_MARGIN else 1


if __name__ == "__main__":
    sys.exit(main())
