import functools
import json
import os
from pathlib import Path

KIT = "ihp-sg13g2"

MOS_DEVICES = {
    "sg13_hv_nmos": {"channel": "n", "thick": True},
    "sg13_hv_pmos": {"channel": "p", "thick": True},
    "sg13_lv_nmos": {"channel": "n", "thick": False},
    "sg13_lv_pmos": {"channel": "p", "thick": False},
}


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
    """A design rule of the kit in um (or um2), read from its tech JSON."""
    params = _tech_params()
    if name not in params:
        raise KeyError(f"the kit's tech JSON has no rule {name}")
    value = params[name]
    if isinstance(value, str):
        raise ValueError(f"rule {name} has no number in the kit's tech JSON ({value!r})")
    return float(value)


def min_length(device):
    """Shortest drawn gate length of a MOS device."""
    if device not in MOS_DEVICES:
        raise KeyError(device)
    thick = MOS_DEVICES[device]["thick"]
    if not thick:
        return rule("Gat_a")
    return rule("Gat_a3") if MOS_DEVICES[device]["channel"] == "n" else rule("Gat_a4")


NPN_DEVICES = ["npn13G2"]
UNITS = {"u": 1.0, "n": 1e-3, "m": 1e3}


def dimension(name):
    """A device limit of the kit's tech JSON given with a unit ('0.9u'), in um."""
    params = _tech_params()
    if name not in params:
        raise KeyError(f"the kit's tech JSON has no value {name}")
    value = str(params[name]).strip()
    if value and value[-1] in UNITS:
        return float(value[:-1]) * UNITS[value[-1]]
    return float(value)
