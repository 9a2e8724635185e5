import argparse
import sys
from pathlib import Path

LENGTH = 127
SEED = 0x7F
LEAD = 16
INCLUDE = Path("blocks/lvds_tx/benches/prbs7_din.inc")


def prbs7(seed=SEED):
    """One period of PRBS7, x^7 + x^6 + 1, from a Fibonacci register loaded with seed."""
    if not 0 < seed < 0x80:
        raise ValueError(f"seed {seed:#x} is no non-zero 7-bit state")
    state = seed
    bits = []
    for _ in range(LENGTH):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def stream(lead=LEAD, seed=SEED):
    """The bits sent on din: the pattern's last lead bits, then the whole pattern.

    The lead-in repeats the end of the pattern, so the stream is periodic and
    every received bit has the same history as in an endless PRBS7."""
    pattern = prbs7(seed)
    return pattern[LENGTH - lead:] + pattern


def pwl(bits):
    """An ngspice vdin line for bits, times as expressions of bitrate, din_edge and din_high."""
    level = ["0", "{din_high}"]
    points = [f"0 {level[bits[0]]}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            points.append(f"{{{k}/bitrate - din_edge/2}} {level[bits[k - 1]]}")
            points.append(f"{{{k}/bitrate + din_edge/2}} {level[bits[k]]}")
    lines = ["vdin din 0 pwl(" + points[0]]
    lines += [f"+ {point}" for point in points[1:]]
    lines[-1] += ")"
    return lines


def include(lead=LEAD, seed=SEED):
    bits = stream(lead, seed)
    text = [
        f"* PRBS7 (x^7 + x^6 + 1, seed {seed:07b}) on din: {lead} bits of lead-in, then the {LENGTH}-bit pattern",
        "* written by python3 -m glaprim.checks.prbs; edit the generator, never this file",
        "* bits " + "".join(str(b) for b in bits),
        *pwl(bits),
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.checks.prbs", description="writes the eye bench's din source")
    parser.add_argument("output", nargs="?", default=str(INCLUDE))
    args = parser.parse_args(argv)
    Path(args.output).write_text(include())
    return 0


if __name__ == "__main__":
    sys.exit(main())
