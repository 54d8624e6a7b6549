# ==========================================================================
# solver.py    Deterministic z3 set-up shared by placement and routing
# ==========================================================================

from dataclasses import dataclass

import z3

SEED = 1
PLACE_RLIMIT = 20_000_000
ROUTE_RLIMIT = 200_000_000


class SolverError(Exception):
    pass


@dataclass
class Outcome:
    model: object
    proven: bool
    cost: int
    note: str


def optimizer(rlimit):
    """A solver in a context of its own.

    Each problem gets a fresh context because z3 carries term numbering and
    its resource count from one problem to the next in a shared context, and
    then a cell would come out differently when built after another one.
    """
    z3.set_param("parallel.enable", False)
    z3.set_param("smt.random_seed", SEED)
    z3.set_param("sat.random_seed", SEED)
    context = z3.Context()
    solver = z3.Optimize(ctx=context)
    solver.set("rlimit", rlimit)
    return solver, context


def solve(solver, cost, what, rlimit):
    solver.minimize(cost)
    result = solver.check()
    if result == z3.sat:
        model = solver.model()
        return Outcome(model, True, model.eval(cost).as_long(), "proven optimum")
    if result == z3.unsat:
        raise SolverError(f"{what}: no solution exists")
    try:
        model = solver.model()
    except z3.Z3Exception:
        model = None
    if model is None or len(model) == 0:
        raise SolverError(f"{what}: limit of {rlimit} reached with no solution "
                          f"({solver.reason_unknown()})")
    broken = [a for a in solver.assertions() if not z3.is_true(model.eval(a, model_completion=True))]
    if broken:
        raise SolverError(f"{what}: limit of {rlimit} reached, and the best solution found "
                          f"breaks {len(broken)} of its constraints")
    return Outcome(model, False, model.eval(cost, model_completion=True).as_long(),
                   f"limit of {rlimit} reached before a proven optimum; "
                   f"the solution found keeps every constraint")
