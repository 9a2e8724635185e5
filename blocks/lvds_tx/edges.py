import argparse
import sys
from dataclasses import dataclass

from glaprim.checks.waveform import WaveformError, column, judge_file, read

GATES = ["gp_outp", "gp_outn", "gn_outp", "gn_outn"]

# the sense of each switch gate after a rising din, so that outp ends above outn
AFTER_RISE = {"gp_outp": -1, "gp_outn": 1, "gn_outp": -1, "gn_outn": 1}


@dataclass
class Edge:
    time: float
    direction: int
    crossings: dict

    @property
    def p_instant(self):
        return (self.crossings["gp_outp"] + self.crossings["gp_outn"]) / 2

    @property
    def n_instant(self):
        return (self.crossings["gn_outp"] + self.crossings["gn_outn"]) / 2

    @property
    def skew(self):
        return self.p_instant - self.n_instant

    def overlap(self, pair):
        """How long both switches of a pair are on, from the 50 % crossings; negative is a gap."""
        first, second = (f"g{pair}_outp", f"g{pair}_outn")
        # a pmos is on below the threshold, an nmos above it
        on_sense = -1 if pair == "p" else 1
        turning_on = [g for g in (first, second) if self.sense(g) == on_sense]
        turning_off = [g for g in (first, second) if self.sense(g) != on_sense]
        return self.crossings[turning_off[0]] - self.crossings[turning_on[0]]

    def sense(self, gate):
        return AFTER_RISE[gate] * self.direction


def crossings(time, values, level):
    """Times where values cross level, linearly interpolated, each with its direction (+1 rising)."""
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if before < 0 <= after or before >= 0 > after:
            fraction = before / (before - after)
            found.append((time[k - 1] + fraction * (time[k] - time[k - 1]), 1 if after > before else -1))
    return found


def edges(columns, prefix=""):
    """Every din edge with the 50 % crossing of each switch gate that follows it.

    Each gate must cross once between a din edge and the next, in the sense
    that puts outp above outn while din is high; anything else is an error."""
    time = column(columns, "time")
    supply = column(columns, "vdd")
    level = sorted(supply)[len(supply) // 2] / 2
    if not level > 0:
        raise WaveformError("vdd is not above 0 V")
    din = crossings(time, column(columns, f"{prefix}din"), level)
    if not din:
        raise WaveformError("din never crosses mid-supply")
    gates = {g: crossings(time, column(columns, f"{prefix}{g}"), level) for g in GATES}
    found = []
    for k, (start, direction) in enumerate(din):
        stop = din[k + 1][0] if k + 1 < len(din) else time[-1]
        edge = Edge(start, direction, {})
        for gate, points in gates.items():
            inside = [(t, d) for t, d in points if start <= t < stop]
            if len(inside) != 1:
                raise WaveformError(f"{prefix}{gate} crosses {len(inside)} times after the din edge at "
                                    f"{start * 1e9:.3f} ns, not once")
            if inside[0][1] != edge.sense(gate):
                raise WaveformError(f"{prefix}{gate} switches the wrong way after the din edge at "
                                    f"{start * 1e9:.3f} ns")
            edge.crossings[gate] = inside[0][0]
        found.append(edge)
    if not any(e.direction > 0 for e in found) or not any(e.direction < 0 for e in found):
        raise WaveformError("the waveform needs both a rising and a falling din edge")
    return found


def report(found):
    """Figures as 'name = value' lines, times in ps."""
    lines = []
    for edge in found:
        kind = "rise" if edge.direction > 0 else "fall"
        lines.append(f"* din {kind} at {edge.time * 1e9:.3f} ns: skew {edge.skew * 1e12:+.2f} ps, "
                     f"overlap p {edge.overlap('p') * 1e12:.2f} ps, n {edge.overlap('n') * 1e12:.2f} ps")
    worst = max(found, key=lambda e: abs(e.skew))
    lines.append(f"skew_ps = {abs(worst.skew) * 1e12:.3f}")
    lines.append(f"signed_skew_ps = {worst.skew * 1e12:.3f}")
    for edge in found:
        lines.append(f"overlap_p_ps = {edge.overlap('p') * 1e12:.3f}")
    for edge in found:
        lines.append(f"overlap_n_ps = {edge.overlap('n') * 1e12:.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.edges",
                                     description="P-to-N skew and overlaps of the switch gates")
    parser.add_argument("waveform", nargs="?", help="wrdata file (default: gates.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return judge_file("edges", args.waveform, "gates.txt", lambda path: report(edges(read(path))))


if __name__ == "__main__":
    sys.exit(main())
