# ==========================================================================
# grid.py    Table indices of the characterised views
# ==========================================================================

import math

# Input slew (20 % to 80 %, ns), the kit's 7 indices
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)

# Loads (pF): the kit's 7 indices, and the points that the grid rule adds
KIT_LOADS   = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
ADDED_LOADS = (0.0022, 0.0048, 0.0106)
LOADS       = tuple(sorted(KIT_LOADS + ADDED_LOADS))

# Grid rule, over the loads of the routed block's DML outputs
BLOCK_LOADS = (0.00079, 0.0201)
RULE_RATIO  = 2.25
BELOW_RATIO = 1.3

# Basis of the rule: the narrowest ratios measured with ngspice for which
# linear interpolation, and extrapolation below the first point, stay within
# 5 % or 2 ps, at every input slew that the block reads
RULE_SHARE     = 0.05
RULE_FLOOR_NS  = 0.002
RULE_SLEW      = 1.263
MEASURED_RATIO = 2.88
MEASURED_BELOW = 1.65


def index(load):
    """Position of a load in LOADS."""
    return LOADS.index(load)


# Probe point and loads of the run lengths, and of the side-state pick of
# the precharge arcs and the load sweeps
PROBE_SLEW  = 3
PROBE_LOADS = (index(0.001), index(0.0648), index(0.3))
PICK_LOAD   = index(0.0648)

# Point of the pin capacitance
CAPACITANCE_SLEW = 1
CAPACITANCE_LOAD = index(0.0234)

START_NS = 0.02

# Precharge arcs, on the first corner of the tables to keep CI short. Data
# slews reach 1.263 ns, because the contended CLK edge of tumol_nor4b_1 is
# slow and feeds a Type A input.
PRECHARGE_SLEWS       = SLEWS[:6]
PRECHARGE_LOADS       = tuple(load for load in LOADS if load <= 0.108)
CLOCK_SLEWS           = SLEWS[:4]
PRECHARGE_PROBE_LOADS = (index(0.001), index(0.0648), index(0.108))


class GridError(ValueError):
    pass


def check_point(slew, load, slews=SLEWS, loads=LOADS):
    """Refuse a point outside the tables, whose value Liberty would extrapolate."""
    if not slews[0] <= slew <= slews[-1]:
        raise GridError(f"input slew {slew:g} ns lies outside {slews[0]:g} to {slews[-1]:g} ns")
    if not loads[0] <= load <= loads[-1]:
        raise GridError(f"load {load:g} pF lies outside {loads[0]:g} to {loads[-1]:g} pF")


def check_rule(loads=None, block=None, ratio=None, below=None, kit=None):
    """The widest interval that the block's loads use; refused where it breaks the grid rule.

    A grid fails that drops a kit point, that has an interval inside the
    block's range whose ends differ by more than the given ratio, or whose
    first point lies more than the factor below above the block's least
    load, which is extrapolated from the first interval.
    """
    loads = tuple(LOADS if loads is None else loads)
    block = tuple(BLOCK_LOADS if block is None else block)
    ratio = RULE_RATIO if ratio is None else ratio
    below = BELOW_RATIO if below is None else below
    kit = KIT_LOADS if kit is None else kit
    for value in loads + block + (ratio, below):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise GridError(f"grid value {value!r} is not a positive number")
    if len(loads) < 2 or any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise GridError(f"loads {loads} do not rise through two points or more")
    if len(block) != 2 or block[1] <= block[0]:
        raise GridError(f"block loads {block} are not a rising pair")
    missing = [point for point in kit if point not in loads]
    if missing:
        raise GridError(f"loads {loads} drop the kit's points {missing}")

    low, high = block
    if high > loads[-1]:
        raise GridError(f"the block's greatest load {high:g} pF lies above the last point {loads[-1]:g} pF")
    if loads[0] > low * below * (1 + 1e-9):
        raise GridError(f"the first point {loads[0]:g} pF lies {loads[0] / low:.3g} times above the block's "
                        f"least load {low:g} pF, more than the rule's {below:g}")

    # Widest interval in use, by the ratio of its ends
    used = [(first, second) for first, second in zip(loads, loads[1:]) if second > low and first < high]
    widest = used[0]
    for interval in used[1:]:
        if interval[1] / interval[0] > widest[1] / widest[0]:
            widest = interval
    if widest[1] / widest[0] > ratio * (1 + 1e-9):
        raise GridError(f"loads {widest[0]:g} and {widest[1]:g} pF differ by a ratio of "
                        f"{widest[1] / widest[0]:.3g} inside the block's {low:g} to {high:g} pF, more than "
                        f"the rule's {ratio:g}")
    return widest


def ramp(slew):
    """Full-swing time of a straight ramp with this 20 % to 80 % slew."""
    return slew / 0.6
