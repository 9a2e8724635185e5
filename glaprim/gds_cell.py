import hashlib
import json
import os
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from glaprim import gds, kit
from glaprim.cell import Port, Rect
from glaprim.magic import CACHE

PCELL_SCRIPT = """\
import json
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
pcell = layout.create_cell(kind, library, json.loads(parameters))
if pcell is None:
    raise RuntimeError(f"the library {library} has no PCell {kind}")
static = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
layout.delete_cell(pcell.cell_index())
static.name = name
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(out, options)
"""


@dataclass
class GdsCell:
    """A subcell that Magic reads from a GDS file rather than paints.

    Magic keeps its layers as they are in the file (gds readonly), and the
    parent places it by its origin. Terminals are the file's pin shapes,
    named by the text that lies on each."""

    name: str
    path: Path
    bbox: Rect
    ports: list = field(default_factory=list)

    @property
    def drawn_bbox(self):
        return self.bbox

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"GDS cell {self.name} has no terminal {name}")

    @property
    def gds_shapes(self):
        # magic keeps the file's layers as they are, so nothing is added after it writes
        return []

    def subcells(self):
        return []

    def subckt(self):
        return ""

    def define_tcl(self):
        return f"gds readonly true\ngds read {self.path}"

    def place_tcl(self, instance, dx, dy):
        return (f"box {dx:g}um {dy:g}um {dx:g}um {dy:g}um\n"
                f"getcell {self.name} child 0 0\nidentify {instance}")


def from_gds(path, text_layer=(63, 0)):
    """A GdsCell of the top cell of a file, its terminals from the metal pin layers."""
    path = Path(path).resolve()
    layout, top = gds.read(path)
    box = top.dbbox()
    texts = gds.labels(layout, top, *text_layer)
    ports = []
    for metal, number in gds.METALS.items():
        index = layout.find_layer(number, gds.PIN)
        if index is None:
            continue
        drawn = gds.region(layout, top, number).merged()
        for shape in top.shapes(index).each():
            pin = shape.dbbox()
            for text, x, y in texts:
                if not (pin.left <= x <= pin.right and pin.bottom <= y <= pin.top):
                    continue
                # the pin is a strip inside the drawn metal, and wires keep their distance from the metal
                pin_region = db.Region(shape.bbox())
                metal_box = drawn.interacting(pin_region).bbox().to_dtype(layout.dbu)
                if metal_box.empty():
                    raise ValueError(f"pin {text} of {path} lies on no drawn {metal}")
                ports.append(Port(text, metal, Rect(metal_box.left, metal_box.bottom,
                                                    metal_box.right, metal_box.top)))
    return GdsCell(top.name, path, Rect(box.left, box.bottom, box.right, box.top), ports)


def pcell(kind, parameters, name, library="SG13_dev"):
    """A kit PCell drawn by KLayout once, kept as a GDS file in the cache folder."""
    text = json.dumps({"kind": kind, "library": library, "name": name, "parameters": parameters}, sort_keys=True)
    key = hashlib.sha1(text.encode()).hexdigest()[:16]
    path = (CACHE / f"{name}_{key}.gds").resolve()
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, KLAYOUT_PATH=str(kit.pdk_root() / "libs.tech" / "klayout"))
        with tempfile.TemporaryDirectory(prefix="glaprim_pcell_") as workdir:
            script = Path(workdir) / "pcell.py"
            script.write_text(PCELL_SCRIPT)
            partial = path.with_suffix(".partial.gds")
            command = ["klayout", "-zz", "-rd", f"kind={kind}", "-rd", f"library={library}",
                       "-rd", f"name={name}", "-rd", f"parameters={json.dumps(parameters)}",
                       "-rd", f"out={partial}", "-r", str(script)]
            result = subprocess.run(command, capture_output=True, text=True, env=environment)
            if result.returncode != 0 or not partial.exists():
                raise RuntimeError(f"klayout could not draw {kind} {parameters}: "
                                   f"{(result.stdout + result.stderr).strip()[-400:]}")
            partial.replace(path)
    cell = from_gds(path)
    if cell.name != name:
        raise RuntimeError(f"{path} holds {cell.name}, not {name}")
    return cell
