# ------------------------------------------------------------------
# routed.py   judges the routed tdc_bank16 run
# ------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from tapbank.block import census, placed, route_check
from tapbank.block.bank import DESIGN, SOURCES
from tapbank.errors import TapbankError
from tapbank.spec import load_spec

PLATFORM = "ihp-sg13g2"
VARIANT  = "base"


class Run:
    """The files of one flow run under its work folder."""

    def __init__(self, work, design=DESIGN):
        self.work = Path(work)
        self.results = self.work / "results" / PLATFORM / design / VARIANT
        self.logs    = self.work / "logs" / PLATFORM / design / VARIANT
        self.reports = self.work / "reports" / PLATFORM / design / VARIANT

    @property
    def route_log(self):
        return self.logs / "5_2_route.log"

    @property
    def markers(self):
        return self.reports / "5_route_drc.rpt"

    @property
    def access(self):
        return self.results / "access.toml"

    @property
    def odb(self):
        return self.results / "6_final.odb"

    @property
    def definition(self):
        return self.results / "6_final.def"

    @property
    def netlist(self):
        return self.results / "6_final.v"

    @property
    def final_log(self):
        return self.logs / "6_report.log"


# ------------------------------------------------------------------
# figures
# ------------------------------------------------------------------

DIE_AREA    = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", re.M)
DEF_UNITS   = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;", re.M)
DESIGN_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$", re.M)
WIRE_LENGTH = re.compile(r"^Total wire length = (\d+(?:\.\d+)?) um\.$", re.M)


def last(pattern, path, what):
    path = Path(path)
    if not path.is_file():
        raise route_check.RouteError(f"{what} missing: {path}")
    found = pattern.findall(path.read_text())
    if not found:
        raise route_check.RouteError(f"{path}: no {what} line")
    return found[-1]


def figures(run, taps=census.TAPS):
    """Die area, the flow's cell area and utilisation, and the routed wire length."""
    units = int(last(DEF_UNITS, run.definition, "DEF units"))
    left, bottom, right, top = (int(value) / units for value in last(DIE_AREA, run.definition, "die area"))
    cell_area, utilisation = (float(value) for value in last(DESIGN_AREA, run.final_log, "design area"))
    die = (right - left) * (top - bottom)
    return {
        "die_width_um":     right - left,
        "die_height_um":    top - bottom,
        "die_area_um2":     die,
        "die_area_tap_um2": die / taps,
        "cell_area_um2":    cell_area,
        "utilisation":      utilisation / 100,
        "wire_length_um":   float(last(WIRE_LENGTH, run.route_log, "wire length")),
    }


def problems(run, sources=SOURCES, spec=None):
    """Everything that fails the routed bank, as lines; an unreadable run raises."""
    spec = spec or load_spec()
    found  = route_check.problems(run.route_log, run.markers, run.access)
    found += placed.track_problems(placed.read_tracks(sources / "make_tracks.tcl"), spec)
    found += placed.place_problems(placed.read_places(sources / "slices.tcl"), placed.read_components(run.definition))
    found += census.problems(census.read_netlist(run.netlist, DESIGN))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.block.routed")
    parser.add_argument("work", help="the flow's work folder")
    args = parser.parse_args(argv)
    run = Run(args.work)
    try:
        found = problems(run)
        _, nets = route_check.read_access(run.access)
    except TapbankError as error:
        print(f"tapbank.block.routed: {error}", file=sys.stderr)
        return 1
    if found:
        print(f"{DESIGN} fails:", file=sys.stderr)
        for line in found:
            print(f"  {line}", file=sys.stderr)
        return 1
    routed = sum(1 for net in nets if net["routed"])
    print(f"{DESIGN}: slices at their places, rows complete, {routed} nets routed, no violation")
    try:
        values = figures(run)
    except TapbankError as error:
        print(f"tapbank.block.routed: {error}", file=sys.stderr)
        return 1
    print(f"{DESIGN}: die {values['die_width_um']:.2f} x {values['die_height_um']:.2f} um, "
          f"{values['die_area_tap_um2']:.1f} um2 a tap, cells {values['cell_area_um2']:.0f} um2, "
          f"utilisation {values['utilisation']:.0%}, wire {values['wire_length_um']:.0f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
