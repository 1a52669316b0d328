# ------------------------------------------------------------------
# circuit_placer.py   the retired circuit placer, a test oracle
# ------------------------------------------------------------------
# The first generator placed candidate columns along a CP-SAT circuit. It
# stays here only so that a width the slot model proves infeasible can be
# checked against it.
from dataclasses import dataclass

from ortools.sat.python import cp_model

ROWS = ("P", "N")


@dataclass(frozen=True)
class Candidate:
    fingers: tuple              # Finger, PMOS first
    flips:   tuple              # one bool a finger
    span:    int

    def ends(self, row):
        """Left and right net of the row's finger, or None for an empty half."""
        for finger, flip in zip(self.fingers, self.flips):
            if finger.row == row:
                return (finger.drain, finger.source) if flip else (finger.source, finger.drain)
        return None


def orientations(fingers):
    """Every flip of the fingers that gives a different pair of diffusion nets."""
    seen, found = set(), []
    for code in range(2 ** len(fingers)):
        flips = tuple(bool(code >> index & 1) for index in range(len(fingers)))
        candidate = Candidate(fingers, flips, fingers[0].span)
        key = tuple(candidate.ends(row) for row in ROWS)
        if key not in seen:
            seen.add(key)
            found.append(candidate)
    return found


def candidates(fingers):
    """Lone fingers and same-gate PMOS over NMOS pairs, in every orientation."""
    found = []
    for finger in fingers:
        found.extend(orientations((finger,)))
    for upper in (f for f in fingers if f.row == "P"):
        for lower in (f for f in fingers if f.row == "N"):
            if (upper.gate, upper.span, upper.length) == (lower.gate, lower.span, lower.length):
                found.extend(orientations((upper, lower)))
    return found


def break_between(left, right):
    """1 where the two columns share a row whose facing diffusions differ."""
    for row in ROWS:
        a, b = left.ends(row), right.ends(row)
        if a is not None and b is not None and a[1] != b[0]:
            return 1
    return 0


def least_width(fingers, max_slots):
    """The least width of a circuit of candidate columns through the cell edge, or None."""
    nodes = candidates(fingers)
    model = cp_model.CpModel()
    visit = [model.NewBoolVar(f"visit_{index}") for index in range(len(nodes))]
    for finger in fingers:
        model.AddExactlyOne(visit[index] for index, node in enumerate(nodes) if finger in node.fingers)

    arcs, breaks = [], []
    for index in range(1, len(nodes) + 1):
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

    width = model.NewIntVar(1, max_slots, "width")
    model.Add(width == sum(node.span * visit[index] for index, node in enumerate(nodes)) + sum(breaks))
    model.Minimize(width)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = 1
    solver.parameters.max_deterministic_time = 30.0
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        return None
    if status != cp_model.OPTIMAL:
        raise RuntimeError(f"the circuit model ended {solver.StatusName(status)}")
    return solver.Value(width)
