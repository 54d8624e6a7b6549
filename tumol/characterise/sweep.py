# ==========================================================================
# sweep.py    Fine load sweeps against linear interpolation
# ==========================================================================

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys
import time

from .. import cells as library
from . import __main__ as static, decks, grid, logic, measure, spice

OUT = "build/grid/sweep.json"

SHARE    = grid.RULE_SHARE
FLOOR_NS = grid.RULE_FLOOR_NS

# Sweep loads in pF, geometric
LOW   = 0.0005
HIGH  = 0.06
STEP  = 1.05

FIGURES = ("delay", "transition")


class SweepError(ValueError):
    pass


# --------------------------------------------------------------------------
# Intervals
# --------------------------------------------------------------------------

def sweep_loads(low=LOW, high=HIGH, step=STEP, extra=()):
    """Geometric loads from low to high, both included, with the extra loads that lie between."""
    if not 0 < low < high or step <= 1:
        raise SweepError(f"no sweep from {low:g} to {high:g} pF in steps of {step:g}")
    count = math.ceil(math.log(high / low) / math.log(step))
    found = {float(f"{low * (high / low) ** (index / count):.6g}") for index in range(count + 1)}
    found |= {load for load in extra if low <= load <= high}
    return sorted(found)


def within(simulated, estimate, share=SHARE, floor=FLOOR_NS):
    return abs(estimate - simulated) <= max(share * abs(simulated), floor)


def _checked(loads, values):
    if len(loads) != len(values) or len(loads) < 2:
        raise SweepError(f"{len(loads)} loads against {len(values)} values")
    for load, value in zip(loads, values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"value {value!r} at {load:g} pF is not a number")
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise SweepError("sweep loads do not rise")


def holds(loads, values, first, last):
    """Linear interpolation from point first to point last stays within the bar at every point between."""
    slope = (values[last] - values[first]) / (loads[last] - loads[first])
    return all(within(values[index], values[first] + slope * (loads[index] - loads[first]))
               for index in range(first + 1, last))


def reach(loads, values, first):
    """Index of the farthest point whose interval from first holds, and every nearer one too."""
    _checked(loads, values)
    last = first + 1
    while last + 1 < len(loads) and holds(loads, values, first, last + 1):
        last += 1
    return last


def spans(loads, values, low, high):
    """Ratio and width of the widest holding interval from each sweep point in low to high."""
    _checked(loads, values)
    found = []
    for first, load in enumerate(loads):
        if not low <= load <= high or first == len(loads) - 1:
            continue
        last = reach(loads, values, first)
        found.append({"from": load, "to": loads[last], "ratio": loads[last] / load,
                      "width": loads[last] - load, "open": last == len(loads) - 1})
    if not found:
        raise SweepError(f"no sweep point between {low:g} and {high:g} pF")
    return found


def narrowest(found, key):
    """The span with the least key; the first on a tie."""
    if not found:
        raise SweepError("no span to pick from")
    best = found[0]
    for item in found[1:]:
        if item[key] < best[key]:
            best = item
    return best


def excess(simulated, estimate, share=SHARE, floor=FLOOR_NS):
    """Error of an estimate as a share of the bar; above 1 misses it."""
    return abs(estimate - simulated) / max(share * abs(simulated), floor)


def grid_errors(points, loads, values, low, high):
    """Worst excess over the sweep loads within low to high of linear interpolation between the points.

    Loads below the first point or above the last are extrapolated from the
    nearest interval, as OpenSTA does.
    """
    _checked(loads, values)
    missing = [point for point in points if point not in loads]
    if missing:
        raise SweepError(f"grid points {missing} are not sweep loads")
    if len(points) < 2 or any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise SweepError(f"grid {points} does not rise through two points or more")
    at = {load: value for load, value in zip(loads, values)}
    worst = None
    for load, value in zip(loads, values):
        if not low <= load <= high:
            continue
        right = next((index for index, point in enumerate(points) if point >= load), len(points) - 1)
        right = min(max(right, 1), len(points) - 1)
        first, second = points[right - 1], points[right]
        estimate = at[first] + (at[second] - at[first]) * (load - first) / (second - first)
        found = {"load": load, "simulated": value, "estimate": estimate, "excess": excess(value, estimate)}
        if worst is None or found["excess"] > worst["excess"]:
            worst = found
    if worst is None:
        raise SweepError(f"no sweep load between {low:g} and {high:g} pF")
    return worst


# --------------------------------------------------------------------------
# Runs, the characteriser's decks at the sweep loads
# --------------------------------------------------------------------------

def pick_arc(folder, cell_name, corner, netlist, direction, pin):
    """The side state slowest at the probe point, with its probe results."""
    cell = library.cell(cell_name)
    candidates = decks.arcs(cell, pin, direction)
    results = static.arc_job(folder, cell_name, corner, netlist, decks.probe_runs(candidates))
    count = len(grid.PROBE_LOADS)
    per_arc = {arc: results[index * count:(index + 1) * count] for index, arc in enumerate(candidates)}
    pick = grid.PROBE_LOADS.index(grid.PICK_LOAD)
    arc = static.slowest(candidates, key=lambda item: per_arc[item][pick]["delay"])
    return arc, per_arc[arc]


def sweep_job(folder, cell_name, corner, netlist, pin, direction, slews, loads):
    arc, probe = pick_arc(pathlib.Path(folder) / "probe", cell_name, corner, netlist, direction, pin)
    probed = [grid.LOADS[index] for index in grid.PROBE_LOADS]
    ends = [max(result["end"], 0.01) for result in probe]
    found = {}
    for number, slew in enumerate(slews):
        runs = [(arc, slew, load, grid.START_NS + grid.ramp(slew) + 4 * decks._interpolate(probed, ends, load)
                 + 0.05) for load in loads]
        where = pathlib.Path(folder) / f"slew{number}"
        spice.run(where, decks.arc_deck(arc.cell, corner, netlist, runs, loads))
        points = [decks.measure_arc(arc, corner, where / f"point{index}.txt", (slew, load, stop))
                  for index, (_, slew, load, stop) in enumerate(runs)]
        found[slew] = {figure: [point[figure] for point in points] for figure in FIGURES}
    return {"state": arc.when, "output": arc.output, "slews": found}


def run(root, corners, arcs, slews, loads, workers):
    root = pathlib.Path(root)
    work = root / "build" / "grid" / "sweep"
    records = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = []
        for corner in corners:
            for cell_name, pin, direction in arcs:
                netlist = root / "build" / "extracted" / f"{cell_name}.spice"
                if not netlist.exists():
                    raise FileNotFoundError(f"{netlist}: no extracted netlist, run make extract")
                folder = work / corner.name / f"{cell_name}_{pin}_{direction}"
                jobs.append(((corner, cell_name, pin, direction), pool.submit(
                    sweep_job, folder, cell_name, corner, netlist, pin, direction, slews, loads)))
        for (corner, cell_name, pin, direction), future in jobs:
            result = future.result()
            for slew, values in result["slews"].items():
                records.append({"corner": corner.name, "cell": cell_name, "pin": pin, "direction": direction,
                                "output": result["output"], "state": result["state"], "slew": slew,
                                **values})
    return records


# --------------------------------------------------------------------------
# Summary
# --------------------------------------------------------------------------

def summary(records, loads, low, high):
    """Narrowest holding ratio and width of each record over starts within low to high.

    A span that reaches the sweep's last load is only a lower bound, so it
    takes no part; a record whose every span does has None.
    """
    rows = []
    for record in records:
        for figure in FIGURES:
            found = [item for item in spans(loads, record[figure], low, high) if not item["open"]]
            row = {key: record[key] for key in ("corner", "cell", "pin", "direction", "slew")}
            row.update({"figure": figure, "ratio": None, "ratio_from": None, "width": None, "width_from": None})
            if found:
                ratio, width = narrowest(found, "ratio"), narrowest(found, "width")
                row.update({"ratio": ratio["ratio"], "ratio_from": ratio["from"],
                            "width": width["width"], "width_from": width["from"]})
            rows.append(row)
    return rows


def parse_arc(text):
    words = text.split(":")
    if len(words) != 3 or words[2] not in ("rise", "fall"):
        raise SweepError(f"arc '{text}' is not CELL:PIN:rise or CELL:PIN:fall")
    cell = library.cell(words[0])
    if words[1] not in cell.inputs:
        raise SweepError(f"{words[0]} has no data input {words[1]}")
    return tuple(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.characterise.sweep")
    parser.add_argument("arcs", nargs="+", help="CELL:PIN:rise|fall, the direction of the input")
    parser.add_argument("--slew", type=float, action="append", help="input slew in ns, a grid slew")
    parser.add_argument("--low", type=float, default=LOW, help="least sweep load, pF")
    parser.add_argument("--high", type=float, default=HIGH, help="greatest sweep load, pF")
    parser.add_argument("--step", type=float, default=STEP, help="ratio of neighbouring sweep loads")
    parser.add_argument("--range", type=float, nargs=2, default=(0.00079, 0.0201),
                        help="loads in pF whose intervals are summarised")
    parser.add_argument("--point", type=float, action="append", default=[],
                        help="a further load in pF to sweep, such as a candidate grid point")
    parser.add_argument("--root", default=".")
    parser.add_argument("--json", default=OUT)
    parser.add_argument("--jobs", type=int, default=0, help="ngspice processes at once (default: cores)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        arcs = [parse_arc(text) for text in arguments.arcs]
        slews = arguments.slew or [grid.SLEWS[1], grid.SLEWS[4]]
        for slew in slews:
            grid.check_point(slew, grid.LOADS[0])
        loads = sweep_loads(arguments.low, arguments.high, arguments.step,
                            list(grid.LOADS) + list(arguments.range) + arguments.point)
        corners = spice.corners(arguments.root)
        records = run(arguments.root, corners, arcs, slews, loads, arguments.jobs or static.workers_available())
        rows = summary(records, loads, *arguments.range)
        points = [load for load in grid.LOADS if load in loads]
        for record in records:
            for figure in FIGURES:
                record[f"{figure}_grid"] = grid_errors(points, loads, record[figure], *arguments.range)
    except (spice.SpiceError, measure.MeasureError, logic.LogicError, grid.GridError, SweepError,
            concurrent.futures.process.BrokenProcessPool, FileNotFoundError, KeyError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(arguments.root) / arguments.json
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"loads": loads, "range": list(arguments.range), "records": records,
                               "summary": rows}, indent=1) + "\n")
    for row in rows:
        words = (f"{row['corner']:16s} {row['cell']:15s} {row['pin']:3s} {row['direction']:4s} "
                 f"slew {row['slew']:<6g} {row['figure']:10s}")
        if row["ratio"] is None:
            print(f"sweep: {words} holds to {loads[-1] * 1e3:.1f} fF from every start")
            continue
        print(f"sweep: {words} ratio {row['ratio']:5.2f} from {row['ratio_from'] * 1e3:6.2f} fF, "
              f"width {row['width'] * 1e3:6.2f} fF from {row['width_from'] * 1e3:6.2f} fF")
    for record in records:
        for figure in FIGURES:
            worst = record[f"{figure}_grid"]
            print(f"sweep: {record['corner']:16s} {record['cell']:15s} {record['pin']:3s} {record['direction']:4s} "
                  f"slew {record['slew']:<6g} {figure:10s} grid worst {worst['excess']:5.2f} of the bar at "
                  f"{worst['load'] * 1e3:6.2f} fF ({worst['estimate']:.4f} against {worst['simulated']:.4f} ns)")
    print(f"sweep: wrote {out}, {len(records)} sweeps in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
