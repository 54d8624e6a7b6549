# ==========================================================================
# side_check.py    Every side state against the static tables
# ==========================================================================

import argparse
import concurrent.futures
import pathlib
import sys
from concurrent.futures.process import BrokenProcessPool

from .. import cells as library
from .. import liberty as reader
from . import __main__ as static, decks, grid, logic, measure, spice

# Points of the check: the two least loads at the two slowest input slews
# that the block reads
SLEWS = (0.6408, 1.263)
LOADS = grid.LOADS[:2]

# Bar of each table against the slowest side state
SHARE    = 0.05
FLOOR_NS = 0.002

# Run after the input ramp, long enough for the slow corner's edges, and
# five times the characteriser's time steps
SETTLE_NS = 3.0
STEPS     = 5 * decks.STEPS

ROW = "characterise:side_states"

FIGURES = ("delay", "transition")


class CheckError(ValueError):
    pass


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def within(table, simulated, share=SHARE, floor=FLOOR_NS):
    """Table value within share of ngspice's or within floor ns of it."""
    return abs(table - simulated) <= max(share * abs(simulated), floor)


def table_name(figure, output):
    return f"cell_{output}" if figure == "delay" else f"{output}_transition"


def slowest_state(results, figure):
    """(arc, value) of the side state with the greatest figure."""
    return static.slowest(results, key=lambda item: item[1][figure])


def rows(cell_name, corner_name, pin, direction, results, timing):
    """One row for each table figure and point: the slowest state against the table.

    results holds (arc, point) pairs with point the measurement at (slew,
    load), keyed by (slew, load).
    """
    found = []
    outputs = {arc.output for arc, _ in results}
    if len(outputs) != 1:
        raise CheckError(f"{cell_name}: {pin} {direction} moves Y both ways in its side states")
    output = outputs.pop()
    for figure in FIGURES:
        name = table_name(figure, output)
        try:
            table = reader.Table(timing.one(name))
        except reader.LibertyError as error:
            raise CheckError(f"{corner_name} {cell_name} {pin}: {name}: {error}") from None
        for slew in SLEWS:
            for load in LOADS:
                points = [(arc, point[(slew, load)]) for arc, point in results]
                arc, point = slowest_state(points, figure)
                value = table.at(slew, load)
                found.append({
                    "corner": corner_name, "cell": cell_name, "pin": pin, "direction": direction,
                    "table": name, "slew": slew, "load": load, "state": arc.when,
                    "ngspice": point[figure], "liberty": value,
                    "within": within(value, point[figure]),
                })
    return found


def pending_problem(misses, text):
    """A miss without its row in signoff/pending, or the row kept with nothing missed."""
    listed = ROW in {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}
    if misses and not listed:
        return f"{len(misses)} table points miss the bar and signoff/pending has no row {ROW}"
    if not misses and listed:
        return f"signoff/pending keeps {ROW}, but every table point is within the bar"
    return None


# --------------------------------------------------------------------------
# Runs, one ngspice process for each cell and corner
# --------------------------------------------------------------------------

def runs(arcs):
    return [(arc, slew, load, grid.START_NS + grid.ramp(slew) + SETTLE_NS)
            for arc in arcs for slew in SLEWS for load in LOADS]


def cell_job(folder, cell_name, corner, netlist):
    """Every side state of every arc at the check's points."""
    cell = library.cell(cell_name)
    arcs = [arc for pin in cell.inputs for direction in static.DIRECTIONS for arc in decks.arcs(cell, pin, direction)]
    planned = runs(arcs)
    spice.run(folder, decks.arc_deck(cell, corner, netlist, planned, steps=STEPS))
    results = {}
    for index, (arc, slew, load, stop) in enumerate(planned):
        point = decks.measure_arc(arc, corner, pathlib.Path(folder) / f"point{index}.txt", (slew, load, stop))
        results.setdefault(arc, {})[(slew, load)] = point
    return results


def check(root, names, corners, workers, out, lib_dir="lib"):
    root = pathlib.Path(root)
    views = {}
    for corner in corners:
        path = root / lib_dir / f"tumol_{corner.name}.lib"
        views[corner.name] = reader.cells(reader.read(path))
        missing = [name for name in names if name not in views[corner.name]]
        if missing:
            raise CheckError(f"{path}: no cell {', '.join(missing)}")
    for name in names:
        netlist = root / "build" / "extracted" / f"{name}.spice"
        if not netlist.exists():
            raise FileNotFoundError(f"{netlist}: no extracted netlist, run make extract")

    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = {(corner.name, name): pool.submit(cell_job, pathlib.Path(out) / corner.name / name, name, corner,
                                                 root / "build" / "extracted" / f"{name}.spice")
                for corner in corners for name in names}
        found = []
        for (corner_name, name), job in jobs.items():
            cell = library.cell(name)
            results = job.result()
            for pin in cell.inputs:
                timing = reader.arc(views[corner_name][name], pin)
                for direction in static.DIRECTIONS:
                    states = [(arc, points) for arc, points in results.items()
                              if arc.pin == pin and arc.direction == direction]
                    if not states:
                        raise CheckError(f"{corner_name} {name}: no side state of {pin} {direction}")
                    found += rows(name, corner_name, pin, direction, states, timing)
    return found


def line(row):
    error = (row["liberty"] - row["ngspice"]) / row["ngspice"] * 100 if row["ngspice"] else float("nan")
    return (f"{row['corner']:16} {row['cell']:15} {row['pin']:3} {row['direction']:4} {row['table']:16} "
            f"{row['slew']:6.4f} {row['load'] * 1000:5.1f} {row['state']:12} {row['ngspice'] * 1000:8.1f} "
            f"{row['liberty'] * 1000:8.1f} {error:+7.2f}  {'pass' if row['within'] else 'MISS'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.characterise.side_check")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every order-1 cell)")
    parser.add_argument("--root", default=".")
    parser.add_argument("--jobs", type=int, default=0, help="ngspice processes at once (default: cores)")
    parser.add_argument("--lib-dir", default="lib", help="folder of the Liberty files, under the root")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/side_check")
    arguments = parser.parse_args(argv)

    names = arguments.cells or list(library.ORDER_ONE)
    root = pathlib.Path(arguments.root)
    out = root / arguments.out
    try:
        pending = root / arguments.pending
        if not pending.is_file():
            raise CheckError(f"{pending} is missing")
        found = check(root, names, spice.corners(root), arguments.jobs or static.workers_available(), out,
                      arguments.lib_dir)
    except (spice.SpiceError, measure.MeasureError, logic.LogicError, grid.GridError, reader.LibertyError,
            CheckError, BrokenProcessPool, FileNotFoundError, ValueError,
            KeyError) as error:
        print(f"side_check: {error}", file=sys.stderr)
        return 1

    header = (f"{'corner':16} {'cell':15} {'pin':3} {'edge':4} {'table':16} {'slew':6} {'fF':>5} "
              f"{'state':12} {'ngspice':>8} {'liberty':>8} {'error %':>7}")
    report = [header] + [line(row) for row in found]
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text("\n".join(report) + "\n")
    misses = [row for row in found if not row["within"]]
    for row in misses:
        print(f"side_check: miss: {line(row)}")
    print(f"side_check: {len(found) - len(misses)} of {len(found)} table points within {SHARE:.0%} or "
          f"{FLOOR_NS * 1000:g} ps of the slowest side state, times in ps, report {out / 'report.txt'}")
    problem = pending_problem(misses, pending.read_text())
    if problem:
        print(f"side_check: FAIL: {problem}", file=sys.stderr)
        return 1
    if misses:
        print(f"side_check: the misses stand in signoff/pending as {ROW}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
