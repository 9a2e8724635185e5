import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from glaprim import loop, sim

TEST_LOAD = Path(__file__).parent / "benches" / "test_load.sp"
# bare pads, or the test load with its 50 cm LTRA line, package parts and termination
LOADS = {
    "bare": "rload outp outn 100\ncloadp outp 0 0.5p\ncloadn outn 0 0.5p",
    "line": f".include {TEST_LOAD.resolve()}\nxload outp outn rxp rxn test_load",
}
VCM_REF = 1.25
BIAS = 25e-6
WORKERS = 3
# fine enough to resolve the line's resonances, whose width is a few MHz above 80 MHz
SWEEP = "ac dec 400 10 2g"
# the operating point must be the regulated one before a margin means anything
VOS_WINDOW = (1.2, 1.3)
LEAST_MARGIN = 45.0
# the line's resonances start near 80 MHz; the loop gain above this is reported as the highest peak
RESONANCE_FROM = 20e6


def study_deck(corner, name, stage, cmamp, parameters):
    """The stage and the amplifier from their rendered schematics, the loop broken at the pair's sensing gate."""
    broken, _ = loop.break_loop(Path(cmamp).read_text(), "lvds_cmamp", "Xpair", 3)
    body = f"""
.include {Path(parameters).resolve()}
vsup vdd 0 {{vdd}}
vgpp gp_outp 0 0
vgpn gp_outn 0 {{vdd}}
vgnp gn_outp 0 0
vgnn gn_outn 0 {{vdd}}
isource ref_source 0 {{iref_source}}
ifixed vdd ref_fixed {{iref_fixed}}
vref vcm_ref 0 {VCM_REF}
ibias ibias 0 {BIAS:g}
{LOADS[name]}
vcontrol ref_control ref_stage 0
xstage outp outn gp_outp gp_outn gn_outp gn_outn ref_source ref_fixed ref_stage tail_p tail_n vdd 0 lvds_stage
xcmamp outp outn vcm_ref ibias ref_control vdd 0 lvds_cmamp
* from all zeros the first Newton step finds a singular rppd node at ss_hot, so start the amplifier output near its level
.nodeset v(xcmamp.ctrl)=1.2
.control
set num_threads=1
op
let vos = (v(outp) + v(outn)) / 2
let control = i(vcontrol) * 1e6
echo "vos_v = $&vos"
echo "control_ua = $&control"
{SWEEP}
let t = -v(xcmamp.cm) / v(xcmamp.loop_in)
wrdata loop.txt t
.endc
.end
"""
    return (f"cmfb loop gain at {corner.name}, load {name}\n{sim.header(corner)}\n"
            f"{Path(stage).read_text()}\n{broken}{body}")


def regulated(vos):
    if not VOS_WINDOW[0] <= vos <= VOS_WINDOW[1]:
        raise RuntimeError(f"VOS {vos:.4f} V is outside {VOS_WINDOW[0]} to {VOS_WINDOW[1]} V; the loop is not regulating")
    return vos


def short(rows):
    """The rows whose phase margin is under the least allowed."""
    return [row for row in rows if not row["phase_margin_deg"] >= LEAST_MARGIN]


def run_case(corner, name, root):
    folder = Path(root) / "loop" / f"{corner.name}_{name}"
    deck = study_deck(corner, name, Path(root) / "spice/lvds_stage.spice",
                      Path(root) / "spice/lvds_cmamp.spice", Path(root) / "sizing/lvds_stage.param")
    point = sim.run(deck, folder, ["vos_v", "control_ua"])
    vos = regulated(point["vos_v"][0])
    frequencies, gains = loop.read_gain(folder / "loop.txt")
    result = loop.margin(frequencies, gains)
    high = max((abs(g), f) for f, g in zip(frequencies, gains) if f >= RESONANCE_FROM)
    return {"corner": corner.name, "load": name, "phase_margin_deg": round(result.phase_deg, 2),
            "crossover_khz": round(result.crossover_hz / 1e3, 2), "vos_v": round(vos, 4),
            "control_ua": round(point["control_ua"][0], 2),
            "high_gain_db": round(20 * math.log10(high[0]), 1), "high_gain_mhz": round(high[1] / 1e6, 1)}


def study(root="build", corners=None):
    chosen = sim.corners()
    cases = [(chosen[c], name) for c in (corners or chosen) for name in LOADS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda case: run_case(*case, root), cases))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.cmfb_loop")
    parser.add_argument("--root", default="build")
    parser.add_argument("--corner", nargs="+")
    args = parser.parse_args(argv)
    rows = study(args.root, args.corner)
    sizing = json.loads((Path(args.root) / "sizing/lvds_tx.json").read_text())["cmfb"]
    record = {"cap_pf": sizing["cap"]["pf"], "zero_segments": sizing["zero_segments"],
              "degeneration_segments": sizing["degeneration_segments"], "rows": rows}
    (Path(args.root) / "loop" / "cmfb.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"C {record['cap_pf']} pF, zero {record['zero_segments']} segments")
    print("corner   load  margin (deg)  crossover (kHz)  VOS (V)  control (uA)  gain above 20 MHz (dB at MHz)")
    for row in rows:
        print(f"{row['corner']:8} {row['load']:5} {row['phase_margin_deg']:12.1f} {row['crossover_khz']:16.1f}"
              f" {row['vos_v']:8.4f} {row['control_ua']:13.1f}  {row['high_gain_db']:6.1f} at {row['high_gain_mhz']:.1f}")
    return 1 if short(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
