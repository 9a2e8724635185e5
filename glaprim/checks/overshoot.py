import argparse
import sys
from dataclasses import dataclass

from glaprim.checks.waveform import WaveformError, column, judge_file, read

BAND = 5e-3
# settled VOS is the mean of the last stretch of the run, which must be flat to a small share of the peak
TAIL = 1e-6
FLAT_SHARE = 0.02


@dataclass
class Response:
    step: float
    settled: float
    spread: float
    peak: float
    opposite: float
    settle: float

    @property
    def overshoot_pct(self):
        return 100 * self.opposite / abs(self.peak)


def step_time(time, kick):
    """The one instant where the step's control crosses half its swing."""
    level = (kick[0] + kick[-1]) / 2
    if abs(kick[-1] - kick[0]) == 0:
        raise WaveformError("the step control does not move")
    found = []
    for k in range(1, len(time)):
        before, after = kick[k - 1] - level, kick[k] - level
        if (before < 0 <= after) or (before >= 0 > after):
            found.append(time[k - 1] + before / (before - after) * (time[k] - time[k - 1]))
    if len(found) != 1:
        raise WaveformError(f"the step control crosses half its swing {len(found)} times, not once")
    return found[0]


def response(time, vos, step, band=BAND, tail=TAIL):
    """Overshoot and settling of vos after a step at time step, both from the VOS it settles to.

    The initial peak is the greatest excursion after the step. The overshoot is the
    largest excursion on the other side between the first and the second crossing
    of settled VOS after that peak; a response that never crosses has none."""
    if any(b <= a for a, b in zip(time, time[1:])):
        raise WaveformError("time does not rise")
    end = time[-1]
    if end - step < 2 * tail:
        raise WaveformError(f"the run ends {(end - step) * 1e9:.0f} ns after the step, under twice the "
                            f"{tail * 1e9:.0f} ns that settled VOS is taken over")

    # settled vos: trapezoidal mean of the last stretch, which must be flat
    last = [k for k in range(len(time)) if time[k] >= end - tail]
    if len(last) < 2:
        raise WaveformError(f"fewer than two points in the last {tail * 1e9:.0f} ns")
    area = sum((time[k] - time[k - 1]) * (vos[k] + vos[k - 1]) / 2 for k in last[1:])
    settled = area / (time[last[-1]] - time[last[0]])
    spread = max(vos[k] for k in last) - min(vos[k] for k in last)

    after = [k for k in range(len(time)) if time[k] >= step]
    deviation = [vos[k] - settled for k in after]
    top = max(range(len(after)), key=lambda k: abs(deviation[k]))
    peak = deviation[top]
    if abs(peak) <= band:
        raise WaveformError(f"the initial peak of {peak * 1e3:.3f} mV lies within the {band * 1e3:g} mV "
                            f"settling band; the step is too small to judge the loop")
    if spread > FLAT_SHARE * abs(peak):
        raise WaveformError(f"VOS moves by {spread * 1e3:.3f} mV over the last {tail * 1e9:.0f} ns, more than "
                            f"{FLAT_SHARE:.0%} of the {abs(peak) * 1e3:.3f} mV peak; the run has not settled")

    # first swing past settled vos on the other side
    sense = 1 if peak > 0 else -1
    opposite = 0.0
    crossed = False
    for value in deviation[top:]:
        if not crossed:
            crossed = sense * value < 0
        elif sense * value >= 0:
            break
        if crossed:
            opposite = max(opposite, -sense * value)

    # settling: the last exit from the band, interpolated
    settle = 0.0
    for k in range(len(after) - 1, 0, -1):
        if abs(deviation[k]) > band:
            if k == len(after) - 1:
                raise WaveformError("VOS is outside the settling band at the end of the run")
            outside, inside = deviation[k], deviation[k + 1]
            edge = band if outside > 0 else -band
            fraction = (outside - edge) / (outside - inside)
            index = after[k]
            settle = time[index] + fraction * (time[index + 1] - time[index]) - step
            break
    return Response(step, settled, spread, peak, opposite, settle)


def measure(columns):
    time = column(columns, "time")
    vos = [(p + n) / 2 for p, n in zip(column(columns, "outp"), column(columns, "outn"))]
    return response(time, vos, step_time(time, column(columns, "kick")))


def report(result):
    """Figures as 'name = value' lines."""
    return "\n".join([
        f"vos_settled_v = {result.settled:.6f}",
        f"end_spread_mv = {result.spread * 1e3:.4f}",
        f"peak_mv = {result.peak * 1e3:.4f}",
        f"opposite_mv = {result.opposite * 1e3:.4f}",
        f"overshoot_pct = {result.overshoot_pct:.3f}",
        f"settle_ns = {result.settle * 1e9:.2f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.checks.overshoot",
                                     description="VOS overshoot and settling after a common-mode step")
    parser.add_argument("waveform", nargs="?", help="wrdata file (default: cmfb.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return judge_file("overshoot", args.waveform, "cmfb.txt", lambda path: report(measure(read(path))))


if __name__ == "__main__":
    sys.exit(main())
