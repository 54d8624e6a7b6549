# ==========================================================================
# hand.py    Hand checks of the bench figures
# ==========================================================================

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

from tumol import cells
from tumol.bench import chain20, versus_kit
from tumol.bench.common import BenchError, greatest
from tumol.characterise import spice

# A check passes when measured over hand lies in this band, so that a
# factor of 2 either way fails while the model error of a hand sum
# (no Miller factor, no short-circuit current) passes.
BAND = (1 / 1.5, 1.5)

# STA sums the same extracted cells' Liberty tables
DELAY_BAND = (1 / 1.2, 1.2)

EXTRACTED = "build/extracted"
STA_TIMEOUT_S = 300

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text, where="value"):
    """SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# --------------------------------------------------------------------------
# Extracted netlists
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float

    @property
    def polarity(self):
        if self.model.endswith("nmos"):
            return "n"
        if self.model.endswith("pmos"):
            return "p"
        raise BenchError(f"device {self.name}: model {self.model} is neither nmos nor pmos")


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    devices: list
    capacitors: list        # (net, net, farad)


def read_extracted(path):
    """The one subcircuit of a netlist from signoff extract."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path}: no extracted netlist; run make extract")
    found = None
    ended = False
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        where = f"{path}:{number_}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if found is not None:
                raise BenchError(f"{where}: a second subcircuit")
            found = Subcircuit(words[1], tuple(words[2:]), [], [])
        elif head.startswith(".ends"):
            ended = True
        elif found is None or ended:
            raise BenchError(f"{where}: '{line}' lies outside the subcircuit")
        elif head.startswith("x"):
            found.devices.append(_device(words, where))
        elif head.startswith("c") and len(words) == 4:
            found.capacitors.append((words[1], words[2], number(words[3], where)))
        else:
            raise BenchError(f"{where}: cannot read '{line}'")
    if found is None or not ended:
        raise BenchError(f"{path}: no complete subcircuit")
    if not found.devices:
        raise BenchError(f"{path}: no device")
    return found


def _device(words, where):
    if len(words) < 6:
        raise BenchError(f"{where}: too few words for a device")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise BenchError(f"{where}: '{word}' is no parameter")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    try:
        return Device(words[0], words[1], words[2], words[3], words[4], words[5],
                      number(parameters["w"], where), number(parameters["l"], where),
                      number(parameters["ad"], where), number(parameters["pd"], where),
                      number(parameters["as"], where), number(parameters["ps"], where))
    except KeyError as missing:
        raise BenchError(f"{where}: device has no {missing}") from None


def switching_group(subcircuit, net, levels):
    """Nets that move with net: joined to it through devices on in this input state.

    levels maps each held input to 0 or 1; the rails and the moving input
    never join a group.
    """
    rails = {"VDD", "VSS"}
    group = {net}
    grown = True
    while grown:
        grown = False
        for device in subcircuit.devices:
            level = levels.get(device.gate)
            if level is None:
                continue
            on = level == 1 if device.polarity == "n" else level == 0
            if not on:
                continue
            for one, other in ((device.drain, device.source), (device.source, device.drain)):
                if one in group and other not in group and other not in rails:
                    group.add(other)
                    grown = True
    return group


# --------------------------------------------------------------------------
# Device capacitance, a second simulation of each device alone
# --------------------------------------------------------------------------

def terminals(subcircuit, nets):
    """(kind, device) for every gate, drain and source on the nets."""
    found = []
    for device in subcircuit.devices:
        if device.gate in nets:
            found.append(("gate", device))
        if device.drain in nets:
            found.append(("drain", device))
        if device.source in nets:
            found.append(("source", device))
    return found


def wire_capacitance(subcircuit, nets):
    """Extracted capacitance from the nets to any net outside them."""
    return sum(value for one, other, value in subcircuit.capacitors if (one in nets) != (other in nets))


def _key(kind, device):
    if kind == "gate":
        return ("gate", device.model, device.width, device.length, 0.0, 0.0)
    if kind == "drain":
        return ("junction", device.model, device.width, device.length, device.drain_area, device.drain_perimeter)
    return ("junction", device.model, device.width, device.length, device.source_area, device.source_perimeter)


def capacitance_deck(keys, corner):
    """One deck ramping each device's terminal through the full swing."""
    models = spice.kit_root() / "models" / "cornerMOSlv.lib"
    lines = ["device capacitance for the hand checks",
             f".lib \"{models}\" mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    for index, (kind, model, width, length, area, perimeter) in enumerate(keys):
        low, high = ("0", "{vdd}") if model.endswith("nmos") else ("{vdd}", "0")
        rail = "0" if model.endswith("nmos") else "rail"
        size = f"w={width:.4g} l={length:.4g} pre_layout=0"
        lines.append(f"v{index} t{index} 0 pwl(0 {low} 1n {low} 2n {high})")
        if kind == "gate":
            lines.append(f"x{index} {rail} t{index} {rail} {rail} {model} {size}")
        else:
            # Off device, gate and source at the rail. The kit's model draws
            # its own areas when as is zero, so the source gets the drain's.
            lines.append(f"x{index} t{index} {rail} {rail} {rail} {model} {size} "
                         f"ad={area:.4g} pd={perimeter:.4g} as={area:.4g} ps={perimeter:.4g}")
    lines += ["vrail rail 0 {vdd}", ".tran 2p 3n", ".control", "run"]
    lines += [f"meas tran q{index} integ i(v{index}) from=0.5n to=3n" for index in range(len(keys))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_capacitances(keys, corner, folder):
    """Charge over swing of each keyed terminal, in farad."""
    keys = sorted(set(keys))
    if not keys:
        return {}
    spice.run(folder, capacitance_deck(keys, corner))
    text = (pathlib.Path(folder) / "ngspice.log").read_text(errors="replace")
    charges = {}
    for match in re.finditer(r"^q(\d+)\s*=\s*(\S+)", text, re.MULTILINE):
        charges[int(match.group(1))] = number(match.group(2), "ngspice charge")
    found = {}
    for index, key in enumerate(keys):
        if index not in charges:
            raise BenchError(f"{folder}: ngspice printed no charge q{index}")
        found[key] = abs(charges[index]) / corner.vdd
    return found


def node_capacitance(subcircuit, nets, capacitances):
    """Wire and device capacitance switched when the nets move together."""
    total = wire_capacitance(subcircuit, nets)
    for kind, device in terminals(subcircuit, nets):
        total += capacitances[_key(kind, device)]
    return total


# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    name: str
    corner: str
    measured: float
    hand: float
    unit: str
    band: tuple = BAND

    @property
    def ratio(self):
        if not (self.hand > 0 and math.isfinite(self.hand) and math.isfinite(self.measured)):
            return math.nan
        return self.measured / self.hand

    @property
    def passed(self):
        low, high = self.band
        return low <= self.ratio <= high

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.name:<36} {self.corner:<16} {self.measured:>10.4g} {self.hand:>10.4g} {self.unit:<3} "
                f"{self.ratio:>6.3f}  {self.band[0]:.3f} to {self.band[1]:.3f}  {verdict}")


def figures(folder):
    """'name = number' lines of a bench run's post output."""
    path = pathlib.Path(folder) / "post.log"
    if not path.exists():
        raise BenchError(f"{path}: no post output; run the bench first")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    return found


def figure(values, name, folder):
    if name not in values:
        raise BenchError(f"{folder}: the bench printed no {name}")
    return values[name]


# --------------------------------------------------------------------------
# The twenty-stage chain, described for the hand sums
# --------------------------------------------------------------------------

# The chain's shape is the bench's own
STAGES = chain20.STAGES
DML_CHAIN = (chain20.cell("static", 1), chain20.cell("static", 2))
KIT_CHAIN = (chain20.cell("kit", 1), chain20.cell("kit", 2))
SIDE = {"nor4": 0, "nand4": 1}


def chain_cell(family, level):
    """Cell whose input is level's net; level 1 is the first stage."""
    return family[(level - 1) % 2]


def copies(level):
    """Copies of the next stage's cell on a stage's output, beside the next stage itself."""
    return chain20.level_cells(level + 1) - (0 if level == STAGES else 1)


def held_levels(cell):
    """Side inputs and static CLK of a chain cell, with its input on A."""
    level = SIDE["nor4" if "nor4" in cell else "nand4"]
    levels = {pin: level for pin in ("B", "C", "D")}
    if cell.startswith("tumol_"):
        levels["CLK"] = 1 if cell.endswith("a_1") else 0
    return levels


def chain_nodes(family, only=None):
    """(cell, net, held inputs) switched per input transition: each stage's output and its loads' inputs.

    With only, the nets driven by that cell alone.
    """
    nodes = []
    for level in range(1, STAGES + 1):
        driver = chain_cell(family, level)
        load = chain_cell(family, level + 1)
        if only in (None, driver):
            nodes.append((driver, "Y", held_levels(driver)))
            nodes += [(load, "A", None)] * 3
        # The copies beside the next stage switch their outputs too
        if only in (None, load):
            nodes += [(load, "Y", held_levels(load))] * copies(level)
    return nodes


def switched_capacitance(nodes, folder, corner, root="."):
    """Sum of node capacitances from the extracted netlists, with device terms simulated.

    A node is (cell, net, held inputs): with held inputs the net brings
    every net joined to it through a device that they turn on; without,
    it stands alone, as an input pin does.
    """
    circuits = {}
    groups = []
    for cell, net, levels in nodes:
        if cell not in circuits:
            circuits[cell] = read_extracted(pathlib.Path(root) / EXTRACTED / f"{cell}.spice")
        subcircuit = circuits[cell]
        known = {name for device in subcircuit.devices for name in (device.drain, device.gate, device.source)}
        if net not in known and net not in subcircuit.ports:
            raise BenchError(f"{cell}: no net {net}")
        nets = {net} if levels is None else switching_group(subcircuit, net, levels)
        groups.append((subcircuit, nets))
    keys = [_key(kind, device) for subcircuit, nets in groups for kind, device in terminals(subcircuit, nets)]
    capacitances = device_capacitances(keys, corner, folder)
    return sum(node_capacitance(subcircuit, nets, capacitances) for subcircuit, nets in groups)


def versus_kit_nodes(cell, pin, levels):
    """Nodes switched by one input of a cell in the versus_kit circuit, by supply."""
    return {
        "driver": [("sg13g2_buf_1", "net1", {}), ("sg13g2_buf_1", "X", {}), (cell, pin, None)],
        "cell": [(cell, "Y", levels)] + [("sg13g2_inv_1", "A", None)] * 3,
        "load": [("sg13g2_inv_1", "Y", {})] * 3,
    }


# --------------------------------------------------------------------------
# Chain delay from OpenSTA's sum of Liberty delays
# --------------------------------------------------------------------------

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


def chain_verilog(family):
    """Gate-level chain with its load copies, inputs held as in the bench."""
    lines = ["module chain20 (in, out);", "  input in;", "  output out;",
             "  wire " + ", ".join(f"n{level}" for level in range(STAGES + 1)) + ";", "  assign n0 = in;",
             f"  assign out = n{STAGES};"]

    def instance(cell, name, net_in, net_out):
        pins = [f".A({net_in})"] + [f".{pin}(1'b{level})" for pin, level in sorted(held_levels(cell).items())]
        pins.append(f".Y({net_out})")
        return f"  {cell} {name} ({', '.join(pins)});"

    for level in range(1, STAGES + 1):
        lines.append(instance(chain_cell(family, level), f"s{level}", f"n{level - 1}", f"n{level}"))
    for level in range(1, STAGES + 1):
        load = chain_cell(family, level + 1)
        for copy in range(copies(level)):
            lines.append(instance(load, f"c{level}_{copy}", f"n{level}", ""))
    lines += ["endmodule", ""]
    return "\n".join(lines)


def sta_script(libraries, verilog):
    reads = "\n".join(f"read_liberty {{{path}}}" for path in libraries)
    return f"""{reads}
read_verilog {{{verilog}}}
link_design chain20
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [get_ports in]
set_output_delay 0 -clock virtual [get_ports out]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports in]
set_load 0 [get_ports out]
puts "path rise"
report_checks -rise_from [get_ports in] -to [get_ports out] -format full -digits 5
puts "path fall"
report_checks -fall_from [get_ports in] -to [get_ports out] -format full -digits 5
"""


def path_delay(report, edge):
    """Time from the chain's input port to the last stage's output, in ns."""
    marker = f"path {edge}"
    if marker not in report:
        raise BenchError(f"STA report has no {marker}")
    text = report.split(marker, 1)[1]
    other = "path fall" if edge == "rise" else "path rise"
    text = text.split(other, 1)[0]
    times = {}
    for line in text.splitlines():
        match = re.match(r"\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s", line)
        if match:
            times[match.group(4)] = (float(match.group(2)), match.group(3))
    if "in" not in times or f"s{STAGES}/Y" not in times:
        raise BenchError(f"STA report of the {edge} path does not pass in and s{STAGES}/Y")
    start, start_edge = times["in"]
    end, _ = times[f"s{STAGES}/Y"]
    if start_edge != ("^" if edge == "rise" else "v"):
        raise BenchError(f"STA {edge} path starts with a {start_edge} edge")
    return end - start


def sta_chain_delays(family, corner, folder, root="."):
    """(rising-input, falling-input) delays through the chain, in ns."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    libraries = [pathlib.Path(pdk_root) / KIT_LIBERTY.format(corner=corner.name)]
    if family == DML_CHAIN:
        libraries.append(pathlib.Path(root).resolve() / "lib" / f"tumol_{corner.name}.lib")
    for path in libraries:
        if not path.exists():
            raise BenchError(f"{path}: no Liberty file")
    (folder / "chain20.v").write_text(chain_verilog(family))
    (folder / "chain20.tcl").write_text(sta_script(libraries, folder.resolve() / "chain20.v"))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain20.tcl"], cwd=folder,
                                capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("sta (OpenSTA) is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"OpenSTA ran past {STA_TIMEOUT_S} s") from None
    (folder / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"{folder}/sta.log: OpenSTA failed")
    return path_delay(result.stdout, "rise"), path_delay(result.stdout, "fall")


# --------------------------------------------------------------------------
# Precharge current and the precharge ripple
# --------------------------------------------------------------------------

def saturation_deck(cell, corner, netlist, released=False):
    """CLK at its precharge level, A evaluating or released, Y held at the evaluated rail."""
    subcircuit = read_extracted(netlist)
    type_a = cell.endswith("a_1")
    levels = held_levels(cell)
    levels["CLK"] = 0 if type_a else 1
    levels["A"] = (1 if "nor4" in cell else 0) ^ released
    evaluated = 0 if type_a else 1
    lines = [f"precharge current of {cell}", *spice.header(corner, netlist), f".param vdd={corner.vdd:g}",
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             "vy y 0 " + ("{vdd}" if evaluated else "0")]
    for pin, level in sorted(levels.items()):
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 " + ("{vdd}" if level else "0"))
    ports = [f"in_{port.lower()}" if port in levels else port.lower() for port in subcircuit.ports]
    lines += [f"x1 {' '.join(ports)} {cell}", ".control", "op", "print i(vy)", ".endc", ".end", ""]
    return "\n".join(lines)


def saturation_current(cell, corner, folder, root=".", released=False):
    """Current into Y at its evaluated rail with CLK precharging, in ampere.

    With A evaluating it is the precharge device's saturation current
    against the evaluation network; with A released the minimum-width
    network adds its own.
    """
    netlist = pathlib.Path(root) / EXTRACTED / f"{cell}.spice"
    spice.run(folder, saturation_deck(cell, corner, netlist, released))
    text = (pathlib.Path(folder) / "ngspice.log").read_text(errors="replace")
    match = re.search(r"^i\(vy\)\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"{folder}: ngspice printed no i(vy)")
    current = abs(number(match.group(1), "i(vy)"))
    if not current > 0:
        raise BenchError(f"{folder}: no precharge current")
    return current


def precharge_estimate(family, corner, folder, root="."):
    """Ripple time: each stage, once its input has released, moves its node by half the swing, the last by 90 %."""
    folder = pathlib.Path(folder)
    currents = {cell: saturation_current(cell, corner, folder / cell, root, released=True) for cell in family}
    total = 0.0
    for level in range(1, STAGES + 1):
        driver = chain_cell(family, level)
        load = chain_cell(family, level + 1)
        nodes = [(driver, "Y", held_levels(driver))] + [(load, "A", None)] * 3
        capacitance = switched_capacitance(nodes, folder / f"level{level}", corner, root)
        swing = 0.9 if level == STAGES else 0.5
        total += capacitance * swing * corner.vdd / currents[driver]
    return total, currents


# --------------------------------------------------------------------------
# The checks of one corner
# --------------------------------------------------------------------------

VERSUS_KIT_CELL = "tumol_nand4b_1"


def chain_checks(corner, run, work, root="."):
    """Hand sums against the chain bench's figures at one corner."""
    values = figures(run)
    work = pathlib.Path(work)
    checks = []

    def add(name, figure_name, hand_value, unit, band=BAND):
        checks.append(Check(name, corner.name, figure(values, figure_name, run), hand_value, unit, band))

    for label, family, prefix in (("chain", DML_CHAIN, ""), ("kit chain", KIT_CHAIN, "kit_")):
        capacitance = switched_capacitance(chain_nodes(family), work / f"{prefix}capacitance", corner, root)
        add(f"{label} static energy", f"{prefix}static_energy_fj", 0.5 * capacitance * corner.vdd ** 2 * 1e15, "fJ")
        rise, fall = sta_chain_delays(family, corner, work / f"{prefix}sta", root)
        add(f"{label} static delay", f"{prefix}static_delay_ns", 0.5 * (rise + fall), "ns", DELAY_BAND)
        if family == DML_CHAIN:
            add("chain evaluate delay", "evaluate_delay_ns", rise, "ns", DELAY_BAND)

    # Evaluation charges the Type B outputs from the chain's supply, each by a whole swing
    rising = switched_capacitance(chain_nodes(DML_CHAIN, only=DML_CHAIN[1]), work / "evaluation", corner, root)
    add("chain evaluation energy", "evaluate_energy_fj", rising * corner.vdd ** 2 * 1e15, "fJ")

    ripple, _ = precharge_estimate(DML_CHAIN, corner, work / "precharge", root)
    add("chain precharge time", "precharge_ns", ripple * 1e9, "ns")

    waits = chain20.waiting(chain20.load_waves(run), corner.vdd)
    currents = {cell: saturation_current(cell, corner, work / "contention" / cell, root) for cell in DML_CHAIN}
    # An input that releases before its CLK edge costs no contention
    contention = sum(count * currents[chain_cell(DML_CHAIN, level)] * max(0.0, wait)
                     for level, count, wait in waits) * corner.vdd
    add("chain contention energy", "contention_energy_fj", contention * 1e15, "fJ")
    return checks


def versus_kit_check(corner, run, work, root="."):
    """The cell supply's energy per transition against the switched capacitance of Y."""
    values = figures(run)
    cell = VERSUS_KIT_CELL
    delays = {pin: sum(figure(values, f"{cell}_{pin.lower()}_{edge}_delay_ps", run) for edge in ("rise", "fall"))
              for pin in cells.cell(cell).inputs}
    pin = greatest(delays)
    levels = dict(versus_kit.SIDES[versus_kit.FUNCTION_OF[cell]][pin])
    levels["CLK"] = 1 if cell.endswith("a_1") else 0
    nodes = versus_kit_nodes(cell, pin, levels)["cell"]
    capacitance = switched_capacitance(nodes, pathlib.Path(work) / "versus_kit", corner, root)
    return [Check(f"versus_kit {cell} cell part", corner.name, figure(values, f"{cell}_cell_energy_fj", run),
                  0.5 * capacitance * corner.vdd ** 2 * 1e15, "fJ")]


# --------------------------------------------------------------------------
# The block's precharge deck
# --------------------------------------------------------------------------

CRITICAL_CIRCUITS = "block/build/critical/circuits.json"
BLOCK_POWER = "block/build/power.json"
PRECHARGE_LOAD = re.compile(r"load\s+(\S+)\s+(\S+)\s+(-?\d+\.\d+)")


def _json(path):
    import json
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}") from None


def precharge_loads(path):
    """Load of each DML output in a precharge report of make timing, in pF."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing; run make timing")
    loads = {match.group(1): float(match.group(3))
             for match in map(PRECHARGE_LOAD.fullmatch, (line.strip() for line in path.read_text().splitlines()))
             if match}
    if not loads:
        raise BenchError(f"{path} holds no load row")
    return loads


def critical_check(corner, run, root="."):
    """DML charge of the precharge deck over its low phase, against each of its DML cells'
    contention current times its waiting time and the loads that Type A outputs charge."""
    root = pathlib.Path(root)
    measured = figure(figures(run), "precharge_charge_fc", run)
    power = _json(root / BLOCK_POWER)
    if power.get("corner") != corner.name:
        raise BenchError(f"{root / BLOCK_POWER} holds contention at {power.get('corner')}, not {corner.name}")
    try:
        currents = {name: cell["current"] for name, cell in power["contention"]["cells"].items()}
        waits = {item["instance"]: (item["cell"], item["wait_ns"]) for item in power["contention"]["instances"]}
    except (KeyError, TypeError) as error:
        raise BenchError(f"{root / BLOCK_POWER}: no contention record ({error})") from None
    circuits = [entry for entry in _json(root / CRITICAL_CIRCUITS).get("circuits", [])
                if entry.get("kind") == "precharge"]
    if len(circuits) != 1:
        raise BenchError(f"{root / CRITICAL_CIRCUITS} holds {len(circuits)} precharge circuits, one expected")
    loads = precharge_loads(root / f"block/build/dynamic_precharge_{corner.name}.rpt")
    outputs = circuits[0].get("dml_outputs")
    if not isinstance(outputs, list) or not outputs:
        raise BenchError(f"{root / CRITICAL_CIRCUITS}: the precharge circuit lists no DML output")
    missing = [pin for pin in outputs if pin.split("/")[0] not in waits]
    if missing:
        raise BenchError(f"{root / BLOCK_POWER} has no contention wait of {', '.join(missing)}")
    charge = 0.0
    for pin in outputs:
        cell, wait = waits[pin.split("/")[0]]
        if cell not in currents:
            raise BenchError(f"{root / BLOCK_POWER} has no contention current of {cell}")
        charge += currents[cell] * max(0.0, wait) * 1e-9
        # A Type A output is charged back to VDD from the cells' supply
        if cell.endswith("a_1"):
            if pin not in loads:
                raise BenchError(f"no load of {pin} in the precharge report")
            charge += loads[pin] * 1e-12 * corner.vdd
    return [Check("critical precharge charge", corner.name, measured, charge * 1e15, "fC")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tumol.bench.hand", description="Hand checks of the bench figures")
    parser.add_argument("--runs", default="build/signoff/tumol/spec", help="folder of the benches' run folders")
    parser.add_argument("--work", default="build/hand", help="folder for the checks' own runs")
    parser.add_argument("--out", default="build/hand/report.txt")
    arguments = parser.parse_args(argv)

    runs = pathlib.Path(arguments.runs)
    checks = []
    try:
        for corner in spice.corners("."):
            work = pathlib.Path(arguments.work) / corner.name
            checks += chain_checks(corner, runs / "chain20" / corner.name, work)
            checks += versus_kit_check(corner, runs / "versus_kit" / corner.name, work)
            # Block power, and so its contention currents, are taken at one corner
            if corner.name == _json(BLOCK_POWER).get("corner"):
                checks += critical_check(corner, runs / "critical" / corner.name)
    except (BenchError, spice.SpiceError, OSError) as problem:
        print(f"hand checks failed: {problem}", file=sys.stderr)
        return 1

    header = f"{'check':<36} {'corner':<16} {'measured':>10} {'hand':>10} {'':<3} {'ratio':>6}  band"
    lines = [header] + [check.line() for check in checks]
    failed = [check for check in checks if not check.passed]
    lines.append(f"{len(checks) - len(failed)} of {len(checks)} hand checks pass")
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    table = ["check,corner,measured,hand,unit,ratio,low,high,passed"]
    table += [f"{check.name},{check.corner},{check.measured:.6g},{check.hand:.6g},{check.unit},{check.ratio:.4f},"
              f"{check.band[0]:.4f},{check.band[1]:.4f},{int(check.passed)}" for check in checks]
    out.with_suffix(".csv").write_text("\n".join(table) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
