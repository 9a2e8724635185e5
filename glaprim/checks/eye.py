import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from glaprim.checks import prbs
from glaprim.checks.waveform import judge_file

WAVEFORM = "eye.txt"
# sampling phases and delay steps per UI
STEPS = 100
SUPPLY = ("i(vsup)", "vsup#branch")


class WaveformError(ValueError):
    """A waveform is missing, garbled or cannot carry the eye bench's stream."""


@dataclass
class Eye:
    bitrate: float
    delay: float
    phase: float
    height: float
    width: float
    errors: list = field(default_factory=list)
    idd: float = float("nan")
    compared: int = 0

    @property
    def ui(self):
        return 1 / self.bitrate


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} columns, not {len(names)}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number} holds a field that is no number") from None
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise WaveformError(f"{path} line {number}: {name} is {value}")
        rows.append(values)
    table = numpy.array(rows)
    columns = {name: table[:, k] for k, name in enumerate(names)}
    if numpy.any(numpy.diff(columns.get("time", table[:, 0])) < 0):
        raise WaveformError(f"{path}: time falls between lines")
    return columns


def column(columns, *names):
    for name in names:
        for key in (name, f"v({name})"):
            if key in columns:
                return columns[key]
    raise WaveformError(f"the waveform has no column {names[0]}")


def bit_rate(columns):
    rates = column(columns, "bitrate")
    if not numpy.all(rates == rates[0]) or not rates[0] > 0:
        raise WaveformError("the bitrate column is not one positive value")
    return float(rates[0])


def check_din(time, din, ui, sent):
    """din must carry the sent stream, else the bench and the script disagree."""
    threshold = (din.max() + din.min()) / 2
    if not din.max() - din.min() > 0.5:
        raise WaveformError("din does not switch")
    levels = numpy.interp((numpy.arange(len(sent)) + 0.5) * ui, time, din) > threshold
    wrong = numpy.flatnonzero(levels != numpy.array(sent, dtype=bool))
    if wrong.size:
        raise WaveformError(f"din differs from the PRBS7 stream at bit {wrong[0]}; "
                            f"the bench's din source and the script disagree")


def window(delay, ui):
    """First stream index of the compared pattern for a delay; its bits arrive after the lead-in."""
    return math.ceil(prbs.LEAD - delay / ui - 1e-9)


def matches(time, differential, ui, sent, delay):
    first = window(delay, ui)
    indices = numpy.arange(first, first + prbs.LENGTH)
    received = numpy.interp((indices + 0.5) * ui + delay, time, differential) > 0
    return indices, received == sent[indices]


def find_delay(time, differential, ui, sent):
    """The delay whose bit centres agree with the sent bits most often, at the middle of the
    widest run of delays that does so."""
    delays = numpy.arange(prbs.LEAD * STEPS) * ui / STEPS
    counts = numpy.array([matches(time, differential, ui, sent, d)[1].sum() for d in delays])
    return delays[middle(counts == counts.max())]


def middle(hits):
    """Index at the middle of the longest run of true values, the earliest of equal runs."""
    runs = []
    start = None
    for k, hit in enumerate(numpy.append(hits, False)):
        if hit and start is None:
            start = k
        elif not hit and start is not None:
            runs.append((k - start, -start))
            start = None
    length, start = max(runs)
    return -start + (length - 1) // 2


def crossings(time, values):
    """Times where values cross 0 V, linearly interpolated."""
    before, after = values[:-1], values[1:]
    k = numpy.flatnonzero(((before < 0) & (after >= 0)) | ((before >= 0) & (after < 0)))
    fraction = before[k] / (before[k] - after[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def mean_current(time, current, start, stop):
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = numpy.interp(grid, time, current)
    return float(numpy.sum((values[1:] + values[:-1]) / 2 * numpy.diff(grid)) / (stop - start))


def analyse(columns):
    time = column(columns, "time")
    ui = 1 / bit_rate(columns)
    sent = numpy.array(prbs.stream(), dtype=bool)
    if time[-1] < (len(sent) + 1) * ui * (1 - 1e-6):
        raise WaveformError(f"the waveform ends at {time[-1] * 1e9:.3f} ns, before "
                            f"{len(sent) + 1} UI of {ui * 1e12:.1f} ps")
    check_din(time, column(columns, "din"), ui, sent)
    differential = column(columns, "rxp") - column(columns, "rxn")

    # one delay for every bit, then the received value of each
    delay = find_delay(time, differential, ui, sent)
    indices, agree = matches(time, differential, ui, sent, delay)
    errors = [(int(k), bool(sent[k])) for k in indices[~agree]]

    # height at each phase of the bit, the best phase wins
    phases = numpy.arange(STEPS + 1) * ui / STEPS
    levels = numpy.interp((indices[:, None] * ui + delay + phases[None, :]).ravel(), time,
                          differential).reshape(len(indices), len(phases))
    ones, zeros = levels[sent[indices]], levels[~sent[indices]]
    heights = ones.min(axis=0) - zeros.max(axis=0)
    # a flat top is sampled at its middle, away from both edges
    best = middle(heights >= heights.max() - 1e-6)

    # width from the spread of the 0 V crossings about the bit boundaries
    start, stop = indices[0] * ui + delay, (indices[-1] + 1) * ui + delay
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], differential[inside])
    if edges.size:
        offsets = numpy.mod((edges - delay) / ui + 0.5, 1) - 0.5
        width = 1 - (offsets.max() - offsets.min())
    else:
        width = 0.0

    current = column(columns, *SUPPLY)
    idd = -mean_current(time, current, prbs.LEAD * ui, (prbs.LEAD + prbs.LENGTH) * ui)
    if not idd > 0:
        raise WaveformError(f"the vdd source delivers no current ({idd * 1e3:.3f} mA)")
    return Eye(bitrate=1 / ui, delay=delay, phase=phases[best], height=float(heights[best]),
               width=float(width), errors=errors, idd=idd, compared=len(indices))


def report(eye):
    lines = [f"* {eye.compared} bits at {eye.bitrate / 1e9:.3f} Gbit/s, delay {eye.delay * 1e9:.3f} ns, "
             f"sampled {eye.phase / eye.ui:.2f} UI into each bit"]
    for index, value in eye.errors[:10]:
        lines.append(f"* bit {index} of the stream: sent {int(value)}, received {int(not value)}")
    lines += [
        f"height_mv = {eye.height * 1e3:.3f}",
        f"width_ui = {eye.width:.4f}",
        f"bit_errors = {len(eye.errors)}",
        f"idd_ma = {eye.idd * 1e3:.4f}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.checks.eye",
                                     description="eye height, width, bit errors and supply current of the eye bench")
    parser.add_argument("waveform", nargs="?", help=f"wrdata file (default: {WAVEFORM} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return judge_file("eye", args.waveform, WAVEFORM, lambda path: report(analyse(read(path))), (WaveformError,))


if __name__ == "__main__":
    sys.exit(main())
