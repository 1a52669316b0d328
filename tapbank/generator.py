# ------------------------------------------------------------------
# generator.py   a transistor cell placed and routed from its netlist
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from tapbank.drawing import to_dbu
from tapbank.errors import DrawError, TapbankError
from tapbank.grid import POWER, Geometry, RoutingGrid, grid_columns, grid_rows
from tapbank.netlist import read_subcircuit
from tapbank.place import Track, fingers_of, place_at, row_bound
from tapbank.route import ROUNDS, negotiate, route
from tapbank.solver import WORK_LIMITS, Infeasible, SolverError


# Metal2 cannot cross the bitline, and Metal1 crosses it only in the rows
# between the diffusions' straps, two of which are left once the channel row
# holds its poly contacts.
BITLINE_CROSSINGS = 2

# Straps and poly contacts close most Metal1 rows to a wire along the cell, so
# the nets across a gap between columns pass in Metal2. The grid's capacity
# is its count of rows less one, which leaves a row for the vertical runs.
# The search sweeps every width first with the cut limit one net below the
# capacity and again at the capacity only if nothing routed. A cell split by
# the bitline keeps that margin in its only sweep, since its Metal2 stops at
# the bitline (tapbank layout generator, section 2).
CUT_MARGIN = 1

# placements tried at each width of a sweep, a fixed count
TRIES_PER_WIDTH = 3

# Work of the whole search of one cell, in deterministic seconds over all its
# models and in PathFinder rounds, four times the largest use measured on
# every cell, fault variant and generator case (tapbank layout generator,
# section 7). No model is given more work than the budget has left.
SEARCH_BUDGET = {
    "work":   63.0,
    "rounds": 1800,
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
    limit:           int   = 0      # the cut limit of the sweep

    @property
    def work(self):
        return self.placement_work + self.routing_work


@dataclass
class Search:
    bound:  int             # the row bound in slots, where the sweeps start
    limits: tuple           # the cut limit of each sweep, in order
    tries:  list = field(default_factory=list)

    def add(self, name, attempt):
        """Record a try; spending the budget fails the build."""
        self.tries.append(attempt)
        work, rounds = self.spent_work, self.spent_rounds
        if work > SEARCH_BUDGET["work"] or rounds > SEARCH_BUDGET["rounds"]:
            raise self.spent(name)

    def spent(self, name):
        failure = SearchSpent(f"{name}: the search spent its budget of {SEARCH_BUDGET['work']} deterministic "
                              f"seconds and {SEARCH_BUDGET['rounds']} PathFinder rounds ({self.spent_work:.2f} s, "
                              f"{self.spent_rounds} rounds): " + self.outcomes())
        failure.search = self
        return failure

    def work_left(self, stage, work_limit):
        """A model's work limit, at most what the budget has left."""
        stated = WORK_LIMITS[stage] if work_limit is None else work_limit
        return min(stated, SEARCH_BUDGET["work"] - self.spent_work)

    @property
    def rounds_left(self):
        return SEARCH_BUDGET["rounds"] - self.spent_rounds

    @property
    def spent_work(self):
        return sum(attempt.work for attempt in self.tries)

    @property
    def spent_rounds(self):
        return sum(attempt.rounds for attempt in self.tries)

    def outcomes(self):
        return "; ".join(f"{attempt.slots} slots at cut limit {attempt.limit} try {attempt.number + 1} "
                         f"{attempt.outcome}" + (f" ({attempt.detail})" if attempt.detail else "")
                         for attempt in self.tries)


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
    """Fingers, track and cut limits of one cell at one cell width."""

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
        self.track = None
        owners = [(net, plan.track) for net, plan in sorted(pins.items()) if plan.track in ("TD", "BL")]
        if owners:
            net, kind = owners[0]
            bitline = kind == "BL"
            self.track = Track(columns.index(owned_x), self.max_slots, net, bitline,
                               BITLINE_CROSSINGS if bitline else 0)
        capacity = len(grid_rows(geometry, spec)) - CUT_MARGIN
        self.limits = (capacity - 1,) if self.track is not None and self.track.sides else (capacity - 1, capacity)


def layout(name, netlist, rules, spec, width_sites, pins, work_limit=None, rounds=ROUNDS, **grid_options):
    """Placement, grid and routes of one cell, from the width sweeps.

    Each sweep runs the widths from the row bound up to the cell's column
    count, with a fixed count of placements at each, and the first placement
    whose PathFinder settles is decided by the routing model, which must end
    OPTIMAL. Any failure names the cell.
    """
    problem = _Problem(name, netlist, rules, spec, width_sites, pins, grid_options)
    search = Search(row_bound(problem.fingers), problem.limits)
    if search.bound > problem.max_slots:
        raise SearchSpent(f"{name}: the row bound of {search.bound} slots exceeds the cell's {problem.max_slots}")

    # A later sweep rules out the placements that an earlier one tried.
    tried = {}
    try:
        for limit in problem.limits:
            for slots in range(search.bound, problem.max_slots + 1):
                result = _width(name, problem, rules, spec, width_sites, pins, slots, limit, search, work_limit,
                                rounds, grid_options, tried.setdefault(slots, []))
                if result is not None:
                    return result
    except SolverError as error:
        failure = SolverError(f"{error}; the search so far: {search.outcomes() or 'nothing'}", error.work, error.wall)
        failure.search = search
        raise failure from None
    failure = SearchSpent(f"{name}: no placement from {search.bound} to {problem.max_slots} slots at cut limits "
                          f"{', '.join(str(limit) for limit in problem.limits)} routed: " + search.outcomes())
    failure.search = search
    raise failure


def _solve_within(name, search, stage, work_limit, slots, run):
    """A model run with no more work than the budget has left, whose running out fails the search."""
    stated = WORK_LIMITS[stage] if work_limit is None else work_limit
    allowed = search.work_left(stage, work_limit)
    if allowed <= 0:
        raise search.spent(name)
    try:
        return run(allowed)
    except Infeasible:
        raise
    except SolverError:
        if allowed >= stated:
            raise
    failure = SearchSpent(f"{name}: the {stage} model at {slots} slots stopped at the {allowed:.2f} deterministic "
                          f"seconds that the search budget had left: " + (search.outcomes() or "nothing before"))
    failure.search = search
    raise failure


def _width(name, problem, rules, spec, width_sites, pins, slots, limit, search, work_limit, rounds, grid_options,
           tried):
    """The tries at one width and cut limit; the layout of the first that settles, or None."""
    earlier, excluded = [], tuple(tried)
    for number in range(TRIES_PER_WIDTH):
        try:
            placement = _solve_within(name, search, "placement", work_limit, slots, lambda allowed: place_at(
                name, problem.fingers, slots, limit, problem.track, earlier, allowed, excluded))
        except Infeasible as error:
            search.add(name, Try(slots, number, "no placement", error.work, error.wall, limit=limit))
            return None
        earlier.append(placement)
        tried.append(placement)
        try:
            grid = RoutingGrid(name, rules, spec, width_sites, placement, pins, **grid_options)
        except DrawError as error:
            search.add(name, Try(slots, number, "no grid", placement.work, placement.wall, detail=str(error),
                                 limit=limit))
            continue
        allowed_rounds = min(rounds, search.rounds_left)
        negotiation = negotiate(grid, allowed_rounds)
        if not negotiation.settled:
            search.add(name, Try(slots, number, "unsettled", placement.work, placement.wall, negotiation.rounds,
                                 limit=limit))
            if allowed_rounds < rounds:
                raise search.spent(name)
            continue
        routing = _solve_within(name, search, "routing", work_limit, slots,
                                lambda allowed: route(grid, negotiation, allowed))
        search.add(name, Try(slots, number, "routed", placement.work, placement.wall, negotiation.rounds,
                             routing.work, routing.wall, limit=limit))
        return Layout(name, placement, grid, routing, search)
    return None
