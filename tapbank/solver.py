# ------------------------------------------------------------------
# solver.py   CP-SAT runs with one worker and a work limit
# ------------------------------------------------------------------
from dataclasses import dataclass

from ortools.sat.python import cp_model

from tapbank.errors import TapbankError

SEED = 1

# Deterministic CP-SAT time for one model. It becomes four times the largest use
# measured on any cell and fault variant once the router draws tdc_dly_1.
WORK_LIMIT = 40.0


class SolverError(TapbankError):
    pass


@dataclass
class SolveResult:
    solver:  cp_model.CpSolver
    status:  str
    work:    float
    wall:    float


def solve(model, cell, stage, work_limit=None, restarts=False):
    """Solve a model; anything but OPTIMAL is an error naming cell and stage.

    restarts switches one worker to the portfolio with quick restarts, which
    finds routes that the default search of a lone worker does not.
    """
    solver = cp_model.CpSolver()
    solver.parameters.num_workers              = 1
    solver.parameters.random_seed              = SEED
    solver.parameters.max_deterministic_time   = WORK_LIMIT if work_limit is None else work_limit
    solver.parameters.log_search_progress      = False
    if restarts:
        solver.parameters.search_branching = type(solver.parameters).PORTFOLIO_WITH_QUICK_RESTART_SEARCH

    validation = model.Validate()
    if validation:
        raise SolverError(f"{cell}: the {stage} model cannot be built ({validation})")

    status = solver.Solve(model)
    name = solver.StatusName(status)
    if status != cp_model.OPTIMAL:
        raise SolverError(
            f"{cell}: {stage} ended {name} after {solver.deterministic_time:.3f} of "
            f"{solver.parameters.max_deterministic_time} deterministic seconds; only OPTIMAL is accepted"
        )
    return SolveResult(solver, name, solver.deterministic_time, solver.wall_time)
