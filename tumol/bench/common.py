# ==========================================================================
# common.py    Phases, measures and figures shared by the benches
# ==========================================================================

import math
import os
import pathlib
import sys
from dataclasses import dataclass

from tumol.characterise import measure
from tumol.characterise.measure import MeasureError


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Phases of a run
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Phase:
    """Time from one stimulus edge to the next, in seconds."""
    name: str
    begin: float
    end: float

    def __post_init__(self):
        if not self.end > self.begin:
            raise BenchError(f"phase {self.name}: end {self.end:.4g} s is not after begin {self.begin:.4g} s")


def phases(edges, stop):
    """Consecutive phases from (name, time) edges in time order, the last ending at stop."""
    found = []
    for index, (name, begin) in enumerate(edges):
        end = edges[index + 1][1] if index + 1 < len(edges) else stop
        found.append(Phase(name, begin, end))
    return found


def within(phase, trigger):
    """Refuse a trigger that does not lie inside its phase."""
    if not phase.begin <= trigger < phase.end:
        raise BenchError(f"phase {phase.name}: trigger at {trigger:.4g} s lies outside "
                         f"{phase.begin:.4g} to {phase.end:.4g} s, so a measure could catch another phase")
    return trigger


def crossing(times, values, level, direction, phase, trigger):
    """First crossing after trigger, which must fall inside the trigger's own phase."""
    within(phase, trigger)
    moment = measure.crossing(times, values, level, direction, trigger)
    if moment >= phase.end:
        raise BenchError(f"phase {phase.name}: no {direction} through {level:.4g} V before {phase.end:.4g} s")
    return moment


def edge(times, values, vdd, direction, phase):
    """50 % crossing of a stimulus edge, searched from its phase's start."""
    return crossing(times, values, 0.5 * vdd, direction, phase, phase.begin)


def energy(times, current, vdd, phase, trigger, before=None, after=None):
    """Energy drawn from one supply over a phase, less leakage.

    The leakage currents of the states before and after the edge are best
    given from operating points, because stack nodes can still draw a slow
    tail at the phase end.  Without them the phase's first and last
    currents are taken, and a phase must settle before its end.
    """
    within(phase, trigger)
    return measure.supply_energy(times, current, vdd, phase.begin, trigger, phase.end, before, after)


def energy_between(times, current, vdd, phase, trigger, begin, end):
    """Energy drawn from begin to end inside one phase, less the leakage that energy() takes off there."""
    within(phase, trigger)
    if not phase.begin <= begin < end <= phase.end:
        raise BenchError(f"phase {phase.name}: window {begin:.4g} to {end:.4g} s does not lie inside "
                         f"{phase.begin:.4g} to {phase.end:.4g} s")
    drawn = -vdd * measure.integral(times, current, begin, end)
    before = measure.value_at(times, current, phase.begin)
    after = measure.value_at(times, current, phase.end)
    early = max(0.0, min(end, trigger) - begin)
    late = max(0.0, end - max(begin, trigger))
    return drawn + vdd * (before * early + after * late)


def settled(times, values, level, vdd, phase, share=0.02):
    """Refuse a node that is not within share of vdd of level at its phase's end."""
    found = measure.value_at(times, values, phase.end)
    if abs(found - level) > share * vdd:
        raise BenchError(f"phase {phase.name}: node at {found:.4g} V at {phase.end:.4g} s, "
                         f"not within {share:.0%} of {level:.4g} V")
    return found


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def ratio(numerator, denominator):
    """numerator over denominator, both positive."""
    if not (numerator > 0 and denominator > 0 and math.isfinite(numerator) and math.isfinite(denominator)):
        raise BenchError(f"ratio of {numerator!r} over {denominator!r} is not of two positive numbers")
    return numerator / denominator


def wins(ratios):
    """Count of ratios below 1; exactly 1 is no win."""
    return sum(1 for value in ratios if value < 1.0)


def greatest(values):
    """Key of the greatest value; a tie keeps the first key."""
    if not values:
        raise BenchError("nothing to choose from")
    best = None
    for key, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{key}: {value!r} is not a number")
        if best is None or value > values[best]:
            best = key
    return best


def figure_lines(figures):
    """'name = value' lines, refused whole if any value is missing or not finite."""
    lines = []
    for name, value in figures:
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BenchError(f"figure {name} has no value")
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        lines.append(f"{name} = {value:.6g}")
    return lines


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run the bench through signoff")
    return pathlib.Path(folder)


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_VDD is '{text}', not a voltage") from None


def post(compute):
    """Run compute() -> (figures, notes); print notes and figures, or nothing and exit 1."""
    try:
        figures, notes = compute()
        lines = figure_lines(figures)
    except (BenchError, MeasureError, OSError) as problem:
        print(f"bench failed: {problem}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for line in lines:
        print(line)
    return 0
