# ------------------------------------------------------------------
# solver.py   CP-SAT runs with one worker and a work limit
# ------------------------------------------------------------------
from dataclasses import dataclass

from ortools.sat.python import cp_model

from tapbank.errors import TapbankError

SEED = 1

# Deterministic CP-SAT time of each model, four times the largest use measured
# on every cell, fault variant and generator case that ends OPTIMAL or
# INFEASIBLE, rounded up to a whole second (tapbank layout generator, section 7).
WORK_LIMITS = {
    "placement": 35.0,
    "routing":   6.0,
}


class SolverError(TapbankError):
    def __init__(self, message, work=None, wall=0.0):
        super().__init__(message)
        self.work = work
        self.wall = wall


class Infeasible(SolverError):
    """The model was proved to have no solution."""


@dataclass
class SolveResult:
    solver:  cp_model.CpSolver
    status:  str
    work:    float
    wall:    float


def solve(model, cell, stage, work_limit=None, **parameters):
    """Solve a model; anything but OPTIMAL is an error naming cell and stage.

    parameters are further CP-SAT settings, such as linearization_level.
    """
    solver = cp_model.CpSolver()
    solver.parameters.num_workers            = 1
    solver.parameters.random_seed            = SEED
    solver.parameters.max_deterministic_time = WORK_LIMITS[stage] if work_limit is None else work_limit
    solver.parameters.log_search_progress    = False
    for name, value in sorted(parameters.items()):
        setattr(solver.parameters, name, value)

    validation = model.Validate()
    if validation:
        raise SolverError(f"{cell}: the {stage} model cannot be built ({validation})")

    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status == cp_model.INFEASIBLE:
        raise Infeasible(f"{cell}: {stage} ended INFEASIBLE after {solver.deterministic_time:.3f} "
                         f"deterministic seconds, a proof that no solution exists", solver.deterministic_time,
                         solver.wall_time)
    if status != cp_model.OPTIMAL:
        raise SolverError(
            f"{cell}: {stage} ended {name} after {solver.deterministic_time:.3f} of "
            f"{solver.parameters.max_deterministic_time} deterministic seconds; only OPTIMAL is accepted",
            solver.deterministic_time, solver.wall_time)
    return SolveResult(solver, name, solver.deterministic_time, solver.wall_time)
