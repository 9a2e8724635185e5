import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

# the break: a large inductor closes the loop for the operating point and opens it for ac,
# a large capacitor carries the test signal into the driven side
BREAK_INDUCTANCE = 1e6
BREAK_CAPACITANCE = 1e-3


@dataclass
class Margin:
    phase_deg: float
    crossover_hz: float


def break_loop(netlist, subckt, instance, pin, driven="loop_in", source="loop_ac"):
    """A copy of a netlist with the loop broken at one pin of one instance inside a subcircuit.

    The pin's net keeps its driver; the pin itself moves to the net driven.
    The loop gain is -v(driver net) / v(driven), probed inside the subcircuit."""
    lines = netlist.splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(subckt)}\s", line, re.I)),
                 None)
    if start is None:
        raise ValueError(f"no .subckt {subckt} in the netlist")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError(f".subckt {subckt} has no .ends")
    found = [k for k in range(start + 1, end) if lines[k].split() and lines[k].split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {instance} in {subckt}, not one")
    fields = lines[found[0]].split()
    if not 1 <= pin < len(fields) - 1 or "=" in fields[pin]:
        raise ValueError(f"instance {instance} has no node at position {pin}")
    net = fields[pin]
    fields[pin] = driven
    lines[found[0]] = " ".join(fields)
    probe = [f"lbreak {net} {driven} {BREAK_INDUCTANCE:g}",
             f"cbreak {driven} {source} {BREAK_CAPACITANCE:g}",
             f"vbreak {source} 0 dc 0 ac 1"]
    lines[end:end] = probe
    return "\n".join(lines) + "\n", net


def read_gain(path):
    """Frequency and complex loop gain from ngspice's wrdata output of one complex vector."""
    text = Path(path).read_text()
    frequencies, gains = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, not frequency, real and imaginary")
        try:
            f, real, imaginary = (float(v) for v in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: no number in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in (f, real, imaginary)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        frequencies.append(f)
        gains.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise ValueError(f"{path} holds fewer than two points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError(f"{path}: frequencies do not rise")
    return frequencies, gains


def unwrapped(gains):
    """Phase in degrees, continuous from the first point and taken from 0 there for a positive real gain."""
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def margin(frequencies, gains):
    """The least phase margin over every 0 dB crossing from above, with its frequency.

    The gain must start above 0 dB with a phase near 0 (a negative feedback loop
    written as T, closed loop 1 / (1 + T)); a loop that never falls through
    0 dB has no margin and fails."""
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise ValueError("frequencies and gains must be lists of the same length, two points at least")
    magnitudes = [abs(g) for g in gains]
    if magnitudes[0] <= 1:
        raise ValueError(f"the loop gain starts at {20 * math.log10(magnitudes[0] or 1e-300):.1f} dB, not above 0 dB")
    phases = unwrapped(gains)
    if abs(phases[0]) > 45:
        raise ValueError(f"the loop gain starts at {phases[0]:.0f} degrees; it is not a negative feedback loop")
    crossings = []
    for k in range(len(gains) - 1):
        if magnitudes[k] > 1 >= magnitudes[k + 1]:
            # interpolate on log frequency and log gain
            a, b = math.log(magnitudes[k]), math.log(magnitudes[k + 1])
            share = a / (a - b)
            f = math.exp(math.log(frequencies[k]) + share * math.log(frequencies[k + 1] / frequencies[k]))
            phase = phases[k] + share * (phases[k + 1] - phases[k])
            crossings.append(Margin(180 + phase, f))
    if not crossings:
        raise ValueError("the loop gain never falls through 0 dB in the sweep")
    return min(crossings, key=lambda c: c.phase_deg)
