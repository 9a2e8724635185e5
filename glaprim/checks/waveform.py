import math
import os
import sys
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


def judge_file(name, given, default, judge, errors=(WaveformError,)):
    """Print what judge makes of a waveform file, the one given or default in $SIGNOFF_DIR.

    Returns the exit status. With no file to read, or when judge raises one of errors,
    it is 1, with a message on stderr and no figure."""
    path = given
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{name}: no waveform given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = Path(folder) / default
    try:
        text = judge(path)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
