# ------------------------------------------------------------------
# dly.py   tdc_dly_1, the NMOS-starved delay stage
# ------------------------------------------------------------------
from tapbank import ROOT
from tapbank.draw import draw as draw_layout
from tapbank.generator import layout
from tapbank.grid import PinPlan

NAME    = "tdc_dly_1"
NETLIST = ROOT / "cells" / f"{NAME}.spice"

PINS = {
    "A":     PinPlan("INPUT",  "T2", "left"),
    "Z":     PinPlan("OUTPUT", "T2", "right"),
    "TP":    PinPlan("OUTPUT", "TD"),
    "VCTRL": PinPlan("INPUT",  "T1", "full"),
}


def draw(rules, spec, netlist=NETLIST):
    """The stage placed, routed and drawn at the slice pitch."""
    result = layout(NAME, netlist, rules, spec, spec.slice.pitch_sites, PINS)
    return draw_layout(result, rules, spec)
