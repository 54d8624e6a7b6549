# ==========================================================================
# test_solver_limits.py    Resource limits of placement and routing
# ==========================================================================

import pytest
import z3

from conftest import CELLS, written
from tumol import build, netlist, place, solver

CELL = "tumol_aoi21a_1"

# Limits found by trying, for the knapsack below and for CELL
KNAPSACK_NONE = 500
KNAPSACK_PARTIAL = 10_000
KNAPSACK_FULL = 1_000_000
PLACE_NONE = 1_000
PLACE_PARTIAL = 30_000
ROUTE_NONE = 1_000
ROUTE_FEW_LANDINGS = 3_000_000
ROUTE_PARTIAL = 20_000_000

# --------------------------------------------------------------------------
# solve() on small problems
# --------------------------------------------------------------------------

def _optimizer(rlimit):
    z3.set_param("parallel.enable", False)
    z3.set_param("smt.random_seed", solver.SEED)
    z3.set_param("sat.random_seed", solver.SEED)
    context = z3.Context()
    model = z3.Optimize(ctx=context)
    model.set("rlimit", rlimit)
    return model, context


def _knapsack(rlimit):
    """Ten items of up to three each, value at least 97, least weight."""
    model, context = _optimizer(rlimit)
    items = [z3.Int(f"item{index}", context) for index in range(10)]
    for item in items:
        model.add(item >= 0, item <= 3)
    model.add(z3.Sum([(7 * index % 13 + 3) * item for index, item in enumerate(items)]) >= 97)
    cost = z3.Sum([(5 * index % 11 + 2) * item for index, item in enumerate(items)])
    return model, cost


def test_solve_proven_optimum():
    model, cost = _knapsack(KNAPSACK_FULL)
    outcome = solver.solve(model, cost, "knapsack", KNAPSACK_FULL)
    assert (outcome.proven, outcome.cost, outcome.note) == (True, 30, "proven optimum")


def test_solve_limit_before_optimum():
    model, cost = _knapsack(KNAPSACK_PARTIAL)
    outcome = solver.solve(model, cost, "knapsack", KNAPSACK_PARTIAL)
    assert not outcome.proven
    assert outcome.cost > 30
    assert outcome.note == (f"limit of {KNAPSACK_PARTIAL} reached before a proven optimum; "
                            "the solution found keeps every constraint")
    for constraint in model.assertions():
        assert z3.is_true(outcome.model.eval(constraint, model_completion=True)), constraint


def test_solve_limit_without_solution():
    model, cost = _knapsack(KNAPSACK_NONE)
    with pytest.raises(solver.SolverError,
                       match=f"^knapsack: limit of {KNAPSACK_NONE} reached with no solution"):
        solver.solve(model, cost, "knapsack", KNAPSACK_NONE)


def test_solve_no_solution_exists():
    model, context = _optimizer(KNAPSACK_FULL)
    count = z3.Int("count", context)
    model.add(count >= 0, count <= 3, 2 * count == 7)
    with pytest.raises(solver.SolverError, match="^odd: no solution exists$"):
        solver.solve(model, count, "odd", KNAPSACK_FULL)


# --------------------------------------------------------------------------
# Limits on a real cell
# --------------------------------------------------------------------------

def test_place_limit_without_solution(make_root):
    root = make_root()
    with pytest.raises(solver.SolverError,
                       match=f"^{CELL} placement: limit of {PLACE_NONE} reached with no solution"):
        build.build(CELL, root, rlimits={"place": PLACE_NONE})
    assert written(root, CELL) == []


def test_route_limit_without_solution(make_root):
    root = make_root()
    with pytest.raises(solver.SolverError,
                       match=f"^{CELL} routing: limit of {ROUTE_NONE} reached with no solution"):
        build.build(CELL, root, rlimits={"route": ROUTE_NONE})
    assert written(root, CELL) == []


def test_place_limit_before_optimum_reported():
    schematic = netlist.read(CELLS / f"{CELL}.spice", CELL)
    placement = place.place(schematic, PLACE_PARTIAL)
    assert not placement.proven
    assert placement.note == (f"limit of {PLACE_PARTIAL} reached before a proven optimum; "
                              "the solution found keeps every constraint")


def test_place_limit_before_optimum_builds(make_root):
    root = make_root()
    _, notes = build.build(CELL, root, rlimits={"place": PLACE_PARTIAL})
    assert f"placement: limit of {PLACE_PARTIAL} reached before a proven optimum; " \
           "the solution found keeps every constraint" in notes
    assert len(written(root, CELL)) == 2


def test_route_limit_before_optimum_builds(make_root):
    root = make_root()
    _, notes = build.build(CELL, root, rlimits={"route": ROUTE_PARTIAL})
    assert notes[0] == (f"routing: limit of {ROUTE_PARTIAL} reached before a proven optimum; "
                        "the solution found keeps every constraint")
    assert all(note.startswith("no Metal2 track landing on ") for note in notes[1:])
    assert len(written(root, CELL)) == 2


def test_route_limit_with_pins_unreached_builds(make_root):
    root = make_root()
    _, notes = build.build(CELL, root, rlimits={"route": ROUTE_FEW_LANDINGS})
    assert notes[0] == (f"routing: limit of {ROUTE_FEW_LANDINGS} reached before a proven optimum; "
                        "the solution found keeps every constraint")
    assert notes[1].startswith("no Metal2 track landing on ")
    assert len(written(root, CELL)) == 2
