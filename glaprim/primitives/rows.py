from glaprim import kit, magic
from glaprim.cell import ParameterError, Rect, snap
from glaprim.primitives.guard_ring import draw_ring
from glaprim.route import cut

BAR = 0.30
M2_PITCH = snap(BAR + kit.rule("Mn_b") + 0.03)


def check_mos(device, w, l, fingers):
    if device not in kit.MOS_DEVICES:
        raise ParameterError("device", f"unknown device {device!r}; one of {sorted(kit.MOS_DEVICES)}")
    lmin = kit.min_length(device)
    if l < lmin - 1e-9:
        raise ParameterError("l", f"{l} um is under the kit's minimum of {lmin} um for {device}")
    wmin = 0.5
    if w < wmin - 1e-9:
        raise ParameterError("w", f"{w} um per finger is under {wmin} um, too narrow for a via on each strip")
    if int(fingers) != fingers or fingers < 1:
        raise ParameterError("fingers", f"must be a whole number of at least 1, not {fingers}")


def drain_bar_room(w):
    """How many Metal2 drain bars fit over a finger of width w."""
    # the contact strip is 0.14 um shorter than the finger, and a bar keeps 0.05 um inside it
    return int((w - 0.24 - BAR) / M2_PITCH + 1e-6) + 1


def via(cell, x, y):
    """A Via1 with Metal1 and Metal2 pads that meet the enclosure rules."""
    half = cut() / 2
    pad = half + kit.rule("V1_c1")
    cell.paint("metal1", Rect(x - 0.13, y - pad, x + 0.13, y + pad))
    cell.paint("metal2", Rect(x - pad, y - half - 0.05, x + pad, y + half + 0.05))
    cell.paint("via1", Rect(x - half, y - half, x + half, y + half))


class FingerRow:
    """One multi-finger device with its strips wired by net.

    strips names the net of each diffusion strip from left to right, and gates
    the net of each finger. A finger whose gate net equals the source net is a
    dummy; its gate is tied to the outer strip beside it. Source strips run down
    on Metal1 to a source bar, every other net runs on its own Metal2 bar over
    the diffusion. One gate net is strapped on Metal1 over the gate contacts,
    and several get Metal2 bars above the row."""

    def __init__(self, cell, device, w, l, strips, gates, source, name, cx=0.0, cy=0.0, bar_order=None):
        if len(strips) != len(gates) + 1:
            raise ValueError("a row has one more strip than fingers")
        self.cell = cell
        self.source = source
        generated = magic.mos(device, w, l, len(gates))
        self.placed = cell.add_device(generated, name, cx, cy)
        diffc = [k for k in self.placed.layers if k.endswith("diffc")]
        self.strip_rects = sorted(self.placed.rects(diffc[0]), key=lambda r: r.x0)
        self.patches = sorted(self.placed.rects("polycont"), key=lambda r: r.x0)
        poly_bottom = min(r.y0 for r in self.placed.rects("poly"))
        self.strips = strips
        self.gates = gates
        self.bars = {}

        # source strips down to the source bar
        strip_bottom = self.strip_rects[0].y0
        self.source_bar = Rect(self.strip_rects[0].x0 - 0.05,
                               min(poly_bottom, strip_bottom) - 0.2 - BAR,
                               self.strip_rects[-1].x1 + 0.05,
                               min(poly_bottom, strip_bottom) - 0.2)
        cell.paint("metal1", self.source_bar)
        for net, rect in zip(strips, self.strip_rects):
            if net == source:
                cell.paint("metal1", Rect(rect.x0 - 0.05, self.source_bar.y0, rect.x1 + 0.05, rect.y1))

        # gate bar over the active gate contacts
        active = [i for i, g in enumerate(gates) if g != source]
        gate_nets = list(dict.fromkeys(gates[i] for i in active))
        self.gate_bars = {}
        if len(gate_nets) == 1:
            self.gate_net = gate_nets[0]
            first, last = self.patches[active[0]], self.patches[active[-1]]
            self.gate_bar = Rect(first.x0 - 0.05, first.y0, last.x1 + 0.05, first.y0 + BAR)
            cell.paint("metal1", self.gate_bar)
            self.gate_bars[self.gate_net] = self.gate_bar
        else:
            self.gate_net = None
            self.gate_bar = None
            self.gate_bars = self.gate_columns(gate_nets)

        # dummy gates to the outer strip beside them
        for i, g in enumerate(gates):
            if g != source:
                continue
            strip_index = i if i < len(gates) / 2 else i + 1
            if strips[strip_index] != source:
                raise ValueError("a dummy's outer strip must be on the source")
            strip = self.strip_rects[strip_index]
            patch = self.patches[i]
            cell.paint("metal1", Rect(strip.x0 - 0.05, strip.y0, strip.x1 + 0.05, patch.y1))
            cell.paint("metal1", Rect(min(strip.x0 - 0.05, patch.x0 - 0.05), patch.y0,
                                      max(strip.x1 + 0.05, patch.x1 + 0.05), patch.y1))

        # drain nets on Metal2 bars
        others = list(bar_order or [])
        for net in strips:
            if net != source and net not in others:
                others.append(net)
        top = self.strip_rects[0].y1 - 0.05
        room = drain_bar_room(w)
        if len(others) > room:
            raise ParameterError("w", f"{w} um per finger leaves room for {room} drain bars, {len(others)} needed")
        for k, net in enumerate(others):
            y1 = top - k * M2_PITCH
            bar = Rect(self.strip_rects[0].x0 - 0.05, y1 - BAR, self.strip_rects[-1].x1 + 0.05, y1)
            cell.paint("metal2", bar)
            self.bars[net] = bar
            for strip_net, rect in zip(strips, self.strip_rects):
                if strip_net == net:
                    via(cell, rect.center[0], bar.center[1])

    def gate_columns(self, nets):
        """Metal2 gate bars above the row, the first net lowest, one Metal1 column up from each finger.

        The lowest bar keeps Metal2 spacing to the top drain bar, and a column
        of a higher net passes under the lower bars on Metal1."""
        lowest = self.strip_rects[0].y1 - 0.05 - BAR / 2 + M2_PITCH
        bars = {}
        for k, net in enumerate(nets):
            y = snap(lowest + k * M2_PITCH)
            fingers = [self.patches[i] for i, g in enumerate(self.gates) if g == net]
            for patch in fingers:
                x = patch.center[0]
                self.cell.paint("metal1", Rect(x - 0.13, patch.y0, x + 0.13, y))
                via(self.cell, x, y)
            bars[net] = Rect(fingers[0].center[0] - 0.15, y - BAR / 2, fingers[-1].center[0] + 0.15, y + BAR / 2)
            self.cell.paint("metal2", bars[net])
        return bars

    @property
    def bbox(self):
        box = self.placed.bbox.union(self.source_bar)
        for bar in [*self.bars.values(), *self.gate_bars.values()]:
            box = box.union(bar)
        return box


def ring_around(cell, content, channel, thick, net, clearance=0.6, with_port=True):
    """A p+ ring around NMOS content or an n+ well ring around PMOS content."""
    kind = "p" if channel == "n" else "n"
    box = content.grown(clearance)
    return draw_ring(cell, box, kind, thick, net, with_port)
