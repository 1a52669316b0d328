# ------------------------------------------------------------------
# kit.py   paths into the installed IHP SG13G2 kit
# ------------------------------------------------------------------
import os
from pathlib import Path

from tapbank.errors import KitError

KIT_NAME = "ihp-sg13g2"

STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TECH_LEF    = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_root(pdk_root=None, kit=KIT_NAME):
    """The kit's folder under PDK_ROOT; a missing root or kit is an error."""
    base = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / kit
    if kit != KIT_NAME:
        raise KitError(f"kit {kit!r} is not supported; tapbank is drawn for {KIT_NAME}")
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under {base}")
    return root


def kit_file(relative, pdk_root=None, kit=KIT_NAME):
    path = kit_root(pdk_root, kit) / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path
