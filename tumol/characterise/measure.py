# ==========================================================================
# measure.py    Waveform measurements of the characteriser
# ==========================================================================

import math
import pathlib


class MeasureError(ValueError):
    pass


# --------------------------------------------------------------------------
# Reading ngspice output
# --------------------------------------------------------------------------

def read_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: ngspice wrote no output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {word}")
            columns[name].append(value)
    return columns


def column(waves, name, path="waves"):
    if name.lower() not in waves:
        raise MeasureError(f"{path}: no column {name}")
    return waves[name.lower()]


# --------------------------------------------------------------------------
# Crossings, delay and transition
# --------------------------------------------------------------------------

def crossing(times, values, level, direction, after=0.0):
    """First time after 'after' that values cross level going 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction '{direction}' is neither rise nor fall")
    sign = 1 if direction == "rise" else -1
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        before = sign * (values[index - 1] - level)
        now = sign * (values[index] - level)
        if before < 0 <= now:
            share = -before / (now - before)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            if moment >= after:
                return moment
    raise MeasureError(f"no {direction} through {level:.4g} after {after:.4g} s")


def delay(times, source, target, vdd, source_direction, target_direction, start=0.0):
    """50 % of the input to 50 % of the output."""
    begin = crossing(times, source, 0.5 * vdd, source_direction, start)
    end = crossing(times, target, 0.5 * vdd, target_direction, start)
    return end - begin


def transition(times, values, vdd, direction, start=0.0):
    """20 % to 80 % of the swing, as a positive time."""
    low = crossing(times, values, 0.2 * vdd, direction, start)
    high = crossing(times, values, 0.8 * vdd, direction, start)
    return high - low if direction == "rise" else low - high


def settled(times, values, level, vdd, share=0.02):
    """Refuse a run whose last point is not within share of vdd of level."""
    if abs(values[-1] - level) > share * vdd:
        raise MeasureError(f"output ends at {values[-1]:.4g} V, not within {share:.0%} of {level:.4g} V "
                           f"at {times[-1]:.4g} s")


# --------------------------------------------------------------------------
# Charge and energy
# --------------------------------------------------------------------------

def integral(times, values, begin, end):
    """Trapezoidal integral of values from begin to end."""
    if not times[0] <= begin < end <= times[-1]:
        raise MeasureError(f"window {begin:.4g} to {end:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(times)):
        left = max(times[index - 1], begin)
        right = min(times[index], end)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


def value_at(times, values, moment):
    """Linear interpolation of values at one moment of the run."""
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - times[index - 1]) / span
    return values[-1]


def supply_energy(times, current, vdd, begin, middle, end, before=None, after=None):
    """Energy drawn from a supply from begin to end, less its leakage.

    ngspice gives a source's current into its positive node, so a supply
    that delivers charge reads negative.  The leakage currents before and
    after the edge are best given from operating points: the current of the
    last time point rings by up to a microampere under trapezoidal
    integration, which over a long window is several femtojoules.  Without
    them the currents at begin and end are taken.  The leakage is taken to
    change at middle; where the output moves later, the error is the change
    of leakage times that lag, below 1e-21 J for these cells.
    """
    drawn = -vdd * integral(times, current, begin, end)
    before = value_at(times, current, begin) if before is None else before
    after = value_at(times, current, end) if after is None else after
    leakage = -vdd * (before * (middle - begin) + after * (end - middle))
    return drawn - leakage


def pin_charge(times, current, begin, end):
    """Charge delivered by an input's source, as a positive number."""
    return abs(integral(times, current, begin, end))
