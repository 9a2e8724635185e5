import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from glaprim.checks.waveform import judge_file

WAVEFORM = "edge.txt"
LEAD_IN = 2
EDGES = 8

# settled level of a bit: its mean from 60 to 90 % of a bit after the 0 V crossing that starts it
SETTLED = (0.6, 0.9)


class EdgeError(ValueError):
    """The waveform is missing or garbled, or the termination does not follow din."""


@dataclass
class Edge:
    din: float
    direction: int
    zero: float
    before: float
    after: float
    start: float
    stop: float

    @property
    def kind(self):
        return "rise" if self.direction > 0 else "fall"

    @property
    def transition(self):
        """20 to 80 % time of a rise, 80 to 20 % time of a fall."""
        return self.stop - self.start


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"no waveform file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise EdgeError(f"{path} is empty")
    names = [name.lower() for name in rows[0]]
    if len(rows) < 3:
        raise EdgeError(f"{path} holds no waveform, only {len(rows) - 1} lines of values")
    values = numpy.empty((len(rows) - 1, len(names)))
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(names):
            raise EdgeError(f"{path} line {number} has {len(fields)} columns, not {len(names)}")
        for index, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise EdgeError(f"{path} line {number}: {field!r} is no number") from None
            if not math.isfinite(value):
                raise EdgeError(f"{path} line {number}: {names[index]} is {field}")
            values[number - 2, index] = value
    return {name: values[:, index] for index, name in enumerate(names)}


def column(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise EdgeError(f"the waveform has no column {name}")


def crossings(time, values, level):
    """Times where values cross level, linearly interpolated, and their directions (+1 rising)."""
    shifted = values - level
    before, after = shifted[:-1], shifted[1:]
    index = numpy.nonzero(((before < 0) & (after >= 0)) | ((before >= 0) & (after < 0)))[0]
    fraction = before[index] / (before[index] - after[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, numpy.where(after[index] > before[index], 1, -1)


def mean(time, values, start, stop):
    """Time-weighted mean between start and stop, with the waveform linear between points."""
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    levels = numpy.interp(points, time, values)
    return float(numpy.sum((levels[1:] + levels[:-1]) / 2 * numpy.diff(points)) / (stop - start))


def transition(time, values, edge, low_level, high_level, span):
    """Start and stop of one edge between the two levels, inside span.

    The far level is taken at its first crossing and the near level at its
    last crossing before that, so ringing after the edge does not count."""
    first, last = (high_level, low_level) if edge.direction > 0 else (low_level, high_level)
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 2:
        raise EdgeError(f"the {edge.kind} at {edge.zero * 1e9:.3f} ns has no points around it")
    window_time, window_values = time[inside], values[inside]
    far, directions = crossings(window_time, window_values, first)
    far = far[directions == edge.direction]
    if not len(far):
        raise EdgeError(f"the {edge.kind} at {edge.zero * 1e9:.3f} ns never reaches "
                        f"{first * 1e3:.1f} mV within the bit")
    near, _ = crossings(window_time, window_values, last)
    near = near[near < far[0]]
    if not len(near):
        raise EdgeError(f"the {edge.kind} at {edge.zero * 1e9:.3f} ns is already past "
                        f"{last * 1e3:.1f} mV a tenth of a bit before its 0 V crossing")
    return near[-1], far[0]


def measure(columns, lead_in=LEAD_IN, count=EDGES):
    """Every measured edge at the termination, paired with the din edge that causes it.

    The first lead_in din edges settle the circuit and are not measured. Each
    of the next count din edges must be followed by exactly one 0 V crossing
    of v(rxp) - v(rxn) before the next din edge, in the same direction, since
    din high puts rxp above rxn."""
    time = column(columns, "time")
    din = column(columns, "din")
    differential = column(columns, "rxp") - column(columns, "rxn")
    if numpy.any(numpy.diff(time) < 0):
        raise EdgeError("time runs backwards in the waveform")

    middle = (din.min() + din.max()) / 2
    din_times, din_directions = crossings(time, din, middle)
    if len(din_times) < lead_in + count:
        raise EdgeError(f"din has {len(din_times)} edges, and the bench needs {lead_in} of lead-in "
                        f"and {count} measured")
    bit = float(numpy.diff(din_times).min())
    zero_times, zero_directions = crossings(time, differential, 0.0)

    found = []
    for k in range(lead_in, lead_in + count):
        start = din_times[k]
        stop = din_times[k + 1] if k + 1 < len(din_times) else time[-1]
        kind = "rising" if din_directions[k] > 0 else "falling"
        inside = (zero_times >= start) & (zero_times < stop)
        if inside.sum() != 1:
            raise EdgeError(f"v(rxp) - v(rxn) crosses 0 V {inside.sum()} times after the {kind} din edge "
                            f"at {start * 1e9:.3f} ns, not once")
        zero = float(zero_times[inside][0])
        if zero_directions[inside][0] != din_directions[k]:
            raise EdgeError(f"wrong sense: v(rxp) - v(rxn) goes the other way after the {kind} din edge "
                            f"at {start * 1e9:.3f} ns")

        early, late = 1 - SETTLED[0], 1 - SETTLED[1]
        if zero - early * bit < time[0] or zero + SETTLED[1] * bit > time[-1]:
            raise EdgeError(f"the waveform ends before the levels around the edge at {zero * 1e9:.3f} ns "
                            f"have settled")
        before = mean(time, differential, zero - early * bit, zero - late * bit)
        after = mean(time, differential, zero + SETTLED[0] * bit, zero + SETTLED[1] * bit)
        if (after - before) * din_directions[k] <= 0 or before * after >= 0:
            raise EdgeError(f"wrong sense: the termination settles from {before * 1e3:.1f} to "
                            f"{after * 1e3:.1f} mV after the {kind} din edge at {start * 1e9:.3f} ns")

        low, high = sorted((before, after))
        edge = Edge(start, int(din_directions[k]), zero, before, after, 0.0, 0.0)
        edge.start, edge.stop = transition(time, differential, edge, low + 0.2 * (high - low),
                                           low + 0.8 * (high - low),
                                           (zero - late * bit, zero + SETTLED[0] * bit))
        found.append(edge)

    if {e.direction for e in found} != {1, -1}:
        raise EdgeError("the measured edges need both a rise and a fall")
    return found


def distortion(found):
    """Worst |T_high - T_low| / 2 over adjacent bits, from the 0 V crossings."""
    if len(found) < 3:
        raise EdgeError("duty-cycle distortion needs at least three edges")
    lengths = numpy.diff([e.zero for e in found])
    return float(numpy.max(numpy.abs(numpy.diff(lengths))) / 2)


def report(found):
    """Figures as 'name = value' lines, times in ps."""
    lines = []
    for edge in found:
        lines.append(f"* {edge.kind} at {edge.zero * 1e9:.3f} ns, din at {edge.din * 1e9:.3f} ns: "
                     f"{edge.transition * 1e12:.2f} ps from {edge.before * 1e3:.1f} to {edge.after * 1e3:.1f} mV")
    for kind in ("rise", "fall"):
        slowest = max(e.transition for e in found if e.kind == kind)
        lines.append(f"{kind}_ps = {slowest * 1e12:.3f}")
    lines.append(f"dcd_ps = {distortion(found) * 1e12:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.checks.edge",
                                     description="20 to 80 % edges and duty-cycle distortion at the termination")
    parser.add_argument("waveform", nargs="?", help=f"wrdata file (default: {WAVEFORM} in $SIGNOFF_DIR)")
    parser.add_argument("--lead-in", type=int, default=LEAD_IN, help="din edges before the measured ones")
    parser.add_argument("--edges", type=int, default=EDGES, help="measured din edges")
    args = parser.parse_args(argv)
    return judge_file("edge", args.waveform, WAVEFORM,
                      lambda path: report(measure(read(path), args.lead_in, args.edges)), (EdgeError,))


if __name__ == "__main__":
    sys.exit(main())
