# ------------------------------------------------------------------
# generator.py   a transistor cell placed and routed from its netlist
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from tapbank.drawing import to_dbu
from tapbank.errors import DrawError, TapbankError
from tapbank.grid import POWER, Geometry, RoutingGrid, grid_columns, grid_rows
from tapbank.netlist import read_subcircuit
from tapbank.place import Split, fingers_of, least_width, place_at
from tapbank.route import ROUNDS, negotiate, route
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

# placements tried at each width of the search, a fixed count
TRIES_PER_WIDTH = 3

# Work of the whole search of one cell, in deterministic seconds over all its
# models and in PathFinder rounds, four times the largest use measured on
# every cell, fault variant and generator case (tapbank layout generator,
# section 7).
SEARCH_BUDGET = {
    "work":   278.0,
    "rounds": 1012,
}


class SearchSpent(TapbankError):
    """Every width and try of the search was passed by, or its budget ran out."""


@dataclass(frozen=True)
class Try:
    slots:           int
    number:          int
    outcome:         str    # routed, unsettled, no placement or no grid
    placement_work:  float  # deterministic seconds
    placement_wall:  float  # seconds
    rounds:          int   = 0
    routing_work:    float = 0.0
    routing_wall:    float = 0.0
    detail:          str   = ""

    @property
    def work(self):
        return self.placement_work + self.routing_work


@dataclass
class Search:
    least:  int             # least width in slots without the cut limit
    work:   float           # deterministic seconds of the width model
    wall:   float
    tries:  list = field(default_factory=list)

    def add(self, name, attempt):
        """Record a try; spending the budget fails the build."""
        self.tries.append(attempt)
        work, rounds = self.spent_work, self.spent_rounds
        if work > SEARCH_BUDGET["work"] or rounds > SEARCH_BUDGET["rounds"]:
            raise SearchSpent(f"{name}: the search spent its budget of {SEARCH_BUDGET['work']} deterministic "
                              f"seconds and {SEARCH_BUDGET['rounds']} PathFinder rounds ({work:.2f} s, {rounds} "
                              f"rounds): " + self.outcomes())

    @property
    def spent_work(self):
        return self.work + sum(attempt.work for attempt in self.tries)

    @property
    def spent_rounds(self):
        return sum(attempt.rounds for attempt in self.tries)

    def outcomes(self):
        return "; ".join(f"{attempt.slots} slots try {attempt.number + 1} {attempt.outcome}"
                         + (f" ({attempt.detail})" if attempt.detail else "") for attempt in self.tries)


@dataclass
class Layout:
    name:      str
    placement: object
    grid:      RoutingGrid
    routing:   object
    search:    Search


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


def cell_fingers(subcircuit, geometry):
    return fingers_of(subcircuit, geometry.half_step, geometry.cont_to_gate + geometry.cont // 2, to_dbu)


class _Problem:
    """Fingers, track and cut limit of one cell at one cell width."""

    def __init__(self, name, netlist, rules, spec, width_sites, pins, grid_options):
        subcircuit = read_subcircuit(netlist, name)
        missing = sorted(set(pins) - set(subcircuit.ports))
        if missing:
            raise DrawError(f"{name}: pins {', '.join(missing)} are not ports of the netlist")
        geometry = Geometry(rules, spec, width_sites, grid_options.get("column_pitch"), grid_options.get("row_pitch"))
        check_devices(name, subcircuit, geometry)

        self.fingers = cell_fingers(subcircuit, geometry)
        columns, owned_x = grid_columns(name, geometry, spec, pins)
        self.max_slots = len(columns) - 1
        self.split = None
        margin = CUT_MARGIN
        bitline = [net for net, plan in sorted(pins.items()) if plan.track == "BL"]
        if bitline:
            track = columns.index(owned_x)
            self.split = Split(track, self.max_slots - track, bitline[0], BITLINE_CROSSINGS)
            margin = SPLIT_CUT_MARGIN
        self.cut_limit = len(grid_rows(geometry, spec)) - margin


def layout(name, netlist, rules, spec, width_sites, pins, work_limit=None, rounds=ROUNDS, **grid_options):
    """Placement, grid and routes of one cell, from the width search.

    Widths run from the least up to the cell's column count, with a fixed
    count of placements at each, and the first placement whose PathFinder
    settles is decided by the routing model, which must end OPTIMAL. Any
    failure names the cell.
    """
    problem = _Problem(name, netlist, rules, spec, width_sites, pins, grid_options)
    try:
        bound = least_width(name, problem.fingers, problem.max_slots, work_limit, problem.split)
    except Infeasible as error:
        raise SearchSpent(f"{name}: no width up to the cell's {problem.max_slots} slots holds the fingers, "
                          f"since {error}") from None
    search = Search(bound.slots, bound.work, bound.wall)

    try:
        for slots in range(bound.slots, problem.max_slots + 1):
            result = _width(name, problem, rules, spec, width_sites, pins, slots, search, work_limit, rounds,
                            grid_options)
            if result is not None:
                return result
    except SolverError as error:
        failure = SolverError(f"{error}; the search so far: {search.outcomes() or 'nothing'}", error.work, error.wall)
        failure.search = search
        raise failure from None
    failure = SearchSpent(f"{name}: no placement from {bound.slots} to {problem.max_slots} slots settled in "
                          f"PathFinder: " + search.outcomes())
    failure.search = search
    raise failure


def _width(name, problem, rules, spec, width_sites, pins, slots, search, work_limit, rounds, grid_options):
    """The tries at one width; the layout of the first that settles, or None."""
    earlier = []
    for number in range(TRIES_PER_WIDTH):
        try:
            placement = place_at(name, problem.fingers, problem.max_slots, slots, earlier,
                                 work_limit, problem.split, problem.cut_limit)
        except Infeasible as error:
            search.add(name, Try(slots, number, "no placement", error.work, error.wall))
            return None
        earlier.append(placement)
        try:
            grid = RoutingGrid(name, rules, spec, width_sites, placement, pins, **grid_options)
        except DrawError as error:
            search.add(name, Try(slots, number, "no grid", placement.work, placement.wall, detail=str(error)))
            continue
        negotiation = negotiate(grid, rounds)
        if not negotiation.settled:
            search.add(name, Try(slots, number, "unsettled", placement.work, placement.wall, negotiation.rounds))
            continue
        routing = route(grid, negotiation, work_limit)
        search.add(name, Try(slots, number, "routed", placement.work, placement.wall, negotiation.rounds,
                             routing.work, routing.wall))
        return Layout(name, placement, grid, routing, search)
    return None
