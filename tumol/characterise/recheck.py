# ==========================================================================
# recheck.py    Static-mode recheck of Y delays and Y energy
# ==========================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import sys
import time
from dataclasses import dataclass

from .. import cells as library
from .. import liberty
from . import logic, spice

NANO = 1e-9
PICO = 1e-12

# Check point, as indices into each cell_rise table's own axes
SLEW_INDEX = 2
LOAD_INDEX = 2

# Pass bars
DELAY_SHARE = 0.05
DELAY_FLOOR_NS = 0.002
ENERGY_FACTOR = 1.35

# Energies under 1 fJ are raised to 1 fJ before their ratio is taken. The
# figure of the Y-rise edge is the supply energy less the load's C*VDD^2,
# which is 56 fJ at 39 fF and 1.2 V, so 2 % of error in that total is 1 fJ
# and a ratio of two smaller figures means nothing.
ENERGY_FLOOR_PJ = 0.001

# Run timing, in ns. Each edge has a window of EDGE_NS, enough for the nor4
# Y rise to settle at ss. A step of 0.02 ns put the aoi21b delays and
# transitions within 0.1 % of those at 0.005 ns.
START_NS = 0.1
EDGE_NS = 30.0
MAX_STEP_NS = 0.02

# A run goes a little past its last window, because ngspice's last time
# point can fall short of the stop time and a measure there is refused.
OVERRUN_NS = 0.1

# Y must sit within this share of VDD of its level at each window's end
SETTLE_SHARE = 0.005

FIGURES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "energy")
MEASURES = ("delay", "transition", "delay_fall", "transition_fall", "charge_fall", "charge_rise", "y_start", "y_middle", "y_end",
            "leakage_high", "leakage_low")
RESULT = re.compile(r"^recheck (\d+) (\w+) ?(.*)$")


class RecheckError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def delay_passes(table, simulated):
    """Within DELAY_SHARE of the simulation or DELAY_FLOOR_NS, whichever is looser."""
    return abs(table - simulated) <= max(DELAY_SHARE * abs(simulated), DELAY_FLOOR_NS)


def energy_ratio(table, simulated):
    return max(table, ENERGY_FLOOR_PJ) / max(simulated, ENERGY_FLOOR_PJ)


def energy_passes(table, simulated):
    ratio = energy_ratio(table, simulated)
    return 1 / ENERGY_FACTOR <= ratio <= ENERGY_FACTOR


def slowest(results, key="delay"):
    """The (state, result) pair of greatest delay; the first on a tie."""
    if not results:
        raise RecheckError("no side state to pick from")
    best = results[0]
    for candidate in results[1:]:
        if candidate[1][key] > best[1][key]:
            best = candidate
    return best


# --------------------------------------------------------------------------
# Liberty
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    pin: str
    slew: float             # ns
    load: float             # pF
    rise: float             # cell_rise, ns
    transition: float       # rise_transition, ns
    fall: float             # cell_fall, ns
    fall_transition: float  # fall_transition, ns
    energy: float           # rise_power plus fall_power, pJ


def _table(group, kind, where):
    found = group.find(kind)
    if len(found) != 1:
        raise RecheckError(f"{where}: {len(found)} {kind} tables, one is needed")
    return liberty.Table(found[0])


def _same(expression, other):
    return expression.replace(" ", "") == other.replace(" ", "")


def points(group, cell, where):
    """Table values of each data pin of one cell group at the check point."""
    output = group.one("pin", "Y")
    function = output.attributes.get("function", "")
    if not _same(function, cell.function):
        raise RecheckError(f"{where}: Y is '{function}', the cell set has '{cell.function}'")
    inputs = {pin.name for pin in group.find("pin")
              if pin.attributes.get("direction") == "input" and pin.name != "CLK"}
    if inputs != set(cell.inputs):
        raise RecheckError(f"{where}: data inputs {sorted(inputs)}, the cell set has {list(cell.inputs)}")

    found = []
    for pin in cell.inputs:
        place = f"{where} {pin}"
        timing = liberty.arc(group, pin)
        rise = _table(timing, "cell_rise", place)
        transition = _table(timing, "rise_transition", place)
        fall = _table(timing, "cell_fall", place)
        fall_transition = _table(timing, "fall_transition", place)
        powers = [power for power in output.find("internal_power")
                  if power.attributes.get("related_pin") == pin]
        if len(powers) != 1:
            raise RecheckError(f"{place}: {len(powers)} internal_power groups, one is needed")
        rise_power = _table(powers[0], "rise_power", place)
        fall_power = _table(powers[0], "fall_power", place)
        try:
            slew = rise.slews[SLEW_INDEX]
            load = rise.loads[LOAD_INDEX]
        except IndexError:
            raise RecheckError(f"{place}: cell_rise has no index {SLEW_INDEX} by {LOAD_INDEX}") from None
        found.append(Point(pin, slew, load, rise.at(slew, load), transition.at(slew, load),
                           fall.at(slew, load), fall_transition.at(slew, load),
                           rise_power.at(slew, load) + fall_power.at(slew, load)))
    return found


def read_library(path, corner):
    """Cell groups of one corner's Liberty file, by name."""
    group = liberty.read(path)
    for attribute, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        try:
            value = float(group.attributes.get(attribute, "nan"))
        except ValueError:
            value = math.nan
        if not math.isclose(value, wanted, abs_tol=1e-9):
            raise RecheckError(f"{path}: {attribute} is {group.attributes.get(attribute)}, "
                               f"corner {corner.name} has {wanted:g}")
    found = liberty.cells(group)
    if not found:
        raise RecheckError(f"{path}: no cell")
    return found


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    pin: str
    state: tuple            # (name, level) of the other inputs and CLK
    slew: float             # ns
    load: float             # pF

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def fall_at(self):
        return START_NS

    @property
    def rise_at(self):
        return START_NS + EDGE_NS

    @property
    def end(self):
        return START_NS + 2 * EDGE_NS


def runs(cell, found):
    """One run for each data pin and side state, the pin falling then rising."""
    made = []
    for point in found:
        for state in logic.side_states(cell, point.pin):
            low = logic.evaluate(cell.function, dict(state, **{point.pin: 0}))
            high = logic.evaluate(cell.function, dict(state, **{point.pin: 1}))
            if not low or high:
                raise RecheckError(f"{cell.name}: Y does not rise as {point.pin} falls in "
                                   f"{logic.condition(state)}")
            made.append(Run(point.pin, tuple(state.items()), point.slew, point.load))
    return made


def ports(netlist, name):
    """Port names of the cell's subcircuit, in order."""
    path = pathlib.Path(netlist)
    if not path.exists():
        raise RecheckError(f"{path}: no extracted netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise RecheckError(f"{path}: no subcircuit {name}")


def deck(cell, corner, netlist, planned):
    vdd = corner.vdd
    names = ports(netlist, cell.name)
    wanted = set(cell.inputs) | {"CLK", "Y", "VDD", "VSS"}
    if set(names) != wanted:
        raise RecheckError(f"{netlist}: {cell.name} has ports {names}, not {sorted(wanted)}")
    models = spice.kit_root() / "models" / "cornerMOSlv.lib"

    lines = [f"* {cell.name} static recheck at {corner.name}",
             f".lib \"{models}\" mos_{corner.process}",
             f".include \"{pathlib.Path(netlist).resolve()}\"",
             f".temp {corner.temp:g}",
             f"vvdd VDD 0 {vdd:g}",
             "vvss VSS 0 0",
             f"vclk CLK 0 {logic.static_level(cell) * vdd:g}"]
    lines += [f"v_{pin} {pin} 0 pwl(0 0 1n 0)" for pin in cell.inputs]
    lines += [f"xcell {' '.join(names)} {cell.name}", "cload Y 0 1f", ".control"]

    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    for index, run in enumerate(planned):
        levels = dict(run.state)
        for pin in cell.inputs:
            if pin != run.pin:
                level = levels[pin] * vdd
                lines.append(f"alter @v_{pin}[pwl] = [ 0 {level:g} {run.end:g}n {level:g} ]")
        moving = f"@v_{run.pin}[pwl]"

        # leakage of the pin-low state
        lines += [f"alter {moving} = [ 0 0 {run.end:g}n 0 ]",
                  "op",
                  f"let leakage_low_{index} = i(vvdd)",
                  f"echo \"recheck {index} leakage_low $&leakage_low_{index}\""]

        # falling then rising edge
        corners = [(0, vdd), (run.fall_at, vdd), (run.fall_at + run.ramp, 0),
                   (run.rise_at, 0), (run.rise_at + run.ramp, vdd)]
        lines += [f"alter {moving} = [ " + " ".join(f"{moment:.6g}n {level:g}" for moment, level in corners)
                  + " ]",
                  f"alter cload = {run.load * PICO:.6g}",
                  f"tran {MAX_STEP_NS:g}n {run.end + OVERRUN_NS:g}n 0 {MAX_STEP_NS:g}n"]
        signal = f"v({run.pin.lower()})"
        measures = {
            "delay": f"TRIG {signal} VAL={half:g} FALL=1 TARG v(y) VAL={half:g} RISE=1",
            "transition": f"TRIG v(y) VAL={low:g} RISE=1 TARG v(y) VAL={high:g} RISE=1",
            "delay_fall": f"TRIG {signal} VAL={half:g} RISE=1 TARG v(y) VAL={half:g} FALL=1",
            "transition_fall": f"TRIG v(y) VAL={high:g} FALL=1 TARG v(y) VAL={low:g} FALL=1",
            "charge_fall": f"INTEG i(vvdd) FROM=0 TO={run.rise_at:g}n",
            "charge_rise": f"INTEG i(vvdd) FROM={run.rise_at:g}n TO={run.end:g}n",
            "y_start": "FIND v(y) AT=0",
            "y_middle": f"FIND v(y) AT={run.rise_at:g}n",
            "y_end": f"FIND v(y) AT={run.end:g}n",
            "leakage_high": "FIND i(vvdd) AT=0",
        }
        for name, text in measures.items():
            lines.append(f"meas tran {name}_{index} {text}")
        lines += [f"echo \"recheck {index} {name} $&{name}_{index}\"" for name in measures]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

def simulate(folder, text):
    """Run one deck in its own folder and return ngspice's log."""
    try:
        spice.run(folder, text)
    except spice.SpiceError as error:
        raise RecheckError(str(error)) from None
    return read_log(pathlib.Path(folder) / "ngspice.log")


def read_log(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise RecheckError(f"{path}: ngspice wrote no log")
    return path.read_text(errors="replace")


def results(text, count, where="ngspice"):
    """Measured values of each run, refusing any ngspice error or missing value."""
    values = [{} for _ in range(count)]
    for number, line in enumerate(text.splitlines(), start=1):
        lower = line.strip().lower()
        if (lower.startswith(("error", "fatal")) or "failed" in lower or "aborted" in lower
                or "timestep too small" in lower or "no such variable" in lower):
            raise RecheckError(f"{where}:{number}: {line.strip()}")
        match = RESULT.match(line.strip())
        if not match:
            continue
        index, name, word = int(match.group(1)), match.group(2), match.group(3).strip()
        if index >= count or name not in MEASURES:
            raise RecheckError(f"{where}:{number}: unexpected result '{line.strip()}'")
        try:
            value = float(word)
        except ValueError:
            raise RecheckError(f"{where}:{number}: {name} of run {index} is '{word}'") from None
        if not math.isfinite(value):
            raise RecheckError(f"{where}:{number}: {name} of run {index} is {word}")
        if name in values[index]:
            raise RecheckError(f"{where}:{number}: {name} of run {index} given twice")
        values[index][name] = value
    for index, found in enumerate(values):
        missing = [name for name in MEASURES if name not in found]
        if missing:
            raise RecheckError(f"{where}: run {index} has no {', '.join(missing)}")
    return values


def figures(run, measured, vdd):
    """Delay, transition and Y energy of one run, in ns and pJ.

    The energy is that of both edges, each less leakage, and less the load's
    C*VDD^2 on the falling edge of the pin, where Y rises.
    """
    levels = (("y_start", 0.0), ("y_middle", vdd), ("y_end", 0.0))
    for name, level in levels:
        if abs(measured[name] - level) > SETTLE_SHARE * vdd:
            raise RecheckError(f"{run.pin} in {logic.condition(dict(run.state))}: {name} is "
                               f"{measured[name]:.4g} V, not within {SETTLE_SHARE:.1%} of {level:g} V")

    # ngspice gives a supply's current into its positive node, so drawn charge reads negative.
    # Leakage is each state's DC current, not the current at a window's end, because the
    # stack's inner nodes leave a slow tail of supply current for tens of ns after Y falls.
    high = -measured["leakage_high"]
    low = -measured["leakage_low"]
    fall_middle = run.fall_at + run.ramp / 2
    rise_middle = run.rise_at + run.ramp / 2
    fall_leakage = high * fall_middle + low * (run.rise_at - fall_middle)
    rise_leakage = low * (rise_middle - run.rise_at) + high * (run.end - rise_middle)
    fall_energy = vdd * (-measured["charge_fall"] - fall_leakage * NANO) - run.load * PICO * vdd * vdd
    rise_energy = vdd * (-measured["charge_rise"] - rise_leakage * NANO)
    return {"delay": measured["delay"] / NANO, "transition": measured["transition"] / NANO,
            "delay_fall": measured["delay_fall"] / NANO, "transition_fall": measured["transition_fall"] / NANO,
            "energy": (fall_energy + rise_energy) / PICO,
            "fall_energy": fall_energy / PICO, "rise_energy": rise_energy / PICO}


# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Item:
    cell: str
    corner: str
    pin: str
    figure: str
    table: float
    simulated: float
    passed: bool

    @property
    def error(self):
        """Relative error of a delay, or the table-to-simulation ratio of an energy."""
        if self.figure == "energy":
            return energy_ratio(self.table, self.simulated)
        if self.simulated == 0:
            return math.inf
        return (self.table - self.simulated) / self.simulated

    @property
    def line(self):
        unit = "pJ" if self.figure == "energy" else "ns"
        verdict = "pass" if self.passed else "MISS"
        return (f"{self.cell:16} {self.corner:16} {self.pin:3} {self.figure:16} "
                f"{self.table:10.5g} {self.simulated:10.5g} {unit}  {verdict}")


def job(folder, cell_name, corner, netlist, planned):
    cell = library.cell(cell_name)
    text = simulate(folder, deck(cell, corner, netlist, planned))
    return results(text, len(planned), str(pathlib.Path(folder) / "ngspice.log"))


def items(cell, corner, found, planned, measured):
    """Table against simulation for each pin, each edge from its own slowest side state.

    The energy of Y rising comes from the state slowest for Y rising and that
    of Y falling from the state slowest for Y falling, as in the characteriser.
    """
    made = []
    for point in found:
        pairs = [(dict(run.state), figures(run, values, corner.vdd))
                 for run, values in zip(planned, measured) if run.pin == point.pin]
        _, rising = slowest(pairs)
        _, falling = slowest(pairs, "delay_fall")
        energy = rising["fall_energy"] + falling["rise_energy"]
        for figure, table, simulated, passes in (
                ("cell_rise", point.rise, rising["delay"], delay_passes),
                ("rise_transition", point.transition, rising["transition"], delay_passes),
                ("cell_fall", point.fall, falling["delay_fall"], delay_passes),
                ("fall_transition", point.fall_transition, falling["transition_fall"], delay_passes),
                ("energy", point.energy, energy, energy_passes)):
            made.append(Item(cell.name, corner.name, point.pin, figure, table, simulated,
                             passes(table, simulated)))
    return made


def recheck(root, lib_dir, names, workers):
    root = pathlib.Path(root)
    corners = spice.corners(root)
    groups = {}
    for corner in corners:
        path = root / lib_dir / f"tumol_{corner.name}.lib"
        groups[corner.name] = (path, read_library(path, corner))

    chosen = list(names) or sorted({name for _, found in groups.values() for name in found})
    for corner in corners:
        path, found = groups[corner.name]
        for name in chosen:
            if name not in found:
                raise RecheckError(f"{path}: no cell {name}")

    work = root / "build" / "recheck"
    plans = []
    for corner in corners:
        path, found = groups[corner.name]
        for name in chosen:
            cell = library.cell(name)
            table_points = points(found[name], cell, f"{path} {name}")
            plans.append((corner, cell, table_points, runs(cell, table_points)))

    made = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = []
        for corner, cell, table_points, planned in plans:
            folder = work / corner.name / cell.name
            if folder.exists():
                shutil.rmtree(folder)
            netlist = root / "build" / "extracted" / f"{cell.name}.spice"
            futures.append(pool.submit(job, folder, cell.name, corner, netlist, planned))
        try:
            for (corner, cell, table_points, planned), future in zip(plans, futures):
                made += items(cell, corner, table_points, planned, future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    if not made:
        raise RecheckError("nothing to check")
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.characterise.recheck")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of the Liberty files)")
    parser.add_argument("--lib-dir", default="lib", help="folder of the Liberty files, under --root")
    parser.add_argument("--root", default=".")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: cores)")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        if arguments.jobs < 1:
            raise RecheckError(f"--jobs {arguments.jobs}: at least one is needed")
        made = recheck(arguments.root, arguments.lib_dir, arguments.cells, arguments.jobs)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"recheck: {error}", file=sys.stderr)
        return 1

    for item in made:
        print(item.line)
    for figure in FIGURES:
        chosen = [item for item in made if item.figure == figure]
        if figure == "energy":
            worst = max(chosen, key=lambda item: abs(math.log(item.error)))
            text = f"ratio {worst.error:.3f}"
        else:
            worst = max(chosen, key=lambda item: abs(item.error))
            text = f"{worst.error:+.2%}"
        print(f"recheck: worst {figure} {text} ({worst.cell} {worst.corner} {worst.pin})")
    missed = sum(not item.passed for item in made)
    print(f"recheck: {len(made)} items, {len(made) - missed} pass, {missed} MISS, "
          f"{time.monotonic() - started:.1f} s on {arguments.jobs} workers")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
