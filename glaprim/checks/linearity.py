import argparse
import sys
from dataclasses import dataclass

from glaprim.checks.waveform import WaveformError, judge_file, read

WAVEFORM = "sweep.txt"

# temperature sweep of the ptat bench in degrees C
START = -40.0
STOP = 125.0
STEP = 5.0
POINTS = round((STOP - START) / STEP) + 1
GRID_TOLERANCE = 1e-6


@dataclass
class Linearity:
    endpoint_slope: float
    deviation: float
    worst_at: float

    @property
    def linearity_pct(self):
        return 100 * abs(self.deviation)


def sweep(columns):
    """Temperature and PTAT voltage of a wrdata sweep, held to the bench's temperature grid.

    The first column is taken as temperature whatever its name, and exactly one
    other column must follow it."""
    names = list(columns)
    if len(names) != 2:
        raise WaveformError(f"the sweep has columns {', '.join(names)}, not a temperature and one voltage")
    temperature, voltage = columns[names[0]], columns[names[1]]
    # a header that repeats a name makes read() fill one list twice
    if len(voltage) != len(temperature):
        raise WaveformError(f"the sweep has {len(temperature)} temperatures but {len(voltage)} voltages")

    for before, after in zip(temperature, temperature[1:]):
        if after <= before:
            raise WaveformError(f"the temperature does not rise from {before:.9g} to {after:.9g} C")
    for index, value in enumerate(temperature):
        due = START + index * STEP
        if abs(value - due) > GRID_TOLERANCE:
            raise WaveformError(f"sweep point {index + 1} is at {value:.9g} C, not {due:g} C")
    if len(temperature) != POINTS:
        raise WaveformError(f"the sweep has {len(temperature)} points up to {temperature[-1]:.9g} C, "
                            f"not {POINTS} from {START:g} to {STOP:g} C in {STEP:g} C steps")
    return temperature, voltage


def measure(columns):
    """Largest deviation of a local slope from the end-point slope, whatever its sign and place."""
    temperature, voltage = sweep(columns)
    endpoint = (voltage[-1] - voltage[0]) / (temperature[-1] - temperature[0])
    if endpoint == 0:
        raise WaveformError("the voltage is the same at both ends of the sweep, so it has no end-point slope")

    deviations = []
    for k in range(len(temperature) - 1):
        local = (voltage[k + 1] - voltage[k]) / (temperature[k + 1] - temperature[k])
        deviations.append(local / endpoint - 1)
    worst = max(range(len(deviations)), key=lambda k: abs(deviations[k]))
    middle = (temperature[worst] + temperature[worst + 1]) / 2
    return Linearity(endpoint, deviations[worst], middle)


def report(result):
    """Figures as 'name = value' lines."""
    return "\n".join([
        f"linearity_pct = {result.linearity_pct:.4f}",
        f"endpoint_slope_mv_per_c = {result.endpoint_slope * 1e3:.6f}",
        f"worst_at_c = {result.worst_at:.1f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.checks.linearity",
                                     description="PTAT linearity against the end-point slope of a temperature sweep")
    parser.add_argument("sweep", nargs="?", help=f"wrdata file (default: {WAVEFORM} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return judge_file("linearity", args.sweep, WAVEFORM, lambda path: report(measure(read(path))))


if __name__ == "__main__":
    sys.exit(main())
