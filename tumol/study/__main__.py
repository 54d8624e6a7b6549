# ==========================================================================
# __main__.py    Sizing study run: sweep, choice and record
# ==========================================================================

import argparse
import concurrent.futures
import datetime
import json
import os
import pathlib
import subprocess
import sys
import time

from .. import cells as library
from ..characterise import spice
from . import StudyError, cellbench, chains, choice, loads, points

GENERATOR = "tumol.study"
RECORD = points.STUDY / "study.json"
NARROWED = 0.5


def workers_available():
    return len(os.sched_getaffinity(0))


# --------------------------------------------------------------------------
# Jobs, one process each
# --------------------------------------------------------------------------

def _draw(point_name, cell, root):
    return str(points.draw_and_extract(points.parse(point_name), cell, root))


def _versus_kit(point_name, corner, folder, root):
    return cellbench.versus_kit(points.parse(point_name), corner, folder, root)


def _contention(point_name, corner, cell, folder, root):
    return cellbench.contention(points.parse(point_name), corner, cell, folder, root)


def _stage(point_name, corner, cell, table, folder, root):
    return loads.stage(points.parse(point_name), corner, cell, table, folder, root)


def _chain(pairing, point_name, corner, folder, root):
    return chains.run(pairing, points.parse(point_name), corner, folder, root, kit=False)


def _kit_chain(pairing, corner, folder, root):
    return chains.kit_run(pairing, corner, folder, root)


def _gather(pool, jobs, what):
    """Results of submitted jobs by key; the first failure stops the study."""
    found = {}
    for key, future in jobs.items():
        try:
            found[key] = future.result()
        except (StudyError, spice.SpiceError, OSError, ValueError) as problem:
            raise StudyError(f"{what} {' '.join(map(str, key))}: {problem}") from None
    return found


# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------

def sweep(root, workers, grid=None):
    root = pathlib.Path(root).resolve()
    grid = grid or points.grid()
    corners = spice.corners(root)
    runs = root / points.STUDY / "runs"
    names = library.ORDER_ONE
    record = {"points": [point.name for point in grid],
              "widths": {point.name: {"nmos_nm": point.nmos, "pmos_nm": point.pmos} for point in grid},
              "corners": {corner.name: corner.vdd for corner in corners}}

    # Loads of the routed block, and the loads that each stage drives
    record["block_loads"] = {corner.name: loads.block_loads(corner, root) for corner in corners}
    # A load falls when its DML sinks narrow, so the table reaches down to
    # half the least routed load.
    every = [item["load_ff"] for found in record["block_loads"].values() for item in found]
    table = loads.table_loads(every + [NARROWED * min(every)])
    record["table_loads_ff"] = table

    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        for point in grid:
            points.write_schematics(point, root)
        drawn = {(point.name, cell): pool.submit(_draw, point.name, cell, root) for point in grid for cell in names}
        _gather(pool, drawn, "draw")

        versus, contention, stages, chained, kit = {}, {}, {}, {}, {}
        for corner in corners:
            for point in grid:
                base = runs / corner.name / point.name
                versus[(corner.name, point.name)] = pool.submit(_versus_kit, point.name, corner,
                                                                base / "versus_kit", root)
                for cell in names:
                    contention[(corner.name, point.name, cell)] = pool.submit(
                        _contention, point.name, corner, cell, base / "contention" / cell, root)
                    stages[(corner.name, point.name, cell)] = pool.submit(
                        _stage, point.name, corner, cell, table, base / "stage" / cell, root)
                for pairing in chains.PAIRINGS:
                    chained[(corner.name, point.name, pairing)] = pool.submit(
                        _chain, pairing, point.name, corner, base / "chain" / pairing, root)
            for pairing in chains.PAIRINGS:
                kit[(corner.name, pairing)] = pool.submit(_kit_chain, pairing, corner,
                                                          runs / corner.name / "kit" / pairing, root)

        for key, value in _gather(pool, versus, "versus_kit").items():
            record.setdefault("versus_kit", {}).setdefault(key[0], {})[key[1]] = value
        for key, value in _gather(pool, contention, "contention").items():
            record.setdefault("contention", {}).setdefault(key[0], {}).setdefault(key[1], {})[key[2]] = value
        for key, value in _gather(pool, stages, "stage").items():
            record.setdefault("stages", {}).setdefault(key[0], {}).setdefault(key[1], {})[key[2]] = value
        for key, value in _gather(pool, chained, "chain").items():
            record.setdefault("chains", {}).setdefault(key[0], {}).setdefault(key[1], {})[key[2]] = value
        for key, value in _gather(pool, kit, "kit chain").items():
            record.setdefault("kit_chains", {}).setdefault(key[0], {})[key[1]] = value
    return record


def areas(root, grid):
    """Cell width of every cell at every point, from its LEF."""
    found = {}
    for point in grid:
        for cell in library.ORDER_ONE:
            path = points.folder(point, root) / "build" / "lef" / f"{cell}.lef"
            if not path.is_file():
                raise StudyError(f"{path}: no LEF of {cell} at {point.name}")
            for line in path.read_text().splitlines():
                words = line.split()
                if words[:1] == ["SIZE"]:
                    found.setdefault(point.name, {})[cell] = {"width_um": float(words[1]),
                                                              "height_um": float(words[3])}
                    break
            else:
                raise StudyError(f"{path}: no SIZE line")
    return found


def commit(root):
    """Commit of the sources, marked where the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    name = head.stdout.strip() or "unknown"
    return f"{name} with uncommitted changes" if status.stdout.strip() else name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.study")
    parser.add_argument("--root", default=".")
    parser.add_argument("--jobs", type=int, default=0, help="processes at once (default: cores)")
    parser.add_argument("--json", default=str(RECORD))
    arguments = parser.parse_args(argv)
    workers = arguments.jobs or workers_available()
    began = time.time()
    source = commit(arguments.root)
    try:
        grid = points.grid()
        record = sweep(arguments.root, workers, grid)
        record["areas"] = areas(arguments.root, grid)
        record["choice"] = choice.from_record(record, arguments.root)
    except StudyError as problem:
        print(f"tumol.study: {problem}", file=sys.stderr)
        return 1
    record["run"] = {"commit": source, "date": datetime.date.today().isoformat(),
                     "workers": workers, "seconds": round(time.time() - began, 1)}
    path = pathlib.Path(arguments.json)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(choice.summary(record["choice"]))
    print(f"tumol.study: record in {path}, {record['run']['seconds']:.0f} s on {workers} processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
