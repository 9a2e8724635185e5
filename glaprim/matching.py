import math
import re
from dataclasses import dataclass
from pathlib import Path

from glaprim import kit, sim

MISMATCH_FILES = {True: "sg13g2_moshv_mismatch.lib", False: "sg13g2_moslv_mismatch.lib"}
TERMS = ("delvto", "factuo", "dw", "dl")
CURRENT_STEP = 1.01

# candidate unit sizes for a mirror sized for matching (um)
WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
LENGTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0)


def mismatch_file(device):
    thick = kit.MOS_DEVICES[device]["thick"]
    return kit.pdk_root() / "libs.tech" / "ngspice" / "models" / MISMATCH_FILES[thick]


def kit_mismatch(device, path=None):
    """The kit's one-sigma mismatch parameters of a MOS device.

    delvto is the threshold shift in V and factuo the relative mobility change,
    both for 1 um2 of gate and scaled by 1 / sqrt(W L); dw and dl are absolute
    width and length changes in m, the same for every size."""
    if device not in kit.MOS_DEVICES:
        raise KeyError(device)
    path = Path(path) if path else mismatch_file(device)
    text = path.read_text()
    stem = "sg13g2_" + device[len("sg13_"):]
    found = {}
    for term in TERMS:
        match = re.search(rf"^\.param\s+{stem}_{term}_mm\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise ValueError(f"{path} gives no {stem}_{term}_mm")
        try:
            found[term] = float(match.group(1))
        except ValueError:
            raise ValueError(f"{stem}_{term}_mm in {path} is no number: {match.group(1)!r}") from None
        if not found[term] > 0:
            raise ValueError(f"{stem}_{term}_mm in {path} is not positive")
    return found


def finger_variance(parameters, w, l, gm_over_id):
    """Relative variance of the drain current of one finger of w by l (um) at a fixed gate voltage."""
    area = w * l
    return ((gm_over_id * parameters["delvto"]) ** 2 / area
            + parameters["factuo"] ** 2 / area
            + (parameters["dw"] * 1e6 / w) ** 2
            + (parameters["dl"] * 1e6 / l) ** 2)


def ratio_sigma_pct(parameters, w, l, reference_fingers, output_fingers, gm_over_id):
    """One-sigma error of a mirror's output-to-reference ratio, in per cent.

    Pelgrom's law applied finger by finger: the extracted netlist has one
    device per finger, each with its own draw, so a device of n fingers
    averages n draws. The reference and output errors add in quadrature."""
    for name, value in (("w", w), ("l", l), ("reference_fingers", reference_fingers),
                        ("output_fingers", output_fingers), ("gm_over_id", gm_over_id)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    variance = finger_variance(parameters, w, l, gm_over_id)
    return 100 * math.sqrt(variance * (1 / reference_fingers + 1 / output_fingers))


def offset_sigma_mv(parameters, w, l, fingers, gm_over_id):
    """One-sigma input offset of a differential pair, in mV.

    Each device of the pair has fingers of w by l (um) and averages their
    draws. The two devices' current errors add in quadrature, and gm / Id
    refers the difference to the input."""
    for name, value in (("w", w), ("l", l), ("fingers", fingers), ("gm_over_id", gm_over_id)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    variance = finger_variance(parameters, w, l, gm_over_id)
    return 1000 * math.sqrt(2 * variance / fingers) / gm_over_id


def three_sigma_bound(sigma, samples):
    """A bound for mean +/- 3 sigma of a number of samples when sigma is the true one.

    Three sigma is widened by one standard error of a sample's sigma,
    1 / sqrt(2 (n - 1)), and the standard error of its mean, 1 / sqrt(n), is
    added; for 40 samples these are 11 % and 16 % of sigma."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, not {sigma}")
    if int(samples) != samples or samples < 2:
        raise ValueError(f"samples must be a whole number of at least 2, not {samples}")
    return sigma * (3 * (1 + 1 / math.sqrt(2 * (samples - 1))) + 1 / math.sqrt(samples))


def gm_over_id_deck(device, sizes, current, corner):
    """Diode-connected devices of each size at the current and one per cent above it."""
    channel = kit.MOS_DEVICES[device]["channel"]
    lines = [f"gm/id of {device} at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}"]
    for k, (w, l, fingers) in enumerate(sizes):
        for tag, scale in (("a", 1.0), ("b", CURRENT_STEP)):
            node = f"{tag}{k}"
            size = f"w={w * fingers:.6g}u l={l:g}u ng={fingers}"
            if channel == "n":
                lines += [f"i{node} vdd {node} {current * scale:.6g}", f"x{node} {node} {node} 0 0 {device} {size}"]
            else:
                lines += [f"i{node} {node} 0 {current * scale:.6g}", f"x{node} {node} {node} vdd vdd {device} {size}"]
    lines += [".control", "op"]
    for k, _ in enumerate(sizes):
        lines += [f"let step{k} = abs(v(b{k}) - v(a{k}))", f'echo "vgs_step = $&step{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gm_over_id(device, sizes, current, folder, corner="tt"):
    """gm / Id (1/V) of each (finger w, l, fingers) at the given drain current, from a kit simulation."""
    corner = sim.corners()[corner] if isinstance(corner, str) else corner
    found = sim.run(gm_over_id_deck(device, sizes, current, corner), folder, ["vgs_step"])["vgs_step"]
    if len(found) != len(sizes):
        raise RuntimeError(f"{len(found)} gate steps printed for {len(sizes)} sizes")
    return [math.log(CURRENT_STEP) / step for step in found]


@dataclass
class MirrorEstimate:
    device: str
    w: float
    l: float
    reference_units: int
    output_units: list
    current: float
    gm_over_id: float
    sigma_pct: list

    @property
    def gate_area(self):
        """Gate area of the reference and outputs (um2), dummies left out."""
        return 2 * self.w * self.l * (self.reference_units + sum(self.output_units))


def estimate(device, w, l, reference_units, output_units, current, folder, corner="tt"):
    """Pelgrom estimate of each output's ratio error of a mirror as the library draws it."""
    ratio = gm_over_id(device, [(w, l, 2 * reference_units)], current, folder, corner)[0]
    parameters = kit_mismatch(device)
    sigma = [ratio_sigma_pct(parameters, w, l, 2 * reference_units, 2 * units, ratio) for units in output_units]
    return MirrorEstimate(device, w, l, reference_units, list(output_units), current, ratio, sigma)


def least_area(candidates, bound_pct, least_gm_over_id):
    """The candidate of least gate area whose 3-sigma ratio errors all stay within bound_pct.

    Candidates under least_gm_over_id are left out: their overdrive would eat
    the headroom of the circuit that the mirror biases."""
    usable = [c for c in candidates if c.gm_over_id >= least_gm_over_id]
    if not usable:
        raise RuntimeError(f"no candidate size has a gm/Id of {least_gm_over_id:g} /V or more")
    fitting = [c for c in usable if 3 * max(c.sigma_pct) <= bound_pct]
    if not fitting:
        best = min(3 * max(c.sigma_pct) for c in usable)
        raise RuntimeError(f"no candidate size reaches {bound_pct:g} % at 3 sigma; the best gives {best:.3g} %")
    return min(fitting, key=lambda c: c.gate_area)


def size_mirror(device, current, reference_units, output_units, limit_pct, folder, margin=0.75,
                least_gm_over_id=4.0, corner="tt", widths=WIDTHS, lengths=LENGTHS):
    """The least unit size whose Pelgrom estimate keeps every ratio within limit_pct at 3 sigma.

    The estimate is held to margin times the limit, because 40 samples give
    the simulated sigma only to about 11 % and the estimate leaves out the
    model's other mismatch paths. A gm/Id of 4 /V is about 0.5 V of overdrive
    in the square law."""
    lmin = kit.min_length(device)
    sizes = [(w, l, 2 * reference_units) for w in widths for l in lengths if l >= lmin]
    ratios = gm_over_id(device, sizes, current, folder, corner)
    parameters = kit_mismatch(device)
    candidates = []
    for (w, l, fingers), ratio in zip(sizes, ratios):
        sigma = [ratio_sigma_pct(parameters, w, l, fingers, 2 * units, ratio) for units in output_units]
        candidates.append(MirrorEstimate(device, w, l, reference_units, list(output_units), current, ratio, sigma))
    return least_area(candidates, margin * limit_pct, least_gm_over_id)


@dataclass
class PairEstimate:
    device: str
    w: float
    l: float
    units: int
    tail_current: float
    gm_over_id: float
    sigma_mv: float


def pair_estimate(device, w, l, units, tail_current, folder, corner="tt"):
    """Pelgrom estimate of the input offset of a pair as the library draws it, half the tail in each device."""
    ratio = gm_over_id(device, [(w, l, 2 * units)], tail_current / 2, folder, corner)[0]
    sigma = offset_sigma_mv(kit_mismatch(device), w, l, 2 * units, ratio)
    return PairEstimate(device, w, l, units, tail_current, ratio, sigma)
