# Kit rule values by their DRM names, read from the PCell library's own table.

import json
import os

TABLE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

# GDS layer and datatype of each drawn layer
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
}

# pin and text datatypes of the metals
PIN = 2
TEXT = 25


class RuleError(Exception):
    pass


def load(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = os.path.join(root, TABLE)
    try:
        with open(path) as handle:
            params = json.load(handle)["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"{path}: cannot read the kit's rule table ({error})")
    return Rules(params, path)


class Rules:
    def __init__(self, params, path):
        self.params = params
        self.path = path

    def __getitem__(self, name):
        """A rule in um, e.g. rules['Gat_c']."""
        if name not in self.params:
            raise RuleError(f"{self.path}: rule {name} is not in the kit's table")
        value = self.params[name]
        try:
            return float(value)
        except (TypeError, ValueError):
            raise RuleError(f"{self.path}: rule {name} = {value!r} is not a number")
