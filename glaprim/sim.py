import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from glaprim import kit, netlist

LIMITS = Path("signoff/lvds_tx.limits.toml")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# ngspice's own counts bound a run, never the wall clock, so a slow machine
# gives the same result; the values are ngspice's defaults, stated once here
ITERATION_LIMITS = {"itl1": 100, "itl2": 50, "itl4": 10}
# a failed gmin or source stepping is only a warning while a later aid may still converge
STOPPED = re.compile(r"iteration limit|DC solution failed|Transient op failed|Timestep too small"
                     r"|simulation\(s\) aborted", re.I)


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict)


def corners(limits=LIMITS):
    """The corners of a limits file, by name."""
    with open(limits, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    for entry in data.get("corner", []):
        entry = dict(entry)
        found[entry["name"]] = Corner(**entry)
    if not found:
        raise ValueError(f"{limits} has no [[corner]]")
    return found


def header(corner):
    """Model loads, temperature and supply parameters of one corner."""
    return netlist.render("sim_header.spice.j2", corner=corner, limits=ITERATION_LIMITS)


def bench(deck_path, netlists, corner, root="."):
    """A bench deck with the corner's header and the cells' netlists after its title line."""
    lines = Path(deck_path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck_path} is empty")
    body = "\n".join(lines[1:]).replace("$ROOT", str(Path(root).resolve()))
    cells = "\n".join(Path(n).read_text() for n in netlists)
    return f"{lines[0]}\n{header(corner)}\n{cells}\n{body}\n"


def run(deck, folder, names=()):
    """Run one deck in batch ngspice, one thread, in a folder of its own.

    Returns the figures printed as 'name = value', each name with the list of
    its values in order. A run that fails, prints an error or a value that is
    no number raises. There is no time-out: a run ends by ngspice's iteration
    counts, and a hang is left for CI's own job limit."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    stop = stopped(log)
    if stop:
        limits = ", ".join(f"{k}={v}" for k, v in ITERATION_LIMITS.items())
        raise RuntimeError(f"ngspice stopped at its iteration limits ({limits}) in {folder}: '{stop}'")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}) in {folder}")
    for line in log.splitlines():
        if re.search(r"^\s*Error|error:|singular matrix|Timestep too small", line, re.I):
            raise RuntimeError(f"ngspice reported '{line.strip()}' in {folder}")
    return figures(log, names)


def stopped(log):
    """The first line of an ngspice log that says a count ended the run, or None."""
    for line in log.splitlines():
        if STOPPED.search(line):
            return line.strip()
    return None


def figures(text, names=()):
    """Values printed as 'name = value'; each of names must be there, and a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).startswith("@"):
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            if name in names:
                raise ValueError(f"figure {name} is no number: {line.strip()!r}") from None
            continue
        if value != value:
            raise ValueError(f"figure {name} is not a number")
        found.setdefault(name, []).append(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return found
