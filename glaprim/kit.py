import functools
import json
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

# unit suffixes of the tech JSON, in um
UNITS = {"": 1.0, "n": 1e-3, "u": 1.0, "m": 1e3}

MOS_DEVICES = {
    "sg13_hv_nmos": {"channel": "n", "thick": True},
    "sg13_hv_pmos": {"channel": "p", "thick": True},
    "sg13_lv_nmos": {"channel": "n", "thick": False},
    "sg13_lv_pmos": {"channel": "p", "thick": False},
}
NPN_DEVICES = ["npn13G2"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"no {KIT} under PDK_ROOT ({root})")
    return path


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"


def tech_json():
    return pdk_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


@functools.lru_cache(maxsize=None)
def _tech_params():
    with open(tech_json()) as handle:
        return json.load(handle)["techParams"]


def rule(name):
    """A design rule or device figure of the kit, read from its tech JSON; lengths are in um."""
    params = _tech_params()
    if name not in params:
        raise KeyError(f"the kit's tech JSON has no rule {name}")
    value = params[name]
    if isinstance(value, str):
        # device tables write numbers as text, lengths with a unit ('0.96u')
        match = re.fullmatch(r"(-?[0-9.]+(?:e-?[0-9]+)?)([unm]?)", value)
        if not match:
            raise ValueError(f"rule {name} has no number in the kit's tech JSON ({value!r})")
        return float(match.group(1)) * UNITS[match.group(2)]
    return float(value)


def min_length(device):
    """Shortest drawn gate length of a MOS device."""
    if device not in MOS_DEVICES:
        raise KeyError(device)
    thick = MOS_DEVICES[device]["thick"]
    if not thick:
        return rule("Gat_a")
    return rule("Gat_a3") if MOS_DEVICES[device]["channel"] == "n" else rule("Gat_a4")

