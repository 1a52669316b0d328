# ------------------------------------------------------------------
# generator.py   a transistor cell placed and routed from its netlist
# ------------------------------------------------------------------
from dataclasses import dataclass

from tapbank.drawing import to_dbu
from tapbank.errors import DrawError
from tapbank.grid import POWER, Geometry, RoutingGrid, grid_columns, grid_rows
from tapbank.netlist import read_subcircuit
from tapbank.place import Split, fingers_of, place
from tapbank.route import route


# Metal2 cannot cross the bitline, and Metal1 crosses it only in the rows
# between the diffusions' straps, two of which are left once the channel row
# holds its poly contacts.
BITLINE_CROSSINGS = 2

# Straps and poly contacts close most Metal1 rows to a wire along the cell, so
# the nets across a gap between columns pass in Metal2. The placement keeps
# them this many below the count of rows, which leaves rows for the vertical
# runs. The latch case placed with seven such nets was proved unroutable.
CUT_MARGIN = 2


@dataclass
class Layout:
    name:      str
    placement: object
    grid:      RoutingGrid
    routing:   object


def check_devices(name, subcircuit, geometry):
    """Device sizes that the rows of the cell can hold."""
    for device in subcircuit.devices:
        per_finger = to_dbu(device.width) // device.fingers
        if per_finger < geometry.activ_min:
            raise DrawError(f"{name}: {device.name} fingers are {per_finger} nm wide, below Act.a")
        low, high = geometry.row_limits(device.row)
        if per_finger > high - low:
            raise DrawError(f"{name}: {device.name} fingers are {per_finger} nm wide, above the "
                            f"{high - low} nm of its row; split it with ng")
        if device.gate in POWER:
            raise DrawError(f"{name}: {device.name} has its gate on {device.gate}")


def placement_of(name, netlist, rules, spec, width_sites, pins, work_limit=None, **grid_options):
    """The cell's placement, split at the bitline for a cell that owns it."""
    subcircuit = read_subcircuit(netlist, name)
    missing = sorted(set(pins) - set(subcircuit.ports))
    if missing:
        raise DrawError(f"{name}: pins {', '.join(missing)} are not ports of the netlist")
    geometry = Geometry(rules, spec, width_sites, grid_options.get("column_pitch"), grid_options.get("row_pitch"))
    check_devices(name, subcircuit, geometry)

    fingers = fingers_of(subcircuit, geometry.half_step, geometry.cont_to_gate + geometry.cont // 2, to_dbu)
    columns, owned_x = grid_columns(name, geometry, spec, pins)
    split = None
    bitline = [net for net, plan in sorted(pins.items()) if plan.track == "BL"]
    if bitline:
        track = columns.index(owned_x)
        split = Split(track, len(columns) - 1 - track, bitline[0], BITLINE_CROSSINGS)
    cut_limit = len(grid_rows(geometry, spec)) - CUT_MARGIN
    return place(name, fingers, len(columns) - 1, work_limit, split, cut_limit)


def layout(name, netlist, rules, spec, width_sites, pins, work_limit=None, **grid_options):
    """Placement, grid and routes of one cell; any failure names the cell."""
    placement = placement_of(name, netlist, rules, spec, width_sites, pins, work_limit, **grid_options)
    grid = RoutingGrid(name, rules, spec, width_sites, placement, pins, **grid_options)
    return Layout(name, placement, grid, route(grid, work_limit))
