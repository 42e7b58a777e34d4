import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

import klayout.db as db


class TechError(RuntimeError):
    pass


KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
DBU = 0.001
PCELL_LIBRARY = "SG13_dev"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise TechError(f"kit {KIT} not found under {root}")
    return path


def klayout_tech():
    return pdk_root() / "libs.tech" / "klayout"


# LAYERS
@lru_cache(maxsize=None)
def layer_map():
    path = klayout_tech() / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise TechError(f"layer properties file missing: {path}")
    layers = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        layers[name] = (int(layer), int(datatype))
    return layers


def layer(name):
    layers = layer_map()
    if name not in layers:
        raise TechError(f"layer {name} is not in the kit's layer properties")
    return layers[name]


# RULES
@lru_cache(maxsize=None)
def rules():
    path = klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise TechError(f"rule values missing: {path}")
    values = json.loads(path.read_text()).get("drc_rules")
    if not isinstance(values, dict):
        raise TechError(f"no drc_rules table in {path}")
    return values


def rule(name):
    values = rules()
    if name not in values:
        raise TechError(f"rule {name} is not in the kit's rule values")
    return float(values[name])


def grid():
    return rule("grid")


def snap_up(value):
    step = grid()
    return round(-(-round(value / step, 6) // 1) * step, 6)


# PCELLS
_loaded = False


def load_pcells():
    global _loaded
    if _loaded:
        return
    python = klayout_tech() / "python"
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name(PCELL_LIBRARY) is None:
        raise TechError(f"PCell library {PCELL_LIBRARY} did not register")
    _loaded = True


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


# CURRENT DENSITY
# SG13G2 Process Specification, section 2.15, for lines wider than the narrow-line limit
CURRENT_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
                     "TopMetal1": 15.0, "TopMetal2": 16.0}


def width_for_current(metal, current_ma, least_um):
    if metal not in CURRENT_MA_PER_UM:
        raise TechError(f"no current density for {metal}")
    if current_ma < 0:
        raise TechError(f"negative current {current_ma} mA on {metal}")
    return max(least_um, snap_up(current_ma / CURRENT_MA_PER_UM[metal]))
