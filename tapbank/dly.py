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


def width_sites(spec):
    return spec.slice.pitch_sites


def generate(rules, spec, netlist=NETLIST):
    """The stage placed and routed at the slice pitch."""
    return layout(NAME, netlist, rules, spec, width_sites(spec), PINS)


def draw(rules, spec, netlist=NETLIST):
    return draw_layout(generate(rules, spec, netlist), rules, spec)
