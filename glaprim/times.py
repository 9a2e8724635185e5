import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

DECK = "run.sp"
LOG = "run.log"
POST = "post.log"


class TimesError(ValueError):
    """A sign-off run folder that holds no finished simulation to time."""


@dataclass
class Bench:
    name: str
    seconds: list = field(default_factory=list)
    post: list = field(default_factory=list)

    @property
    def total(self):
        return sum(self.seconds)

    @property
    def least(self):
        return min(self.seconds)

    @property
    def greatest(self):
        return max(self.seconds)


def run_seconds(run):
    """Seconds of the simulation and of the post script of one run.

    signoff writes the deck just before it starts ngspice, ngspice writes the
    log until it ends, and the post script's log is written last. With no more
    runs side by side than cores, these are single-thread times."""
    deck, log, post = run / DECK, run / LOG, run / POST
    if not log.is_file():
        raise TimesError(f"{run} has a deck and no {LOG}")
    simulation = log.stat().st_mtime - deck.stat().st_mtime
    if simulation < 0:
        raise TimesError(f"{run}: {LOG} is older than {DECK}")
    script = post.stat().st_mtime - log.stat().st_mtime if post.is_file() else 0.0
    if script < 0:
        raise TimesError(f"{run}: {POST} is older than {LOG}")
    return simulation, script


def benches(folder):
    """Every bench under a sign-off run's spec folder, with the time of each run."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{folder} has no spec folder; is it a sign-off run folder?")
    found = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        decks = sorted(bench.glob(f"**/{DECK}"))
        if not decks:
            raise TimesError(f"bench {bench.name} has no run")
        times = [run_seconds(deck.parent) for deck in decks]
        found.append(Bench(bench.name, [s for s, _ in times], [p for _, p in times]))
    if not found:
        raise TimesError(f"{spec} holds no bench")
    return found


def report(found):
    lines = [f"{'bench':14s} {'runs':>5s} {'total (s)':>10s} {'least (s)':>10s} {'greatest (s)':>13s} "
             f"{'post (s)':>9s}"]
    for bench in found:
        lines.append(f"{bench.name:14s} {len(bench.seconds):5d} {bench.total:10.0f} {bench.least:10.1f} "
                     f"{bench.greatest:13.1f} {sum(bench.post):9.0f}")
    lines.append(f"{'all':14s} {sum(len(b.seconds) for b in found):5d} {sum(b.total for b in found):10.0f} "
                 f"{'':10s} {'':13s} {sum(sum(b.post) for b in found):9.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.times",
                                     description="time of every simulation run of a sign-off run, by bench")
    parser.add_argument("folder", help="the run's folder, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        print(report(benches(args.folder)))
    except TimesError as error:
        print(f"times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
