import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from glaprim import gds, kit
from glaprim.cell import Rect

# a .mag unit is 0.01 um, divided by the file's magscale
MAG_UNIT = 0.01

CACHE = Path(os.environ.get("GLAPRIM_CACHE", "build/cache/devices"))


def run(script_text, workdir):
    """Run a Tcl script in batch Magic with the kit's magicrc and return its output.

    Magic has no step count to bound a run by, so a hang is left for the
    caller's own limit (CI's job time) to end."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / "run.tcl"
    script.write_text(script_text)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), script.name]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "magic.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"magic failed ({result.returncode}) in {workdir}; see magic.log")
    for line in log.splitlines():
        if re.search(r"^(Error|error)|invalid command|can't read|Unknown", line):
            raise RuntimeError(f"magic reported '{line.strip()}' in {workdir}")
    return log


def parse_mag(text):
    """Rectangles by layer and labels of a .mag file, in um."""
    layers = {}
    labels = []
    current = None
    unit = MAG_UNIT
    for line in text.splitlines():
        # magic leaves magscale out when every coordinate is on the 0.01 um grid
        scale = re.match(r"magscale (\d+) (\d+)", line)
        if scale:
            unit = MAG_UNIT * int(scale.group(1)) / int(scale.group(2))
            continue
        header = re.match(r"<< (\S+) >>", line)
        if header:
            current = header.group(1)
            continue
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "rect" and current not in (None, "checkpaint"):
            x0, y0, x1, y1 = (int(v) * unit for v in fields[1:5])
            layers.setdefault(current, []).append(Rect(x0, y0, x1, y1))
        elif fields[0] == "rlabel":
            x0, y0 = int(fields[2]) * unit, int(fields[3]) * unit
            labels.append((fields[-1], fields[1], x0, y0))
    return layers, labels


@dataclass
class Device:
    """A kit device as Magic's generator draws it, centred on (0, 0)."""

    kind: str
    parameters: dict
    layers: dict
    labels: list

    def parameter_text(self):
        return " ".join(f"{k} {v}" for k, v in self.parameters.items())

    @property
    def bbox(self):
        box = None
        for rects in self.layers.values():
            for rect in rects:
                box = rect.union(box)
        return box

    def rects(self, layer):
        return list(self.layers.get(layer, []))

    def placed(self, name, cx, cy):
        layers = {k: [r.moved(cx, cy) for r in v] for k, v in self.layers.items()}
        labels = [(n, layer, x + cx, y + cy) for n, layer, x, y in self.labels]
        return PlacedDevice(self.kind, dict(self.parameters), layers, labels, name, cx, cy)


@dataclass
class PlacedDevice(Device):
    name: str = ""
    cx: float = 0.0
    cy: float = 0.0


def generate(kind, **parameters):
    """Draw a device with Magic's generator once and read its geometry back.

    Results are kept in a cache folder keyed by the kind and parameters, so a
    build calls Magic once for each distinct device."""
    text = " ".join(f"{k} {v}" for k, v in parameters.items())
    key = hashlib.sha1(f"{kind} {text}".encode()).hexdigest()[:16]
    cached = CACHE / f"{kind}_{key}.json"
    if cached.exists():
        data = json.loads(cached.read_text())
        layers = {k: [Rect(*r) for r in v] for k, v in data["layers"].items()}
        return Device(kind, parameters, layers, [tuple(l) for l in data["labels"]])

    with tempfile.TemporaryDirectory(prefix="glaprim_device_") as workdir:
        script = (f"load probe -silent\nbox 0 0 0 0\n"
                  f"magic::gencell sg13g2::{kind} device {text}\n"
                  f"writeall force\nquit -noprompt\n")
        run(script, workdir)
        mags = [p for p in Path(workdir).glob(f"{kind}_*.mag")]
        if len(mags) != 1:
            raise RuntimeError(f"magic's generator gave no single {kind} cell for '{text}'")
        layers, labels = parse_mag(mags[0].read_text())
    if not layers:
        raise RuntimeError(f"magic's generator drew nothing for {kind} {text}")
    CACHE.mkdir(parents=True, exist_ok=True)
    cached.write_text(json.dumps({
        "layers": {k: [[r.x0, r.y0, r.x1, r.y1] for r in v] for k, v in layers.items()},
        "labels": labels}))
    return Device(kind, parameters, layers, labels)


def mos(kind, w, l, nf, top_contacts=True):
    """A MOS device without guard ring or vias; its terminals are wired by the caller."""
    return generate(kind, w=f"{w:g}", l=f"{l:g}", nf=nf, m=1, guard=0,
                    topc=1 if top_contacts else 0, botc=0 if top_contacts else 1,
                    viasrc=0, viadrn=0, viagate=0, full_metal=1, conn_gates=0)


def write_gds(cell, gds_path, workdir):
    """Write a cell and everything below it to GDS through batch Magic, then add the shapes Magic leaves out."""
    gds_path = Path(gds_path).resolve()
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    # a .mag left from an earlier build would be loaded and drawn over
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    run(cell.magic_tcl(str(gds_path)), workdir)
    if not gds_path.exists():
        raise RuntimeError(f"magic wrote no {gds_path}")
    gds.clear_dates(gds_path)
    gds.add_shapes(gds_path, cell.subcells() + [cell])
    return gds_path
