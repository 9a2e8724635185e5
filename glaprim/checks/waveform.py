import math
from pathlib import Path


class WaveformError(ValueError):
    """A waveform file is missing or garbled, or a check cannot read its figure from it."""


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number} has {len(fields)} columns, not {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveformError(f"{path} line {number}: {field!r} is no number") from None
            if not math.isfinite(value):
                raise WaveformError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise WaveformError(f"the waveform has no column {name}")
