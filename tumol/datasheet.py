# ==========================================================================
# datasheet.py    Characterisation tables against the kit cells
# ==========================================================================

import argparse
import math
import os
import pathlib
import sys
import textwrap
from dataclasses import dataclass

from . import cells as library
from . import liberty
from . import tech
from .characterise import grid

GENERATOR = "tumol.datasheet"

CORNERS = (
    ("typ_1p20V_25C", "typical"),
    ("slow_1p08V_125C", "slow"),
)

# Stated point: input slew (ns) and fanout of the kit's unit inverter
SLEW_NS = 0.0966
FANOUT = 3
LOAD_CELL = "sg13g2_inv_1"
LOAD_PIN = "A"

WIDTH = 78

UNITS = {"time_unit": "1ns", "voltage_unit": "1V"}


@dataclass(frozen=True)
class Figures:
    rise: float         # ns
    fall: float         # ns
    capacitance: float  # pF
    energy: float       # pJ


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise liberty.LibertyError("PDK_ROOT is not set")
    return pathlib.Path(pdk_root) / tech.KIT / "libs.ref" / "sg13g2_stdcell" / "lib"


def tumol_path(lib_dir, corner):
    return pathlib.Path(lib_dir) / f"tumol_{corner}.lib"


def kit_path(kit_dir, corner):
    return pathlib.Path(kit_dir) / f"sg13g2_stdcell_{corner}.lib"


# --------------------------------------------------------------------------
# Lookups
# --------------------------------------------------------------------------

def largest(values):
    """Greatest of a pin-to-value mapping, as (value, pin)."""
    if not values:
        raise liberty.LibertyError("no pin to take the largest over")
    pin = max(values, key=lambda name: values[name])
    return values[pin], pin


def check_units(group, path):
    for attribute, unit in UNITS.items():
        found = group.attributes.get(attribute)
        if found != unit:
            raise liberty.LibertyError(f"{path}: {attribute} is {found}, {unit} is needed")
    load_unit = group.complex.get("capacitive_load_unit")
    if load_unit is None or [word.lower() for word in load_unit] != ["1", "pf"]:
        raise liberty.LibertyError(f"{path}: capacitive_load_unit is {load_unit}, (1,pf) is needed")


def cell_group(groups, name, path):
    if name not in groups:
        raise liberty.LibertyError(f"{path}: no cell {name}")
    return groups[name]


def pin_capacitance(group, pin):
    attributes = group.one("pin", pin).attributes
    if "capacitance" not in attributes:
        raise liberty.LibertyError(f"cell {group.name}: pin {pin} has no capacitance")
    try:
        value = float(attributes["capacitance"])
    except ValueError:
        raise liberty.LibertyError(f"cell {group.name}: pin {pin} capacitance is not a number") from None
    if not value > 0:
        raise liberty.LibertyError(f"cell {group.name}: pin {pin} has capacitance {value:g}")
    return value


def related(output, kind, pin):
    found = [group for group in output.find(kind) if group.attributes.get("related_pin") == pin]
    if not found:
        raise liberty.LibertyError(f"no {kind} group from {pin}")
    return found


def pin_delay(output, pin, table, slew, load):
    """Largest delay over the timing groups of one pin."""
    values = [liberty.Table(group.one(table)).at(slew, load) for group in related(output, "timing", pin)]
    return max(values)


def pin_energy(output, pin, slew, load):
    """Mean over the internal power groups of one pin of the mean of rise and fall."""
    values = []
    for group in related(output, "internal_power", pin):
        rise = liberty.Table(group.one("rise_power")).at(slew, load)
        fall = liberty.Table(group.one("fall_power")).at(slew, load)
        values.append((rise + fall) / 2)
    return sum(values) / len(values)


def figures(group, inputs, slew, load):
    """Delays, capacitance and energy of one cell at one point."""
    try:
        output = group.one("pin", "Y")
        rise = largest({pin: pin_delay(output, pin, "cell_rise", slew, load) for pin in inputs})[0]
        fall = largest({pin: pin_delay(output, pin, "cell_fall", slew, load) for pin in inputs})[0]
        capacitance = largest({pin: pin_capacitance(group, pin) for pin in inputs})[0]
        energy = sum(pin_energy(output, pin, slew, load) for pin in inputs) / len(inputs)
    except liberty.LibertyError as error:
        raise liberty.LibertyError(f"cell {group.name}: {error}") from None
    for name, value in (("rise delay", rise), ("fall delay", fall)):
        if not value > 0:
            raise liberty.LibertyError(f"cell {group.name}: {name} {value:g} ns is not positive")
    return Figures(rise, fall, capacitance, energy)


def fanout_load(kit_library, path):
    """FANOUT times the input capacitance of the kit's unit inverter, in pF."""
    inverter = cell_group(liberty.cells(kit_library), LOAD_CELL, path)
    return FANOUT * pin_capacitance(inverter, LOAD_PIN)


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    kit_cell: str
    cell: Figures
    kit: Figures


@dataclass(frozen=True)
class Corner:
    name: str
    label: str
    tumol_path: pathlib.Path
    kit_path: pathlib.Path
    load: float
    rows: list


def nominal(group, path):
    try:
        return float(group.attributes["nom_voltage"]), float(group.attributes["nom_temperature"])
    except KeyError as missing:
        raise liberty.LibertyError(f"{path}: no {missing}") from None


def corner(name, label, tumol_file, kit_file, names):
    tumol_library = liberty.read(tumol_file)
    kit_library = liberty.read(kit_file)
    check_units(tumol_library, tumol_file)
    check_units(kit_library, kit_file)
    if nominal(tumol_library, tumol_file) != nominal(kit_library, kit_file):
        raise liberty.LibertyError(f"{tumol_file} and {kit_file} are not of the same voltage and temperature")
    load = fanout_load(kit_library, kit_file)
    tumol_groups = liberty.cells(tumol_library)
    kit_groups = liberty.cells(kit_library)
    rows = []
    for cell_name in names:
        cell = library.cell(cell_name)
        ours = figures(cell_group(tumol_groups, cell.name, tumol_file), cell.inputs, SLEW_NS, load)
        theirs = figures(cell_group(kit_groups, cell.kit_cell, kit_file), cell.inputs, SLEW_NS, load)
        rows.append(Row(cell.name, cell.kit_cell, ours, theirs))
    return Corner(name, label, pathlib.Path(tumol_file), pathlib.Path(kit_file), load, rows)


# --------------------------------------------------------------------------
# Document
# --------------------------------------------------------------------------

def significant(value, digits=3):
    """A number rounded to significant digits, without an exponent."""
    if not math.isfinite(value):
        raise liberty.LibertyError(f"{value} is not a number to print")
    if value == 0:
        return "0"
    exponent = int(f"{value:.{digits - 1}e}".split("e")[1])
    decimals = digits - 1 - exponent
    return f"{round(value, decimals):.{max(decimals, 0)}f}"


def ratio(ours, theirs):
    if theirs == 0:
        raise liberty.LibertyError("kit figure of zero, no ratio")
    return significant(ours / theirs)


def table(header, rows):
    """Simple reStructuredText table; header is a list of one or two lines."""
    columns = len(header[0])
    widths = [max(len(line[index]) for line in header + rows) for index in range(columns)]
    rule = "  ".join("=" * width for width in widths)

    def line(words):
        return "  ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()
    return [rule] + [line(words) for words in header] + [rule] + [line(words) for words in rows] + [rule]


def figure_words(figures):
    return [significant(figures.rise * 1000), significant(figures.fall * 1000),
            significant(figures.capacitance * 1000), significant(figures.energy * 1000)]


def paragraph(text):
    return textwrap.wrap(text, WIDTH) + [""]


def corner_section(number, corner):
    title = f"{number}. {corner.label.capitalize()} corner ({corner.name})"
    lines = [title, "=" * len(title), ""]
    lines += paragraph(
        f"The following table compares each cell of {corner.tumol_path} with its kit cell in "
        f"{corner.kit_path.name}, at an input slew of {significant(SLEW_NS)} ns and a load of "
        f"{significant(corner.load * 1000)} fF. Rise and fall are the delays of Y and, like the input "
        "capacitance, are the largest over the data inputs. Energy is the mean over the data inputs "
        "of the mean of rise and fall internal energy. Where a kit cell has several timing or internal "
        "power groups for one pin, with when conditions, the largest delay and the mean energy over "
        "those groups are taken for that pin.")
    header = [["cell", "rise", "fall", "input cap.", "energy", "kit cell", "rise", "fall", "input cap.", "energy"],
              ["", "(ps)", "(ps)", "(fF)", "(fJ)", "", "(ps)", "(ps)", "(fF)", "(fJ)"]]
    rows = [[row.name] + figure_words(row.cell) + [row.kit_cell] + figure_words(row.kit) for row in corner.rows]
    lines += table(header, rows) + [""]
    lines += paragraph("The following table gives the ratio of each figure of the cell to that of its kit cell.")
    header = [["cell", "rise", "fall", "input cap.", "energy"]]
    rows = [[row.name,
             ratio(row.cell.rise, row.kit.rise), ratio(row.cell.fall, row.kit.fall),
             ratio(row.cell.capacitance, row.kit.capacitance), ratio(row.cell.energy, row.kit.energy)]
            for row in corner.rows]
    lines += table(header, rows) + [""]
    return lines


def femto(value):
    return significant(value * 1000)


def grid_section(number):
    """Table indices and the grid rule, from the characteriser's own grid."""
    widest = grid.check_rule()
    low, high = grid.BLOCK_LOADS
    title = f"{number}. Table grid"
    lines = [title, "=" * len(title), ""]
    lines += paragraph(
        f"Every table of the Liberty files is indexed by the kit's {len(grid.SLEWS)} input slews, "
        f"{grid.SLEWS[0]:g} to {grid.SLEWS[-1]:g} ns, and by the {len(grid.LOADS)} loads of the following "
        f"table: the kit's {len(grid.KIT_LOADS)} loads, so that each table holds the kit's points, and "
        f"{len(grid.ADDED_LOADS)} loads added by the grid rule. The precharge arcs of dynamic mode take the "
        f"loads up to {grid.PRECHARGE_LOADS[-1]:g} pF.")
    rows = [[f"{load:g}", "kit" if load in grid.KIT_LOADS else "grid rule"] for load in grid.LOADS]
    lines += table([["load (pF)", "source"]], rows) + [""]
    lines += paragraph(
        f"The grid rule holds over the loads of the block's DML outputs, {low * 1000:g} to {high * 1000:g} fF "
        "(the sizing study's load range). There, the two ends of every interval between neighbouring "
        f"loads differ by a ratio of at most {grid.RULE_RATIO:g}, and the first load lies at most "
        f"{grid.BELOW_RATIO:g} times above the block's least load, which is extrapolated from the first "
        f"interval. The widest interval in use is {femto(widest[0])} to {femto(widest[1])} fF. The "
        "characteriser and the precharge arcs refuse a grid that breaks the rule.")
    lines += paragraph(
        "The rule is needed because a DML cell's delay and transition bend across the kit's first "
        f"interval of {femto(grid.KIT_LOADS[0])} to {femto(grid.KIT_LOADS[1])} fF, where every DML load of "
        "the block lies, so that a straight line between them misses ngspice by several times the "
        f"sign-off bar of {grid.RULE_SHARE * 100:g} % or {grid.RULE_FLOOR_NS * 1000:g} ps. Each interval "
        "is limited by the ratio of its ends and not by its width, because in fine ngspice sweeps of "
        "every data arc at both corners the widest interval that interpolates within that bar keeps a "
        "nearly constant ratio of its ends while its width grows with the load. The narrowest such "
        f"ratio was {grid.MEASURED_RATIO:.2f} at input slews up to {grid.RULE_SLEW:g} ns, the row above "
        "the block's greatest DML input slew of 1.15 ns, and extrapolation below the first load held down to "
        f"{grid.MEASURED_BELOW:.2f} times below it. The rule keeps a margin to both. At "
        f"{grid.SLEWS[-1]:g} ns, a slew that the block never reaches, a delay that crosses zero within "
        "the block's range can miss the 2 ps floor between the points. The grid figures in doc/grid/ "
        "give the misses of two arcs before and after the rule, with a plot of one.")
    return lines


def document(corners, first_section=1):
    sources = [str(corner.tumol_path) for corner in corners]
    lines = [f".. Generated by {GENERATOR} from {', '.join(sources)}, the kit's Liberty and the "
             "characteriser's grid; do not edit.", ""]
    lines += grid_section(first_section)
    first_section += 1
    title = f"{first_section}. Operating point"
    lines += [title, "=" * len(title), ""]
    lines += paragraph(
        "Timing, input capacitance and energy are read from the Liberty files by bilinear "
        f"interpolation at one point, an input slew of {significant(SLEW_NS)} ns and a load of {FANOUT} "
        f"times the capacitance of pin {LOAD_PIN} of {LOAD_CELL} (fanout {FANOUT}). The load is taken "
        "from the kit's Liberty of each corner and is given in the following table.")
    rows = [[corner.name, significant(SLEW_NS), significant(corner.load * 1000)] for corner in corners]
    lines += table([["corner", "slew (ns)", "load (fF)"]], rows) + [""]
    lines += paragraph(
        "Energy is the internal energy that Liberty gives in rise_power and fall_power, so the "
        "energy that charges the load is not included. CLK has no timing arc and is left out of "
        "every figure. Numbers are rounded to three significant digits.")
    for index, corner in enumerate(corners):
        lines += corner_section(first_section + 1 + index, corner)
    return "\n".join(lines).rstrip() + "\n"


def write(lib_dir, out, names=None, kit_dir=None, first_section=1):
    names = names or library.ORDER_ONE
    for name in names:
        if name not in library.CELLS:
            raise liberty.LibertyError(f"{name}: not a cell of the library")
    kit_dir = kit_folder() if kit_dir is None else pathlib.Path(kit_dir)
    corners = [corner(name, label, tumol_path(lib_dir, name), kit_path(kit_dir, name), names)
               for name, label in CORNERS]
    text = document(corners, first_section)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.datasheet")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--out", default="doc/characterisation.rst")
    parser.add_argument("--cells", nargs="+", help="cells to tabulate (default: all)")
    parser.add_argument("--kit-lib-dir", help="kit's Liberty folder (default: from PDK_ROOT)")
    parser.add_argument("--first-section", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        path = write(arguments.lib_dir, arguments.out, arguments.cells, arguments.kit_lib_dir,
                     arguments.first_section)
    except liberty.LibertyError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
