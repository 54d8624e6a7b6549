# ==========================================================================
# cellbench.py    Contention levels and kit comparison at a width
# ==========================================================================

import math
import pathlib
from dataclasses import dataclass

from .. import cells as library
from ..bench import common, versus_kit as bench
from ..characterise import decks, logic, measure, precharge, spice
from . import StudyError, points

# Guard band of the contention level, as shares of VDD, both ends rejected
BAND_LOW  = 0.35
BAND_HIGH = 0.65

# Levels closer than this to a band edge count as on it
EDGE_V = 1e-12

# Steps of the forced-Y sweep from 0 V to VDD
SWEEP_STEPS = 1200

# Cells the bench runs besides the compared ones
BENCH_KIT_CELLS = ("sg13g2_buf_1", "sg13g2_inv_1")

FAILURES = (spice.SpiceError, measure.MeasureError, logic.LogicError, common.BenchError, OSError)


def known_cell(name):
    try:
        return library.cell(name)
    except KeyError as error:
        raise StudyError(error.args[0]) from None


# --------------------------------------------------------------------------
# Contention levels
# --------------------------------------------------------------------------

def contention(point, corner, cell, folder, root="."):
    """Y of every evaluating state with CLK precharging, keyed by the state's when-string."""
    known_cell(cell)
    corner = points.corner_of(corner, root)
    netlist = points.netlist(point, cell, root)
    try:
        levels = precharge.contention_job(folder, cell, corner, netlist)
    except measure.MeasureError as error:
        raise StudyError(f"{cell} at {point.name} {corner.name}: {error}") from None
    except FAILURES as error:
        raise StudyError(f"{netlist}: {cell} at {point.name} {corner.name}: {error}") from None
    found = {}
    for state, volts in levels:
        if not math.isfinite(volts):
            raise StudyError(f"{folder}: {cell} {logic.condition(state)} reads {volts!r}")
        found[logic.condition(state)] = volts
    return found


def in_band(volts, vdd, low=BAND_LOW, high=BAND_HIGH):
    """True for a level from low to high of VDD, both ends included."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise StudyError(f"VDD {vdd!r} is not a positive voltage")
    if not 0 <= low < high <= 1:
        raise StudyError(f"band {low!r} to {high!r} of VDD is not a band")
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
        raise StudyError(f"level {volts!r} is not a voltage")
    return low * vdd - EDGE_V <= volts <= high * vdd + EDGE_V


def band_problems(levels, vdd):
    """(cell, state, volts) of every level inside the band, from a {cell: {state: volts}} record."""
    if not levels:
        raise StudyError("no contention levels to check")
    found = []
    for cell, states in levels.items():
        if not states:
            raise StudyError(f"{cell}: no contention levels to check")
        for state, volts in states.items():
            try:
                inside = in_band(volts, vdd)
            except StudyError as error:
                raise StudyError(f"{cell} {state}: {error}") from None
            if inside:
                found.append((cell, state, volts))
    return found


# --------------------------------------------------------------------------
# Comparison with the kit cells
# --------------------------------------------------------------------------

def bench_netlists(point, root="."):
    """The point's DML netlists, then the kit's extracted ones."""
    paths = [points.netlist(point, name, root) for name in library.ORDER_ONE]
    paths += [points.kit_netlist(name, root) for name in bench.KIT_COMPARED + list(BENCH_KIT_CELLS)]
    return paths


def bench_deck(point, corner, root="."):
    """The signed-off bench deck with the models, netlists, temperature and vdd of one point."""
    paths = bench_netlists(point, root)
    lines = [f"* versus_kit at {point.name} {corner.name}"]
    lines += spice.header(corner, paths[0])
    lines += [f".include \"{path.resolve()}\"" for path in paths[1:]]
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n" + bench.deck()


def versus_kit(point, corner, folder, root="."):
    """Static energy ratios and wins of the point's DML cells against the kit cells."""
    corner = points.corner_of(corner, root)
    deck = bench_deck(point, corner, root)
    try:
        spice.run(folder, deck)
    except FAILURES as error:
        raise StudyError(f"versus_kit at {point.name} {corner.name}: {error}") from None
    try:
        figures, notes = bench.compute(folder, corner.vdd, corner.name)
        common.figure_lines(figures)
    except FAILURES as error:
        raise StudyError(f"versus_kit at {point.name} {corner.name}: {error}") from None
    figures = dict(figures)
    ratio = {name: figures[f"{name}_static_energy_ratio"] for name in library.ORDER_ONE}
    return {"ratio": ratio, "wins": int(figures["static_energy_wins"]), "figures": figures, "notes": notes}


# --------------------------------------------------------------------------
# Contention level from the two supplies' currents
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Balance:
    """Y level at which the networks' currents are equal, with both curves in A against Y in V."""
    level: float
    volts: list
    pull_up: list
    pull_down: list


def state_of(cell, state):
    """A data state given as a {pin: level} map or a when-string; it must evaluate."""
    if isinstance(state, str):
        found = [item for item in logic.states(cell.inputs) if logic.condition(item) == state]
        if not found:
            raise StudyError(f"{cell.name}: '{state}' is not a state of {' '.join(cell.inputs)}")
        state = found[0]
    if sorted(state) != sorted(cell.inputs) or any(state[pin] not in (0, 1) for pin in cell.inputs):
        raise StudyError(f"{cell.name}: state {state!r} does not give 0 or 1 to each of {' '.join(cell.inputs)}")
    state = {pin: state[pin] for pin in cell.inputs}
    if logic.evaluate(cell.function, state) == precharge.rail(cell):
        raise StudyError(f"{cell.name}: {logic.condition(state)} leaves Y at its precharge level, "
                         f"so the networks do not fight")
    return state


def balance_deck(cell, corner, netlist, state):
    """Y forced from 0 V to VDD, inputs at the state and CLK precharging."""
    vdd = corner.vdd
    lines = [f"* {cell.name} balance {logic.condition(state)} {corner.name}"]
    lines += spice.header(corner, netlist)
    lines += decks._supplies(corner)
    lines.append(f"v_CLK CLK 0 {precharge.precharge_clock(cell) * vdd:g}")
    lines += [f"v_{pin} {pin} 0 {state[pin] * vdd:g}" for pin in cell.inputs]
    lines.append("v_Y Y 0 0")
    lines.append(decks._subcircuit(cell))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc v_Y 0 {vdd:g} {vdd / SWEEP_STEPS:.6g}",
              "wrdata balance.txt v(y) i(vvdd) i(vvss)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def equal_point(volts, pull_up, pull_down):
    """Y where the pull-up current falls to the pull-down current, by linear interpolation.

    The pull-up current must exceed the pull-down one at the first point and
    fall short at the last, and they must cross once, so that exchanged
    supplies or a network that never conducts fail rather than give a level.
    """
    if not len(volts) == len(pull_up) == len(pull_down) or len(volts) < 2:
        raise StudyError(f"{len(volts)}, {len(pull_up)} and {len(pull_down)} points: the curves do not match")
    values = list(volts) + list(pull_up) + list(pull_down)
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a current or voltage of the sweep is not a number")
    if any(after <= before for before, after in zip(volts, volts[1:])):
        raise StudyError("the sweep of Y does not rise at every point")
    excess = [up - down for up, down in zip(pull_up, pull_down)]
    if not excess[0] > 0:
        raise StudyError(f"at Y = {volts[0]:.4g} V the pull-up current {pull_up[0]:.4g} A does not exceed "
                         f"the pull-down current {pull_down[0]:.4g} A")
    if not excess[-1] < 0:
        raise StudyError(f"at Y = {volts[-1]:.4g} V the pull-up current {pull_up[-1]:.4g} A is not below "
                         f"the pull-down current {pull_down[-1]:.4g} A")
    changes = [index for index in range(1, len(excess)) if (excess[index - 1] > 0) != (excess[index] > 0)]
    if len(changes) != 1:
        raise StudyError(f"the currents are equal at {len(changes)} places of the sweep, not at one")
    index = changes[0]
    share = excess[index - 1] / (excess[index - 1] - excess[index])
    return volts[index - 1] + share * (volts[index] - volts[index - 1])


def read_balance(path, vdd):
    """Curves of a balance run, pull-up as the current VDD delivers and pull-down as the current VSS sinks."""
    try:
        waves = measure.read_waves(path)
        volts = measure.column(waves, "v(y)", path)
        delivered = measure.column(waves, "i(vvdd)", path)
        sunk = measure.column(waves, "i(vvss)", path)
    except measure.MeasureError as error:
        raise StudyError(str(error)) from None
    if abs(volts[0]) > 1e-6 or abs(volts[-1] - vdd) > 1e-3 * vdd:
        raise StudyError(f"{path}: Y runs from {volts[0]:.4g} to {volts[-1]:.4g} V, not 0 to {vdd:g} V")
    # ngspice reads a supply's current into its positive node, so VDD delivers a negative one
    pull_up = [-value for value in delivered]
    try:
        level = equal_point(volts, pull_up, sunk)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None
    return Balance(level, volts, pull_up, sunk)


def balance(point, corner, cell, state, folder, root="."):
    """Contention level of one state from the two networks' currents with Y forced."""
    description = known_cell(cell)
    corner = points.corner_of(corner, root)
    state = state_of(description, state)
    netlist = points.netlist(point, cell, root)
    try:
        spice.run(folder, balance_deck(description, corner, netlist, state))
    except FAILURES as error:
        raise StudyError(f"{netlist}: {cell} at {point.name} {corner.name}: {error}") from None
    return read_balance(pathlib.Path(folder) / "balance.txt", corner.vdd)
