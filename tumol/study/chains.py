# ==========================================================================
# chains.py    20-stage chains of each pairing at a width
# ==========================================================================

import pathlib

from ..bench import chain20, common
from ..characterise import measure, spice
from . import StudyError, points

NANO = 1e-9

# Guard against a hung ngspice. A chain took up to 201 s alone, and the
# study runs one on every core.
CHAIN_TIMEOUT_S = 1800

# AOI21 and OAI21 pass A1 with A2 and B1 at the levels that let it through.
# Those levels also hold every stage inside its legal space in precharge,
# and chain20.check refuses a pairing where they do not.
PAIRINGS = {
    "nor4_nand4": chain20.REFERENCE,
    "aoi21": chain20.Pairing("aoi21", "tumol_aoi21a_1", "tumol_aoi21b_1", "A1",
                             (("A2", 1), ("B1", 0)), (("A2", 1), ("B1", 0))),
    "oai21": chain20.Pairing("oai21", "tumol_oai21a_1", "tumol_oai21b_1", "A1",
                             (("A2", 0), ("B1", 1)), (("A2", 0), ("B1", 1))),
}

WITH_KIT = ("static", "dynamic", "kit")
WITHOUT_KIT = ("static", "dynamic")
KIT_ONLY = ("kit",)
KIT_FIGURES = ("kit_static_delay_ns", "kit_static_energy_fj")

FAILURES = (common.BenchError, measure.MeasureError, OSError)


def pairing_of(pairing):
    """A pairing given by itself or by its name."""
    if isinstance(pairing, chain20.Pairing):
        return pairing
    if pairing not in PAIRINGS:
        raise StudyError(f"no pairing {pairing}: choose from {' '.join(PAIRINGS)}")
    return PAIRINGS[pairing]


# --------------------------------------------------------------------------
# Netlists and port order
# --------------------------------------------------------------------------

def ports(path, cell):
    """Port order of a cell's .subckt line, continuation lines included."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as problem:
        raise StudyError(f"{path}: {problem.strerror or problem}") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        names = words[2:]
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            names += more[1:].split()
        return tuple(name for name in names if "=" not in name)
    raise StudyError(f"{path}: holds no .subckt {cell}")


def checked_ports(path, cell):
    """Port order of a netlist, refused unless it holds exactly the ports the deck wires."""
    found = ports(path, cell)
    try:
        wanted = chain20.default_ports(cell)
    except common.BenchError as problem:
        raise StudyError(f"{path}: {problem}") from None
    if sorted(found) != sorted(wanted) or len(set(found)) != len(found):
        raise StudyError(f"{path}: {cell} has ports {' '.join(found)}, the chain wires {' '.join(wanted)}")
    return found


def cells_of(pairing, circuits):
    """Every cell a deck of these circuits instantiates, drivers included."""
    pairing = pairing_of(pairing)
    found = []
    if "static" in circuits or "dynamic" in circuits:
        found += [pairing.type_a, pairing.type_b]
    if "kit" in circuits:
        try:
            found += list(chain20.kit_cells(pairing))
        except common.BenchError as problem:
            raise StudyError(f"{pairing.name}: {problem}") from None
    return found + [chain20.BUFFER]


def netlists_of(pairing, point, circuits, root="."):
    """Extracted netlist of each cell in the deck: DML cells from the point, kit cells from make extract."""
    pairing = pairing_of(pairing)
    found = {}
    for cell in cells_of(pairing, circuits):
        if cell.startswith("tumol_"):
            found[cell] = points.netlist(point, cell, root)
        else:
            found[cell] = points.kit_netlist(cell, root)
    return found


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def _order(line):
    keyword = line.split()[0].lower()
    return {".lib": 0, ".include": 1}.get(keyword, 2)


def deck(pairing, corner, netlists, circuits=WITH_KIT, title=None):
    """Complete deck: title, models, every netlist, temperature, supply and the chains."""
    pairing = pairing_of(pairing)
    missing = [cell for cell in cells_of(pairing, circuits) if cell not in netlists]
    if missing:
        raise StudyError(f"{pairing.name}: no netlist of {' '.join(missing)}")
    order = {cell: checked_ports(path, cell) for cell, path in netlists.items()}
    try:
        lines = []
        for path in netlists.values():
            lines += [line for line in spice.header(corner, path) if line not in lines]
    except spice.SpiceError as problem:
        raise StudyError(str(problem)) from None
    lines.sort(key=_order)
    lines.append(f".param vdd={corner.vdd:g}")
    title = title or f"* {pairing.name} chains {' '.join(circuits)} at {corner.name}"
    try:
        return chain20.deck(pairing, circuits, order, [title] + lines)
    except common.BenchError as problem:
        raise StudyError(f"{pairing.name}: {problem}") from None


# --------------------------------------------------------------------------
# Figures of a run
# --------------------------------------------------------------------------

def measured(folder, vdd, circuits=WITH_KIT):
    """Figures of a finished run in folder, as chain20 defines them, with each stage's precharge time."""
    waves = pathlib.Path(folder) / chain20.WAVES
    try:
        columns = chain20.load_waves(folder)
        found = chain20.figures(columns, vdd, circuits)
        common.figure_lines(found)
        found = dict(found)
        if "dynamic" in circuits:
            stages = chain20.precharge_times(columns, vdd)
            stage, seconds = chain20.latest(stages)
            found["precharge_stages_ns"] = [time / NANO for _, time in stages]
            found["precharge_latest_stage"] = stage
    except FAILURES as problem:
        text = str(problem)
        raise StudyError(text if text.startswith(str(waves)) else f"{waves}: {text}") from None
    return found


def with_kit(found, kit):
    """Figures of a run without the kit chain, completed by kit_run's figures."""
    missing = [name for name in ("static_energy_fj", "evaluate_delay_ns") if name not in found]
    missing += [name for name in KIT_FIGURES if name not in kit]
    if missing:
        raise StudyError(f"cannot compare with the kit chain: no {' '.join(missing)}")
    merged = dict(found)
    merged.update({name: kit[name] for name in KIT_FIGURES})
    try:
        merged["static_energy_ratio"] = common.ratio(found["static_energy_fj"], kit["kit_static_energy_fj"])
        merged["evaluate_speedup"] = common.ratio(kit["kit_static_delay_ns"], found["evaluate_delay_ns"])
    except common.BenchError as problem:
        raise StudyError(str(problem)) from None
    return merged


def simulate(text, folder, vdd, circuits):
    """Run one deck in its own folder and take its figures."""
    folder = pathlib.Path(folder)

    # A wave file from an earlier run must never stand in for this one
    (folder / chain20.WAVES).unlink(missing_ok=True)
    try:
        spice.run(folder, text, timeout=CHAIN_TIMEOUT_S)
    except spice.SpiceError as problem:
        raise StudyError(f"{folder / 'deck.sp'}: {problem}") from None
    return measured(folder, vdd, circuits)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def run(pairing, point, corner, folder, root=".", kit=True):
    """Chains of a pairing at a point.

    kit is True to run the kit chain in the same deck, False to leave it
    out, or kit_run's figures to leave it out and take its figures instead.
    """
    if not (kit is True or kit is False or isinstance(kit, dict)):
        raise StudyError(f"kit is {kit!r}: True, False or the figures of kit_run")
    pairing = pairing_of(pairing)
    corner = points.corner_of(corner, root)
    circuits = WITH_KIT if kit is True else WITHOUT_KIT
    netlists = netlists_of(pairing, point, circuits, root)
    title = f"* {pairing.name} chains at {point.name} {corner.name}"
    found = simulate(deck(pairing, corner, netlists, circuits, title), folder, corner.vdd, circuits)
    if isinstance(kit, dict):
        found = with_kit(found, kit)
    return found


def kit_run(pairing, corner, folder, root="."):
    """Kit chain of a pairing alone; it is the same at every point."""
    pairing = pairing_of(pairing)
    corner = points.corner_of(corner, root)
    netlists = {cell: points.kit_netlist(cell, root) for cell in cells_of(pairing, KIT_ONLY)}
    title = f"* {pairing.name} kit chain at {corner.name}"
    return simulate(deck(pairing, corner, netlists, KIT_ONLY, title), folder, corner.vdd, KIT_ONLY)
