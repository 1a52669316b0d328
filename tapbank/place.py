# ------------------------------------------------------------------
# place.py   chaining placement of gate columns by CP-SAT
# ------------------------------------------------------------------
import math
from collections import defaultdict
from dataclasses import dataclass

from ortools.sat.python import cp_model

from tapbank.errors import DrawError
from tapbank.solver import Infeasible, solve

ROWS  = ("P", "N")
POWER = ("VDD", "VSS")


@dataclass(frozen=True)
class Finger:
    name:   str
    device: str
    row:    str
    gate:   str
    source: str
    drain:  str
    width:  int
    length: int
    span:   int


@dataclass(frozen=True)
class PlacedFinger:
    finger:  Finger
    slot:    int
    flipped: bool

    @property
    def left_net(self):
        return self.finger.drain if self.flipped else self.finger.source

    @property
    def right_net(self):
        return self.finger.source if self.flipped else self.finger.drain

    @property
    def right_slot(self):
        return self.slot + self.finger.span

    @property
    def gate_step(self):
        """Gate centre in half steps; contact slot k sits at half step 2k + 1."""
        return 2 * self.slot + 1 + self.finger.span


@dataclass(frozen=True)
class Column:
    slot:    int
    span:    int
    gate:    str
    fingers: tuple              # PlacedFinger, PMOS first

    @property
    def paired(self):
        return len(self.fingers) == 2


@dataclass(frozen=True)
class Split:
    left:      int          # slots left of the column of a full-height track
    right:     int          # slots right of it
    owner:     str          # the track's own net
    crossings: int          # the most nets with devices on both sides


@dataclass(frozen=True)
class Bound:
    slots: int              # least width without the cut limit
    work:  float
    wall:  float


@dataclass
class Placement:
    columns:    list
    slots:      int
    breaks:     int
    paired:     int
    work:       float
    status:     str
    solves:     tuple = ()  # (model, slots, deterministic seconds) of each solve so far
    order:      tuple = ()  # candidate columns from left to right
    track_slot: int = None  # contact slot on the track's column, for a split placement
    crossing:   tuple = ()  # nets with devices on both sides of the track
    wall:       float = 0.0 # seconds of the last solve

    @property
    def fingers(self):
        return sorted((placed for column in self.columns for placed in column.fingers),
                      key=lambda placed: (placed.finger.row, placed.slot))

    @property
    def cut(self):
        """The most signal nets across any half step of the placement."""
        places = defaultdict(list)
        for placed in self.fingers:
            places[placed.finger.gate].append(2 * placed.slot + placed.finger.span)
            places[placed.left_net].append(2 * placed.slot)
            places[placed.right_net].append(2 * placed.right_slot)
        spans = [(min(steps), max(steps)) for net, steps in places.items() if net not in POWER]
        return max((sum(1 for low, high in spans if low <= step < high) for step in range(2 * self.slots)),
                   default=0)


def fingers_of(subcircuit, half_step, contact_reach, width_of):
    """Split each device into fingers and give each its span in contact slots.

    contact_reach is the least distance from a gate edge to the centre of a
    diffusion contact; width_of turns um into database units.
    """
    fingers = []
    for device in subcircuit.devices:
        width  = width_of(device.width / device.fingers)
        length = width_of(device.length)
        span = max(1, math.ceil((contact_reach + length / 2) / half_step))
        for index in range(device.fingers):
            name = device.name if device.fingers == 1 else f"{device.name}.{index}"
            fingers.append(Finger(name, device.name, device.row, device.gate,
                                  device.source, device.drain, width, length, span))
    return fingers


# ------------------------------------------------------------------
# candidate columns
# ------------------------------------------------------------------

@dataclass(frozen=True)
class _Candidate:
    fingers: tuple              # Finger, PMOS first
    flips:   tuple              # one bool a finger
    span:    int

    def ends(self, row):
        """Left and right net of the row's finger, or None for an empty half."""
        for finger, flip in zip(self.fingers, self.flips):
            if finger.row == row:
                return (finger.drain, finger.source) if flip else (finger.source, finger.drain)
        return None


def _orientations(fingers):
    """Every flip of the fingers that gives a different pair of diffusion nets."""
    seen = set()
    found = []
    count = len(fingers)
    for code in range(2 ** count):
        flips = tuple(bool(code >> index & 1) for index in range(count))
        candidate = _Candidate(fingers, flips, fingers[0].span)
        key = tuple(candidate.ends(row) for row in ROWS)
        if key not in seen:
            seen.add(key)
            found.append(candidate)
    return found


def candidates(fingers):
    """Lone fingers and same-gate PMOS over NMOS pairs, in every orientation."""
    found = []
    for finger in fingers:
        found.extend(_orientations((finger,)))
    for upper in (f for f in fingers if f.row == "P"):
        for lower in (f for f in fingers if f.row == "N"):
            if (upper.gate, upper.span, upper.length) == (lower.gate, lower.span, lower.length):
                found.extend(_orientations((upper, lower)))
    return found


def break_between(left, right):
    """1 where the two columns share a row whose facing diffusions differ."""
    for row in ROWS:
        a, b = left.ends(row), right.ends(row)
        if a is not None and b is not None and a[1] != b[0]:
            return 1
    return 0


# ------------------------------------------------------------------
# model
# ------------------------------------------------------------------

def _check(cell, fingers, max_slots):
    if not fingers:
        raise DrawError(f"{cell}: nothing to place")
    names = [finger.name for finger in fingers]
    if len(set(names)) != len(names):
        raise DrawError(f"{cell}: finger names repeat")
    for finger in fingers:
        if finger.row not in ROWS:
            raise DrawError(f"{cell}: {finger.name} is in no device row")
        if finger.span > max_slots:
            raise DrawError(f"{cell}: {finger.name} needs {finger.span} slots of {max_slots}")


def least_width(cell, fingers, max_slots, work_limit=None, split=None):
    """The least width without the cut limit.

    The cut limit leaves the width too hard to prove, so the width is proved
    without it, which bounds the width under the limit from below.
    """
    _check(cell, fingers, max_slots)
    chain = _Chain(cell, candidates(fingers), fingers, max_slots, split)
    chain.model.Minimize(chain.width)
    result = solve(chain.model, cell, "width", work_limit, linearization_level=2)
    return Bound(result.solver.Value(chain.width), result.work, result.wall)


def place_at(cell, fingers, max_slots, slots, earlier=(), work_limit=None, split=None, cut_limit=None):
    """The most pairs at the given width under the cut limit, in an order no earlier placement took.

    Every earlier placement has this width, and a later one must have as many
    pairs as the first. The pairs are maximised rather than fixed, which the
    solver proves with far less work than it takes to find an order with the
    count fixed.
    """
    _check(cell, fingers, max_slots)
    chain = _Chain(cell, candidates(fingers), fingers, max_slots, split, cut_limit)
    chain.model.Add(chain.width == slots)
    chain.model.Maximize(chain.pairs)

    # each earlier order loses at least one of its arcs
    index = {node: position for position, node in enumerate(chain.nodes, start=1)}
    literal = {(tail, head): variable for tail, head, variable in chain.arcs if tail != head}
    for placement in earlier:
        if placement.slots != slots:
            raise DrawError(f"{cell}: an earlier placement of {placement.slots} slots given at {slots}")
        path = [0] + [index[node] for node in placement.order] + [0]
        chain.model.AddBoolOr([literal[step].Not() for step in zip(path, path[1:])])

    result = solve(chain.model, cell, "placement", work_limit, linearization_level=2)
    placement = chain.placement(result, (("placement", slots, result.work),))
    if earlier and placement.paired < earlier[0].paired:
        raise Infeasible(f"{cell}: placement has no other order of {slots} slots with {earlier[0].paired} pairs, "
                         f"the most being {placement.paired}", result.work, result.wall)
    return placement


class _Chain:
    """The circuit of candidate columns, its width and its count of pairs."""

    def __init__(self, cell, nodes, fingers, max_slots, split, cut_limit=None):
        self.cell  = cell
        self.nodes = nodes
        self.split = split
        model = self.model = cp_model.CpModel()
        visit = self.visit = [model.NewBoolVar(f"visit_{index}") for index in range(len(nodes))]

        # each finger in exactly one visited column
        for finger in fingers:
            model.AddExactlyOne(visit[index] for index, node in enumerate(nodes) if finger in node.fingers)

        # the order of the columns, a circuit through the cell edge node 0
        arcs = self.arcs = []
        breaks = self.breaks = []
        for index, node in enumerate(nodes, start=1):
            arcs.append((index, index, visit[index - 1].Not()))
            arcs.append((0, index, model.NewBoolVar(f"first_{index}")))
            arcs.append((index, 0, model.NewBoolVar(f"last_{index}")))
        for index, left in enumerate(nodes, start=1):
            for other, right in enumerate(nodes, start=1):
                if index == other or set(left.fingers) & set(right.fingers):
                    continue
                arc = model.NewBoolVar(f"arc_{index}_{other}")
                arcs.append((index, other, arc))
                if break_between(left, right):
                    breaks.append(arc)
        model.AddCircuit(arcs)

        # width and pairs
        spans = sum(node.span * visit[index] for index, node in enumerate(nodes))
        self.width = model.NewIntVar(1, max_slots, "width")
        model.Add(self.width == spans + sum(breaks))
        self.pairs = sum(visit[index] for index, node in enumerate(nodes) if len(node.fingers) == 2)
        if split is not None:
            self.right, self.crossing = _split(model, nodes, visit, arcs, breaks, self.width, split)
            model.Add(sum(self.crossing.values()) <= split.crossings)
        if cut_limit is not None:
            anchor = None if split is None else (split.owner, 2 * (self.width - self.right))
            _cuts(model, nodes, visit, arcs, max_slots, cut_limit, anchor)

    def placement(self, result, solves):
        solver = result.solver
        successor = {tail: head for tail, head, literal in self.arcs if tail != head and solver.Value(literal)}
        order = []
        current = successor[0]
        while current != 0:
            order.append(self.nodes[current - 1])
            current = successor[current]

        columns = []
        slot = 0
        previous = None
        for node in order:
            if previous is not None:
                slot += previous.span + break_between(previous, node)
            placed = tuple(PlacedFinger(finger, slot, flip) for finger, flip in zip(node.fingers, node.flips))
            columns.append(Column(slot, node.span, node.fingers[0].gate, placed))
            previous = node
        slots = slot + previous.span
        if slots != solver.Value(self.width):
            raise DrawError(f"{self.cell}: placement width {slots} differs from the model's {solver.Value(self.width)}")
        placement = Placement(columns, slots, sum(solver.Value(arc) for arc in self.breaks),
                              sum(column.paired for column in columns), sum(work for _, _, work in solves),
                              result.status, tuple(solves), tuple(order), wall=result.wall)
        if self.split is not None:
            placement.track_slot = slots - solver.Value(self.right)
            placement.crossing = tuple(net for net, flag in sorted(self.crossing.items()) if solver.Value(flag))
        return placement


def _cuts(model, nodes, visit, arcs, max_slots, limit, anchor=None):
    """At most limit signal nets across each half step of the cell.

    Each column's first contact slot follows from the arc that leads to it.
    A net spans the half steps from its first place to its last, and the
    spans of all nets share a cumulative of capacity limit. An anchor is a
    net and the half step of the track it owns, which its span must reach.
    """
    start = [model.NewIntVar(0, max_slots, f"start_{index}") for index in range(len(nodes))]
    for tail, head, literal in arcs:
        if tail == head or head == 0:
            continue
        if tail == 0:
            model.Add(start[head - 1] == 0).OnlyEnforceIf(literal)
            continue
        left, right = nodes[tail - 1], nodes[head - 1]
        model.Add(start[head - 1] == start[tail - 1] + left.span + break_between(left, right)).OnlyEnforceIf(literal)

    # places of each net in half steps, from the column's first slot
    places = defaultdict(list)
    for index, node in enumerate(nodes):
        for row in ROWS:
            ends = node.ends(row)
            if ends is not None:
                places[ends[0]].append((index, 0))
                places[ends[1]].append((index, 2 * node.span))
        places[node.fingers[0].gate].append((index, node.span))

    first, last = {}, {}
    for net, found in sorted(places.items()):
        if net in POWER:
            continue
        first[net] = model.NewIntVar(0, 2 * max_slots, f"first_{net}")
        last[net]  = model.NewIntVar(0, 2 * max_slots, f"last_{net}")
        for index, offset in found:
            model.Add(first[net] <= 2 * start[index] + offset).OnlyEnforceIf(visit[index])
            model.Add(last[net] >= 2 * start[index] + offset).OnlyEnforceIf(visit[index])
    if anchor is not None:
        net, step = anchor
        model.Add(first[net] <= step)
        model.Add(last[net] >= step)

    intervals = []
    for net in sorted(first):
        length = model.NewIntVar(0, 2 * max_slots, f"length_{net}")
        intervals.append(model.NewIntervalVar(first[net], length, last[net], f"span_{net}"))
    model.AddCumulative(intervals, [1] * len(intervals), limit)


def _split(model, nodes, visit, arcs, breaks, width, split):
    """Sides of the track for every column; returns the right width and crossing flags.

    Columns run left to right, so no arc leads from the right side back to the
    left. A break before the first right column counts on the right.
    """
    side = [model.NewBoolVar(f"right_{index}") for index in range(len(nodes))]
    on_right = []
    for index, node in enumerate(nodes):
        placed = model.NewBoolVar(f"placed_right_{index}")
        model.AddBoolAnd([visit[index], side[index]]).OnlyEnforceIf(placed)
        model.AddBoolOr([visit[index].Not(), side[index].Not()]).OnlyEnforceIf(placed.Not())
        on_right.append(placed)

    break_arcs = {id(arc) for arc in breaks}
    right_breaks = []
    for tail, head, literal in arcs:
        if tail == head or 0 in (tail, head):
            continue
        model.Add(side[tail - 1] <= side[head - 1]).OnlyEnforceIf(literal)
        if id(literal) in break_arcs:
            counted = model.NewBoolVar(f"break_right_{tail}_{head}")
            model.AddImplication(counted, literal)
            model.AddImplication(counted, side[head - 1])
            model.AddBoolOr([literal.Not(), side[head - 1].Not(), counted])
            right_breaks.append(counted)

    # Only the track's own net or a rail may hold a diffusion on the track's
    # column, since another net's strap there could leave it only in Metal1.
    def foreign(nets):
        return any(net not in POWER and net != split.owner for net in nets)

    def facing(node, end):
        return [ends[end] for ends in (node.ends(row) for row in ROWS) if ends is not None]

    for tail, head, literal in arcs:
        if tail == head:
            continue
        if tail == 0:
            if foreign(facing(nodes[head - 1], 0)):
                model.AddImplication(literal, side[head - 1].Not())
            continue
        if head == 0:
            if foreign(facing(nodes[tail - 1], 1)):
                model.AddImplication(literal, side[tail - 1])
            continue
        left, right_node = nodes[tail - 1], nodes[head - 1]
        if foreign(facing(left, 1)) or (not break_between(left, right_node) and foreign(facing(right_node, 0))):
            model.AddBoolOr([literal.Not(), side[tail - 1], side[head - 1].Not()])

    right = model.NewIntVar(0, split.right, "right_width")
    model.Add(right == sum(node.span * on_right[index] for index, node in enumerate(nodes)) + sum(right_breaks))
    model.Add(width - right <= split.left)

    touching = defaultdict(list)
    for index, node in enumerate(nodes):
        for finger in node.fingers:
            for net in (finger.gate, finger.source, finger.drain):
                if net not in POWER and net != split.owner and index not in touching[net]:
                    touching[net].append(index)
    crossing = {}
    for net, indexes in sorted(touching.items()):
        left_flag  = model.NewBoolVar(f"left_{net}")
        right_flag = model.NewBoolVar(f"right_{net}")
        for index in indexes:
            model.Add(left_flag >= visit[index] - on_right[index])
            model.Add(right_flag >= on_right[index])
        crossing[net] = model.NewBoolVar(f"crossing_{net}")
        model.Add(crossing[net] >= left_flag + right_flag - 1)
    return right, crossing
