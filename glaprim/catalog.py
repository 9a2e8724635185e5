import json
from dataclasses import asdict
from pathlib import Path

from glaprim import matching
from glaprim.primitives.cap_array import cap_array
from glaprim.primitives.diffpair import diffpair
from glaprim.primitives.guard_ring import guard_ring
from glaprim.primitives.mirror import mirror
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.resistor_string import resistor_string
from glaprim.primitives.npn_array import npn_array

# the mirror benches' reference current and the mismatch rows' limit in signoff/primitives.toml
MIRROR_CURRENT = 20e-6
MIRROR_MATCH_PCT = 2.0

MIRRORS = [
    ("sg13_hv_nmos", 2.0, 1.0, 1, [4]),
    ("sg13_hv_pmos", 2.0, 0.8, 2, [3, 1]),
]
DIFFPAIRS = [
    ("sg13_hv_nmos", 2.0, 1.0, 2),
    ("sg13_hv_pmos", 2.0, 0.8, 4),
]
MATCHED = ("sg13_hv_nmos", 1, [4])
MATCHED_NAME = "mirror_hv_nmos_matched_r1_o4"

# a 10 kOhm rppd sense resistor and an rhigh string of the bias cell's kind
RESISTOR_STRINGS = [
    (1.0, 9.5, 4, "rppd"),
    (0.5, 20.0, 6, "rhigh"),
]

# groups, unit side and pitch (um)
CAP_ARRAYS = [
    ([4, 4], 4.0, 4.0, 8.0),
    ([2, 4, 2], 6.0, 6.0, 10.0),
]

# emitters per unit of the two npn arrays
NPN_EMITTERS = [1, 2]


def mirror_estimates(root):
    """Pelgrom estimates of the library's mirrors, and the unit size of the one sized for matching."""
    folder = Path(root) / "sizing" / "mirrors"
    estimates = {}
    for device, w, l, reference, outputs in MIRRORS:
        name = mirror(device, w, l, reference, outputs).name
        estimates[name] = matching.estimate(device, w, l, reference, outputs, MIRROR_CURRENT, folder / name)
    device, reference, outputs = MATCHED
    estimates[MATCHED_NAME] = matching.size_mirror(device, MIRROR_CURRENT, reference, outputs,
                                                   MIRROR_MATCH_PCT, folder / MATCHED_NAME)
    folder.mkdir(parents=True, exist_ok=True)
    record = {name: {**asdict(e), "gate_area_um2": e.gate_area} for name, e in estimates.items()}
    (Path(root) / "sizing" / "mirrors.json").write_text(json.dumps(record, indent=2) + "\n")
    return estimates


def primitives(root):
    """Every primitive at the two sizes that sign-off and the tests build, and the matched mirror."""
    matched = mirror_estimates(root)[MATCHED_NAME]
    return [
        mos_row("sg13_hv_nmos", 2.0, 0.45, 4),
        mos_row("sg13_hv_pmos", 2.0, 0.4, 3),
        mos_row("sg13_lv_nmos", 1.0, 0.13, 2),
        mos_row("sg13_lv_pmos", 1.0, 0.13, 4),
        guard_ring(5.0, 4.0, "p", around=mos_row("sg13_hv_nmos", 1.0, 0.45, 1, ring=False)),
        guard_ring(7.0, 6.0, "n", around=mos_row("sg13_hv_pmos", 2.0, 0.4, 2, ring=False)),
        *[mirror(*size) for size in MIRRORS],
        mirror(matched.device, matched.w, matched.l, matched.reference_units, matched.output_units,
               name=MATCHED_NAME),
        *[resistor_string(*size) for size in RESISTOR_STRINGS],
        *[diffpair(*size) for size in DIFFPAIRS],
        *[cap_array(*size) for size in CAP_ARRAYS],
        *[npn_array(nx) for nx in NPN_EMITTERS],
    ]


def cells(root):
    return primitives(root)
