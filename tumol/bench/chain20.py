# ==========================================================================
# chain20.py    20-stage DML chain against the kit chain
# ==========================================================================

import argparse
import pathlib
import sys
from dataclasses import dataclass

from tumol.bench import common
from tumol.characterise import measure

NANO = 1e-9
FEMTO = 1e-15

STAGES = 20
COPIES = 2              # load copies beside each next stage
LAST_LOADS = 3          # tumol_nor4a_1 or sg13g2_nor4_1 behind stage 20
CIRCUITS = ("static", "dynamic", "kit")

# --------------------------------------------------------------------------
# Timeline, in ns
# --------------------------------------------------------------------------

REST_NS = 1.0
EDGE_NS = 0.05

# The slowest node is stage 20 of the DML static chain on the falling input
# at slow_1p08V_125C, since each NOR4 rises through four 0.15 um PMOS in
# series and each NAND4 falls through four 0.15 um NMOS. In a run with 40 ns
# phases it crossed 50 % 19.7 ns after the phase began and came within 2 %
# of its rail after 20.8 ns. 25 ns phases leave about 4 ns beyond that.
HALF_PERIOD_NS = 25.0

# Gear integration, because under trapezoidal integration the supply
# currents ring at the phase ends (by up to 0.07 uA at 5 ps steps and 8 uA
# at 50 ps) and spoil the leakage taken there. Steps of at most 10 ps keep
# the delays within 0.5 % of a trapezoidal run at 5 ps, while 50 ps steps
# moved evaluation by 5.5 %.
STEP_NS = 0.005
MAX_STEP_NS = 0.01
WAVES = "chain20_waves.txt"


@dataclass(frozen=True)
class Supply:
    source: str
    net: str


SUPPLIES = {
    "static":  Supply("vstatic", "vdd_static"),
    "dynamic": Supply("vdynamic", "vdd_dynamic"),
    "clock":   Supply("vclock", "vdd_clock"),
    "kit":     Supply("vkit", "vdd_kit"),
    "drive":   Supply("vdrive", "vdd_drive"),
}

CLOCK_A = "clk_a"
CLOCK_B = "clk_b"


# --------------------------------------------------------------------------
# Nodes and fanout levels
# --------------------------------------------------------------------------

def stage_node(circuit, stage):
    """Output of one stage; stage 0 is the chain input."""
    if circuit not in CIRCUITS:
        raise common.BenchError(f"no circuit {circuit}")
    if not 0 <= stage <= STAGES:
        raise common.BenchError(f"no stage {stage}")
    return f"{circuit}_{stage}"


def stage_nodes(circuit):
    """Outputs of stages 1 to 20."""
    return [stage_node(circuit, stage) for stage in range(1, STAGES + 1)]


def level_cells(level):
    """Cells whose input pin A sits on the input net of a fanout level."""
    if not 1 <= level <= STAGES + 1:
        raise common.BenchError(f"no fanout level {level}")
    if level == 1:
        return 1
    return LAST_LOADS if level == STAGES + 1 else 1 + COPIES


def is_nor(stage):
    """NOR4 at odd stages and behind stage 20, NAND4 at even stages."""
    return stage % 2 == 1


def level(stage, evaluated, vdd):
    """Rail of a stage output; stage 0 is the chain input, high when evaluated."""
    if stage == 0:
        return vdd if evaluated else 0.0
    low = is_nor(stage) == evaluated
    return 0.0 if low else vdd


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def cell(circuit, stage):
    """Cell of a stage; stage 21 stands for the loads behind stage 20."""
    if circuit == "kit":
        return "sg13g2_nor4_1" if is_nor(stage) else "sg13g2_nand4_1"
    return "tumol_nor4a_1" if is_nor(stage) else "tumol_nand4b_1"


def _instance(circuit, stage, name, source, output):
    supply = SUPPLIES[circuit].net
    nor = is_nor(stage)
    side = "0" if nor else supply
    model = cell(circuit, stage)
    if circuit == "kit":
        return f"x{name} {output} {source} {side} {side} {side} {supply} 0 {model}"
    if circuit == "static":
        clock = supply if nor else "0"
    else:
        clock = CLOCK_A if nor else CLOCK_B
    return f"x{name} {source} {side} {side} {side} {clock} {output} {supply} 0 {model}"


def _chain(circuit):
    lines = [f"* {circuit} chain"]
    for stage in range(1, STAGES + 2):
        source = stage_node(circuit, stage - 1)
        if stage <= STAGES:
            lines.append(_instance(circuit, stage, f"{circuit}_{stage}", source, stage_node(circuit, stage)))
        copies = LAST_LOADS if stage > STAGES else level_cells(stage) - 1
        for copy in range(1, copies + 1):
            name = f"{circuit}_{stage}_copy{copy}"
            lines.append(_instance(circuit, stage, name, source, name))
    return lines


def _pwl(first, last, begin, end, stop):
    """Source from first to last at begin and back at end, in ns."""
    points = [(0.0, first), (begin, first), (begin + EDGE_NS, last),
              (end, last), (end + EDGE_NS, first), (stop, first)]
    return "pwl(" + " ".join(f"{time:g}n {value}" for time, value in points) + ")"


def stop_ns():
    return REST_NS + 2 * HALF_PERIOD_NS


def deck():
    rise, fall, stop = REST_NS, REST_NS + HALF_PERIOD_NS, stop_ns()
    lines = ["* chain20.sp    generated by python -m tumol.bench.chain20 deck", ""]

    lines.append("* Supplies, vdrive for the input buffers only and counted in no energy")
    for supply in SUPPLIES.values():
        lines.append(f"{supply.source} {supply.net} 0 {{vdd}}")
    lines.append("")

    lines.append("* Stimulus")
    lines.append(f"vdata data 0 {_pwl(0, '{vdd}', rise, fall, stop)}")
    lines.append(f"vclock_a clock_a_ideal 0 {_pwl(0, '{vdd}', rise, fall, stop)}")
    lines.append(f"vclock_b clock_b_ideal 0 {_pwl('{vdd}', 0, rise, fall, stop)}")
    for circuit in CIRCUITS:
        lines.append(f"xdrive_{circuit} {stage_node(circuit, 0)} data {SUPPLIES['drive'].net} 0 sg13g2_buf_1")
    lines.append(f"xclock_a {CLOCK_A} clock_a_ideal {SUPPLIES['clock'].net} 0 sg13g2_buf_1")
    lines.append(f"xclock_b {CLOCK_B} clock_b_ideal {SUPPLIES['clock'].net} 0 sg13g2_buf_1")
    lines.append("")

    for circuit in CIRCUITS:
        lines += _chain(circuit)
        lines.append("")

    vectors = [f"v({stage_node(circuit, stage)})" for circuit in CIRCUITS for stage in range(STAGES + 1)]
    vectors += [f"v({CLOCK_A})", f"v({CLOCK_B})"]
    vectors += [f"i({SUPPLIES[name].source})" for name in ("static", "dynamic", "clock", "kit")]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=gear",
        f"tran {STEP_NS:g}n {stop:g}n 0 {MAX_STEP_NS:g}n",
        f"wrdata {WAVES} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Waves and measures
# --------------------------------------------------------------------------

def load_waves(folder):
    """Columns of one run, keyed by lower-case vector name."""
    return measure.read_waves(pathlib.Path(folder) / WAVES)


def _seconds(value_ns):
    # Parsed from the printed value, so that the stop equals the run's last time point
    return float(f"{value_ns:.9g}e-9")


def run_phases():
    edges = [("rest", 0.0), ("rise", _seconds(REST_NS)), ("fall", _seconds(REST_NS + HALF_PERIOD_NS))]
    return common.phases(edges, _seconds(stop_ns()))


def _times(waves):
    return measure.column(waves, "time", WAVES)


def _voltage(waves, node):
    return measure.column(waves, f"v({node})", WAVES)


def _current(waves, name):
    return measure.column(waves, f"i({SUPPLIES[name].source})", WAVES)


def delay(waves, vdd, phase, source, target, direction, threshold=0.5):
    """From source at 50 % to target through threshold x vdd, both moving in direction."""
    times = _times(waves)
    start = common.edge(times, _voltage(waves, source), vdd, direction, phase)
    end = common.crossing(times, _voltage(waves, target), threshold * vdd, direction, phase, start)
    return end - start


def settle_all(waves, vdd, phases):
    """Refuse a run with any node further than 2 % from its rail at a phase end."""
    times = _times(waves)
    for phase in phases:
        evaluated = phase.name == "rise"
        for circuit in CIRCUITS:
            for stage in range(STAGES + 1):
                common.settled(times, _voltage(waves, stage_node(circuit, stage)), level(stage, evaluated, vdd),
                               vdd, phase)
        common.settled(times, _voltage(waves, CLOCK_A), vdd if evaluated else 0.0, vdd, phase)
        common.settled(times, _voltage(waves, CLOCK_B), 0.0 if evaluated else vdd, vdd, phase)


def _energy(waves, vdd, phase, supplies, trigger):
    return sum(common.energy(_times(waves), _current(waves, name), vdd, phase, trigger) for name in supplies)


def waiting(waves, vdd):
    """(level, cells, seconds) for fanout levels 1 to 21 of the dynamic chain in the fall phase.

    The wait runs from the 50 % crossing of the level's own CLK net, which
    turns its precharge devices on, to its input net crossing 50 % towards
    that net's precharge level. Both are searched from the phase's start, so
    the wait of level 1 is negative when the chain input gets there first.
    """
    times = _times(waves)
    phase = run_phases()[2]
    found = []
    for index in range(1, STAGES + 2):
        nor = is_nor(index)
        clock = CLOCK_A if nor else CLOCK_B
        start = common.edge(times, _voltage(waves, clock), vdd, "fall" if nor else "rise", phase)
        source = index - 1
        direction = "rise" if level(source, False, vdd) > 0 else "fall"
        end = common.edge(times, _voltage(waves, stage_node("dynamic", source)), vdd, direction, phase)
        found.append((index, level_cells(index), end - start))
    return found


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def figures(waves, vdd):
    times = _times(waves)
    phases = run_phases()
    settle_all(waves, vdd, phases)
    _, rise, fall = phases
    last = STAGES

    # Static chains
    static = {}
    for circuit in ("static", "kit"):
        first, final = stage_node(circuit, 0), stage_node(circuit, last)
        delays = [delay(waves, vdd, phase, first, final, direction)
                  for phase, direction in ((rise, "rise"), (fall, "fall"))]
        energies = []
        for phase, direction in ((rise, "rise"), (fall, "fall")):
            trigger = common.edge(times, _voltage(waves, first), vdd, direction, phase)
            energies.append(_energy(waves, vdd, phase, (circuit,), trigger))
        static[circuit] = (sum(delays) / 2, sum(energies) / 2)

    # Dynamic chain
    final = stage_node("dynamic", last)
    evaluate = delay(waves, vdd, rise, CLOCK_A, final, "rise")
    precharge = delay(waves, vdd, fall, CLOCK_A, final, "fall", threshold=0.1)
    clock_rise = common.edge(times, _voltage(waves, CLOCK_A), vdd, "rise", rise)
    clock_fall = common.edge(times, _voltage(waves, CLOCK_A), vdd, "fall", fall)
    counted = ("dynamic", "clock")
    cycle = _energy(waves, vdd, rise, counted, clock_rise) + _energy(waves, vdd, fall, counted, clock_fall)
    contention = sum(common.energy_between(times, _current(waves, name), vdd, fall, clock_fall,
                                           clock_fall, clock_fall + precharge) for name in counted)
    evaluated = _energy(waves, vdd, rise, ("dynamic",), clock_rise)
    static_fall = common.edge(times, _voltage(waves, stage_node("static", 0)), vdd, "fall", fall)
    extra = (_energy(waves, vdd, fall, ("dynamic",), clock_fall)
             - _energy(waves, vdd, fall, ("static",), static_fall))

    static_delay, static_energy = static["static"]
    kit_delay, kit_energy = static["kit"]
    return [
        ("static_delay_ns", static_delay / NANO),
        ("evaluate_delay_ns", evaluate / NANO),
        ("precharge_ns", precharge / NANO),
        ("dynamic_period_ns", dynamic_period(evaluate, precharge) / NANO),
        ("static_energy_fj", static_energy / FEMTO),
        ("dynamic_energy_fj", cycle / FEMTO),
        ("contention_share", common.ratio(contention, cycle)),
        ("contention_energy_fj", extra / FEMTO),
        ("evaluate_energy_fj", evaluated / FEMTO),
        ("kit_static_delay_ns", kit_delay / NANO),
        ("kit_static_energy_fj", kit_energy / FEMTO),
        ("static_energy_ratio", common.ratio(static_energy, kit_energy)),
        ("evaluate_speedup", common.ratio(kit_delay, evaluate)),
    ]


def dynamic_period(evaluate, precharge):
    """Twice the longer of evaluation and precharge."""
    return 2 * max(evaluate, precharge)


def compute():
    waves = load_waves(common.run_folder())
    vdd = common.supply_voltage()
    notes = [f"drivers: the input buffers' supply {SUPPLIES['drive'].source} is in no energy"]
    return figures(waves, vdd), notes


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.bench.chain20")
    parser.add_argument("command", choices=("deck", "post"))
    arguments = parser.parse_args(argv)
    if arguments.command == "deck":
        sys.stdout.write(deck())
        return 0
    return common.post(compute)


if __name__ == "__main__":
    sys.exit(main())
