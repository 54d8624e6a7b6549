# ==========================================================================
# precharge_check.py    Precharge tables against a kit-driven stage
# ==========================================================================

import argparse
import json
import pathlib
import sys

from .. import cells as library
from .. import datasheet
from .. import liberty as reader
from . import __main__ as static, grid, logic, measure, precharge, spice

NANO = 1e-9

DRIVER     = "sg13g2_buf_1"
LOAD       = "sg13g2_inv_1"
LOAD_COUNT = 12

# Ideal ramp at the drivers' inputs, 20 % to 80 %
STIMULUS_NS = 1.0

# Measured delay and table delay agree within this factor either way
FACTOR = 1.3


class CheckError(ValueError):
    pass


# --------------------------------------------------------------------------
# Arc of each cell
# --------------------------------------------------------------------------

def probe_delay(arc):
    return arc["delay"][grid.PROBE_SLEW][grid.PRECHARGE_LOADS.index(grid.LOADS[grid.PICK_LOAD])]


def chosen_arc(record):
    """Slowest crossing data arc at the probe point; the later CLK arc where no data arc crosses."""
    arcs = record["arcs"]
    data = [key for key, arc in arcs.items() if arc["pin"] != "CLK" and arc["crossing"]]
    if not data:
        data = [key for key, arc in arcs.items() if arc["pin"] == "CLK" and arc["crossing"]]
    if not data:
        raise CheckError("no arc crosses 50 %")
    return static.slowest(data, key=lambda key: probe_delay(arcs[key]))


def edge_of(cell, key, arc):
    """The characteriser's edge behind one arc of the record."""
    if arc["pin"] == "CLK":
        states = [state for state in precharge.evaluating_states(cell) if logic.condition(state) == arc["state"]]
        state = states[0] if states else None
        if state is None:
            raise CheckError(f"{cell.name}: {arc['state']} is no evaluating state")
        edges = precharge.clock_edges(cell, state)
    else:
        edges = precharge.data_edges(cell, arc["pin"])
    for edge in edges:
        if edge.name == key and edge.state == arc["state"]:
            return edge
    raise CheckError(f"{cell.name}: no edge {key} from {arc['state']}")


# --------------------------------------------------------------------------
# Deck and measurement
# --------------------------------------------------------------------------

def check_deck(edge, corner, netlists, stop):
    """Kit buffers drive the moving pins from an ideal ramp, kit inverters load Y."""
    cell = edge.cell
    vdd = corner.vdd
    begin = grid.START_NS * NANO
    end = begin + grid.ramp(STIMULUS_NS) * NANO
    first, final = edge.levels, edge.final
    lines = [f"* {cell.name} precharge check {corner.name}"]
    lines += spice.header(corner, netlists[cell.name])
    lines += [f".include \"{pathlib.Path(netlists[name]).resolve()}\"" for name in (DRIVER, LOAD)]
    lines += [f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0"]
    for pin in cell.inputs + ("CLK",):
        if pin in edge.moving:
            lines.append(f"v_{pin} drive_{pin} 0 pwl(0 {first[pin] * vdd:g} {begin:g} {first[pin] * vdd:g} "
                         f"{end:.6g} {final[pin] * vdd:g})")
            lines.append(f"xdrive_{pin} {pin} drive_{pin} VDD VSS {DRIVER}")
        else:
            lines.append(f"v_{pin} {pin} 0 {first[pin] * vdd:g}")
    lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines += [f"xload{index} load{index} Y VDD VSS {LOAD}" for index in range(LOAD_COUNT)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {stop * NANO / 1000:.6g} {stop * NANO:.6g}",
              f"wrdata check.txt v({edge.source}) v(y)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure_check(edge, corner, path):
    """Slew at the driven pin (20 % to 80 %) and its delay to Y's precharge edge, in ns."""
    waves = measure.read_waves(path)
    times = measure.column(waves, "time", path)
    source = measure.column(waves, f"v({edge.source})", path)
    target = measure.column(waves, "v(y)", path)
    vdd = corner.vdd
    begin = grid.START_NS * NANO
    try:
        slew = measure.transition(times, source, vdd, edge.direction, begin)
        middle = measure.crossing(times, source, 0.5 * vdd, edge.direction, begin)
        moment = precharge.precharge_crossing(times, target, vdd, edge.output, begin)
        if moment is None:
            raise measure.MeasureError("Y does not cross 50 % towards its precharge level")
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return slew / NANO, (moment - middle) / NANO


def agrees(measured, table, factor=FACTOR):
    """Measured over table within factor either way; both must be positive."""
    if not (measured > 0 and table > 0):
        return False
    return 1 / factor <= measured / table <= factor


# --------------------------------------------------------------------------
# Run
# --------------------------------------------------------------------------

def load_capacitance(corner):
    path = datasheet.kit_path(datasheet.kit_folder(), corner.name)
    inverter = datasheet.cell_group(reader.cells(reader.read(path)), LOAD, path)
    return LOAD_COUNT * datasheet.pin_capacitance(inverter, "A")


def check_corner(root, corner, names, log=print):
    root = pathlib.Path(root)
    dynamic = root / precharge.OUT
    record_path = dynamic / f"precharge_{corner.name}.json"
    if not record_path.exists():
        raise FileNotFoundError(f"{record_path}: no precharge record, run make precharge")
    try:
        record = json.loads(record_path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{record_path}: {error}") from None
    tables = reader.cells(reader.read(dynamic / f"tumol_precharge_{corner.name}.lib"))
    bounds = reader.cells(reader.read(root / "lib" / f"tumol_{corner.name}.lib"))
    netlists = {name: root / "build" / "extracted" / f"{name}.spice" for name in names + [DRIVER, LOAD]}
    for path in netlists.values():
        if not path.exists():
            raise FileNotFoundError(f"{path}: no extracted netlist, run make extract")
    load = load_capacitance(corner)

    failed = []
    for name in names:
        cell = library.cell(name)
        if name not in record["cells"] or name not in tables:
            raise CheckError(f"{corner.name}: no precharge figures of {name}")
        key = chosen_arc(record["cells"][name])
        arc = record["cells"][name]["arcs"][key]
        edge = edge_of(cell, key, arc)
        longest = max(value for row in arc["delay"] + arc["transition"] for value in row)
        stop = grid.START_NS + grid.ramp(STIMULUS_NS) + 4 * longest + 0.5
        folder = root / "build" / "characterise" / "precharge_check" / corner.name / name
        spice.run(folder, check_deck(edge, corner, netlists, stop))
        slew, delay = measure_check(edge, corner, folder / "check.txt")

        output = edge.output
        table = reader.Table(reader.arc(tables[name], edge.source).one(f"cell_{output}")).at(slew, load)
        if edge.source == "CLK":
            bound = "none"
        else:
            value = reader.Table(reader.arc(bounds[name], edge.source).one(f"cell_{output}")).at(slew, load)
            bound = f"{value:.4f} ns"
        passed = agrees(delay, table)
        if not passed:
            failed.append(f"{corner.name} {name}")
        ratio = delay / table if table else float("nan")
        log(f"precharge_check: {corner.name} {name} {key} ({edge.state}) slew {slew:.4f} ns load {load:.4f} pF: "
            f"delay {delay:.4f} ns, table {table:.4f} ns, ratio {ratio:.3f}, static bound {bound} "
            f"{'pass' if passed else 'FAIL'}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.characterise.precharge_check")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every order-1 cell)")
    parser.add_argument("--root", default=".")
    arguments = parser.parse_args(argv)

    names = arguments.cells or list(library.ORDER_ONE)
    failed = []
    try:
        for corner in spice.corners(arguments.root):
            failed += check_corner(arguments.root, corner, names)
    except (spice.SpiceError, measure.MeasureError, logic.LogicError, grid.GridError, reader.LibertyError,
            CheckError, FileNotFoundError, ValueError, KeyError, TypeError, IndexError) as error:
        print(f"precharge_check: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"precharge_check: {len(failed)} disagree by more than {FACTOR}: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"precharge_check: every cell within a factor of {FACTOR}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
