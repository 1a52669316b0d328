# ------------------------------------------------------------------
# place.py   slot placement of fingers by CP-SAT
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
class Track:
    column:    int          # grid slot of the column of a track the cell owns
    slots:     int          # slots of the whole grid
    owner:     str          # the track's own net
    sides:     bool         # columns keep to either side, as of a full-height bitline
    crossings: int = 0      # the most nets with devices on both sides, where sides hold


@dataclass
class Placement:
    columns:     list
    slots:       int
    breaks:      int
    paired:      int
    work:        float
    status:      str
    cut_limit:   int = None
    track_slot:  int = None  # contact slot on the track's column
    track_owner: str = None
    crossing:    tuple = ()  # nets with devices on both sides of a bitline
    wall:        float = 0.0 # seconds of the solve

    @property
    def fingers(self):
        return sorted((placed for column in self.columns for placed in column.fingers),
                      key=lambda placed: (placed.finger.row, placed.slot))

    @property
    def cut(self):
        """The most signal nets across any half step, with the owner's run to its track."""
        places = defaultdict(list)
        for placed in self.fingers:
            places[placed.finger.gate].append(2 * placed.slot + placed.finger.span)
            places[placed.left_net].append(2 * placed.slot)
            places[placed.right_net].append(2 * placed.right_slot)
        if self.track_slot is not None:
            places[self.track_owner].append(2 * self.track_slot)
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
# model
# ------------------------------------------------------------------

def row_bound(fingers):
    """The larger row's finger spans with the gaps between its diffusions, below which no placement fits.

    Each unbroken diffusion of a row is a trail through the graph whose nodes
    are the row's diffusion nets and whose edges are its fingers. A connected
    part of the graph with k nets of odd degree takes k / 2 trails, or one,
    and each trail after the first costs a slot of the row.
    """
    widths = []
    for row in ROWS:
        members = [finger for finger in fingers if finger.row == row]
        if not members:
            continue
        parent = {}

        def root(net):
            while parent.setdefault(net, net) != net:
                net = parent[net]
            return net

        degree = defaultdict(int)
        for finger in members:
            degree[finger.source] += 1
            degree[finger.drain] += 1
            parent[root(finger.source)] = root(finger.drain)
        odd = defaultdict(int)
        for net in sorted(degree):
            odd[root(net)] += degree[net] % 2
        trails = sum(max(1, count // 2) for count in odd.values())
        widths.append(sum(finger.span for finger in members) + trails - 1)
    return max(widths)


def _check(cell, fingers, slots):
    if not fingers:
        raise DrawError(f"{cell}: nothing to place")
    names = [finger.name for finger in fingers]
    if len(set(names)) != len(names):
        raise DrawError(f"{cell}: finger names repeat")
    for finger in fingers:
        if finger.row not in ROWS:
            raise DrawError(f"{cell}: {finger.name} is in no device row")
        if finger.span > slots:
            raise DrawError(f"{cell}: {finger.name} needs {finger.span} slots of {slots}")


def place_at(cell, fingers, slots, cut_limit=None, track=None, earlier=(), work_limit=None, excluded=()):
    """The most paired columns at a fixed width, in a placement no earlier try took.

    Every earlier placement has this width, and a later one must pair as many
    columns as the first. An excluded placement is only ruled out.
    """
    _check(cell, fingers, slots)
    model = _Slots(cell, fingers, slots, cut_limit, track)
    for placement in tuple(excluded) + tuple(earlier):
        if placement.slots != slots:
            raise DrawError(f"{cell}: an earlier placement of {placement.slots} slots given at {slots}")
        model.exclude(placement)
    model.model.Maximize(model.objective())
    result = solve(model.model, cell, "placement", work_limit)
    placement = model.placement(result)
    if earlier and placement.paired < earlier[0].paired:
        raise Infeasible(f"{cell}: placement has no other arrangement of {slots} slots with {earlier[0].paired} "
                         f"pairs, the most being {placement.paired}", result.work, result.wall)
    return placement


def _right(finger, flipped):
    return finger.source if flipped else finger.drain


def _left(finger, flipped):
    return finger.drain if flipped else finger.source


def _is(literal, value):
    """A literal true when a flip variable has the given value."""
    return literal if value else literal.Not()


class _Slots:
    """Each finger at a start slot and orientation of a fixed width."""

    def __init__(self, cell, fingers, slots, cut_limit, track):
        self.cell      = cell
        self.fingers   = fingers
        self.slots     = slots
        self.track     = track
        self.cut_limit = cut_limit
        model = self.model = cp_model.CpModel()

        # start slot and orientation of each finger
        self.at, self.start, self.flip = {}, {}, {}
        for finger in fingers:
            choices = range(slots - finger.span + 1)
            literals = [model.NewBoolVar(f"at_{finger.name}_{slot}") for slot in choices]
            model.AddExactlyOne(literals)
            self.at.update({(finger.name, slot): literal for slot, literal in zip(choices, literals)})
            start = self.start[finger.name] = model.NewIntVar(0, slots - finger.span, f"start_{finger.name}")
            model.Add(start == sum(slot * literal for slot, literal in zip(choices, literals)))
            flip = self.flip[finger.name] = model.NewBoolVar(f"flip_{finger.name}")
            if finger.source == finger.drain:
                model.Add(flip == 0)

        # paired columns of one gate, span and length
        upper = [finger for finger in fingers if finger.row == "P"]
        lower = [finger for finger in fingers if finger.row == "N"]
        self.pair = {}
        for top in upper:
            for bottom in lower:
                if (top.gate, top.span, top.length) != (bottom.gate, bottom.span, bottom.length):
                    continue
                literal = model.NewBoolVar(f"pair_{top.name}_{bottom.name}")
                model.Add(self.start[top.name] == self.start[bottom.name]).OnlyEnforceIf(literal)
                self.pair[(top.name, bottom.name)] = literal
        for finger in fingers:
            model.AddAtMostOne(literal for names, literal in self.pair.items() if finger.name in names)
        self.pairs = sum(self.pair.values())

        # at most one finger a slot and row, and across rows only a pair
        span = {finger.name: model.NewIntervalVar(self.start[finger.name], finger.span,
                                                   self.start[finger.name] + finger.span, f"span_{finger.name}")
                for finger in fingers}
        for row in ROWS:
            model.AddNoOverlap(span[finger.name] for finger in fingers if finger.row == row)
        columns = [span[finger.name] for finger in upper]
        for finger in lower:
            alone = model.NewBoolVar(f"alone_{finger.name}")
            model.Add(alone + sum(literal for (_, bottom), literal in self.pair.items() if bottom == finger.name) == 1)
            start = self.start[finger.name]
            columns.append(model.NewOptionalIntervalVar(start, finger.span, start + finger.span, alone,
                                                        f"column_{finger.name}"))
        model.AddNoOverlap(columns)

        # fingers that meet at a contact carry one net there
        for row in ROWS:
            members = [finger for finger in fingers if finger.row == row]
            for left in members:
                for right in members:
                    if left is right:
                        continue
                    clash = [(a, b) for a in (0, 1) for b in (0, 1) if _right(left, a) != _left(right, b)]
                    meeting = self.start[right.name] - self.start[left.name] - left.span
                    if len(clash) == 4:
                        model.Add(meeting != 0)
                        continue
                    if not clash:
                        continue
                    touch = model.NewBoolVar(f"touch_{left.name}_{right.name}")
                    model.Add(meeting == 0).OnlyEnforceIf(touch)
                    model.Add(meeting != 0).OnlyEnforceIf(touch.Not())
                    for a, b in clash:
                        model.AddBoolOr([touch.Not(), _is(self.flip[left.name], not a),
                                         _is(self.flip[right.name], not b)])

        # a slot empty in both rows is a break, never at an edge or beside another
        self.empty = []
        for slot in range(slots):
            cover = {row: sum(self.at[(finger.name, start)] for finger in fingers if finger.row == row
                              for start in range(max(0, slot - finger.span + 1), min(slot, slots - finger.span) + 1))
                     for row in ROWS}
            empty = model.NewBoolVar(f"empty_{slot}")
            model.Add(empty + cover["P"] <= 1)
            model.Add(empty + cover["N"] <= 1)
            model.Add(empty + cover["P"] + cover["N"] >= 1)
            self.empty.append(empty)
        model.Add(self.empty[0] == 0)
        model.Add(self.empty[-1] == 0)
        for one, other in zip(self.empty, self.empty[1:]):
            model.Add(one + other <= 1)

        self.track_at = {}
        self.across = []
        if track is not None:
            self._track(track)
        else:
            # The mirror image is ruled out by the first finger's gate.
            first = fingers[0]
            model.Add(2 * self.start[first.name] + first.span <= slots)
        if cut_limit is not None:
            self._cut(cut_limit)

    def _track(self, track):
        """The track's contact slot, and with sides, the bitline split."""
        model, slots = self.model, self.slots
        low, high = max(0, slots - (track.slots - track.column)), min(slots, track.column)
        choices = range(low, high + 1)
        literals = [model.NewBoolVar(f"track_{slot}") for slot in choices]
        model.AddExactlyOne(literals)
        self.track_at = dict(zip(choices, literals))
        self.track_slot = model.NewIntVar(low, max(low, high), "track_slot")
        model.Add(self.track_slot == sum(slot * literal for slot, literal in self.track_at.items()))
        if not track.sides:
            return

        # Only the track's own net or a rail may hold a diffusion on the track's
        # column, since another net's strap there could leave it only in Metal1.
        def foreign(net):
            return net not in POWER and net != track.owner

        self.side = {}
        for finger in self.fingers:
            start, flip = self.start[finger.name], self.flip[finger.name]
            right = self.side[finger.name] = model.NewBoolVar(f"right_{finger.name}")
            model.Add(start >= self.track_slot).OnlyEnforceIf(right)
            model.Add(start + finger.span <= self.track_slot).OnlyEnforceIf(right.Not())
            for edge, offset, net_of in (("left", 0, _left), ("right", finger.span, _right)):
                bad = [value for value in (0, 1) if foreign(net_of(finger, value))]
                if not bad:
                    continue
                distance = start + offset - self.track_slot
                if len(bad) == 2:
                    model.Add(distance != 0)
                    continue
                on = model.NewBoolVar(f"on_track_{edge}_{finger.name}")
                model.Add(distance == 0).OnlyEnforceIf(on)
                model.Add(distance != 0).OnlyEnforceIf(on.Not())
                model.AddBoolOr([on.Not(), _is(flip, not bad[0])])

        touching = defaultdict(list)
        for finger in self.fingers:
            for net in (finger.gate, finger.source, finger.drain):
                if foreign(net) and finger.name not in touching[net]:
                    touching[net].append(finger.name)
        self.crossing = {}
        for net, names in sorted(touching.items()):
            left_flag  = model.NewBoolVar(f"left_{net}")
            right_flag = model.NewBoolVar(f"right_{net}")
            for name in names:
                model.AddImplication(self.side[name].Not(), left_flag)
                model.AddImplication(self.side[name], right_flag)
            flag = self.crossing[net] = model.NewBoolVar(f"crossing_{net}")
            model.AddBoolOr([left_flag.Not(), right_flag.Not(), flag])
        model.Add(sum(self.crossing.values()) <= track.crossings)

    def _cut(self, limit):
        """At most limit signal nets across each half step.

        Two flags of each net mark the half steps at or after its first place
        and those before its last, and a net is across where both are set.
        """
        model, steps = self.model, 2 * self.slots + 1
        nets = sorted({net for finger in self.fingers for net in (finger.gate, finger.source, finger.drain)}
                      - set(POWER))
        if self.track is not None:
            nets = sorted(set(nets) | {self.track.owner})
        begun = {(net, step): model.NewBoolVar(f"begun_{net}_{step}") for net in nets for step in range(steps)}
        going = {(net, step): model.NewBoolVar(f"going_{net}_{step}") for net in nets for step in range(steps)}
        for net in nets:
            for step in range(steps - 1):
                model.AddImplication(begun[(net, step)], begun[(net, step + 1)])
                model.AddImplication(going[(net, step + 1)], going[(net, step)])
            model.Add(going[(net, steps - 1)] == 0)

        def place(net, step, *conditions):
            if net in POWER:
                return
            model.AddBoolOr([condition.Not() for condition in conditions] + [begun[(net, step)]])
            if step > 0:
                model.AddBoolOr([condition.Not() for condition in conditions] + [going[(net, step - 1)]])

        for finger in self.fingers:
            flip = self.flip[finger.name]
            for start in range(self.slots - finger.span + 1):
                at = self.at[(finger.name, start)]
                low, high = 2 * start, 2 * (start + finger.span)
                place(finger.gate, low + finger.span, at)
                if finger.source == finger.drain:
                    place(finger.source, low, at)
                    place(finger.source, high, at)
                    continue
                place(finger.source, low, at, flip.Not())
                place(finger.source, high, at, flip)
                place(finger.drain, high, at, flip.Not())
                place(finger.drain, low, at, flip)
        for slot, literal in self.track_at.items():
            place(self.track.owner, 2 * slot, literal)

        for step in range(steps - 1):
            across = []
            for net in nets:
                flag = model.NewBoolVar(f"across_{net}_{step}")
                model.AddBoolOr([begun[(net, step)].Not(), going[(net, step)].Not(), flag])
                across.append(flag)
            model.Add(sum(across) <= limit)
            self.across += across

    def objective(self):
        """Paired columns first, then the least half steps of signal wire along the cell."""
        return (len(self.across) + 1) * self.pairs - sum(self.across)

    def exclude(self, placement):
        """Each later try differs from an earlier one in a finger's slot or orientation, or the track slot."""
        literals = []
        for placed in placement.fingers:
            literals.append(self.at[(placed.finger.name, placed.slot)].Not())
            literals.append(_is(self.flip[placed.finger.name], not placed.flipped))
        if placement.track_slot in self.track_at:
            literals.append(self.track_at[placement.track_slot].Not())
        self.model.AddBoolOr(literals)

    def placement(self, result):
        solver = result.solver
        placed = {finger.name: PlacedFinger(finger, solver.Value(self.start[finger.name]),
                                            bool(solver.Value(self.flip[finger.name])))
                  for finger in self.fingers}
        partner = {top: bottom for (top, bottom), literal in self.pair.items() if solver.Value(literal)}
        paired = set(partner.values())
        columns = []
        for finger in self.fingers:
            if finger.name in paired:
                continue
            members = (placed[finger.name],)
            if finger.name in partner:
                members += (placed[partner[finger.name]],)
            columns.append(Column(members[0].slot, finger.span, finger.gate, members))
        columns.sort(key=lambda column: column.slot)
        for left, right in zip(columns, columns[1:]):
            if left.slot + left.span > right.slot:
                raise DrawError(f"{self.cell}: placement columns at {left.slot} and {right.slot} overlap")
        placement = Placement(columns, self.slots, sum(solver.Value(empty) for empty in self.empty), len(partner),
                              result.work, result.status, self.cut_limit, wall=result.wall)
        if self.track is not None:
            placement.track_slot = solver.Value(self.track_slot)
            placement.track_owner = self.track.owner
            if self.track.sides:
                placement.crossing = tuple(net for net, flag in sorted(self.crossing.items()) if solver.Value(flag))
        return placement
