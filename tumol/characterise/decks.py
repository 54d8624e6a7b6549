# ==========================================================================
# decks.py    ngspice decks of the characteriser and their measurements
# ==========================================================================

import pathlib
from dataclasses import dataclass

from . import grid, logic, measure, spice

NANO = 1e-9
PICO = 1e-12

# Quiet time after each CLK edge, in ns
CLOCK_SETTLE_NS = 2.0

# Least number of time steps of a transient
STEPS = 200

# Probe run length per pF of load, generous for the slowest stack at ss
PROBE_NS_PER_PF = 3500.0


@dataclass(frozen=True)
class Arc:
    cell: object
    pin: str
    direction: str          # of the input: rise or fall
    state: tuple            # (name, level) of the other inputs, CLK included

    @property
    def levels(self):
        return dict(self.state)

    @property
    def output(self):
        start = 1 if self.direction == "fall" else 0
        before = logic.evaluate(self.cell.function, dict(self.levels, **{self.pin: start}))
        after = logic.evaluate(self.cell.function, dict(self.levels, **{self.pin: 1 - start}))
        if before == after:
            raise logic.LogicError(f"{self.cell.name}: {self.pin} does not move Y in {self.when}")
        return "rise" if after else "fall"

    @property
    def when(self):
        return logic.condition({name: level for name, level in self.state if name != "CLK"})

    @property
    def label(self):
        side = "".join(str(level) for _, level in self.state)
        return f"{self.pin}_{self.direction}_{side}"


def arcs(cell, pin, direction):
    """One arc for each side state of the pin."""
    return [Arc(cell, pin, direction, tuple(state.items())) for state in logic.side_states(cell, pin)]


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def _subcircuit(cell):
    return f"xdut {' '.join(cell.ports)} {cell.name}"


def _supplies(corner):
    return [f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0"]


def arc_deck(cell, corner, netlist, runs, loads=None, steps=STEPS):
    """One transient for each (arc, slew ns, load pF, stop ns), all in one process, inside the loads given."""
    vdd = corner.vdd
    pins = cell.inputs + ("CLK",)
    begin = grid.START_NS * NANO
    lines = [f"* {cell.name} arcs {corner.name}"]
    lines += spice.header(corner, netlist)
    lines += _supplies(corner)
    for pin in pins:
        lines.append(f"v_{pin} {pin} 0 pwl(0 0 {begin:g} 0)")
    lines.append(_subcircuit(cell))
    lines.append("cload Y 0 1f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (arc, slew, load, stop) in enumerate(runs):
        grid.check_point(slew, load, loads=loads or grid.LOADS)
        levels = dict(arc.levels)
        levels[arc.pin] = 0 if arc.direction == "rise" else 1
        for pin in pins:
            first = levels[pin] * vdd
            final = (1 - levels[pin] if pin == arc.pin else levels[pin]) * vdd
            lines.append(f"alter @v_{pin}[pwl] = [ 0 {first:g} {begin:g} {first:g} "
                         f"{begin + grid.ramp(slew) * NANO:.6g} {final:g} ]")
        lines += [
            f"alter cload {load * PICO:.6g}",
            f"tran {stop * NANO / steps:.6g} {stop * NANO:.6g}",
            f"wrdata point{index}.txt v({arc.pin}) v(y) i(vvdd) i(v_{arc.pin})",
            f"alter @v_{arc.pin}[pwl] = [ 0 {(1 - levels[arc.pin]) * vdd:g} {begin:g} "
            f"{(1 - levels[arc.pin]) * vdd:g} ]",
            "op",
            f"wrdata point{index}.end.txt i(vvdd)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe_runs(candidates, probe_loads=grid.PROBE_LOADS):
    """Each candidate arc at the probe slew and three loads, with generous run lengths."""
    slew = grid.SLEWS[grid.PROBE_SLEW]
    runs = []
    for arc in candidates:
        for index in probe_loads:
            load = grid.LOADS[index]
            stop = grid.START_NS + grid.ramp(slew) + 0.1 + PROBE_NS_PER_PF * (load + 0.005)
            runs.append((arc, slew, load, stop))
    return runs


def measure_arc(arc, corner, path, point):
    """Delay, output transition and internal energy of one point, and the input's charge."""
    slew, load, stop = point
    waves = measure.read_waves(path)
    times = measure.column(waves, "time", path)
    source = measure.column(waves, f"v({arc.pin})", path)
    target = measure.column(waves, "v(y)", path)
    supply = measure.column(waves, "i(vvdd)", path)
    driver = measure.column(waves, f"i(v_{arc.pin})", path)
    vdd = corner.vdd
    out = arc.output
    first, last = (0.0, vdd) if out == "rise" else (vdd, 0.0)
    try:
        measure.settled(times[:1], target[:1], first, vdd)
        measure.settled(times, target, last, vdd)
        middle = measure.crossing(times, source, 0.5 * vdd, arc.direction)
        result = {
            "delay": measure.delay(times, source, target, vdd, arc.direction, out) / NANO,
            "transition": measure.transition(times, target, vdd, out) / NANO,
            "end": (measure.crossing(times, target, (0.9 if out == "rise" else 0.1) * vdd, out) - middle) / NANO,
        }
        after = measure.column(measure.read_waves(_end_path(path)), "i(vvdd)", path)[0]
        energy = measure.supply_energy(times, supply, vdd, times[0], middle, times[-1], supply[0], after)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if out == "rise":
        energy -= load * PICO * vdd * vdd
    result["energy"] = energy / PICO
    result["charge"] = measure.pin_charge(times, driver, times[0], times[-1])
    return result


def _end_path(path):
    """Operating point written after a transient, in its final state."""
    path = pathlib.Path(path)
    return path.with_name(path.stem + ".end.txt")


def table_runs(arc, probe, slews=grid.SLEWS, loads=grid.LOADS, probe_loads=grid.PROBE_LOADS):
    """Every grid point, with a run length from the probe's output times at three loads."""
    probed = [grid.LOADS[index] for index in probe_loads]
    ends = [max(result["end"], 0.01) for result in probe]
    runs = []
    for slew in slews:
        for load in loads:
            end = _interpolate(probed, ends, load)
            stop = grid.START_NS + grid.ramp(slew) + 4 * end + 0.05
            runs.append((arc, slew, load, stop))
    return runs


def _interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


# --------------------------------------------------------------------------
# CLK, with Y held at its precharge level
# --------------------------------------------------------------------------

def clock_deck(cell, corner, netlist):
    """CLK leaves its static level and returns, once for each slew."""
    vdd = corner.vdd
    static = logic.static_level(cell) * vdd
    active = vdd - static
    lines = [f"* {cell.name} CLK {corner.name}"]
    lines += spice.header(corner, netlist)
    lines += _supplies(corner)
    for name, level in logic.clock_state(cell).items():
        lines.append(f"v_{name} {name} 0 {level * vdd:g}")
    begin = grid.START_NS * NANO
    settle = CLOCK_SETTLE_NS * NANO
    lines.append(f"vclk CLK 0 pwl(0 {static:g} {begin:g} {static:g})")
    lines.append(_subcircuit(cell))
    lines.append("cload Y 0 1f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, slew in enumerate(grid.SLEWS):
        ramp = grid.ramp(slew) * NANO
        stop = grid.START_NS * NANO + 2 * (ramp + settle)
        corners = [(0, static), (begin, static), (begin + ramp, active), (begin + ramp + settle, active),
                   (begin + 2 * ramp + settle, static)]
        lines += [
            "alter @vclk[pwl] = [ " + " ".join(f"{moment:.6g} {level:g}" for moment, level in corners) + " ]",
            f"tran {stop / STEPS:.6g} {stop:.6g}",
            f"wrdata point{index}.txt v(clk) v(y) i(vvdd) i(vclk)",
        ]
    lines += [f"alter @vclk[pwl] = [ 0 {active:g} {begin:g} {active:g} ]", "op", "wrdata active.txt i(vvdd)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_clock(cell, corner, path, slew):
    """Energy and charge of CLK's rising and falling edges at one slew."""
    waves = measure.read_waves(path)
    times = measure.column(waves, "time", path)
    clock = measure.column(waves, "v(clk)", path)
    target = measure.column(waves, "v(y)", path)
    supply = measure.column(waves, "i(vvdd)", path)
    driver = measure.column(waves, "i(vclk)", path)
    vdd = corner.vdd
    held = (1 if cell.kind == "A" else 0) * vdd
    first = "fall" if cell.kind == "A" else "rise"
    second = "rise" if first == "fall" else "fall"
    split = (grid.START_NS + grid.ramp(slew) + CLOCK_SETTLE_NS) * NANO
    result = {}
    try:
        static = supply[0]
        active = measure.column(measure.read_waves(pathlib.Path(path).with_name("active.txt")), "i(vvdd)", path)[0]
        windows = ((first, times[0], split, static, active), (second, split, times[-1], active, static))
        for direction, begin, end, before, after in windows:
            middle = measure.crossing(times, clock, 0.5 * vdd, direction, begin)
            energy = measure.supply_energy(times, supply, vdd, begin, middle, end, before, after)
            charge = measure.pin_charge(times, driver, begin, end)
            result[direction] = {"energy": energy / PICO, "charge": charge}
        if max(abs(value - held) for value in target) > 0.1 * vdd:
            raise measure.MeasureError(f"Y leaves its precharge level {held:g} V while CLK moves")
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return result


# --------------------------------------------------------------------------
# Leakage
# --------------------------------------------------------------------------

def leakage_deck(cell, corner, netlist, states):
    vdd = corner.vdd
    pins = cell.inputs + ("CLK",)
    lines = [f"* {cell.name} leakage {corner.name}"]
    lines += spice.header(corner, netlist)
    lines += _supplies(corner)
    lines += [f"v_{pin} {pin} 0 0" for pin in pins]
    lines.append(_subcircuit(cell))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states):
        logic.check_legal(cell, state)
        lines += [f"alter v_{pin} dc = {state[pin] * vdd:g}" for pin in pins]
        lines += ["op", f"wrdata state{index}.txt i(vvdd) v(y)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure_leakage(cell, corner, path, state):
    """Leakage power of one state, in W, with Y checked against the function."""
    waves = measure.read_waves(path)
    current = measure.column(waves, "i(vvdd)", path)[0]
    output = measure.column(waves, "v(y)", path)[0]
    expected = logic.evaluate(cell.function, state) * corner.vdd
    if abs(output - expected) > 0.1 * corner.vdd:
        raise measure.MeasureError(f"{path}: Y is {output:.3g} V in {logic.condition(state)}, "
                                   f"not {expected:g} V")
    return -current * corner.vdd
