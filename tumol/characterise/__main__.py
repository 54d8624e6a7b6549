# ==========================================================================
# __main__.py    Characterisation run: python -m tumol.characterise
# ==========================================================================

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import sys
import time

from .. import cells as library
from . import decks, grid, liberty, logic, measure, spice

DIRECTIONS = ("rise", "fall")

# Figures of a table point, each the greatest over the side states
FIGURES = ("delay", "transition", "energy", "charge")


def slowest(candidates, key):
    """The candidate with the greatest key; the first on a tie."""
    if not candidates:
        raise ValueError("no candidate to pick from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if key(candidate) > key(best):
            best = candidate
    return best


def worst_points(states):
    """Point by point, each figure at its greatest over the side states."""
    if not states or any(len(points) != len(states[0]) for points in states):
        raise ValueError(f"side states with {sorted({len(points) for points in states})} points")
    worst = []
    for index in range(len(states[0])):
        point = {}
        for figure in FIGURES:
            point[figure] = slowest(states, key=lambda points: points[index][figure])[index][figure]
        worst.append(point)
    return worst


def cell_width(root, name):
    path = pathlib.Path(root) / "build" / "lef" / f"{name}.lef"
    if not path.exists():
        raise FileNotFoundError(f"{path}: no LEF, run make layout first")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no SIZE line")
    return float(match.group(1))


# --------------------------------------------------------------------------
# Jobs, each one ngspice process in its own folder
# --------------------------------------------------------------------------

def arc_job(folder, cell_name, corner, netlist, runs):
    cell = library.cell(cell_name)
    spice.run(folder, decks.arc_deck(cell, corner, netlist, runs))
    return [decks.measure_arc(arc, corner, pathlib.Path(folder) / f"point{index}.txt", (slew, load, stop))
            for index, (arc, slew, load, stop) in enumerate(runs)]


def clock_job(folder, cell_name, corner, netlist):
    cell = library.cell(cell_name)
    spice.run(folder, decks.clock_deck(cell, corner, netlist))
    return [decks.measure_clock(cell, corner, pathlib.Path(folder) / f"point{index}.txt", slew)
            for index, slew in enumerate(grid.SLEWS)]


def leakage_job(folder, cell_name, corner, netlist):
    cell = library.cell(cell_name)
    states = logic.leakage_states(cell)
    spice.run(folder, decks.leakage_deck(cell, corner, netlist, states))
    return [(state, decks.measure_leakage(cell, corner, pathlib.Path(folder) / f"state{index}.txt", state)
             / 1e-12) for index, state in enumerate(states)]


# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

def characterise(root, names, corners, workers, log=print):
    grid.check_rule()
    root = pathlib.Path(root)
    work = root / "build" / "characterise"
    figures = {}
    started = time.monotonic()

    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        probes, clocks, leakages = {}, {}, {}
        for corner in corners:
            for name in names:
                cell = library.cell(name)
                netlist = root / "build" / "extracted" / f"{name}.spice"
                if not netlist.exists():
                    raise FileNotFoundError(f"{netlist}: no extracted netlist, run signoff extract")
                folder = work / corner.name / name
                if folder.exists():
                    shutil.rmtree(folder)
                candidates = [arc for pin in cell.inputs for direction in DIRECTIONS
                              for arc in decks.arcs(cell, pin, direction)]
                key = (corner.name, name)
                probes[key] = (candidates, pool.submit(arc_job, folder / "probe", name, corner, netlist,
                                                       decks.probe_runs(candidates)))
                clocks[key] = pool.submit(clock_job, folder / "clock", name, corner, netlist)
                leakages[key] = pool.submit(leakage_job, folder / "leakage", name, corner, netlist)

        # Every side state at every table point
        tables = {}
        for (corner_name, name), (candidates, future) in probes.items():
            corner = next(item for item in corners if item.name == corner_name)
            netlist = root / "build" / "extracted" / f"{name}.spice"
            results = future.result()
            per_arc = {arc: results[index * len(grid.PROBE_LOADS):(index + 1) * len(grid.PROBE_LOADS)]
                       for index, arc in enumerate(candidates)}
            for arc in candidates:
                folder = work / corner_name / name / arc.label
                tables.setdefault((corner_name, name, arc.pin, arc.direction), []).append(
                    (arc, pool.submit(arc_job, folder, name, corner, netlist, decks.table_runs(arc, per_arc[arc]))))

        for corner in corners:
            for name in names:
                cell = library.cell(name)
                key = (corner.name, name)
                arcs, capacitance = {}, {}
                for pin in cell.inputs:
                    for direction in DIRECTIONS:
                        states = tables[(corner.name, name, pin, direction)]
                        outputs = {arc.output for arc, _ in states}
                        if len(outputs) != 1:
                            raise ValueError(f"{name}: {pin} {direction} moves Y both ways in its side states")
                        points = worst_points([future.result() for _, future in states])
                        arcs[(pin, outputs.pop())] = points
                        index = grid.CAPACITANCE_SLEW * len(grid.LOADS) + grid.CAPACITANCE_LOAD
                        capacitance[(pin, direction)] = points[index]["charge"] / corner.vdd / 1e-12
                clock = clocks[key].result()
                for direction in DIRECTIONS:
                    capacitance[("CLK", direction)] = (clock[grid.CAPACITANCE_SLEW][direction]["charge"]
                                                       / corner.vdd / 1e-12)
                figures[key] = {
                    "arcs": arcs,
                    "capacitance": capacitance,
                    "clock": {direction: [point[direction]["energy"] for point in clock]
                              for direction in DIRECTIONS},
                    "leakage": leakages[key].result(),
                }
    log(f"characterise: {len(names)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s "
        f"on {workers} workers")
    return figures


def write(root, names, corners, figures, out):
    """Every Liberty file, written only once all of them are made."""
    texts = {}
    for corner in corners:
        groups = [liberty.cell_group(library.cell(name), cell_width(root, name), figures[(corner.name, name)])
                  for name in names]
        texts[pathlib.Path(out) / f"tumol_{corner.name}.lib"] = liberty.library(corner, groups)
    pathlib.Path(out).mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return list(texts)


def workers_available():
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.characterise")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: every order-1 cell)")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice processes at once (default: cores)")
    arguments = parser.parse_args(argv)

    names = arguments.cells or library.ORDER_ONE
    out = pathlib.Path(arguments.root) / arguments.out
    try:
        corners = spice.corners(arguments.root)

        # Files of an earlier run go first, so a failed run leaves none behind
        for corner in corners:
            (out / f"tumol_{corner.name}.lib").unlink(missing_ok=True)

        figures = characterise(arguments.root, names, corners, arguments.jobs or workers_available())
        for path in write(arguments.root, names, corners, figures, out):
            print(f"characterise: wrote {path}")
    except (spice.SpiceError, measure.MeasureError, logic.LogicError, grid.GridError,
            concurrent.futures.process.BrokenProcessPool, FileNotFoundError, ValueError, KeyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
