# ==========================================================================
# loads.py    One DML stage into the routed block's loads
# ==========================================================================

import bisect
import math
import os
import pathlib
import statistics
import sys
from dataclasses import dataclass

from .. import cells as library
from .. import liberty
from ..characterise import __main__ as static, grid, logic, measure, precharge, spice
from . import StudyError, points

REPO = pathlib.Path(__file__).resolve().parents[2]
if str(REPO / "block") not in sys.path:
    sys.path.insert(0, str(REPO / "block"))

import critical  # noqa: E402
import phases  # noqa: E402

NANO = 1e-9
FEMTO = 1e-15

BUILD    = pathlib.Path("block") / "build"
NETLIST  = BUILD / "flow" / "results" / "ihp-sg13g2" / "wakeup_match" / "base" / "6_final.v"
KIT_LIB  = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
DML      = "tumol_"
EDGES    = ("rise", "fall")

# Report against computed load: beyond both limits fails
LOAD_SHARE = 0.03
LOAD_FF    = 0.3

# SPEF totals are printed to six digits in pF
TOTAL_FF   = 0.001

# Load table
TABLE_MOST   = 8
TABLE_MARGIN = 0.1
TABLE_STEP   = 1.25
TABLE_DIGITS = 3

# 0.0966 ns is the library index nearest the DML input slews on the block's
# evaluate paths (median 0.076 ns at typ and 0.117 ns at slow).
SLEW_NS = grid.SLEWS[1]

# Every circuit shares one transient, so its length is set by the slowest
# stage. tumol_nor4b_1 at 0.15 um and the slow corner evaluates into 19.5 fF
# in about 5 ns, which this run length covers 1.3 times.
BASE_NS   = 0.6
NS_PER_FF = 0.3
STEP_NS   = 0.005

SETTLED  = 0.02
COMPLETE = precharge.COMPLETE

# The gate charge between two settled states does not depend on the load,
# so the capacitance circuits drive the least library load and settle early.
# The static edge through the minimum-width stack is the slowest in the deck.
CAPACITANCE_FF = grid.LOADS[0] * 1e3


# --------------------------------------------------------------------------
# Block loads
# --------------------------------------------------------------------------

def libraries(corner, root="."):
    """The kit's Liberty and the library's own at one corner."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return [pathlib.Path(pdk_root) / KIT_LIB / f"sg13g2_stdcell_{corner}.lib",
            pathlib.Path(root) / "lib" / f"tumol_{corner}.lib"]


def pin_capacitance_flag(path):
    """PIN_CAP value of the SPEF's DESIGN_FLOW line, None where the header has none."""
    with open(path, errors="replace") as stream:
        for line in stream:
            words = line.replace('"', " ").split()
            if words and words[0] == "*NAME_MAP":
                break
            if words and words[0] == "*DESIGN_FLOW" and "PIN_CAP" in words:
                index = words.index("PIN_CAP")
                return words[index + 1] if index + 1 < len(words) else None
    return None


def pin_capacitances(library_paths):
    """Nominal capacitance and, for each edge, the least and greatest of every input pin, fF."""
    found = {}
    for path in library_paths:
        try:
            groups = liberty.cells(liberty.read(path))
        except liberty.LibertyError as error:
            raise StudyError(str(error)) from None
        for name, group in groups.items():
            pins = found.setdefault(name, {})
            for pin in group.find("pin"):
                attributes = pin.attributes
                if attributes.get("direction") != "input":
                    continue
                if "capacitance" not in attributes:
                    pins[pin.name] = None
                    continue
                try:
                    nominal = float(attributes["capacitance"]) * 1e3
                    entry = {"nominal": nominal}
                    for edge in EDGES:
                        value = float(attributes.get(f"{edge}_capacitance", attributes["capacitance"])) * 1e3
                        span = pin.complex.get(f"{edge}_capacitance_range")
                        entry[edge] = (float(span[0]) * 1e3, float(span[1]) * 1e3) if span else (value, value)
                except (KeyError, ValueError, IndexError, TypeError):
                    raise StudyError(f"{path}: pin {pin.name} of {name} has no readable capacitance") from None
                pins[pin.name] = entry
    return found


def net_loads(netlist_path, spef_path, library_paths):
    """Wire and pin loads of every DML output in a routed netlist."""
    for path in [netlist_path, spef_path, *library_paths]:
        if not pathlib.Path(path).is_file():
            raise StudyError(f"{path}: missing")
    try:
        design = critical.load_design(netlist_path, spef_path, library_paths)
    except critical.CriticalError as error:
        raise StudyError(str(error)) from None
    capacitances = pin_capacitances(library_paths)
    flag = pin_capacitance_flag(spef_path)
    named = ", ".join(str(path) for path in library_paths)

    # Input pins on each net
    sinks = {}
    for instance in design.netlist.instances:
        for pin, net in instance.pins.items():
            try:
                direction = design.direction(instance, pin)
            except critical.CriticalError as error:
                raise StudyError(f"{error} in {named}") from None
            if direction == "input":
                sinks.setdefault(net, []).append((instance, pin))

    records = []
    for instance in design.netlist.instances:
        if not instance.cell.startswith(DML):
            continue
        outputs = design.outputs(instance)
        if len(outputs) != 1 or outputs[0] not in instance.pins:
            raise StudyError(f"{netlist_path}: {instance.name} ({instance.cell}) has no single connected output")
        output = outputs[0]
        net = instance.pins[output]
        if net not in design.spef["nets"]:
            raise StudyError(f"{spef_path}: no D_NET for {net}, the output of {instance.name}")
        if net in design.ports:
            raise StudyError(f"{netlist_path}: {instance.name} drives port {net}, whose outside load is unknown")
        parasitics = design.spef["nets"][net]

        loads, pins = [], []
        for sink, pin in sinks.get(net, []):
            entry = capacitances.get(sink.cell, {}).get(pin)
            if not entry:
                raise StudyError(f"pin {pin} of {sink.cell} has no capacitance in {named}")
            loads.append((sink.name, pin, sink.cell, entry["nominal"]))
            pins.append(entry)
        if not loads:
            raise StudyError(f"{netlist_path}: {instance.name} drives no input on {net}")

        # SPEF connections against the netlist
        listed = {node for kind, node, _, _ in parasitics["conns"] if kind == "*I"}
        expected = {f"{name}:{pin}" for name, pin, _, _ in loads} | {f"{instance.name}:{output}"}
        if listed != expected:
            extra = sorted(listed ^ expected)
            raise StudyError(f"{spef_path}: D_NET {net} connects {', '.join(extra)} unlike the netlist")

        # Pin capacitance in the D_NET total or not
        wire = sum(value for _, value in parasitics["caps"]) * 1e3
        total = parasitics["total"] * 1e3
        nominal = sum(load[3] for load in loads)
        if abs(total - wire) <= TOTAL_FF:
            holds_pins = False
        elif abs(total - wire - nominal) <= TOTAL_FF:
            holds_pins = True
        else:
            raise StudyError(f"{spef_path}: D_NET {net} totals {total:.4f} fF against {wire:.4f} fF of wire "
                             f"and {nominal:.4f} fF of pins")

        # Loads as OpenSTA takes them, by edge and by the least or greatest of each pin's range
        timed = {f"{edge} {end}": wire + sum(entry[edge][index] for entry in pins)
                 for edge in EDGES for index, end in enumerate(("min", "max"))}
        timed["greatest"] = max(timed["rise max"], timed["fall max"])

        records.append({"instance": instance.name, "cell": instance.cell, "output": output, "net": net,
                        "wire_ff": wire, "sinks": loads, "load_ff": wire + nominal, "timed_ff": timed,
                        "total_holds_pins": holds_pins, "spef_pin_cap": flag})
    if not records:
        raise StudyError(f"{netlist_path}: no DML instance")
    return records


def report_loads(paths, corner):
    """Cap at every DML output pin that the dynamic reports print, by pin: (where, timed key, fF)."""
    found = {}
    for phase, path in paths.items():
        try:
            report = phases.read(path, corner, phase)
        except phases.PhaseError as error:
            raise StudyError(str(error)) from None
        sections = ("evaluate", "register") if phase == "evaluate" else ("hold", "nodes")
        for section in sections:
            end = "min" if section == "hold" else "max"
            for entry in report[section]:
                for row in entry["pins"]:
                    if row["cap"] is not None and row["cell"].startswith(DML):
                        key = f"{'rise' if row['rising'] else 'fall'} {end}"
                        found.setdefault(row["pin"], []).append((f"{path} {section}", key, row["cap"] * 1e3))
        for pin, value in report.get("loads", {}).items():
            found.setdefault(pin, []).append((f"{path} pins", "greatest", value * 1e3))
    return found


def within(computed, printed):
    return abs(computed - printed) <= max(LOAD_SHARE * printed, LOAD_FF)


def check_reports(records, printed):
    """Each record against the Cap the reports print at its pin; a mismatch or stray pin fails."""
    by_pin = {f"{record['instance']}/{record['output']}": record for record in records}
    stray = sorted(set(printed) - set(by_pin))
    if stray:
        raise StudyError(f"the dynamic reports name DML pins that the netlist lacks: {', '.join(stray)}")
    for pin, record in by_pin.items():
        record["report_ff"] = [value for _, _, value in printed.get(pin, [])]
        for where, key, value in printed.get(pin, []):
            computed = record["timed_ff"][key]
            if not within(computed, value):
                raise StudyError(f"{where}: {pin} has a Cap of {value:.2f} fF, {computed:.3f} fF computed "
                                 f"({key}, {record['wire_ff']:.3f} fF of it wire)")
    return records


def block_loads(corner, root="."):
    """Load of every DML output of the routed block at one corner, checked against OpenSTA's."""
    corner = getattr(corner, "name", corner)
    root = pathlib.Path(root)
    spef = root / BUILD / f"wakeup_match_{corner}.spef"
    records = net_loads(root / NETLIST, spef, libraries(corner, root))
    reports = {phase: root / BUILD / f"dynamic_{phase}_{corner}.rpt" for phase in ("evaluate", "precharge")}
    for path in reports.values():
        if not path.is_file():
            raise StudyError(f"{path}: missing")
    return check_reports(records, report_loads(reports, corner))


def summary(loads):
    values = [record["load_ff"] for record in loads]
    return {"least": min(values), "median": statistics.median(values), "greatest": max(values)}


# --------------------------------------------------------------------------
# Load table
# --------------------------------------------------------------------------

def _values(loads):
    values = [record["load_ff"] if isinstance(record, dict) else record for record in loads]
    if not values:
        raise StudyError("no load to cover")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"load {value!r} fF is not a positive number")
    return values


def _round(value, direction):
    scale = 10 ** (math.floor(math.log10(value)) - TABLE_DIGITS + 1)
    rounded = (math.floor if direction < 0 else math.ceil)(value / scale) * scale
    return float(f"{rounded:.{TABLE_DIGITS}g}")


def table_loads(loads):
    """Loads in fF, geometric from below the least block load to above the greatest."""
    values = _values(loads)
    low = _round(min(values) * (1 - TABLE_MARGIN), -1)
    high = _round(max(values) * (1 + TABLE_MARGIN), 1)
    count = min(TABLE_MOST, max(2, math.ceil(math.log(high / low) / math.log(TABLE_STEP)) + 1))
    ratio = (high / low) ** (1 / (count - 1))
    table = [low] + [float(f"{low * ratio ** index:.{TABLE_DIGITS}g}") for index in range(1, count - 1)] + [high]
    if any(later <= earlier for earlier, later in zip(table, table[1:])):
        raise StudyError(f"loads {min(values):g} to {max(values):g} fF give no rising table: {table}")
    return table


def bins(loads, table):
    """How many loads fall in each interval of the table, the upper end of the last one included."""
    values = _values(loads)
    if len(table) < 2 or any(later <= earlier for earlier, later in zip(table, table[1:])):
        raise StudyError(f"table {table} does not rise through two values or more")
    counts = [0] * (len(table) - 1)
    for value in values:
        if not table[0] <= value <= table[-1]:
            raise StudyError(f"load {value:g} fF lies outside the table's {table[0]:g} to {table[-1]:g} fF")
        counts[min(bisect.bisect_right(table, value), len(table) - 1) - 1] += 1
    return counts


# --------------------------------------------------------------------------
# Stage deck
# --------------------------------------------------------------------------


def _check_ports(cell, netlist):
    text = pathlib.Path(netlist).read_text(errors="replace").replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell.name:
            ports = [word for word in words[2:] if "=" not in word]
            if tuple(ports) != cell.ports:
                raise StudyError(f"{netlist}: {cell.name} has ports {' '.join(ports)}, "
                                 f"{' '.join(cell.ports)} expected")
            return
    raise StudyError(f"{netlist}: holds no .subckt {cell.name}")


def evaluating_level(cell, pin, state):
    """Level of pin that takes Y off its precharge rail in a side state."""
    for level in (0, 1):
        if logic.evaluate(cell.function, dict(state, **{pin: level})) != precharge.rail(cell):
            return level
    raise StudyError(f"{cell.name}: {pin} never evaluates in {side(state)}")


@dataclass(frozen=True)
class Circuit:
    kind: str               # evaluate, release or capacitance
    pin: str
    number: int             # side state, in the order of logic.side_states
    state: tuple            # (pin, level) of the side inputs
    index: int              # load in the table
    load: float             # fF
    clock: int              # CLK level
    start: int              # level of the moving pin before its edge

    @property
    def label(self):
        return f"{self.kind[0]}_{self.pin}_{self.number}_{self.index}".lower()

    @property
    def source(self):
        """Node that drives the moving pin."""
        if self.kind == "capacitance":
            return f"m_{self.label}"
        return "fall" if self.start else "rise"


def circuits(cell, table):
    """Evaluate and release circuits of every pin, side state and load, and one capacitance circuit each."""
    found = []
    for pin in cell.inputs:
        for number, state in enumerate(logic.side_states(cell, pin)):
            level = evaluating_level(cell, pin, state)
            others = tuple((name, state[name]) for name in cell.inputs if name != pin)
            for index, load in enumerate(table):
                found.append(Circuit("evaluate", pin, number, others, index, load, logic.static_level(cell),
                                     1 - level))
                found.append(Circuit("release", pin, number, others, index, load, precharge.precharge_clock(cell),
                                     level))
            found.append(Circuit("capacitance", pin, number, others, 0, CAPACITANCE_FF,
                                 logic.static_level(cell), 0))
    return found


def timeline(slew, table):
    """Start of the edges, their full-swing time, the capacitance circuits' return edge and the stop, in ns."""
    begin = grid.START_NS
    ramp = grid.ramp(slew)
    stop = begin + ramp + BASE_NS + NS_PER_FF * max(table)
    return begin, ramp, begin + 0.5 * (stop - begin), stop


def stage_deck(cell, corner, netlist, table, slew, title):
    vdd = corner.vdd
    begin, ramp, back, stop = timeline(slew, table)
    lines = [f"* {cell.name} stage {title} {corner.name}"]
    lines += spice.header(corner, netlist)
    lines += [f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0",
              f"vrise rise 0 pwl(0 0 {begin:g}n 0 {begin + ramp:.6g}n {vdd:g})",
              f"vfall fall 0 pwl(0 {vdd:g} {begin:g}n {vdd:g} {begin + ramp:.6g}n 0)"]
    rail = {0: "vss", 1: "vdd"}
    found = circuits(cell, table)
    for circuit in found:
        if circuit.kind == "capacitance":
            lines.append(f"v{circuit.source} {circuit.source} 0 pwl(0 0 {begin:g}n 0 {begin + ramp:.6g}n {vdd:g} "
                         f"{back:.6g}n {vdd:g} {back + ramp:.6g}n 0)")
        levels = dict(circuit.state)
        nodes = [circuit.source if port == circuit.pin else rail[levels[port]] for port in cell.inputs]
        nodes += [rail[circuit.clock], f"y_{circuit.label}", "vdd", "vss"]
        lines.append(f"x{circuit.label} {' '.join(nodes)} {cell.name}")
        lines.append(f"c{circuit.label} y_{circuit.label} 0 {circuit.load:g}f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS:g}n {stop:.6g}n 0 {STEP_NS:g}n"]

    # One wave file a pin keeps each wrdata line short
    for pin in cell.inputs:
        vectors = ["v(rise)", "v(fall)"]
        for circuit in found:
            if circuit.pin == pin:
                vectors.append(f"v(y_{circuit.label})")
                if circuit.kind == "capacitance":
                    vectors += [f"v({circuit.source})", f"i(v{circuit.source})"]
        lines.append(f"wrdata {wave_name(pin)} {' '.join(vectors)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def side(state):
    return logic.condition({name: level for name, level in state.items() if name != "CLK"})


def wave_name(pin):
    return f"stage_{pin.lower()}.txt"


# --------------------------------------------------------------------------
# Stage measurements
# --------------------------------------------------------------------------

def measure_evaluate(cell, vdd, times, source, target, direction):
    rail = precharge.rail(cell) * vdd
    out = "fall" if precharge.rail(cell) else "rise"
    if abs(target[0] - rail) > SETTLED * vdd:
        raise measure.MeasureError(f"Y starts at {target[0]:.4g} V, not at its precharge rail {rail:g} V")
    return {"delay": measure.delay(times, source, target, vdd, direction, out) / NANO,
            "slew": measure.transition(times, target, vdd, out) / NANO}


def measure_release(cell, vdd, times, source, target, direction):
    """Delay to 50 % and time to within 10 % of the precharge rail, both from the pin's 50 %."""
    begin = grid.START_NS * NANO
    rail = precharge.rail(cell) * vdd
    out = "rise" if precharge.rail(cell) else "fall"
    sign = 1 if out == "rise" else -1
    middle = measure.crossing(times, source, 0.5 * vdd, direction, begin)
    start = target[0]
    result = {"contention": start}

    if sign * (start - 0.5 * vdd) >= 0:
        result.update(delay=0.0, crossing=False)
    else:
        moment = precharge.precharge_crossing(times, target, vdd, out, begin)
        if moment is None:
            raise measure.MeasureError(f"Y never reaches 50 % of VDD after the release, it ends at {target[-1]:.4g} V")
        result.update(delay=(moment - middle) / NANO, crossing=True)

    band = COMPLETE * vdd
    if abs(start - rail) <= band:
        result["precharged"] = 0.0
    else:
        done = precharge.entry(times, target, rail, band, begin)
        if done is None:
            raise measure.MeasureError(f"Y ends at {target[-1]:.4g} V, not within {COMPLETE * 100:.0f} % of VDD of "
                                       f"its rail {rail:g} V")
        result["precharged"] = (done - middle) / NANO
    return result


def measure_capacitance(cell, state, pin, vdd, times, current, target, back):
    """Charge over swing of a rise and the following fall, in fF, with Y settled before each window closes."""
    for moment, level in ((back * NANO, 1), (times[-1], 0)):
        expected = logic.evaluate(cell.function, dict(state, **{pin: level})) * vdd
        reached = measure.value_at(times, target, moment)
        if abs(reached - expected) > SETTLED * vdd:
            raise measure.MeasureError(f"Y is at {reached:.4g} V at {moment / NANO:.4g} ns, not settled at "
                                       f"{expected:g} V")
    rise = measure.pin_charge(times, current, times[0], back * NANO)
    fall = measure.pin_charge(times, current, back * NANO, times[-1])
    return {"rise": rise / vdd / FEMTO, "fall": fall / vdd / FEMTO}


def stage(point, corner, cell, table, folder, root=".", slew=SLEW_NS):
    """One stage of a cell at a point's width into each table load, from one ngspice run.

    For each pin the side state with the longest evaluate delay at the
    table's middle load is reported, as the library picks its slowest side
    state at one point; release takes its own slowest state by completion.
    """
    if isinstance(point, str):
        point = points.parse(point)
    try:
        description = library.cell(cell)
    except KeyError as error:
        raise StudyError(str(error)) from None
    if not table or any(later <= earlier for earlier, later in zip(table, table[1:])) or table[0] <= 0:
        raise StudyError(f"table {table} is not a rising list of positive loads")
    try:
        grid.check_point(slew, grid.LOADS[0])
    except grid.GridError as error:
        raise StudyError(str(error)) from None
    found = points.corner_of(corner, root)
    netlist = points.netlist(point, cell, root)
    _check_ports(description, netlist)

    folder = pathlib.Path(folder)
    try:
        spice.run(folder, stage_deck(description, found, netlist, table, slew, point.name))
    except (spice.SpiceError, OSError) as error:
        raise StudyError(f"{netlist}: {error}") from None

    vdd = found.vdd
    back = timeline(slew, table)[2]
    middle = len(table) // 2
    result = {"cell": cell, "point": point.name, "corner": found.name, "kind": description.kind,
              "evaluate_edge": "fall" if precharge.rail(description) else "rise",
              "slew_ns": slew, "pins": {}, "capacitance_ff": {}}
    for pin in description.inputs:
        path = folder / wave_name(pin)
        try:
            waves = measure.read_waves(path)
            times = measure.column(waves, "time", path)
            states = logic.side_states(description, pin)
            evaluate = [[None] * len(table) for _ in states]
            release = [[None] * len(table) for _ in states]
            capacitance = [None] * len(states)
            for circuit in circuits(description, table):
                if circuit.pin != pin:
                    continue
                target = measure.column(waves, f"v(y_{circuit.label})", path)
                number, index = circuit.number, circuit.index
                try:
                    if circuit.kind == "capacitance":
                        current = measure.column(waves, f"i(v{circuit.source})", path)
                        capacitance[number] = measure_capacitance(description, states[number], pin, vdd, times,
                                                                  current, target, back)
                        continue
                    source = measure.column(waves, f"v({circuit.source})", path)
                    if circuit.kind == "evaluate":
                        evaluate[number][index] = measure_evaluate(description, vdd, times, source, target,
                                                                   circuit.source)
                    else:
                        release[number][index] = measure_release(description, vdd, times, source, target,
                                                                 circuit.source)
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"{path}: {circuit.kind} of {pin} in {side(states[number])} "
                                               f"at {circuit.load:g} fF: {error}") from None
        except measure.MeasureError as error:
            raise StudyError(str(error)) from None

        numbers = list(range(len(states)))
        chosen = static.slowest(numbers, key=lambda number: evaluate[number][middle]["delay"])
        held = static.slowest(numbers, key=lambda number: release[number][middle]["precharged"])
        result["pins"][pin] = {
            "load_ff": list(table),
            "evaluate_ns": [item["delay"] for item in evaluate[chosen]],
            "evaluate_slew_ns": [item["slew"] for item in evaluate[chosen]],
            "release_ns": [item["delay"] for item in release[held]],
            "release_crossing": [item["crossing"] for item in release[held]],
            "precharged_ns": [item["precharged"] for item in release[held]],
            "contention_v": release[held][0]["contention"],
            "evaluate_state": side(states[chosen]),
            "release_state": side(states[held]),
        }
        result["capacitance_ff"][pin] = 0.5 * (capacitance[chosen]["rise"] + capacitance[chosen]["fall"])
    return result
