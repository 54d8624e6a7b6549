# ==========================================================================
# choice.py    Choice of the _1 width and the load limit
# ==========================================================================

import bisect
import math
import numbers
import pathlib
import sys

from .. import cells as library
from . import StudyError, cellbench, points

REPO    = pathlib.Path(__file__).resolve().parents[2]
REPORTS = pathlib.Path("block") / "build"
ARCS    = pathlib.Path("build") / "dynamic"

KIT = points.KIT_POINT.name

WINS_NEEDED = 5

# A stage table is extended past its ends by this share of the end load
TABLE_MARGIN = 0.10

# Objectives closer than this are a tie
TIE = 1e-9

# Figures of phases.figures that the paths must give back
CHECKED = ("high_need", "low_need", "period_50")
CHECK_NS = 1e-9

# CLK arcs are not in the stage tables. A precharge stage governed by CLK
# keeps its timing at every width; the precharge device does not change size.
CLOCK_PIN = "CLK"

EVALUATE  = "evaluate_ns"
RELEASE   = "release_ns"
PRECHARGE = "precharged_ns"


def _phases():
    """block/phases.py, which lives outside the package."""
    folder = str(REPO / "block")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    try:
        import phases
    except ImportError as error:
        raise StudyError(f"{folder}/phases.py cannot be imported: {error}") from None
    return phases


def _corner_name(corner):
    return getattr(corner, "name", corner)


def _point(point):
    if isinstance(point, points.Point):
        return point
    return points.parse(point)


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise StudyError(f"{what}: {value!r} is not a number")
    return float(value)


# --------------------------------------------------------------------------
# Block loads
# --------------------------------------------------------------------------

def index_loads(loads, where="block loads"):
    """Block load records by instance, each checked for its fields."""
    if not isinstance(loads, list) or not loads:
        raise StudyError(f"{where}: no load record")
    found = {}
    for record in loads:
        if not isinstance(record, dict):
            raise StudyError(f"{where}: record {record!r} is not a mapping")
        for key in ("instance", "cell", "sinks", "load_ff"):
            if key not in record:
                raise StudyError(f"{where}: record {record.get('instance', '?')} has no '{key}'")
        instance = record["instance"]
        if instance in found:
            raise StudyError(f"{where}: {instance} is listed twice")
        if _number(record["load_ff"], f"{where}: {instance} load_ff") <= 0:
            raise StudyError(f"{where}: {instance} has a load of {record['load_ff']} fF")
        if not isinstance(record["sinks"], list):
            raise StudyError(f"{where}: sinks of {instance} are not a list")
        for sink in record["sinks"]:
            if not isinstance(sink, (list, tuple)) or len(sink) != 4:
                raise StudyError(f"{where}: sink {sink!r} of {instance} is not [instance, pin, cell, pin_ff]")
            _number(sink[3], f"{where}: sink {sink[0]}/{sink[1]} of {instance}")
        found[instance] = record
    return found


def drivers(loads):
    """DML instance that drives each (instance, pin) sink."""
    found = {}
    for instance, record in loads.items():
        for sink, pin, _, _ in record["sinks"]:
            found[(sink, pin)] = instance
    return found


def deciding_loads(by_corner):
    """Load compared with the limit: the greatest over the corners, because
    one drive of an instance serves every corner."""
    found = {}
    instances = None
    for corner, loads in by_corner.items():
        names = set(loads)
        if instances is not None and names != instances:
            raise StudyError(f"{corner}: DML instances {sorted(names ^ instances)} differ from the other corner's")
        instances = names
        for instance, record in loads.items():
            found[instance] = max(found.get(instance, 0.0), record["load_ff"])
    return found


# --------------------------------------------------------------------------
# Paths of the routed block
# --------------------------------------------------------------------------

def evaluate_stages(pins, loads):
    """DML stages of one evaluate path: input pin, then its Y row."""
    stages = []
    for index, row in enumerate(pins):
        if not row["cell"].startswith("tumol_") or row["cap"] is not None:
            continue
        instance, pin = row["pin"].rsplit("/", 1)
        following = pins[index + 1] if index + 1 < len(pins) else None
        if following is None or following["pin"] != f"{instance}/Y" or following["cap"] is None:
            raise StudyError(f"evaluate path: {row['pin']} is not followed by its output {instance}/Y")
        if instance not in loads:
            raise StudyError(f"evaluate path: {instance} is not in the block loads")
        stages.append({"instance": instance, "cell": row["cell"], "pin": pin,
                       "load_ff": loads[instance]["load_ff"], "report_ff": following["cap"] * 1000})
    return stages


def precharge_chains(nodes, loads):
    """Each DML node and the DML stages that govern its precharge, node first."""
    by_instance = {node["instance"]: node for node in nodes}
    missing = sorted(set(loads) ^ set(by_instance))
    if missing:
        raise StudyError(f"DML instances {missing} are in only one of the block loads and the precharge report")
    driven = drivers(loads)
    found = []
    for node in nodes:
        chain, seen = [], set()
        instance = node["instance"]
        while True:
            governing = by_instance[instance]["governing"]
            chain.append({"instance": instance, "cell": by_instance[instance]["cell"], "pin": governing,
                          "load_ff": loads[instance]["load_ff"]})
            seen.add(instance)
            driver = driven.get((instance, governing))
            if driver is None:
                break
            if driver in seen:
                raise StudyError(f"{node['pin']}: the governing chain returns to {driver}")
            instance = driver
        found.append({"pin": node["pin"], "instance": node["instance"], "need": node["need"], "chain": chain})
    return found


def block_paths(corner, root=".", loads=None):
    """Evaluate paths, precharge chains and fixed needs of the routed block at one corner."""
    phases = _phases()
    name = _corner_name(corner)
    root = pathlib.Path(root)
    if loads is None:
        from . import loads as block
        loads = block.block_loads(name, root)
    indexed = index_loads(loads, f"block loads of {name}")

    # Reports and the phases' own figures
    try:
        evaluate = phases.read(root / REPORTS / f"dynamic_evaluate_{name}.rpt", name, "evaluate")
        precharge = phases.read(root / REPORTS / f"dynamic_precharge_{name}.rpt", name, "precharge")
        bound = phases.read(root / REPORTS / f"dynamic_bound_{name}.rpt", name, "precharge")
        arcs = phases.read_arcs(root / ARCS / f"precharge_{name}.json", name)
        high = phases.evaluate_needs(evaluate)
        low = phases.nodes(precharge, arcs, bound)
        launch = phases.greatest(phases.launches(precharge), key=lambda item: item["need"])
        register = phases.register_need(evaluate)
        figures = phases.figures(name, evaluate, precharge, bound, arcs, math.nan)
    except phases.PhaseError as error:
        raise StudyError(f"{name}: {error}") from None

    found = {
        "corner": name,
        "evaluate": [{"endpoint": item["endpoint"], "need": item["need"],
                      "stages": evaluate_stages(item["path"]["pins"], indexed)} for item in high],
        "precharge": precharge_chains(low, indexed),
        "launch_need": launch["need"],
        "launch_pin": launch["pin"],
        "register_need": register,
        "loads": loads,
    }

    # The paths must give back the phases' figures
    needs = period(found, [path["need"] for path in found["evaluate"]],
                   [node["need"] for node in found["precharge"]])
    for key in CHECKED:
        if not math.isclose(needs[key], figures[key], rel_tol=0.0, abs_tol=CHECK_NS):
            raise StudyError(f"{name}: {key} {needs[key]:.6f} ns from the paths, {figures[key]:.6f} ns"
                             " from phases.figures")
    found["figures"] = {key: figures[key] for key in CHECKED}
    return found


def period(paths, evaluate, precharge):
    """Needs and period at 50 % duty, by the formula of phases.figures."""
    high = max(evaluate)
    node = max(precharge)
    low = max(node, paths["launch_need"])
    return {"high_need": high, "low_need": low, "precharge_need": node, "launch_need": paths["launch_need"],
            "register_need": paths["register_need"],
            "period_50": max(2 * max(high, low), paths["register_need"])}


# --------------------------------------------------------------------------
# Stage tables
# --------------------------------------------------------------------------

def interpolate(axis, values, load):
    """Linear in load, extended past an end by at most TABLE_MARGIN of it."""
    if len(axis) < 2 or len(values) != len(axis):
        raise StudyError(f"table of {len(axis)} loads and {len(values)} values")
    if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise StudyError(f"table loads {axis} do not rise")
    if load < axis[0] * (1 - TABLE_MARGIN) or load > axis[-1] * (1 + TABLE_MARGIN):
        raise StudyError(f"load {load:.3f} fF lies beyond the table's {axis[0]:g} to {axis[-1]:g} fF"
                         f" by more than {TABLE_MARGIN * 100:.0f} %")
    index = min(max(bisect.bisect_left(axis, load), 1), len(axis) - 1)
    left, right = axis[index - 1], axis[index]
    return values[index - 1] + (load - left) * (values[index] - values[index - 1]) / (right - left)


def _cell_table(tables, corner, point, cell):
    try:
        entry = tables[corner][point][cell]
    except (KeyError, TypeError):
        raise StudyError(f"no stage table of {cell} at {point}, {corner}") from None
    if not isinstance(entry, dict) or "pins" not in entry or "capacitance_ff" not in entry:
        raise StudyError(f"stage table of {cell} at {point}, {corner} lacks its pins or capacitance_ff")
    return entry


def lookup(tables, corner, point, cell, pin, kind, load):
    """One stage's figure from the tables, at a load in fF."""
    where = f"stage table of {cell} {pin} at {point}, {corner}"
    pins = _cell_table(tables, corner, point, cell)["pins"]
    if pin not in pins:
        raise StudyError(f"{where}: no such pin")
    entry = pins[pin]
    for key in ("load_ff", kind):
        if not isinstance(entry.get(key), list):
            raise StudyError(f"{where}: no list '{key}'")
    axis = [_number(value, f"{where} load_ff") for value in entry["load_ff"]]
    values = [_number(value, f"{where} {kind}") for value in entry[kind]]
    try:
        return interpolate(axis, values, load)
    except StudyError as error:
        raise StudyError(f"{where} {kind}: {error}") from None


def capacitance(tables, corner, point, cell, pin):
    entry = _cell_table(tables, corner, point, cell)["capacitance_ff"]
    if pin not in entry:
        raise StudyError(f"stage table of {cell} at {point}, {corner}: no capacitance of {pin}")
    return _number(entry[pin], f"capacitance of {cell} {pin} at {point}, {corner}")


# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

def estimate(corner, point, limit_ff, paths, tables, deciding=None):
    """Dynamic period of the block at 50 % duty with the _2 drive above the
    load limit and the point's _1 width at or below it."""
    name = _corner_name(corner)
    if paths.get("corner") != name:
        raise StudyError(f"paths of {paths.get('corner')} given for {name}")
    point = _point(point)
    loads = index_loads(paths["loads"], f"block loads of {name}")
    deciding = deciding if deciding is not None else {instance: item["load_ff"] for instance, item in loads.items()}
    missing = sorted(set(loads) - set(deciding))
    if missing:
        raise StudyError(f"no deciding load for {missing}")
    drive = {instance: KIT if deciding[instance] > limit_ff else point.name for instance in loads}

    # Loads at the chosen drives. Each DML sink's change of pin capacitance
    # is added to the routed load, so that the kit point gives STA's loads.
    load = {}
    for instance, record in loads.items():
        change = 0.0
        for sink, pin, cell, _ in record["sinks"]:
            if sink in drive:
                change += (capacitance(tables, name, drive[sink], cell, pin)
                           - capacitance(tables, name, KIT, cell, pin))
        load[instance] = record["load_ff"] + change

    def moved(stages, kinds):
        total = 0.0
        for stage, kind in zip(stages, kinds):
            if stage["pin"] == CLOCK_PIN:
                continue
            instance = stage["instance"]
            now = lookup(tables, name, drive[instance], stage["cell"], stage["pin"], kind, load[instance])
            today = lookup(tables, name, KIT, stage["cell"], stage["pin"], kind, loads[instance]["load_ff"])
            total += now - today
        return total

    high = [path["need"] + moved(path["stages"], [EVALUATE] * len(path["stages"])) for path in paths["evaluate"]]
    low = [node["need"] + moved(node["chain"], [PRECHARGE] + [RELEASE] * (len(node["chain"]) - 1))
           for node in paths["precharge"]]
    result = period(paths, high, low)
    result.update({
        "corner": name, "point": point.name, "limit_ff": limit_ff,
        "wide": sorted(instance for instance in loads if deciding[instance] > limit_ff),
        "worst_evaluate": paths["evaluate"][high.index(result["high_need"])]["endpoint"],
        "worst_node": paths["precharge"][low.index(result["precharge_need"])]["pin"],
        "loads_ff": load,
    })
    return result


# --------------------------------------------------------------------------
# Constraints
# --------------------------------------------------------------------------

def rejection(point_name, corners, wins, contention, vdd):
    """Reasons that rule a _1 width out, empty when it stands."""
    reasons = []
    for corner in corners:
        try:
            count = wins[corner][point_name]
        except (KeyError, TypeError):
            raise StudyError(f"no versus_kit wins at {point_name}, {corner}") from None
        if isinstance(count, bool) or not isinstance(count, int):
            raise StudyError(f"versus_kit wins at {point_name}, {corner}: {count!r} is not a count")
        if count < WINS_NEEDED:
            reasons.append(f"{count} versus_kit wins at {corner}, {WINS_NEEDED} needed")

        if corner not in vdd:
            raise StudyError(f"no VDD of corner {corner}")
        try:
            levels = contention[corner][point_name]
        except (KeyError, TypeError):
            raise StudyError(f"no contention levels at {point_name}, {corner}") from None
        for cell in library.ORDER_ONE:
            if not isinstance(levels.get(cell), dict) or not levels[cell]:
                raise StudyError(f"no contention levels of {cell} at {point_name}, {corner}")
        try:
            inside = cellbench.band_problems(levels, vdd[corner])
        except StudyError as error:
            raise StudyError(f"contention at {point_name}, {corner}: {error}") from None
        for cell, state, volts in inside:
            reasons.append(f"{cell} {state} holds Y at {volts:.3f} V ({volts / vdd[corner] * 100:.1f} % of"
                           f" VDD) at {corner}")
    return reasons


# --------------------------------------------------------------------------
# Search
# --------------------------------------------------------------------------

def better(row, best):
    """Least objective; on a tie the wider point, then the higher limit."""
    if best is None:
        return True
    if row["objective"] < best["objective"] - TIE:
        return True
    if row["objective"] > best["objective"] + TIE:
        return False
    mine, theirs = _point(row["point"]), _point(best["point"])
    if (mine.nmos, mine.pmos) != (theirs.nmos, theirs.pmos):
        return (mine.nmos, mine.pmos) > (theirs.nmos, theirs.pmos)
    return row["limit_ff"] > best["limit_ff"]


def choose(paths, tables, wins, contention, vdd, grid=None):
    """The _1 width and load limit of least block period over today's, under the constraints."""
    corners = list(paths)
    if not corners:
        raise StudyError("no corner to choose over")
    loads = {corner: index_loads(paths[corner]["loads"], f"block loads of {corner}") for corner in corners}
    deciding = deciding_loads(loads)
    limits = [0.0] + sorted(set(deciding.values()))
    grid = points.grid() if grid is None else [_point(point) for point in grid]
    candidates = [point for point in grid if point != points.KIT_POINT]
    if not candidates:
        raise StudyError("no point narrower than the kit widths")

    # Today's block: every instance at the kit widths
    today = {corner: estimate(corner, points.KIT_POINT, 0.0, paths[corner], tables, deciding)["period_50"]
             for corner in corners}
    for corner in corners:
        sta = paths[corner].get("figures", {}).get("period_50")
        if sta is not None and today[corner] != sta:
            raise StudyError(f"{corner}: the kit point gives {today[corner]:.6f} ns, STA {sta:.6f} ns")

    # Every point and limit
    rejected = {}
    rows = []
    for point in candidates:
        reasons = rejection(point.name, corners, wins, contention, vdd)
        if reasons:
            rejected[point.name] = reasons
        for limit in limits:
            row = {"point": point.name, "limit_ff": limit, "feasible": not reasons}
            try:
                found = {corner: estimate(corner, point, limit, paths[corner], tables, deciding)
                         for corner in corners}
            except StudyError as error:
                if not reasons:
                    raise
                row.update({"objective": None, "error": str(error)})
                rows.append(row)
                continue
            row["periods"] = {corner: found[corner]["period_50"] for corner in corners}
            row["objective"] = max(found[corner]["period_50"] / today[corner] for corner in corners)
            row["wide"] = found[corners[0]]["wide"]
            row["worst"] = {corner: {"evaluate": found[corner]["worst_evaluate"], "node": found[corner]["worst_node"],
                                     "high_need": found[corner]["high_need"], "low_need": found[corner]["low_need"]}
                            for corner in corners}
            rows.append(row)

    best = None
    for row in rows:
        if row["feasible"] and better(row, best):
            best = row

    result = {"chosen": False, "point": None, "limit_ff": None, "objective": None,
              "periods": {corner: {"today": today[corner], "estimate": None} for corner in corners},
              "wide": [], "narrow": [], "rejected": rejected, "candidates": rows,
              "limits_ff": limits, "deciding_ff": deciding}
    if best is None:
        result["verdict"] = "no feasible _1 width: the library keeps one drive"
        return result
    result["best"] = {"point": best["point"], "limit_ff": best["limit_ff"], "objective": best["objective"]}
    if best["objective"] >= 1.0:
        result["verdict"] = (f"no candidate is faster than today's block (best {best['objective']:.4f} at"
                             f" {best['point']}, {best['limit_ff']:.3f} fF): the library keeps one drive")
        return result
    result.update({
        "chosen": True, "point": best["point"], "limit_ff": best["limit_ff"], "objective": best["objective"],
        "periods": {corner: {"today": today[corner], "estimate": best["periods"][corner]} for corner in corners},
        "wide": best["wide"], "narrow": sorted(set(deciding) - set(best["wide"])),
        "verdict": verdict(_point(best["point"]), best["limit_ff"]),
    })
    return result


def verdict(point, limit_ff):
    """Words of a choice; a network left at the kit width keeps one drive."""
    text = (f"_1 at {point.name} (Type A NMOS {point.nmos / 1000:.2f} um, Type B PMOS {point.pmos / 1000:.2f} um),"
            f" _2 above {limit_ff:.3f} fF")
    kept = [kind for kind, row in (("A", "n"), ("B", "p"))
            if getattr(point, "nmos" if row == "n" else "pmos") == points.KIT_WIDTH[row]]
    if kept:
        text += f"; Type {' and '.join(kept)} cells keep one drive"
    return text


# --------------------------------------------------------------------------
# Study record
# --------------------------------------------------------------------------

def pairs(grid):
    """Every pair of a swept NMOS width (Type A cells) and a swept PMOS width (Type B cells)."""
    return [points.Point(nmos, pmos) for nmos in sorted({point.nmos for point in grid})
            for pmos in sorted({point.pmos for point in grid})]


def swept(grid, pair, cell):
    """Name of the swept point at which a cell has the pair's width."""
    width = pair.width(cell)
    for point in grid:
        if point.width(cell) == width:
            return point.name
    raise StudyError(f"{cell}: no swept point has its width of {pair.name}")


def spread(by_point, grid, combined, what):
    """Per-cell records of the swept points, laid out for every pair."""
    found = {}
    for pair in combined:
        found[pair.name] = {}
        for cell in library.ORDER_ONE:
            source = swept(grid, pair, cell)
            try:
                found[pair.name][cell] = by_point[source][cell]
            except (KeyError, TypeError):
                raise StudyError(f"no {what} of {cell} at {source}") from None
    return found


def pair_wins(versus_kit, grid, combined):
    """versus_kit wins of each pair, each cell's ratio taken at its own width."""
    found = {}
    for pair in combined:
        count = 0
        for cell in library.ORDER_ONE:
            source = swept(grid, pair, cell)
            try:
                ratio = versus_kit[source]["ratio"][cell]
            except (KeyError, TypeError):
                raise StudyError(f"no versus_kit ratio of {cell} at {source}") from None
            count += _number(ratio, f"versus_kit ratio of {cell} at {source}") < 1.0
        found[pair.name] = count
    return found


def from_record(record, root="."):
    """The choice from a study record of tumol.study, over every pair of swept widths.

    Each cell's figures depend on its own width only, so a pair takes every
    Type A cell from the swept point with its NMOS width and every Type B cell
    from the one with its PMOS width.
    """
    for key in ("corners", "points", "block_loads", "stages", "versus_kit", "contention"):
        if key not in record:
            raise StudyError(f"study record has no '{key}'")
    vdd = record["corners"]
    grid = [points.parse(name) for name in record["points"]]
    combined = pairs(grid)
    paths, tables, wins, contention = {}, {}, {}, {}
    for corner in vdd:
        for key in ("block_loads", "stages", "versus_kit", "contention"):
            if corner not in record[key]:
                raise StudyError(f"study record has no {key} of {corner}")
        paths[corner] = block_paths(corner, root, record["block_loads"][corner])
        tables[corner] = spread(record["stages"][corner], grid, combined, "stage table")
        contention[corner] = spread(record["contention"][corner], grid, combined, "contention levels")
        wins[corner] = pair_wins(record["versus_kit"][corner], grid, combined)
    return choose(paths, tables, wins, contention, vdd, combined)


def summary(result):
    """Text of the choice: today's periods, rejections, the best limit of each point, the verdict."""
    corners = list(result["periods"])
    lines = ["choice of the _1 width, objective = worst over corners of estimated / today's period",
             "  today: " + "  ".join(f"{corner} {result['periods'][corner]['today']:.4f} ns" for corner in corners)]
    for point_name, reasons in result["rejected"].items():
        lines.append(f"  {point_name} rejected: {reasons[0]}"
                     + (f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""))
    lines.append(f"  {'point':12} {'limit fF':>9} {'at _2':>6} {'objective':>10} "
                 + " ".join(f"{corner:>16}" for corner in corners) + "   all _1")
    by_point = {}
    for row in result["candidates"]:
        by_point.setdefault(row["point"], []).append(row)
    for point_name, rows in by_point.items():
        estimated = [row for row in rows if row["objective"] is not None]
        if not estimated:
            lines.append(f"  {point_name:12} not estimated: {rows[0]['error']}")
            continue
        best = None
        for row in estimated:
            if better(row, best):
                best = row
        every = rows[-1]["objective"]
        mark = "" if rows[0]["feasible"] else "  (rejected)"
        lines.append(f"  {point_name:12} {best['limit_ff']:9.3f} {len(best['wide']):6d} {best['objective']:10.4f} "
                     + " ".join(f"{best['periods'][corner]:13.4f} ns" for corner in corners)
                     + (f"   {every:.4f}" if every is not None else "   -") + mark)
    lines.append(f"  verdict: {result['verdict']}")
    if result["chosen"]:
        lines.append(f"  objective {result['objective']:.4f}; _2 on {len(result['wide'])} instances:"
                     f" {' '.join(result['wide']) or 'none'}")
    return "\n".join(lines)
