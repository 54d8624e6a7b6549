# ==========================================================================
# generate.py    DML netlist of the wakeup_match block
# ==========================================================================

import argparse
import math
import os
import pathlib
import re
import sys

REPO = pathlib.Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from tumol import liberty  # noqa: E402
from tumol.cells import CELLS  # noqa: E402
from tumol.characterise import logic  # noqa: E402

GENERATOR = "block/generate.py"
TOP = "wakeup_match"

KIT_LIB = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TUMOL_LIB = "lib/tumol_typ_1p20V_25C.lib"

WIDTH = 16
REQUESTS = 7

# Register clock: inverter, then the buffer whose output the SDC names
CLOCK_INVERTER = "clock_inverter"
CLOCK_ROOT     = "clock_root"

# Clock nets of the two DML types
CLOCK = {"A": "dml_clk_a", "B": "dml_clk_b"}

# Evaluation gates: the kit cell and the data pin beside the DML clock
EVALUATION = {"A": ("sg13g2_and2_1", "A", "B", "X"), "B": ("sg13g2_or2_1", "A", "B", "X")}

OUTPUTS = {"Y", "X", "Q", "Q_N", "L_HI", "L_LO"}

# Kit tie cells by level. A DML cell that serves as a narrower gate holds each
# spare input at its non-controlling level from a tie cell of its own. On a
# used input's net both inputs would switch together and charge the shared
# stack node, slower than the one-input arc of the tables.
TIE = {1: ("sg13g2_tiehi", "L_HI"), 0: ("sg13g2_tielo", "L_LO")}
HIGH = 1
LOW  = 0

# DML clock trees: buffer cell per level from the root, pins per buffer.
# Both clocks get the same levels, so that they switch together.
TREE   = ("sg13g2_buf_2", "sg13g2_buf_2", "sg13g2_buf_2")
FANOUT = 5

# In dynamic mode the capture edge also starts precharge. These capture
# registers' D moved inside their hold window in the precharge-phase timing
# of the block with the clock trees alone, so each is held by a delay cell.
# A later DML clock would mend it too, but then launched data would reach
# the evaluation gates before they close.
HOLD_DELAY = "sg13g2_dlygate4sd1_1"
HELD       = ("grant_reg_2", "grant_reg_3", "grant_reg_4", "grant_reg_5", "wake_reg")

# Cells that the flow may put in a net or swap in, by family
BUFFER         = re.compile(r"sg13g2_(buf_\d+|dlygate4sd\d_1)")
DIODE          = re.compile(r"sg13g2_antenna\w*")
EVALUATION_ANY = {"A": re.compile(r"sg13g2_and2_\d+"), "B": re.compile(r"sg13g2_or2_\d+")}


class NetlistError(ValueError):
    pass


# --------------------------------------------------------------------------
# Netlist
# --------------------------------------------------------------------------

class Instance:
    def __init__(self, name, cell, pins):
        self.name = name
        self.cell = cell
        self.pins = dict(pins)

    @property
    def dml(self):
        """'A' or 'B' for a TUMOL cell, None for a kit cell."""
        match = re.fullmatch(r"tumol_[a-z0-9]+?([ab])_\d+", self.cell)
        return match.group(1).upper() if match else None


class Netlist:
    def __init__(self, top):
        self.top = top
        self.inputs = []        # (name, width)
        self.outputs = []
        self.instances = []

    def add(self, cell, name, **pins):
        if any(instance.name == name for instance in self.instances):
            raise NetlistError(f"instance {name} is added twice")
        instance = Instance(name, cell, pins)
        self.instances.append(instance)
        return instance

    def drivers(self):
        """Driving instance and pin of every net driven by a cell."""
        found = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                if pin in OUTPUTS:
                    if net in found:
                        raise NetlistError(f"net {net} has two drivers, {found[net][0].name} and {instance.name}")
                    found[net] = (instance, pin)
        return found

    def cells(self):
        return sorted({instance.cell for instance in self.instances})


# --------------------------------------------------------------------------
# Structure
# --------------------------------------------------------------------------

class Builder:
    """Adds cells to a netlist, with one evaluation gate per source and type."""

    def __init__(self, netlist):
        self.netlist = netlist
        self.gated = {}
        self.count = {}

    def name(self, stem):
        self.count[stem] = self.count.get(stem, -1) + 1
        return f"{stem}_{self.count[stem]}"

    def gate(self, net, kind):
        """Net that carries `net` into a DML input of the given type."""
        if (net, kind) not in self.gated:
            cell, data, clock, output = EVALUATION[kind]
            gated = re.sub(r"\[(\d+)\]", r"_\1", net) + f"_e{kind.lower()}"
            self.netlist.add(cell, self.name(f"eval_{kind.lower()}"), **{data: net, clock: CLOCK[kind], output: gated})
            self.gated[(net, kind)] = gated
        return self.gated[(net, kind)]

    def dml(self, cell, output, **pins):
        kind = cell[-3].upper()
        pins = dict(pins, CLK=CLOCK[kind], Y=output)

        # Spare inputs, given as HIGH or LOW
        for pin, net in pins.items():
            if isinstance(net, int):
                tie, port = TIE[net]
                pins[pin] = f"{output}_{pin.lower()}_{'high' if net else 'low'}"
                self.netlist.add(tie, f"tie_{output}_{pin.lower()}", **{port: pins[pin]})
        self.netlist.add(cell, self.name(cell.replace("tumol_", "u_")), **pins)
        return output

    def kit(self, cell, output, **pins):
        self.netlist.add(cell, self.name(cell.replace("sg13g2_", "g_")), **pins)
        return output


def register(netlist, name, d, q, qn=None):
    if name in HELD:
        d = netlist.add(HOLD_DELAY, f"hold_{name}", A=d, X=f"{d}_held").pins["X"]
    pins = {"CLK": "clk_n", "D": d, "RESET_B": "rst_n", "Q": q}
    if qn:
        pins["Q_N"] = qn
    netlist.add("sg13g2_dfrbp_1", name, **pins)


def build():
    """The wakeup_match block in static CMOS registers, kit gates and DML cells."""
    netlist = Netlist(TOP)
    netlist.inputs = [("clk", 1), ("rst_n", 1), ("fast", 1), ("rx_addr", WIDTH), ("rx_valid", 1),
                      ("node_addr", WIDTH), ("req", REQUESTS)]
    netlist.outputs = [("grant", REQUESTS + 1), ("wake", 1)]
    make = Builder(netlist)

    # Clocks: registers on the falling edge, DML clocks held static while fast = 0
    netlist.add("sg13g2_inv_1", CLOCK_INVERTER, A="clk", Y="clk_inverted")
    netlist.add("sg13g2_buf_1", CLOCK_ROOT, A="clk_inverted", X="clk_n")
    make.kit("sg13g2_inv_1", "fast_n", A="fast", Y="fast_n")
    make.kit("sg13g2_or2_1", CLOCK["A"], A="clk", B="fast_n", X=CLOCK["A"])
    make.kit("sg13g2_nor2_1", CLOCK["B"], A="clk", B="fast_n", Y=CLOCK["B"])

    # Launch registers
    for bit in range(WIDTH):
        register(netlist, f"rx_addr_q_reg_{bit}", f"rx_addr[{bit}]", f"rx_addr_q[{bit}]")
        register(netlist, f"node_addr_q_reg_{bit}", f"node_addr[{bit}]", f"node_addr_q[{bit}]")
    register(netlist, "rx_valid_q_reg", "rx_valid", "rx_valid_q")
    for index in range(REQUESTS):
        register(netlist, f"req_q_reg_{index}", f"req[{index}]", f"req_q[{index}]", f"req_qn[{index}]")

    # Address trees: NAND4 B on each nibble, NOR4 A over the nibbles
    equal = [make.kit("sg13g2_xnor2_1", f"equal_{bit}", A=f"rx_addr_q[{bit}]", B=f"node_addr_q[{bit}]",
                      Y=f"equal_{bit}") for bit in range(WIDTH)]
    ones = [f"rx_addr_q[{bit}]" for bit in range(WIDTH)]
    trees = {}
    for label, bits in (("own", equal), ("broadcast", ones)):
        nibbles = []
        for group in range(WIDTH // 4):
            inputs = [make.gate(net, "B") for net in bits[4 * group:4 * group + 4]]
            nibbles.append(make.dml("tumol_nand4b_1", f"{label}_miss_{group}",
                                    **dict(zip("ABCD", inputs))))
        trees[label] = make.dml("tumol_nor4a_1", label, **dict(zip("ABCD", nibbles)))

    # Source 0 and the priority chain; none_K is B, any_K is A
    source = ["match"] + [f"req_q[{index}]" for index in range(REQUESTS)]
    source_n = [None] + [f"req_qn[{index}]" for index in range(REQUESTS)]
    none_1 = make.dml("tumol_oai21b_1", "none_1", A1=trees["own"], A2=trees["broadcast"],
                      B1=make.gate("rx_valid_q", "B"))
    any_2 = make.dml("tumol_oai21a_1", "any_2", A1=none_1, A2=LOW, B1=make.gate(source_n[1], "A"))
    none_3 = make.dml("tumol_aoi21b_1", "none_3", A1=make.gate(source[2], "B"), A2=HIGH, B1=any_2)
    any_4 = make.dml("tumol_oai21a_1", "any_4", A1=none_3, A2=LOW, B1=make.gate(source_n[3], "A"))

    # Sources 4 to 6 among themselves: none_45 is A, any_456 is B
    none_45 = make.dml("tumol_aoi21a_1", "none_45", A1=make.gate(source[4], "A"), A2=HIGH,
                       B1=make.gate(source[5], "A"))
    any_456 = make.dml("tumol_oai21b_1", "any_456", A1=none_45, A2=LOW, B1=make.gate(source_n[6], "B"))

    # Grants
    grant = [None] * (REQUESTS + 1)
    grant[0] = make.kit("sg13g2_inv_1", "grant_d_0", A=none_1, Y="grant_d_0")
    grant[1] = make.kit("sg13g2_and2_1", "grant_d_1", A=source[1], B=none_1, X="grant_d_1")
    grant[2] = make.dml("tumol_aoi21b_1", "grant_d_2", A1=make.gate(source_n[2], "B"), A2=HIGH, B1=any_2)
    grant[3] = make.kit("sg13g2_and2_1", "grant_d_3", A=source[3], B=none_3, X="grant_d_3")
    grant[4] = make.dml("tumol_aoi21b_1", "grant_d_4", A1=make.gate(source_n[4], "B"), A2=HIGH, B1=any_4)
    lone_5 = make.kit("sg13g2_nand2b_1", "lone_5_n", A_N=source[4], B=source[5], Y="lone_5_n")
    grant[5] = make.dml("tumol_aoi21b_1", "grant_d_5", A1=make.gate(lone_5, "B"), A2=HIGH, B1=any_4)
    above_6 = make.kit("sg13g2_nor2_1", "above_6_n", A=any_4, B=source_n[6], Y="above_6_n")
    grant[6] = make.kit("sg13g2_and2_1", "grant_d_6", A=none_45, B=above_6, X="grant_d_6")
    grant[7] = make.kit("sg13g2_nor3_1", "grant_d_7", A=any_4, B=any_456, C=source_n[7], Y="grant_d_7")

    # Wake: sources 1 to 7 in NOR4 B, then NAND4 A with source 0
    quiet_low = make.dml("tumol_nor4b_1", "quiet_1_4",
                         **dict(zip("ABCD", [make.gate(source[index], "B") for index in (1, 2, 3, 4)])))
    quiet_high = make.dml("tumol_nor4b_1", "quiet_5_7",
                          **dict(zip("ABCD", [make.gate(source[index], "B") for index in (5, 6, 7)] + [LOW])))
    wake = make.dml("tumol_nand4a_1", "wake_d", A=none_1, B=quiet_low, C=quiet_high, D=HIGH)

    # Capture registers
    for index in range(REQUESTS + 1):
        register(netlist, f"grant_reg_{index}", grant[index], f"grant[{index}]")
    register(netlist, "wake_reg", wake, "wake")
    unload(netlist)

    # DML clock trees
    for kind in CLOCK:
        clock_tree(netlist, kind)
    return netlist


def clock_tree(netlist, kind):
    """Move every load of a DML clock behind a buffer tree of len(TREE) levels.

    Each buffer drives at most FANOUT pins, and every level spreads its pins
    evenly over the fewest buffers. The loads are taken in the order they were
    built, so a leaf holds one address nibble and a branch one tree.
    """
    root = CLOCK[kind]
    loads = [(instance, pin) for instance in netlist.instances for pin, net in instance.pins.items()
             if net == root and pin not in OUTPUTS]
    if not loads:
        raise NetlistError(f"clock {root} has no load")
    if len(loads) > FANOUT ** len(TREE):
        raise NetlistError(f"clock {root} has {len(loads)} loads, more than {FANOUT ** len(TREE)}")

    # Leaves first; the top buffer is the only load of the root net
    pins = loads
    for level in reversed(range(len(TREE))):
        count = math.ceil(len(pins) / FANOUT)
        above = []
        for index in range(count):
            net = f"{root}_{level}_{index}"
            netlist.add(TREE[level], f"dml_{kind.lower()}_{level}_{index}", A=root, X=net)
            for instance, pin in pins[index * len(pins) // count:(index + 1) * len(pins) // count]:
                instance.pins[pin] = net
            above.append((netlist.instances[-1], "A"))
        pins = above


def unload(netlist):
    """Leave open the Q_N pins that drive nothing."""
    loads = {net for instance in netlist.instances for pin, net in instance.pins.items() if pin not in OUTPUTS}
    for instance in netlist.instances:
        if instance.pins.get("Q_N") not in loads | {None}:
            del instance.pins["Q_N"]


# --------------------------------------------------------------------------
# Rules
# --------------------------------------------------------------------------

def library_pins(paths):
    """Pins of every cell in the Liberty files with their functions, by cell name."""
    cells = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise NetlistError(f"Liberty file {path} is missing")
        try:
            found = liberty.cells(liberty.read(path))
        except liberty.LibertyError as error:
            raise NetlistError(f"Liberty file {error}") from None
        if not found:
            raise NetlistError(f"Liberty file {path} holds no cell")
        for name, cell in found.items():
            cells[name] = {pin.name: pin.attributes.get("function") for pin in cell.find("pin")}
    return cells


def check(netlist, pins):
    """Reasons why the netlist breaks the library or the DML rules; empty if none."""
    errors = []
    for instance in netlist.instances:
        if instance.cell not in pins:
            errors.append(f"{instance.name}: cell {instance.cell} is not in the library")
            continue
        unknown = set(instance.pins) - set(pins[instance.cell])
        if unknown:
            errors.append(f"{instance.name}: {instance.cell} has no pin {' '.join(sorted(unknown))}")
    try:
        drivers = netlist.drivers()
    except NetlistError as error:
        return errors + [str(error)]

    for instance in netlist.instances:
        kind = instance.dml
        if kind is None:
            continue
        clock, _ = behind_buffers(instance.pins.get("CLK"), drivers)
        if clock != CLOCK[kind]:
            errors.append(f"{instance.name}: Type {kind} CLK is on {clock}, not {CLOCK[kind]}")
        sources = {}
        constants = {}
        for pin, net in instance.pins.items():
            if pin in ("CLK", "Y"):
                continue
            source, driver = behind_buffers(net, drivers)
            if source in sources:
                errors.append(f"{instance.name}: inputs {sources[source]} and {pin} share net {source}")
            sources.setdefault(source, pin)
            if driver is None:
                errors.append(f"{instance.name}.{pin}: Type {kind} input {source} has no driver in the block")
            elif driver.dml == kind:
                errors.append(f"{instance.name}.{pin}: Type {kind} input fed by Type {kind} output "
                              f"of {driver.name}")
            elif driver.dml is None:
                level = constant(drivers[source], pins)
                if level is not None:
                    constants[pin] = (level, driver)
                elif not evaluates(driver, kind, drivers):
                    errors.append(f"{instance.name}.{pin}: Type {kind} input {source} is fed by {driver.cell} "
                                  f"{driver.name}, not by a Type {kind} evaluation gate")
        if constants:
            errors += tie_errors(instance, constants)
    return errors


def constant(driver, pins):
    """1 or 0 for an output pin whose Liberty function is a constant, such as a tie cell's; else None."""
    instance, pin = driver
    function = (pins.get(instance.cell, {}).get(pin) or "").strip()
    return {"1": 1, "0": 0}.get(function)


def idle_inputs(cell, fixed):
    """Inputs of a DML cell that no longer move Y once the pins of `fixed` hold their levels."""
    free = [pin for pin in cell.inputs if pin not in fixed]
    idle = []
    for pin in free:
        others = [name for name in free if name != pin]
        if not any(logic.evaluate(cell.function, dict(state, **fixed, **{pin: 0}))
                   != logic.evaluate(cell.function, dict(state, **fixed, **{pin: 1}))
                   for state in logic.states(others)):
            idle.append(pin)
    return idle


def tie_errors(instance, constants):
    """Reasons why the tied inputs of a DML instance break its function; empty if none.

    A tie is legal at its input's non-controlling level only: at the other
    level it leaves another input without effect, for example A2 of an AOI21
    tied low or an input of a NAND4 tied low.
    """
    cell = CELLS.get(instance.cell)
    if cell is None:
        return [f"{instance.name}: {instance.cell} is no cell of the TUMOL library"]
    unknown = sorted(set(constants) - set(cell.inputs))
    if unknown:
        return [f"{instance.name}: {instance.cell} has no data input {' '.join(unknown)}"]

    # Each tie alone, then all together
    errors = []
    for pin, (level, driver) in constants.items():
        idle = idle_inputs(cell, {pin: level})
        if idle:
            errors.append(f"{instance.name}.{pin}: tied to {level} by {driver.cell} {driver.name}, the controlling "
                          f"level, so {' '.join(idle)} no longer move{'s' if len(idle) == 1 else ''} Y")
    if errors:
        return errors
    fixed = {pin: level for pin, (level, _) in constants.items()}
    if len(fixed) == len(cell.inputs):
        return [f"{instance.name}: every input is tied, so Y is constant"]
    idle = idle_inputs(cell, fixed)
    if idle:
        return [f"{instance.name}: the ties on {' '.join(sorted(fixed))} leave {' '.join(idle)} without effect"]
    return []


def behind_buffers(net, drivers):
    """The net that drives `net` through any buffers, and its driving instance or None."""
    seen = set()
    while net in drivers and BUFFER.fullmatch(drivers[net][0].cell):
        if net in seen:
            raise NetlistError(f"net {net} is in a loop of buffers")
        seen.add(net)
        net = drivers[net][0].pins.get("A")
    driver = drivers.get(net)
    return net, driver[0] if driver else None


def evaluates(instance, kind, drivers):
    """Whether an AND (Type A) or OR (Type B) gate has the DML clock of its type on one input."""
    if not EVALUATION_ANY[kind].fullmatch(instance.cell):
        return False
    inputs = [net for pin, net in instance.pins.items() if pin not in OUTPUTS]
    return any(behind_buffers(net, drivers)[0] == CLOCK[kind] for net in inputs)


def hold_errors(netlist):
    """Capture registers of HELD whose D is not behind their own hold delay; empty if none."""
    drivers = netlist.drivers()
    registers = {instance.name: instance for instance in netlist.instances}
    errors = []
    for name in HELD:
        register = registers.get(name)
        if register is None:
            errors.append(f"{name}: no such register")
            continue
        # Buffers that the flow puts after the delay are passed over
        driver = drivers.get(register.pins.get("D"))
        seen = set()
        while driver and driver[0].name != f"hold_{name}" and BUFFER.fullmatch(driver[0].cell) \
                and driver[0].name not in seen:
            seen.add(driver[0].name)
            driver = drivers.get(driver[0].pins.get("A"))
        if driver is None or driver[0].name != f"hold_{name}" or driver[0].cell != HOLD_DELAY:
            errors.append(f"{name}: D is not behind hold_{name} ({HOLD_DELAY})")
    return errors


def tree_errors(netlist):
    """Reasons why a DML clock is not behind a buffer tree within FANOUT; empty if none.

    The antenna diodes that the router adds are no loads.
    """
    loads = {}
    for instance in netlist.instances:
        if DIODE.fullmatch(instance.cell):
            continue
        for pin, net in instance.pins.items():
            if pin not in OUTPUTS:
                loads.setdefault(net, []).append((instance, pin))

    errors = []
    for root in CLOCK.values():
        top = loads.get(root, [])
        if not top:
            errors.append(f"clock {root} drives nothing")
        elif len(top) != 1 or not BUFFER.fullmatch(top[0][0].cell):
            names = [f"{instance.name}.{pin}" for instance, pin in top]
            listed = " ".join(names[:3]) + (f" and {len(names) - 3} more" if len(names) > 3 else "")
            errors.append(f"clock {root} must drive one buffer, not {listed}")
        pending = [instance for instance, _ in top if BUFFER.fullmatch(instance.cell)]
        seen = set()
        while pending:
            buffer = pending.pop()
            if buffer.name in seen:
                raise NetlistError(f"buffer {buffer.name} of clock {root} is in a loop")
            seen.add(buffer.name)
            net = buffer.pins.get("X")
            driven = loads.get(net, [])
            if not driven:
                errors.append(f"{buffer.name}: buffer of clock {root} drives nothing")
            elif len(driven) > FANOUT:
                errors.append(f"{buffer.name}: buffer of clock {root} drives {len(driven)} pins on {net}, "
                              f"more than {FANOUT}")
            pending += [instance for instance, _ in driven if BUFFER.fullmatch(instance.cell)]
    return errors


# --------------------------------------------------------------------------
# Routed netlist
# --------------------------------------------------------------------------

DECLARATION = re.compile(r"(input|output|inout|wire)\b.*", re.S)
STATEMENT   = re.compile(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", re.S)
CONNECTION  = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def read_verilog(text):
    """Instances of a flat structural Verilog module, such as the flow writes."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    header = re.search(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;", text, re.S)
    if not header or text.count("endmodule") != 1:
        raise NetlistError("no single module in the netlist")
    netlist = Netlist(header.group(1))
    body = text[header.end():text.index("endmodule")]
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement or DECLARATION.fullmatch(statement):
            continue
        match = STATEMENT.fullmatch(statement)
        if not match:
            raise NetlistError(f"statement not understood: '{' '.join(statement.split())[:80]}'")
        cell, name, connections = match.groups()
        pins = dict(CONNECTION.findall(connections))
        if CONNECTION.sub("", connections).replace(",", "").strip():
            raise NetlistError(f"instance {name}: connections not understood")
        netlist.add(cell, name, **{pin: net for pin, net in pins.items() if net})
    return netlist


# --------------------------------------------------------------------------
# Verilog
# --------------------------------------------------------------------------

def declaration(direction, name, width):
    return f"  {direction} {'[' + str(width - 1) + ':0] ' if width > 1 else ''}{name};"


def verilog(netlist):
    ports = [name for name, _ in netlist.inputs + netlist.outputs]
    lines = [f"// Generated by {GENERATOR}; do not edit.",
             f"module {netlist.top} ({', '.join(ports)});"]
    lines += [declaration("input", name, width) for name, width in netlist.inputs]
    lines += [declaration("output", name, width) for name, width in netlist.outputs]

    ported = set(ports)
    vectors = {}
    scalars = set()
    for instance in netlist.instances:
        for net in instance.pins.values():
            match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
            base = match.group(1) if match else net
            if base in ported:
                continue
            if match:
                vectors[base] = max(vectors.get(base, 0), int(match.group(2)) + 1)
            else:
                scalars.add(net)
    lines += [declaration("wire", name, width) for name, width in sorted(vectors.items())]
    lines += [declaration("wire", name, 1) for name in sorted(scalars)]
    lines.append("")
    for instance in netlist.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def expand(path):
    if "$PDK_ROOT" in path and not os.environ.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set")
    return pathlib.Path(path.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "")))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the DML netlist of wakeup_match.")
    parser.add_argument("--liberty", nargs="+", default=[KIT_LIB, TUMOL_LIB],
                        help="Liberty files that hold every cell used")
    parser.add_argument("--out", default="block/build/wakeup_match.v")
    parser.add_argument("--check", metavar="NETLIST",
                        help="check a written netlist, such as the routed one, instead of writing one")
    arguments = parser.parse_args(argv)
    try:
        if arguments.check:
            path = pathlib.Path(arguments.check)
            if not path.is_file():
                raise NetlistError(f"netlist {path} is missing")
            netlist = read_verilog(path.read_text())
        else:
            netlist = build()
        errors = check(netlist, library_pins([expand(path) for path in arguments.liberty]))
        errors += tree_errors(netlist) + hold_errors(netlist)
    except NetlistError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 1
    if errors:
        for error in errors:
            print(f"generate: {error}", file=sys.stderr)
        return 1
    if arguments.check:
        dml = [instance for instance in netlist.instances if instance.dml]
        print(f"generate: {arguments.check} keeps the DML rules on {len(dml)} DML cells, "
              f"the DML clock trees and the hold delays")
        return 0
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog(netlist))
    dml = sorted(cell for cell in netlist.cells() if cell.startswith("tumol_"))
    print(f"generate: {out}, {len(netlist.instances)} cells, {len(dml)} DML cell types")
    return 0


if __name__ == "__main__":
    sys.exit(main())
