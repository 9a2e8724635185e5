import argparse
import sys
from pathlib import Path

from glaprim import sim

BENCH = Path("blocks/lvds_tx/benches/start.sp")
LEVELS = {"low": "0", "high": "{vddl}"}
# pins of lvds_tx are the benches' own nodes; outp and outn keep their names there
PINS = {"din", "vbg", "outp", "outn", "vdd", "vddl", "vss"}
OUTPUTS = ("outp", "outn")


def solve(corner, level, schematic, folder, root="."):
    """Node voltages of the schematic's operating point at one corner with din at one level."""
    deck = sim.bench(BENCH, [schematic], corner, root)
    deck = deck.replace("{din_level}", LEVELS[level])
    return {name: values[-1] for name, values in sim.run(deck, folder, OUTPUTS).items()}


def string_taps(netlist):
    """Schematic names of the nets of lvds_tx's blocks that only resistor strings touch.

    The extracted netlist gives the taps no name, and on the schematic KLU stopped the edge
    bench at a nodeset on one of them (xcmamp.res1), since the element it needs is not in the
    matrix, so the taps get none."""
    instances = {}
    current = None
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            instances[current] = []
        elif fields[0] == ".ends":
            current = None
        elif current and fields[0][0] in "Xx":
            nodes = [field for field in fields[1:] if "=" not in field]
            instances[current].append((fields[0].lower(), nodes[-1], nodes[:-1]))
    if "lvds_tx" not in instances:
        raise ValueError("the netlist has no subcircuit lvds_tx")
    taps = set()
    for name, block, _ in instances["lvds_tx"]:
        touched = {}
        for _, model, nets in instances.get(block, []):
            for net in nets:
                touched.setdefault(net, set()).add(model.startswith("rstring_"))
        taps.update(f"xdut.{name}.{net}" for net, kinds in touched.items() if kinds == {True})
    return taps


def start_values(solution, level, taps=()):
    """Nodesets of outp, outn and every net of lvds_tx and of its blocks.

    A net of a block is named both as in the schematic (xdut.xshifter.latch_a) and as in the
    flat extracted netlist (xdut.xshifter_latch_a), and ngspice ignores the name that the
    deck lacks. Nets inside the primitives have no name in the extracted netlist."""
    high = solution["outp"] > solution["outn"]
    if high != (level == "high"):
        raise ValueError(f"the schematic's operating point has outp {'above' if high else 'below'} outn with din {level}")
    values = {name: solution[name] for name in OUTPUTS}
    for name, value in solution.items():
        parts = name.split(".")
        if parts[0] != "xdut" or len(parts) not in (2, 3):
            continue
        if len(parts) == 2 and parts[1] in PINS or name in taps:
            continue
        values[name] = value
        values["xdut." + "_".join(parts[1:])] = value
    if len(values) == len(OUTPUTS):
        raise ValueError("the schematic's operating point names no net inside xdut")
    return values


def start_file(by_vdd, level):
    """An include of nodesets, one set for each vdd, chosen by the bench's vdd."""
    supplies = sorted(by_vdd)
    lines = [f"* written by blocks/lvds_tx/start.py: the schematic's operating point with din {level},",
             "* at the first corner of each vdd, as the start of the extracted cell's operating point"]
    for k, vdd in enumerate(supplies):
        corner, values = by_vdd[vdd]
        if k < len(supplies) - 1:
            keyword = ".if" if k == 0 else ".elseif"
            lines.append(f"{keyword} (vdd < {(vdd + supplies[k + 1]) / 2:.4g})")
        elif k:
            lines.append(".else")
        lines.append(f"* {corner}")
        # each node on a line of its own, because ngspice drops a whole line whose first node is absent
        lines.extend(f".nodeset v({name})={value:.6g}" for name, value in sorted(values.items()))
    if len(supplies) > 1:
        lines.append(".endif")
    return "\n".join(lines) + "\n"


def write(root, corners):
    """Write build/sizing/lvds_tx_start_low.inc and _high.inc from the rendered schematic."""
    root = Path(root)
    schematic = root / "spice" / "lvds_tx.spice"
    if not schematic.is_file():
        raise FileNotFoundError(f"no schematic at {schematic}")
    taps = string_taps(schematic.read_text())
    first = {}
    for corner in corners.values():
        first.setdefault(corner.vdd, corner)
    written = []
    for level in LEVELS:
        by_vdd = {}
        for vdd, corner in first.items():
            solution = solve(corner, level, schematic, root / "sizing" / "lvds_tx" / "start" / f"{corner.name}_{level}")
            by_vdd[vdd] = (corner.name, start_values(solution, level, taps))
        path = root / "sizing" / f"lvds_tx_start_{level}.inc"
        path.write_text(start_file(by_vdd, level))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.start")
    parser.add_argument("--root", default="build")
    args = parser.parse_args(argv)
    for path in write(args.root, sim.corners()):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
