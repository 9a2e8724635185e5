from dataclasses import dataclass, field

from glaprim import netlist

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def implant_margin(layer):
    """How far Magic's GDS output reaches past a painted type.

    Thick-oxide diffusion gets ThickGateOx and thin p+ diffusion gets pSD
    around it, which the drawn type does not show."""
    from glaprim import kit
    if layer.startswith("hv") and layer.endswith(("sd", "sc", "diff", "diffc")):
        return kit.rule("TGO_a")
    if layer in ("psd", "psc"):
        return kit.rule("pSD_c1")
    return 0.0


class ParameterError(ValueError):
    """A primitive was asked for something it cannot draw."""

    def __init__(self, parameter, message):
        self.parameter = parameter
        super().__init__(f"{parameter}: {message}")


@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            object.__setattr__(self, name, snap(getattr(self, name)))
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"rect with negative size: {self}")

    @property
    def width(self):
        return snap(self.x1 - self.x0)

    @property
    def height(self):
        return snap(self.y1 - self.y0)

    @property
    def center(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        if other is None:
            return self
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def tcl(self):
        return f"box {self.x0:g}um {self.y0:g}um {self.x1:g}um {self.y1:g}um"


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    rect: Rect

    def moved(self, dx, dy):
        return Port(self.name, self.layer, self.rect.moved(dx, dy))


@dataclass
class Instance:
    name: str
    cell: "Cell"
    dx: float
    dy: float

    def port(self, name):
        return self.cell.port(name).moved(self.dx, self.dy)

    def ports(self, prefix):
        return [p.moved(self.dx, self.dy) for p in self.cell.ports if p.name.startswith(prefix)]

    @property
    def bbox(self):
        return self.cell.bbox.moved(self.dx, self.dy)


@dataclass
class Cell:
    """A layout cell and the netlist template that describes the same circuit.

    Coordinates are in um on the 5 nm grid. Layers are Magic type names of
    the kit's technology (metal1, via1, hvpsd, ...)."""

    name: str
    template: str
    values: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    port_order: list = field(default_factory=list)
    gds_shapes: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    # drawing
    def paint(self, layer, rect):
        self.shapes.append((layer, rect))
        self.lines.append(f"{rect.tcl()}\npaint {layer}")
        return rect

    def place(self, cell, name, dx, dy):
        instance = Instance(name, cell, snap(dx), snap(dy))
        self.instances.append(instance)
        self.lines.append(cell.place_tcl(name, instance.dx, instance.dy))
        return instance

    def add_device(self, device, name, cx, cy):
        """Place a kit device from Magic's generator with its centre at (cx, cy)."""
        placed = device.placed(name, snap(cx), snap(cy))
        self.devices.append(placed)
        self.lines.append(
            f"box 0 0 0 0\nmagic::gencell sg13g2::{device.kind} {name} {device.parameter_text()}\n"
            f"select cell {name}\nmove to {placed.bbox.x0:g}um {placed.bbox.y0:g}um\nselect clear")
        return placed

    def add_gds_shape(self, layer, datatype, rect):
        """Record a rectangle that Magic does not write, for glaprim.gds to add to this cell's GDS."""
        self.gds_shapes.append((layer, datatype, rect))
        return rect

    def add_port(self, name, layer, rect):
        port = Port(name, layer, rect)
        self.ports.append(port)
        return port

    def add_probe(self, name, layer, rect):
        """A place on an inner net that a level above may label, left unlabelled here."""
        probe = Port(name, layer, rect)
        self.probes.append(probe)
        return probe

    def add_label(self, name, layer, rect):
        """A net name on metal that is not a port."""
        label = Port(name, layer, rect)
        self.labels.append(label)
        return label

    def label_inner_nets(self):
        """Label every net of this cell that is no port, and every placed cell's probes.

        A net of this cell's netlist is labelled on the port of the first placed cell that
        the netlist puts on it, and a probe under the flat name x{instance}_{net}. A layout
        fault's extraction keeps only the top cell's labels, so these give the inner nets
        the names that the benches' nodesets use."""
        placed = {f"x{instance.name}": instance for instance in self.instances}
        pins = set(self.port_order or [port.name for port in self.ports])
        named = set()
        for line in self.subckt().splitlines():
            fields = [field for field in line.split() if "=" not in field]
            if not fields or fields[0].lower() not in placed:
                continue
            instance = placed[fields[0].lower()]
            order = instance.cell.port_order or [port.name for port in instance.cell.ports]
            nets = fields[1:-1]
            if len(nets) != len(order):
                raise ValueError(f"{fields[0]} of {self.name} has {len(nets)} nets for the {len(order)} ports of "
                                 f"{instance.cell.name}")
            for net, name in zip(nets, order):
                if net not in pins and net not in named:
                    named.add(net)
                    port = instance.port(name)
                    self.add_label(net, port.layer, port.rect)
        for instance in self.instances:
            for probe in instance.cell.probes:
                self.add_label(f"x{instance.name}_{probe.name}", probe.layer, probe.rect.moved(instance.dx, instance.dy))

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise KeyError(f"cell {self.name} has no port {name}")

    # views
    @property
    def bbox(self):
        """The extent of the cell in GDS, with the implants that Magic adds."""
        return self._extent(True)

    @property
    def drawn_bbox(self):
        """The extent of what is painted in Magic."""
        return self._extent(False)

    def _extent(self, implants):
        box = None
        for layer, rect in self.shapes:
            margin = implant_margin(layer) if implants else 0.0
            box = rect.grown(margin).union(box)
        if implants:
            for _, _, rect in self.gds_shapes:
                box = rect.union(box)
        for device in self.devices:
            box = device.bbox.union(box)
        for instance in self.instances:
            inner = instance.cell.bbox if implants else instance.cell.drawn_bbox
            box = inner.moved(instance.dx, instance.dy).union(box)
        if box is None:
            raise ValueError(f"cell {self.name} is empty")
        return box

    def place_tcl(self, instance, dx, dy):
        # magic moves by the extent of what is painted, which has no implant margins
        box = self.drawn_bbox.moved(dx, dy)
        return (f"box 0 0 0 0\ngetcell {self.name}\nidentify {instance}\n"
                f"move to {box.x0:g}um {box.y0:g}um")

    def define_tcl(self):
        return f"load {self.name} -silent\n{self.body_tcl()}\nsave {self.name}"

    def subcells(self):
        """Every cell placed below this one, deepest first, each once."""
        seen = {}
        for instance in self.instances:
            for cell in instance.cell.subcells():
                seen.setdefault(cell.name, cell)
            seen.setdefault(instance.cell.name, instance.cell)
        return list(seen.values())

    def body_tcl(self):
        lines = list(self.lines)
        order = self.port_order or [p.name for p in self.ports]
        for index, port_name in enumerate(order, 1):
            port = self.port(port_name)
            lines.append(f"{port.rect.tcl()}\nlabel {port.name} c {port.layer}\n"
                         f"port make {index}")
        # after the ports, so that no port make finds one of these under its box
        for label in self.labels:
            lines.append(f"{label.rect.tcl()}\nlabel {label.name} c {label.layer}")
        return "\n".join(lines)

    def magic_tcl(self, gds_path):
        parts = ["drc off", "snap internal"]
        for cell in self.subcells() + [self]:
            parts.append(cell.define_tcl())
        parts.append(f"load {self.name}\nselect top cell\nexpand\nwriteall force")
        parts.append(f"gds write {gds_path}\nquit -noprompt")
        return "\n\n".join(parts) + "\n"

    def subckt(self):
        return netlist.render(self.template, name=self.name, **self.values)

    def spice(self):
        blocks = []
        seen = set()
        for cell in self.subcells() + [self]:
            if cell.name not in seen:
                seen.add(cell.name)
                text = cell.subckt()
                if text:
                    blocks.append(text)
        return "\n".join(blocks)
