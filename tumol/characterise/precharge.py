# ==========================================================================
# precharge.py    Precharge arcs of the cells in dynamic mode
# ==========================================================================

import argparse
import concurrent.futures
import json
import pathlib
import shutil
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass

from .. import cells as library
from .. import liberty as reader
from . import __main__ as static, decks, grid, liberty, logic, measure, spice

NANO      = 1e-9
PICO      = 1e-12
GENERATOR = "tumol.characterise.precharge"
OUT       = "build/dynamic"

# Names of the two CLK arcs
EVALUATING = "CLK_evaluating"
RELEASED   = "CLK_released"

# Y counts as precharged within this share of VDD of its rail
COMPLETE = 0.1

# Start and end levels of a run, within this share of VDD
SETTLED = 0.02

# Y of a contended arc can start past its 20 % point and end short of its
# 80 % point, so every transition is a ramp equivalent taken from 40 % to
# 60 % of VDD and scaled to 20 % to 80 %.  A straight ramp gives its true
# 20 % to 80 % time; arcs that start from a rail are taken the same way.
RAMP_LOW   = 0.4
RAMP_HIGH  = 0.6
RAMP_SCALE = 0.6 / (RAMP_HIGH - RAMP_LOW)


class PrechargeError(ValueError):
    pass


# --------------------------------------------------------------------------
# Levels and states
# --------------------------------------------------------------------------

def rail(cell):
    """Level that Y precharges to."""
    return 1 if cell.kind == "A" else 0


def precharge_clock(cell):
    """CLK level that turns the precharge device on."""
    return 1 - logic.static_level(cell)


def released_level(cell):
    """Data level that turns the evaluation network off: low for Type A, high for Type B."""
    level = 0 if cell.kind == "A" else 1
    if logic.evaluate(cell.function, dict.fromkeys(cell.inputs, level)) != rail(cell):
        raise logic.LogicError(f"{cell.name}: every input at {level} does not free Y")
    return level


def evaluating_states(cell):
    """Data states that hold Y away from its precharge level."""
    found = [state for state in logic.states(cell.inputs)
             if logic.evaluate(cell.function, state) != rail(cell)]
    if not found:
        raise logic.LogicError(f"{cell.name}: no data state holds Y off its precharge level")
    return found


def farthest(levels, cell, vdd):
    """The (state, V) pair whose Y lies farthest from the precharge rail; the first on a tie."""
    return static.slowest(levels, key=lambda item: abs(item[1] - rail(cell) * vdd))


# --------------------------------------------------------------------------
# Edges
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    cell: object
    name: str               # data pin, CLK_evaluating or CLK_released
    start: tuple            # (pin, level) of every data input and CLK
    moving: tuple           # pins that change level, the timed one first

    @property
    def source(self):
        return self.moving[0]

    @property
    def levels(self):
        return dict(self.start)

    @property
    def final(self):
        levels = self.levels
        for pin in self.moving:
            levels[pin] = 1 - levels[pin]
        return levels

    @property
    def direction(self):
        return "rise" if self.final[self.source] else "fall"

    @property
    def output(self):
        return "rise" if rail(self.cell) else "fall"

    @property
    def state(self):
        """Data inputs before the edge, as a when-string."""
        return logic.condition({pin: level for pin, level in self.start if pin != "CLK"})

    @property
    def contended(self):
        """Y starts at the contention level of its state, not at a rail."""
        return self.levels["CLK"] == precharge_clock(self.cell)

    @property
    def holding(self):
        """The evaluation network stays on, so Y ends at the contention level."""
        return logic.evaluate(self.cell.function, self.final) != rail(self.cell)

    @property
    def slews(self):
        return grid.CLOCK_SLEWS if self.source == "CLK" else grid.PRECHARGE_SLEWS


def _start(cell, levels):
    return tuple((pin, levels[pin]) for pin in cell.inputs + ("CLK",))


def data_edges(cell, pin):
    """The pin releasing as the last holder of the evaluation network, once for each side state."""
    edges = []
    for side in logic.side_states(cell, pin):
        levels = dict(side, CLK=precharge_clock(cell))
        levels[pin] = next(level for level in (0, 1)
                           if logic.evaluate(cell.function, dict(levels, **{pin: level})) != rail(cell))
        edges.append(Edge(cell, pin, _start(cell, levels), (pin,)))
    return edges


def clock_edges(cell, state):
    """CLK alone, and CLK with every data input, leaving an evaluating state."""
    if logic.evaluate(cell.function, state) == rail(cell):
        raise logic.LogicError(f"{cell.name}: {logic.condition(state)} does not evaluate")
    levels = dict(state, CLK=logic.static_level(cell))
    released = released_level(cell)
    moving = ("CLK",) + tuple(pin for pin in cell.inputs if levels[pin] != released)
    start = _start(cell, levels)
    return Edge(cell, EVALUATING, start, ("CLK",)), Edge(cell, RELEASED, start, moving)


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

def contention_deck(cell, corner, netlist, states):
    """Operating point of each state with CLK at its precharge level."""
    vdd = corner.vdd
    lines = [f"* {cell.name} contention {corner.name}"]
    lines += spice.header(corner, netlist)
    lines += decks._supplies(corner)
    lines.append(f"v_CLK CLK 0 {precharge_clock(cell) * vdd:g}")
    lines += [f"v_{pin} {pin} 0 0" for pin in cell.inputs]
    lines.append(decks._subcircuit(cell))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, state in enumerate(states):
        lines += [f"alter v_{pin} dc = {state[pin] * vdd:g}" for pin in cell.inputs]
        lines += ["op", f"wrdata state{index}.txt v(y)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def edge_deck(cell, corner, netlist, runs):
    """One transient for each (edge, slew ns, load pF, stop ns), all in one process."""
    vdd = corner.vdd
    pins = cell.inputs + ("CLK",)
    begin = grid.START_NS * NANO
    lines = [f"* {cell.name} precharge arcs {corner.name}"]
    lines += spice.header(corner, netlist)
    lines += decks._supplies(corner)
    lines += [f"v_{pin} {pin} 0 pwl(0 0 {begin:g} 0)" for pin in pins]
    lines.append(decks._subcircuit(cell))
    lines.append("cload Y 0 1f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (edge, slew, load, stop) in enumerate(runs):
        grid.check_point(slew, load, edge.slews, grid.PRECHARGE_LOADS)
        first, final = edge.levels, edge.final
        end = begin + grid.ramp(slew) * NANO
        for pin in pins:
            lines.append(f"alter @v_{pin}[pwl] = [ 0 {first[pin] * vdd:g} {begin:g} {first[pin] * vdd:g} "
                         f"{end:.6g} {final[pin] * vdd:g} ]")
        lines += [
            f"alter cload {load * PICO:.6g}",
            f"tran {stop * NANO / decks.STEPS:.6g} {stop * NANO:.6g}",
            f"wrdata point{index}.txt v({edge.source}) v(y)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Measurements
# --------------------------------------------------------------------------

def precharge_crossing(times, values, vdd, direction, begin):
    """Y's 50 % point in the precharge direction after the edge starts, or None.

    Y already past 50 % when the edge starts has no crossing, so that a dip
    and return from the input's coupling is never timed.  A later crossing
    back to the evaluated side fails the run.
    """
    level = 0.5 * vdd
    sign = 1 if direction == "rise" else -1
    if sign * (measure.value_at(times, values, begin) - level) >= 0:
        return None
    try:
        moment = measure.crossing(times, values, level, direction, begin)
    except measure.MeasureError:
        return None
    back = "fall" if direction == "rise" else "rise"
    try:
        again = measure.crossing(times, values, level, back, moment)
    except measure.MeasureError:
        return moment
    raise measure.MeasureError(f"Y crosses 50 % back to its evaluated side at {again:.4g} s")


def ramp_transition(times, values, vdd, direction, begin):
    """Ramp-equivalent 20 % to 80 % time of Y's move through 40 % to 60 % after begin."""
    near, far = (RAMP_LOW, RAMP_HIGH) if direction == "rise" else (RAMP_HIGH, RAMP_LOW)
    sign = 1 if direction == "rise" else -1
    if sign * (measure.value_at(times, values, begin) - near * vdd) >= 0:
        raise measure.MeasureError(f"Y starts past {near * 100:.0f} % of VDD, so it has no ramp-equivalent transition")
    first = measure.crossing(times, values, near * vdd, direction, begin)
    second = measure.crossing(times, values, far * vdd, direction, first)
    return RAMP_SCALE * (second - first)


def entry(times, values, level, band, begin):
    """Last time, not before begin, at which values come within band of level.

    None where they end outside the band, begin where they never leave it
    after begin.
    """
    outside = [index for index, value in enumerate(values) if abs(value - level) > band]
    if not outside:
        return begin
    last = outside[-1]
    if last == len(values) - 1:
        return None
    edge = level + (band if values[last] > level else -band)
    share = (values[last] - edge) / (values[last] - values[last + 1])
    return max(begin, times[last] + share * (times[last + 1] - times[last]))


def measure_edge(edge, corner, path, contention):
    """Delay, transition and completion of one point, in ns; delay and transition None without a crossing.

    contention maps each data state to Y's level with CLK precharging.
    """
    waves = measure.read_waves(path)
    times = measure.column(waves, "time", path)
    source = measure.column(waves, f"v({edge.source})", path)
    target = measure.column(waves, "v(y)", path)
    vdd = corner.vdd
    begin = grid.START_NS * NANO
    precharged = rail(edge.cell) * vdd
    try:
        held = contention[edge.state]
    except KeyError:
        raise measure.MeasureError(f"{path}: no contention level of {edge.state}") from None
    first = held if edge.contended else (1 - rail(edge.cell)) * vdd
    last = held if edge.holding else precharged
    band = COMPLETE * vdd
    try:
        if abs(target[0] - first) > SETTLED * vdd:
            raise measure.MeasureError(f"Y starts at {target[0]:.4g} V, not within {SETTLED * 100:.0f} % of "
                                       f"{first:.4g} V")
        measure.settled(times, target, last, vdd, SETTLED)
        middle = measure.crossing(times, source, 0.5 * vdd, edge.direction, begin)
        moment = precharge_crossing(times, target, vdd, edge.output, begin)
        done = entry(times, target, precharged, band, begin)
        if done is not None and done <= begin:
            raise measure.MeasureError(f"Y lies within {COMPLETE * 100:.0f} % of VDD of its rail when the edge starts")
        settle = entry(times, target, last, SETTLED * vdd, begin)
        result = {"crossing": moment is not None, "delay": None, "transition": None,
                  "complete": None if done is None else (done - middle) / NANO,
                  "end": (settle - middle) / NANO}
        if moment is not None:
            result["delay"] = (moment - middle) / NANO
            result["transition"] = ramp_transition(times, target, vdd, edge.output, begin) / NANO
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return result


# --------------------------------------------------------------------------
# Jobs, each one ngspice process in its own folder
# --------------------------------------------------------------------------

def contention_job(folder, cell_name, corner, netlist):
    cell = library.cell(cell_name)
    states = evaluating_states(cell)
    spice.run(folder, contention_deck(cell, corner, netlist, states))
    levels = []
    for index, state in enumerate(states):
        path = pathlib.Path(folder) / f"state{index}.txt"
        levels.append((state, measure.column(measure.read_waves(path), "v(y)", path)[0]))
    return levels


def edge_job(folder, cell_name, corner, netlist, runs, contention):
    cell = library.cell(cell_name)
    spice.run(folder, edge_deck(cell, corner, netlist, runs))
    return [measure_edge(edge, corner, pathlib.Path(folder) / f"point{index}.txt", contention)
            for index, (edge, *_) in enumerate(runs)]


# --------------------------------------------------------------------------
# Pickers and tables
# --------------------------------------------------------------------------

def slowest_edge(candidates, probe):
    """Slowest side state at the probe point: by delay among those that cross, else by completion."""
    crossing = [edge for edge in candidates if probe[edge]["crossing"]]
    if crossing:
        return static.slowest(crossing, key=lambda edge: probe[edge]["delay"])
    return static.slowest(candidates, key=lambda edge: probe[edge]["complete"])


def table(points, slews, loads, name):
    """Slew by load rows of each figure; an arc must cross at every point or at none."""
    if len(points) != len(slews) * len(loads):
        raise PrechargeError(f"{name}: {len(points)} points for a {len(slews)} by {len(loads)} table")
    crossings = {point["crossing"] for point in points}
    if len(crossings) != 1:
        raise PrechargeError(f"{name}: Y crosses 50 % at some grid points and not at others")

    def rows(key):
        return [[points[slew * len(loads) + load][key] for load in range(len(loads))]
                for slew in range(len(slews))]
    return {"crossing": crossings.pop(), "delay": rows("delay"), "transition": rows("transition"),
            "complete": rows("complete")}


def clock_table(evaluating, released):
    """At each point the later of the CLK arcs that cross, with that arc's transition; None if neither does."""
    arcs = [arc for arc in (released, evaluating) if arc["crossing"]]
    if not arcs:
        return None
    delay = [row[:] for row in arcs[0]["delay"]]
    transition = [row[:] for row in arcs[0]["transition"]]
    for slew, row in enumerate(delay):
        for load in range(len(row)):
            pick = static.slowest(arcs, key=lambda arc: arc["delay"][slew][load])
            delay[slew][load] = pick["delay"][slew][load]
            transition[slew][load] = pick["transition"][slew][load]
    return {"delay": delay, "transition": transition}


def bound(static_cell, pin, output, slews, loads):
    """The static Liberty's delay of the pin's arc to Y's precharge edge at the same points."""
    values = reader.Table(reader.arc(static_cell, pin).one(f"cell_{output}"))
    return [[values.at(slew, load) for load in loads] for slew in slews]


# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

def static_views(root, corners, names):
    """Parsed cells of the committed static Liberty at each corner."""
    views = {}
    for corner in corners:
        path = pathlib.Path(root) / "lib" / f"tumol_{corner.name}.lib"
        found = reader.cells(reader.read(path))
        missing = [name for name in names if name not in found]
        if missing:
            raise PrechargeError(f"{path}: no cell {', '.join(missing)}")
        views[corner.name] = found
    return views


def netlists(root, names):
    paths = {}
    for name in names:
        path = pathlib.Path(root) / "build" / "extracted" / f"{name}.spice"
        if not path.exists():
            raise FileNotFoundError(f"{path}: no extracted netlist, run signoff extract")
        paths[name] = path
    return paths


def characterise(root, names, corners, workers):
    """Contention levels and the tables of every arc, with the static views they are written with."""
    grid.check_rule(grid.PRECHARGE_LOADS, kit=[load for load in grid.KIT_LOADS if load <= grid.PRECHARGE_LOADS[-1]])
    root = pathlib.Path(root)
    work = root / "build" / "characterise" / "precharge"
    views = static_views(root, corners, names)
    paths = netlists(root, names)
    pick = grid.PRECHARGE_PROBE_LOADS.index(grid.PICK_LOAD)
    results = {}

    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        # Contention levels of every evaluating state
        levels = {}
        for corner in corners:
            for name in names:
                folder = work / corner.name / name
                if folder.exists():
                    shutil.rmtree(folder)
                levels[(corner.name, name)] = pool.submit(contention_job, folder / "contention", name, corner,
                                                          paths[name])

        # Each side state and both CLK arcs at the probe slew
        probes = {}
        for corner in corners:
            for name in names:
                cell = library.cell(name)
                found = levels[(corner.name, name)].result()
                contention = {logic.condition(state): value for state, value in found}
                worst = farthest(found, cell, corner.vdd)
                candidates = [edge for pin in cell.inputs for edge in data_edges(cell, pin)]
                candidates += clock_edges(cell, worst[0])
                runs = decks.probe_runs(candidates, grid.PRECHARGE_PROBE_LOADS)
                probes[(corner.name, name)] = (worst, contention, candidates, pool.submit(
                    edge_job, work / corner.name / name / "probe", name, corner, paths[name], runs, contention))

        # One table for each arc
        tables = {}
        for (corner_name, name), (worst, contention, candidates, future) in probes.items():
            corner = next(item for item in corners if item.name == corner_name)
            cell = library.cell(name)
            found = future.result()
            count = len(grid.PRECHARGE_PROBE_LOADS)
            per_edge = {edge: found[index * count:(index + 1) * count] for index, edge in enumerate(candidates)}
            at_pick = {edge: points[pick] for edge, points in per_edge.items()}
            chosen = [slowest_edge([edge for edge in candidates if edge.name == pin], at_pick) for pin in cell.inputs]
            chosen += [edge for edge in candidates if edge.source == "CLK"]
            for edge in chosen:
                runs = decks.table_runs(edge, per_edge[edge], edge.slews, grid.PRECHARGE_LOADS,
                                        grid.PRECHARGE_PROBE_LOADS)
                tables[(corner_name, name, edge.name)] = (edge, pool.submit(
                    edge_job, work / corner_name / name / edge.name, name, corner, paths[name], runs, contention))
            results[(corner_name, name)] = {"worst": worst}

        for corner in corners:
            for name in names:
                cell = library.cell(name)
                arcs = {}
                for key in cell.inputs + (EVALUATING, RELEASED):
                    edge, future = tables[(corner.name, name, key)]
                    label = f"{corner.name} {name} {key}"
                    arcs[key] = (edge, table(future.result(), edge.slews, grid.PRECHARGE_LOADS, label))
                results[(corner.name, name)]["arcs"] = arcs
    return results, views


def figures(corner, names, results, views):
    """The JSON record of one corner; fails on a cell without any precharge arc."""
    cells = {}
    for name in names:
        cell = library.cell(name)
        found = results[(corner.name, name)]
        state, level = found["worst"]
        arcs = {}
        for key, (edge, values) in found["arcs"].items():
            arcs[key] = {
                "pin": edge.source,
                "direction": edge.direction,
                "state": edge.state,
                "crossing": values["crossing"],
                "delay": values["delay"],
                "transition": values["transition"],
                "complete": values["complete"],
                "bound": None if edge.source == "CLK" else bound(views[corner.name][name], edge.source,
                                                                 edge.output, edge.slews, grid.PRECHARGE_LOADS),
            }
        if not any(arc["crossing"] for arc in arcs.values()):
            raise PrechargeError(f"{corner.name} {name}: no precharge arc, neither CLK nor any data pin "
                                 f"takes Y through 50 %")
        cells[name] = {"kind": cell.kind, "contention_v": level, "contention_state": logic.condition(state),
                       "arcs": arcs}
    return {"corner": corner.name, "vdd": corner.vdd, "slews": list(grid.PRECHARGE_SLEWS),
            "loads": list(grid.PRECHARGE_LOADS), "clock_slews": list(grid.CLOCK_SLEWS), "cells": cells}


# --------------------------------------------------------------------------
# Liberty
# --------------------------------------------------------------------------

def _template(slews, loads):
    return f"delay_{len(slews)}x{len(loads)}"


def _timing(pin, output, delay, transition, slews):
    template = _template(slews, grid.PRECHARGE_LOADS)
    lines = ["      timing () {",
             f"        related_pin : \"{pin}\";",
             "        timing_sense : negative_unate;",
             "        timing_type : combinational;"]
    lines += liberty._table(f"cell_{output}", template, delay, 8, slews, grid.PRECHARGE_LOADS)
    lines += liberty._table(f"{output}_transition", template, transition, 8, slews, grid.PRECHARGE_LOADS)
    lines.append("      }")
    return lines


def cell_group(cell, static_cell, record):
    """Liberty group of one cell: the static view's area and pins, timing in the precharge direction only."""
    output = "rise" if rail(cell) else "fall"
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {static_cell.attributes['area']};"]
    for pin in cell.inputs + ("CLK",):
        view = static_cell.one("pin", pin)
        slews = grid.CLOCK_SLEWS if pin == "CLK" else grid.PRECHARGE_SLEWS
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;"]
        lines += [f"      {name} : {view.attributes[name]};"
                  for name in ("capacitance", "rise_capacitance", "fall_capacitance")]
        lines += [f"      max_transition : {slews[-1]:g};",
                  "    }"]

    lines += ["    pin (Y) {",
              "      direction : output;",
              f"      function : \"{static_cell.one('pin', 'Y').attributes['function']}\";",
              f"      max_capacitance : {grid.PRECHARGE_LOADS[-1]:g};"]
    arcs = record["arcs"]
    for pin in cell.inputs:
        if arcs[pin]["crossing"]:
            lines += _timing(pin, output, arcs[pin]["delay"], arcs[pin]["transition"], grid.PRECHARGE_SLEWS)
    clock = clock_table(arcs[EVALUATING], arcs[RELEASED])
    if clock:
        lines += _timing("CLK", output, clock["delay"], clock["transition"], grid.CLOCK_SLEWS)
    lines += ["    }", "  }"]
    return lines


def library_text(corner, record, views):
    lines = liberty.preamble(corner, f"tumol_precharge_{corner.name}", GENERATOR, grid.PRECHARGE_LOADS[-1],
                             grid.PRECHARGE_SLEWS[-1])
    for slews in (grid.PRECHARGE_SLEWS, grid.CLOCK_SLEWS):
        lines += [f"  lu_table_template ({_template(slews, grid.PRECHARGE_LOADS)}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 (\"{liberty._numbers(slews)}\");",
                  f"    index_2 (\"{liberty._numbers(grid.PRECHARGE_LOADS)}\");",
                  "  }"]
    for name, cell_record in record["cells"].items():
        lines += cell_group(library.cell(name), views[corner.name][name], cell_record)
    lines += ["}", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def outputs(out, corner):
    out = pathlib.Path(out)
    return out / f"tumol_precharge_{corner.name}.lib", out / f"precharge_{corner.name}.json"


def summary(record):
    lines = []
    for name, cell in record["cells"].items():
        missing = [key for key, arc in cell["arcs"].items() if not arc["crossing"]]
        lines.append(f"{record['corner']} {name}: contention {cell['contention_v']:.3f} V "
                     f"({cell['contention_state']}), no crossing: {' '.join(missing) or 'none'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every order-1 cell)")
    parser.add_argument("--corner", action="append", help="corner to run (default: every corner)")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=0, help="ngspice processes at once (default: cores)")
    arguments = parser.parse_args(argv)

    names = arguments.cells or library.ORDER_ONE
    out = pathlib.Path(arguments.root) / arguments.out
    started = time.monotonic()
    try:
        corners = spice.corners(arguments.root)
        if arguments.corner:
            unknown = set(arguments.corner) - {corner.name for corner in corners}
            if unknown:
                raise PrechargeError(f"no corner {', '.join(sorted(unknown))} in {spice.LIMITS}")
            corners = [corner for corner in corners if corner.name in arguments.corner]

        # Files of an earlier run go first, so a failed run leaves none behind
        for corner in corners:
            for path in outputs(out, corner):
                path.unlink(missing_ok=True)

        workers = arguments.jobs or static.workers_available()
        results, views = characterise(arguments.root, names, corners, workers)
        texts = {}
        for corner in corners:
            record = figures(corner, names, results, views)
            library_path, json_path = outputs(out, corner)
            texts[library_path] = library_text(corner, record, views)
            texts[json_path] = json.dumps(record, indent=1) + "\n"
            for line in summary(record):
                print(f"precharge: {line}")
        out.mkdir(parents=True, exist_ok=True)
        for path, text in texts.items():
            path.write_text(text)
            print(f"precharge: wrote {path}")
    except (spice.SpiceError, measure.MeasureError, logic.LogicError, grid.GridError, reader.LibertyError,
            PrechargeError, BrokenProcessPool, FileNotFoundError, ValueError,
            KeyError) as error:
        print(f"precharge: {error}", file=sys.stderr)
        return 1
    print(f"precharge: {len(names)} cells at {', '.join(corner.name for corner in corners)} in "
          f"{time.monotonic() - started:.0f} s on {workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
