# ==========================================================================
# versus_kit.py    Static-mode energy and delay against the kit cells
# ==========================================================================

import os
import pathlib
import sys
from dataclasses import dataclass

from tumol import cells
from tumol.bench import common
from tumol.characterise import logic, measure

NANO = 1e-9
PICO = 1e-12
FEMTO = 1e-15

COMMAND = "python -m tumol.bench.versus_kit deck"

# --------------------------------------------------------------------------
# Stimulus timing, in ns
# --------------------------------------------------------------------------

START_NS = 1.0
RAMP_NS  = 0.05
STEP_NS  = 0.005

# The slowest edge is the rising Y of tumol_nor4a_1, through four 0.15 um
# PMOS in series.  At ss, 1.08 V and 125 C it is within 2 % of VDD 3.6 ns
# after its input edge and within 0.1 % after 5.0 ns, so 10 ns phases leave
# a margin of nearly three.  Stack nodes of the NAND4 and OAI21 cells still
# draw up to 13 nA at the phase end, and the charge after it is left out for
# the DML and the kit cells alike.
PHASE_NS = 10.0

STOP_NS = START_NS + 2 * PHASE_NS

LOADS = 3
PARTS = ("driver", "cell", "load")
EDGES = ("rise", "fall")

# Side levels of the other data inputs, by function and swept input
SIDES = {
    "aoi21": {"A1": {"A2": 1, "B1": 0}, "A2": {"A1": 1, "B1": 0}, "B1": {"A1": 0, "A2": 0}},
    "oai21": {"A1": {"A2": 0, "B1": 1}, "A2": {"A1": 0, "B1": 1}, "B1": {"A1": 1, "A2": 1}},
    "nand4": {pin: {other: 1 for other in "ABCD" if other != pin} for pin in "ABCD"},
    "nor4":  {pin: {other: 0 for other in "ABCD" if other != pin} for pin in "ABCD"},
}

# Function of every compared cell.  A kit cell is simulated once and serves
# both DML types of its function, whose side states are the same.
FUNCTION_OF = {kit: function for function, (_, _, kit) in cells.FUNCTIONS.items()}
FUNCTION_OF.update({name: function for name in cells.ORDER_ONE for function, (_, _, kit) in cells.FUNCTIONS.items()
                    if cells.cell(name).kit_cell == kit})

KIT_COMPARED = [kit for _, _, kit in cells.FUNCTIONS.values()]
COMPARED = list(cells.ORDER_ONE) + KIT_COMPARED


# --------------------------------------------------------------------------
# Test circuits
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Circuit:
    """One cell with one input swept, its driver and its three loads."""
    cell: str
    pin: str

    @property
    def function(self):
        return FUNCTION_OF[self.cell]

    @property
    def kit(self):
        return self.cell in KIT_COMPARED

    @property
    def tag(self):
        return f"{self.cell}_{self.pin}".lower()

    @property
    def side(self):
        return SIDES[self.function][self.pin]

    def net(self, name):
        return f"{self.tag}_{name}"

    def supply(self, part):
        return f"v{self.tag}_{part}"

    def output(self, level):
        """Level of Y with the swept input at level."""
        expression = cells.FUNCTIONS[self.function][0]
        return int(logic.evaluate(expression, dict(self.side, **{self.pin: level})))

    def waves(self):
        """Vectors of the transient."""
        return [f"v({self.net(name)})" for name in ("in", "y", "out")] + self.currents()

    def held(self):
        """Vectors of the input-high operating point."""
        return [f"v({self.net('y')})"] + self.currents()

    def currents(self):
        return [f"i({self.supply(part)})" for part in PARTS]


def circuits(name):
    return [Circuit(name, pin) for pin in cells.FUNCTIONS[FUNCTION_OF[name]][1]]


def _level(circuit, pin):
    if pin == circuit.pin:
        return circuit.net("in")
    return "high" if circuit.side[pin] else "0"


def _instance(circuit):
    inputs = cells.FUNCTIONS[circuit.function][1]
    if circuit.kit:
        pins = [circuit.net("y")] + [_level(circuit, pin) for pin in inputs]
    else:
        clock = "high" if logic.static_level(cells.cell(circuit.cell)) else "0"
        pins = [_level(circuit, pin) for pin in inputs] + [clock, circuit.net("y")]
    pins += [circuit.net("vcell"), "0"]
    return f"x{circuit.tag}_cell {' '.join(pins)} {circuit.cell}"


def _circuit_lines(circuit):
    lines = [f"* {circuit.cell} {circuit.pin}"]
    lines += [f"{circuit.supply(part)} {circuit.net('v' + part)} 0 {{vdd}}" for part in PARTS]
    lines.append(f"x{circuit.tag}_driver {circuit.net('in')} stimulus {circuit.net('vdriver')} 0 sg13g2_buf_1")
    lines.append(_instance(circuit))
    for index in range(1, LOADS + 1):
        out = circuit.net("out") if index == 1 else circuit.net(f"out{index}")
        lines.append(f"x{circuit.tag}_load{index} {out} {circuit.net('y')} {circuit.net('vload')} 0 sg13g2_inv_1")
    return lines


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def deck():
    rise = START_NS + RAMP_NS
    fall = START_NS + PHASE_NS
    rule = "* " + "-" * 74
    lines = [
        f"* versus_kit.sp, generated by {COMMAND}",
        "* ==========================================================================",
        "* versus_kit.sp    Static-mode energy and delay against the kit cells",
        "* ==========================================================================",
        "",
        "* Stimulus and side levels",
        "* The transient follows the PWL and starts with the input low.  The dc",
        "* value sets the input-high operating point, whose currents are the",
        "* leakage of that state.",
        f"vstimulus stimulus 0 dc {{vdd}} pwl(0 0 {START_NS:g}n 0 {rise:g}n {{vdd}} {fall:g}n {{vdd}} "
        f"{fall + RAMP_NS:g}n 0)",
        "vhigh high 0 {vdd}",
    ]
    for name in COMPARED:
        lines += ["", rule, f"* {name}", rule]
        for circuit in circuits(name):
            lines += [""] + _circuit_lines(circuit)

    # Gear integration, because trapezoidal integration rings in the
    # supply currents by some 0.2 uA from one point to the next.
    lines += ["", rule, "* Runs", rule, "", ".options method=gear", "",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran {STEP_NS:g}n {STOP_NS:g}n"]
    for name in COMPARED:
        vectors = [vector for circuit in circuits(name) for vector in circuit.waves()]
        lines.append(f"wrdata {name}.txt {' '.join(vectors)}")
    lines.append("op")
    for name in COMPARED:
        vectors = [vector for circuit in circuits(name) for vector in circuit.held()]
        lines.append(f"wrdata {name}.high.txt {' '.join(vectors)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Measures
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    """Delay of each output edge in s, and energy per transition of each part in J."""
    delays: dict
    parts: dict

    @property
    def delay(self):
        return sum(self.delays[edge] for edge in EDGES) / len(EDGES)

    @property
    def energy(self):
        return sum(self.parts[part] for part in PARTS)


def run_phases(stop):
    """Quiet start, then the phases of the input's rise and fall."""
    if abs(stop - STOP_NS * NANO) > 1e-3 * STOP_NS * NANO:
        raise common.BenchError(f"run ends at {stop:.4g} s, not at {STOP_NS:g} ns")
    edges = [("start", 0.0), ("input rise", START_NS * NANO), ("input fall", (START_NS + PHASE_NS) * NANO)]
    return common.phases(edges, stop)


def measure_circuit(circuit, waves, held, vdd):
    """Delays and energies of one circuit.

    The transient's first point is the input-low operating point, so the
    leakage of both states comes from operating points.
    """
    times = measure.column(waves, "time")
    source, target, load = (measure.column(waves, name) for name in circuit.waves()[:3])
    currents = {part: measure.column(waves, f"i({circuit.supply(part)})") for part in PARTS}
    low = {part: currents[part][0] for part in PARTS}
    high = {part: measure.column(held, f"i({circuit.supply(part)})")[0] for part in PARTS}
    if circuit.output(0) == circuit.output(1):
        raise common.BenchError(f"{circuit.pin} does not move Y")
    level = measure.column(held, f"v({circuit.net('y')})")[0]
    if abs(level - circuit.output(1) * vdd) > 0.02 * vdd:
        raise common.BenchError(f"Y is {level:.4g} V at the input-high operating point")

    start, *moving = run_phases(times[-1])
    common.settled(times, source, 0.0, vdd, start)
    common.settled(times, target, circuit.output(0) * vdd, vdd, start)
    common.settled(times, load, (1 - circuit.output(0)) * vdd, vdd, start)

    delays = {}
    parts = dict.fromkeys(PARTS, 0.0)
    for phase, state in zip(moving, (1, 0)):
        into = "rise" if state else "fall"
        out = "rise" if circuit.output(state) else "fall"
        middle = common.edge(times, source, vdd, into, phase)
        crossed = common.crossing(times, target, 0.5 * vdd, out, phase, phase.begin)
        delays[out] = crossed - middle
        common.settled(times, source, state * vdd, vdd, phase)
        common.settled(times, target, circuit.output(state) * vdd, vdd, phase)
        common.settled(times, load, (1 - circuit.output(state)) * vdd, vdd, phase)
        for part in PARTS:
            before, after = (low[part], high[part]) if state else (high[part], low[part])
            trigger = middle if part == "driver" else crossed
            parts[part] += common.energy(times, currents[part], vdd, phase, trigger, before, after) / len(moving)
    return Result(delays, parts)


def measure_cell(name, folder, vdd):
    """Result of each input of one cell, from its two wrdata files."""
    folder = pathlib.Path(folder)
    waves = measure.read_waves(folder / f"{name}.txt")
    held = measure.read_waves(folder / f"{name}.high.txt")
    results = {}
    for circuit in circuits(name):
        try:
            results[circuit.pin] = measure_circuit(circuit, waves, held, vdd)
        except (common.BenchError, measure.MeasureError) as error:
            raise common.BenchError(f"{folder / name}.txt: {name} {circuit.pin}: {error}") from None
    return results


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def slowest_input(results):
    """Input with the greatest mean of its two edge delays."""
    return common.greatest({pin: result.delay for pin, result in results.items()})


def losing_part(mine, theirs):
    """Part whose energy exceeds the kit side's by the most."""
    return common.greatest({part: mine.parts[part] - theirs.parts[part] for part in PARTS})


@dataclass(frozen=True)
class Comparison:
    """A DML cell against its kit cell, both at the DML cell's slowest input."""
    cell: str
    pin: str
    mine: Result
    theirs: Result

    @property
    def ratio(self):
        return common.ratio(self.mine.energy, self.theirs.energy)

    def delay_ratio(self, edge):
        return common.ratio(self.mine.delays[edge], self.theirs.delays[edge])


def compare(name, mine, theirs):
    pin = slowest_input(mine)
    return Comparison(name, pin, mine[pin], theirs[pin])


def input_figures(name, results):
    """Energy and delays of each input; a delay is named by the edge of Y."""
    figures = []
    for pin, result in results.items():
        stem = f"{name}_{pin.lower()}"
        figures.append((f"{stem}_energy_fj", result.energy / FEMTO))
        figures += [(f"{stem}_{edge}_delay_ps", result.delays[edge] / PICO) for edge in EDGES]
    return figures


def comparison_figures(comparison):
    name = comparison.cell
    mine, theirs = comparison.mine, comparison.theirs
    figures = [
        (f"{name}_static_energy_ratio", comparison.ratio),
        (f"{name}_load_share", common.ratio(mine.parts["load"], mine.energy)),
        (f"{name}_kit_load_share", common.ratio(theirs.parts["load"], theirs.energy)),
    ]
    figures += [(f"{name}_{edge}_delay_ratio", comparison.delay_ratio(edge)) for edge in EDGES]
    figures += [(f"{name}_{part}_energy_fj", mine.parts[part] / FEMTO) for part in PARTS]
    figures += [(f"{name}_kit_{part}_energy_fj", theirs.parts[part] / FEMTO) for part in PARTS]
    return figures


def miss_note(comparison, corner):
    part = losing_part(comparison.mine, comparison.theirs)
    return (f"miss: {comparison.cell} at {corner}, static energy ratio {comparison.ratio:.4f} "
            f"at input {comparison.pin}, most energy over the kit in the {part}")


def summary(comparisons, corner):
    """Figures and notes of the comparisons; a ratio of exactly 1 is a miss."""
    figures, notes = [], []
    for comparison in comparisons:
        figures += comparison_figures(comparison)
        notes.append(f"{comparison.cell}: slowest input {comparison.pin}")
    notes += [miss_note(comparison, corner) for comparison in comparisons if comparison.ratio >= 1.0]
    figures.append(("static_energy_wins", common.wins(comparison.ratio for comparison in comparisons)))
    return figures, notes


def compute(folder, vdd, corner):
    results = {name: measure_cell(name, folder, vdd) for name in COMPARED}
    figures = []
    for name in COMPARED:
        figures += input_figures(name, results[name])

    comparisons = [compare(name, results[name], results[cells.cell(name).kit_cell]) for name in cells.ORDER_ONE]
    found, notes = summary(comparisons, corner)
    return figures + found, notes


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def corner_name():
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise common.BenchError("SIGNOFF_CORNER is not set; run the bench through signoff")
    return corner


def post():
    return common.post(lambda: compute(common.run_folder(), common.supply_voltage(), corner_name()))


def main(argv):
    if argv == ["deck"]:
        sys.stdout.write(deck())
        return 0
    if argv == ["post"]:
        return post()
    print("usage: python -m tumol.bench.versus_kit deck|post", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
