# ==========================================================================
# points.py    Evaluation-network widths of the sizing study
# ==========================================================================

import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

from .. import cells as library
from ..characterise import spice
from . import StudyError

# Evaluation networks run from the least device to the kit's _1 widths in
# equal steps, on a 10 nm grid so that half a width stays on the layout grid.
STEPS = 6
GRID_NM = 10
KIT_WIDTH = {"n": library.EVAL_NMOS, "p": library.EVAL_PMOS}

STUDY = pathlib.Path("build") / "study"


@dataclass(frozen=True)
class Point:
    """One width of each evaluation network, in nm: NMOS for Type A, PMOS for Type B."""
    nmos: int
    pmos: int

    def __post_init__(self):
        check_width("n", self.nmos)
        check_width("p", self.pmos)

    @property
    def name(self):
        return f"n{self.nmos:04d}_p{self.pmos:04d}"

    def width(self, cell):
        """Evaluation width of a cell at this point."""
        return self.nmos if library.cell(cell).kind == "A" else self.pmos

    @property
    def fraction(self):
        """Place between the least width (0) and the kit's (1), from the NMOS width."""
        return (self.nmos - library.MIN_WIDTH) / (KIT_WIDTH["n"] - library.MIN_WIDTH)


def corner_of(corner, root="."):
    """A corner given by itself or by its name in the limits file."""
    if isinstance(corner, spice.Corner):
        return corner
    try:
        found = spice.corners(root)
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None
    for item in found:
        if item.name == corner:
            return item
    raise StudyError(f"no corner {corner} in {pathlib.Path(root) / spice.LIMITS}")


def check_width(row, width):
    """Refuse a width outside the least device to the kit's _1 width."""
    if row not in KIT_WIDTH:
        raise StudyError(f"no device row '{row}'")
    if not isinstance(width, int) or isinstance(width, bool):
        raise StudyError(f"width {width!r} is not a whole number of nm")
    if not library.MIN_WIDTH <= width <= KIT_WIDTH[row]:
        raise StudyError(f"{'NMOS' if row == 'n' else 'PMOS'} width {width} nm lies outside "
                         f"{library.MIN_WIDTH} to {KIT_WIDTH[row]} nm")
    return width


def snapped(width):
    return int(GRID_NM * round(width / GRID_NM))


def grid(steps=STEPS):
    """Points from the least width to the kit's, both networks moving together."""
    if steps < 1:
        raise StudyError(f"{steps} steps: at least one is needed")
    found = []
    for index in range(steps + 1):
        share = index / steps
        widths = {row: snapped(library.MIN_WIDTH + share * (kit - library.MIN_WIDTH))
                  for row, kit in KIT_WIDTH.items()}
        found.append(Point(widths["n"], widths["p"]))
    return found


KIT_POINT = Point(KIT_WIDTH["n"], KIT_WIDTH["p"])


def parse(name):
    """Point of a name such as n0450_p0640."""
    match = re.fullmatch(r"n(\d{4})_p(\d{4})", name)
    if not match:
        raise StudyError(f"'{name}' is not a point name such as n0450_p0640")
    return Point(int(match.group(1)), int(match.group(2)))


# --------------------------------------------------------------------------
# Schematics of a point
# --------------------------------------------------------------------------

WIDTH = re.compile(r"\bw=([0-9.]+)u\b")


def evaluation_devices(cell):
    """Model of the evaluation network's devices: the row that does not hold the precharge device."""
    description = library.cell(cell)
    return "sg13_lv_nmos" if description.kind == "A" else "sg13_lv_pmos"


def rewrite(text, cell, width):
    """Schematic text with every evaluation device at width nm; the stack and precharge device keep theirs."""
    model = evaluation_devices(cell)
    row = "n" if model == "sg13_lv_nmos" else "p"
    check_width(row, width)
    lines = []
    changed = 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] == model:
            if not WIDTH.search(line):
                raise StudyError(f"{cell}: device {words[0]} has no width in microns")
            line = WIDTH.sub(f"w={width / 1000:g}u", line)
            changed += 1
        lines.append(line)
    if not changed:
        raise StudyError(f"{cell}: no {model} device to resize")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Layout and extraction of a point
# --------------------------------------------------------------------------

# Files that make a point's folder a project root for signoff extract
CONFIGURATION = ("signoff/tumol.toml", "signoff/tumol.limits.toml")


def folder(point, root="."):
    return pathlib.Path(root) / STUDY / "points" / point.name


def netlist(point, cell, root="."):
    """Extracted netlist of a cell at a point; a missing one fails."""
    library.cell(cell)
    path = folder(point, root) / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist of {cell} at {point.name}, run make study")
    text = path.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{cell}\b", text, re.MULTILINE | re.IGNORECASE):
        raise StudyError(f"{path}: holds no .subckt {cell}")
    return path


def kit_netlist(cell, root="."):
    """Extracted netlist of a kit cell, made by make extract."""
    path = pathlib.Path(root) / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist of {cell}, run make extract")
    return path


def write_schematics(point, root=".", cells=None):
    """Each cell's schematic at the point's width, in the point's folder."""
    root = pathlib.Path(root)
    target = folder(point, root)
    (target / "cells").mkdir(parents=True, exist_ok=True)
    (target / "signoff").mkdir(parents=True, exist_ok=True)
    for name in CONFIGURATION:
        source = root / name
        if not source.is_file():
            raise StudyError(f"{source}: missing, a point cannot be extracted without it")
        (target / name).write_text(source.read_text())
    written = []
    for cell in cells or library.ORDER_ONE:
        source = root / "cells" / f"{cell}.spice"
        if not source.is_file():
            raise StudyError(f"{source}: no schematic of {cell}")
        text = rewrite(source.read_text(), cell, point.width(cell))
        path = target / "cells" / f"{cell}.spice"
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
        written.append(path)
    return written


SIGNOFF = "signoff"
GENERATOR_TIMEOUT_S = 1800
EXTRACT_TIMEOUT_S = 600


def _run(command, where, log, timeout):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=where, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise StudyError(f"{command[0]} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{' '.join(command)} ran past {timeout} s in {where}") from None
    if result.returncode != 0:
        tail = "\n".join(pathlib.Path(log).read_text(errors="replace").splitlines()[-5:])
        raise StudyError(f"{' '.join(command)} failed in {where}:\n{tail}")


def draw_and_extract(point, cell, root="."):
    """Layout of one cell at a point by the generator, then its netlist by signoff extract."""
    root = pathlib.Path(root).resolve()
    target = folder(point, root)
    schematic = target / "cells" / f"{cell}.spice"
    if not schematic.is_file():
        raise StudyError(f"{schematic}: write the point's schematics first")
    gds = target / "build" / "gds" / f"{cell}.gds"
    extracted = target / "build" / "extracted" / f"{cell}.spice"
    logs = target / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    if not gds.is_file() or gds.stat().st_mtime < schematic.stat().st_mtime:
        environment_python = sys.executable
        _run([environment_python, "-m", "tumol.build", "--root", str(target), cell], root,
             logs / f"{cell}.build.log", GENERATOR_TIMEOUT_S)
    if not extracted.is_file() or extracted.stat().st_mtime < gds.stat().st_mtime:
        _run([SIGNOFF, "extract", "signoff/tumol.toml", cell], target, logs / f"{cell}.extract.log",
             EXTRACT_TIMEOUT_S)
    return netlist(point, cell, root)
