# ------------------------------------------------------------------
# generator.py   a transistor cell placed and routed from its netlist
# ------------------------------------------------------------------
from dataclasses import dataclass

from tapbank.drawing import to_dbu
from tapbank.errors import DrawError
from tapbank.grid import POWER, Geometry, RoutingGrid, grid_columns, grid_rows
from tapbank.netlist import read_subcircuit
from tapbank.place import Split, fingers_of, place, place_again
from tapbank.route import route
from tapbank.solver import Infeasible, SolverError


# Metal2 cannot cross the bitline, and Metal1 crosses it only in the rows
# between the diffusions' straps, two of which are left once the channel row
# holds its poly contacts.
BITLINE_CROSSINGS = 2

# Straps and poly contacts close most Metal1 rows to a wire along the cell, so
# the nets across a gap between columns pass in Metal2. The placement keeps
# them below the count of rows by a margin, which leaves rows for the vertical
# runs. A cell split by the bitline keeps two rows, since its Metal2 stops at
# the bitline. The margins follow trials on the generator cases
# (tapbank layout generator, section 2).
CUT_MARGIN       = 1
SPLIT_CUT_MARGIN = 2

# Placements of equal width and pairs that the router may try in turn, a
# fixed count, since PathFinder's hint routes some orders and not others.
PLACEMENT_TRIES = 3


@dataclass
class Layout:
    name:      str
    placement: object
    grid:      RoutingGrid
    routing:   object
    misses:    tuple = ()   # the solver error of each earlier placement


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


def placement_of(name, netlist, rules, spec, width_sites, pins, work_limit=None, earlier=(), **grid_options):
    """The cell's placement, split at the bitline for a cell that owns it.

    With earlier placements, another of their width and pairs.
    """
    subcircuit = read_subcircuit(netlist, name)
    missing = sorted(set(pins) - set(subcircuit.ports))
    if missing:
        raise DrawError(f"{name}: pins {', '.join(missing)} are not ports of the netlist")
    geometry = Geometry(rules, spec, width_sites, grid_options.get("column_pitch"), grid_options.get("row_pitch"))
    check_devices(name, subcircuit, geometry)

    fingers = fingers_of(subcircuit, geometry.half_step, geometry.cont_to_gate + geometry.cont // 2, to_dbu)
    columns, owned_x = grid_columns(name, geometry, spec, pins)
    split = None
    margin = CUT_MARGIN
    bitline = [net for net, plan in sorted(pins.items()) if plan.track == "BL"]
    if bitline:
        track = columns.index(owned_x)
        split = Split(track, len(columns) - 1 - track, bitline[0], BITLINE_CROSSINGS)
        margin = SPLIT_CUT_MARGIN
    cut_limit = len(grid_rows(geometry, spec)) - margin
    arguments = (name, fingers, len(columns) - 1)
    if earlier:
        return place_again(*arguments, earlier, work_limit, split, cut_limit)
    return place(*arguments, work_limit, split, cut_limit)


def layout(name, netlist, rules, spec, width_sites, pins, work_limit=None, **grid_options):
    """Placement, grid and routes of one cell; any failure names the cell.

    A placement that does not route gives way to another of equal width and
    pairs, up to PLACEMENT_TRIES in all.
    """
    earlier = []
    misses = []
    proofs = True
    while True:
        try:
            placement = placement_of(name, netlist, rules, spec, width_sites, pins, work_limit, earlier,
                                     **grid_options)
        except Infeasible as error:
            if not earlier:
                raise
            raise SolverError(f"{name}: no other placement has the width and pairs of the first; "
                              + "; ".join(map(str, misses)), error.work) from None
        grid = RoutingGrid(name, rules, spec, width_sites, placement, pins, **grid_options)
        try:
            return Layout(name, placement, grid, route(grid, work_limit), tuple(misses))
        except SolverError as error:
            earlier.append(placement)
            misses.append(error)
            proofs = proofs and isinstance(error, Infeasible)
            if len(earlier) == PLACEMENT_TRIES:
                failure = Infeasible if proofs else SolverError
                raise failure(f"{name}: none of {PLACEMENT_TRIES} placements of {placement.slots} slots and "
                              f"{placement.paired} pairs routes; " + "; ".join(map(str, misses)), error.work) from None
