import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from glaprim.checks.waveform import WaveformError, read

RUNNING = "running.txt"
STARTUP = "startup.txt"
BAND = 0.02
SUPPLY_TOLERANCE = 1e-6
VPTAT = "vptat)"
VDD = "vdd)"


@dataclass
class Startup:
    running: float
    ramp_end: float
    entry: float
    settled: bool

    @property
    def settle(self):
        return max(0.0, self.entry - self.ramp_end)


def running_value(path):
    """The PTAT voltage of the separate operating point: the last of the two columns of its one row."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"no operating point file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise WaveformError(f"{path} holds {len(lines) - 1} rows under its header, not 1")
    if len(lines[1]) != 2:
        raise WaveformError(f"{path} row has {len(lines[1])} columns, not 2")
    try:
        value = float(lines[1][-1])
    except ValueError:
        raise WaveformError(f"{path}: {lines[1][-1]!r} is no number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}: the running value is {lines[1][-1]}")
    return value


def ending(columns, suffix):
    found = [name for name in columns if name.endswith(suffix)]
    if len(found) != 1:
        raise WaveformError(f"the waveform has {len(found)} columns ending in {suffix}, not 1")
    return columns[found[0]]


def startup(time, vptat, vdd, running):
    if len(time) < 3:
        raise WaveformError(f"the waveform has {len(time)} time points, fewer than 3")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError("time does not rise")

    # ramp end: first point at the final supply
    last = len(time) - 1
    ramp = next(k for k in range(len(time)) if abs(vdd[k] - vdd[last]) <= SUPPLY_TOLERANCE)
    if ramp == last:
        raise WaveformError(f"vdd reaches its final {vdd[last]:.6f} V only at the end of the run")
    if ramp == 0:
        raise WaveformError(f"vdd is at its final {vdd[last]:.6f} V from the first point, so it has no ramp")

    band = BAND * abs(running)
    deviation = [value - running for value in vptat]

    # a core still outside the band at the end is given the whole run after the ramp as its figure,
    # so that its limit row fails with a number instead of the check failing
    if abs(deviation[last]) > band:
        return Startup(running, time[ramp], time[last], False)

    # last entry into the band, interpolated
    entry = time[0]
    for k in range(last - 1, -1, -1):
        if abs(deviation[k]) > band:
            outside, inside = deviation[k], deviation[k + 1]
            edge = band if outside > 0 else -band
            fraction = (outside - edge) / (outside - inside)
            entry = time[k] + fraction * (time[k + 1] - time[k])
            break
    return Startup(running, time[ramp], entry, True)


def measure(folder, least):
    folder = Path(folder)
    running = running_value(folder / RUNNING)
    columns = read(folder / STARTUP)
    time = columns[next(iter(columns))]
    result = startup(time, ending(columns, VPTAT), ending(columns, VDD), running)
    # A running value under the floor means that the operating point found no running core, and a
    # dead transient would settle to it at once; the whole run after the ramp is the figure instead.
    if running < least:
        return Startup(running, result.ramp_end, time[-1], False)
    return result


def report(result):
    return "\n".join([
        f"running_v = {result.running:.6f}",
        f"ramp_end_us = {result.ramp_end * 1e6:.6f}",
        f"settle_us = {result.settle * 1e6:.6f}",
        f"delay_us = {result.entry * 1e6:.6f}",
        f"settled = {int(result.settled)}",
    ])


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    # argparse exits 2 on a usage fault, and every fault of this check must exit 1
    def error(self, message):
        raise UsageError(message)


def main(argv=None):
    parser = Parser(prog="glaprim.checks.settle",
                    description="settling of vptat after the supply ramp, against the running operating point")
    parser.add_argument("folder", nargs="?", help=f"folder of {RUNNING} and {STARTUP} (default: $SIGNOFF_DIR)")
    parser.add_argument("--least", type=float, required=True, metavar="VOLTS",
                        help="lowest running vptat that is taken as a started core")
    try:
        args = parser.parse_args(argv)
    except UsageError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(args.least):
        print(f"settle: --least is {args.least}", file=sys.stderr)
        return 1
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        result = measure(folder, args.least)
    except WaveformError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    if result.running < args.least:
        print(f"settle: the running vptat of {result.running:.6f} V is under the {args.least:g} V floor, so the "
              f"operating point found no running core and the whole run after the ramp is the figure",
              file=sys.stderr)
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
