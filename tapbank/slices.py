# ------------------------------------------------------------------
# slices.py   transistor slice cells laid out by the generator
# ------------------------------------------------------------------
from dataclasses import dataclass

from tapbank import ROOT
from tapbank.generator import layout
from tapbank.grid import PinPlan


@dataclass(frozen=True)
class SliceCell:
    name: str
    pins: dict

    @property
    def netlist(self):
        return ROOT / "cells" / f"{self.name}.spice"

    def width_sites(self, spec):
        return spec.slice.pitch_sites

    def generate(self, rules, spec, netlist=None):
        """The cell placed and routed at the slice pitch."""
        return layout(self.name, netlist or self.netlist, rules, spec, self.width_sites(spec), self.pins)


# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------

DELAY = SliceCell("tdc_dly_1", {
    "A":     PinPlan("INPUT",  "T2", "left"),
    "Z":     PinPlan("OUTPUT", "T2", "right"),
    "TP":    PinPlan("OUTPUT", "TD"),
    "VCTRL": PinPlan("INPUT",  "T1", "full"),
})

FLOP = SliceCell("tdc_dff_1", {
    "D":   PinPlan("INPUT", "TD"),
    "CLK": PinPlan("INPUT"),
    "Q":   PinPlan("OUTPUT"),
})

LATCH = SliceCell("tdc_latrd_1", {
    "D":  PinPlan("INPUT"),
    "G":  PinPlan("INPUT"),
    "RE": PinPlan("INPUT"),
    "BL": PinPlan("OUTPUT", "BL"),
})

CELLS = {cell.name: cell for cell in (DELAY, FLOP, LATCH)}
