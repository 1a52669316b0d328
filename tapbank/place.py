# ------------------------------------------------------------------
# place.py   CP-SAT placement of transistor fingers in two rows
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from ortools.sat.python import cp_model

from tapbank.errors import DrawError
from tapbank.solver import solve

# Objective weight of one slot of width against one shared gate column, so that
# width always wins and sharing only breaks ties.
WIDTH_WEIGHT = 1000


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


@dataclass
class Placement:
    fingers: list
    slots:   int
    shared_gates: int
    work:    float
    status:  str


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


def place(cell, fingers, max_slots, work_limit=None):
    """Columns and orientations of every finger, at the least cell width."""
    if not fingers:
        raise DrawError(f"{cell}: nothing to place")
    model = cp_model.CpModel()
    slot    = {}
    flipped = {}
    for finger in fingers:
        if finger.span > max_slots:
            raise DrawError(f"{cell}: {finger.name} needs {finger.span} slots of {max_slots}")
        slot[finger.name]    = model.NewIntVar(0, max_slots - finger.span, f"slot_{finger.name}")
        flipped[finger.name] = model.NewBoolVar(f"flip_{finger.name}")

    def is_flipped(finger, value):
        return flipped[finger.name] if value else flipped[finger.name].Not()

    def right_net(finger, flip):
        return finger.source if flip else finger.drain

    def left_net(finger, flip):
        return finger.drain if flip else finger.source

    # ------------------------------------------------------------------
    # diffusion rows
    # ------------------------------------------------------------------
    # Two fingers in a row either touch, sharing one diffusion of one net, or
    # stand at least one slot apart, which is a diffusion break.
    for row in ("N", "P"):
        members = [f for f in fingers if f.row == row]
        for i, a in enumerate(members):
            for b in members[i + 1:]:
                order = []
                for first, second in ((a, b), (b, a)):
                    before = model.NewBoolVar(f"before_{first.name}_{second.name}")
                    touch  = model.NewBoolVar(f"touch_{first.name}_{second.name}")
                    model.Add(slot[first.name] + first.span == slot[second.name]).OnlyEnforceIf(touch)
                    model.Add(slot[first.name] + first.span + 1 <= slot[second.name]).OnlyEnforceIf(
                        [before, touch.Not()])
                    model.AddImplication(touch, before)
                    for flip_first in (False, True):
                        for flip_second in (False, True):
                            if right_net(first, flip_first) != left_net(second, flip_second):
                                model.AddBoolOr([touch.Not(), is_flipped(first, flip_first).Not(),
                                                 is_flipped(second, flip_second).Not()])
                    order.append(before)
                model.AddExactlyOne(order)

    # ------------------------------------------------------------------
    # gate columns
    # ------------------------------------------------------------------
    gate = {f.name: model.NewIntVar(0, 2 * max_slots + 1, f"gate_{f.name}") for f in fingers}
    for finger in fingers:
        model.Add(gate[finger.name] == 2 * slot[finger.name] + 1 + finger.span)

    shared = []
    for p in (f for f in fingers if f.row == "P"):
        for n in (f for f in fingers if f.row == "N"):
            if p.gate != n.gate:
                # different gates keep their poly a whole contact slot apart
                apart = model.NewBoolVar(f"apart_{p.name}_{n.name}")
                model.Add(gate[p.name] - gate[n.name] >= 2).OnlyEnforceIf(apart)
                model.Add(gate[n.name] - gate[p.name] >= 2).OnlyEnforceIf(apart.Not())
            else:
                same = model.NewBoolVar(f"same_{p.name}_{n.name}")
                model.Add(gate[p.name] == gate[n.name]).OnlyEnforceIf(same)
                model.Add(gate[p.name] != gate[n.name]).OnlyEnforceIf(same.Not())
                distance = model.NewIntVar(0, 2 * max_slots + 1, f"distance_{p.name}_{n.name}")
                model.AddAbsEquality(distance, gate[p.name] - gate[n.name])
                model.Add(distance != 1)
                shared.append(same)

    # ------------------------------------------------------------------
    # width
    # ------------------------------------------------------------------
    used = model.NewIntVar(1, max_slots, "used_slots")
    model.AddMaxEquality(used, [slot[f.name] + f.span for f in fingers])
    model.Minimize(WIDTH_WEIGHT * used - sum(shared))

    result = solve(model, cell, "placement", work_limit)
    solver = result.solver
    placed = [
        PlacedFinger(f, solver.Value(slot[f.name]), bool(solver.Value(flipped[f.name])))
        for f in fingers
    ]
    placed.sort(key=lambda p: (p.finger.row, p.slot))
    return Placement(placed, solver.Value(used), sum(solver.Value(s) for s in shared),
                     result.work, result.status)
