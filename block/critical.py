# ==========================================================================
# critical.py    Post-route critical-path decks of the block
# ==========================================================================

import argparse
import itertools
import json
import math
import os
import pathlib
import re
import sys

REPO = pathlib.Path(__file__).resolve().parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))
BLOCK = REPO / "block"
if str(BLOCK) not in sys.path:
    sys.path.insert(0, str(BLOCK))

import generate  # noqa: E402
import phases  # noqa: E402
import timing  # noqa: E402
from tumol import liberty  # noqa: E402

CORNERS = timing.CORNERS
BUILD = REPO / "block" / "build"
FLOW = BUILD / "flow" / "results" / "ihp-sg13g2" / "wakeup_match" / "base"
OUT = BUILD / "critical"
EXTRACTED = REPO / "build" / "extracted"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TUMOL_LIB = "lib/tumol_typ_1p20V_25C.lib"
DECK = "critical.sp"
WAVES = "critical_waves.txt"
CIRCUITS = "circuits.json"
STAGES = "stages_{corner}.json"

# Ports at their levels in each mode; clk is the one that moves
CLOCK_PORT = "clk"
PORT_LEVELS = {"static": {"fast": 0, "rst_n": 1}, "dynamic": {"fast": 1, "rst_n": 1}}
DRIVER = "sg13g2_buf_4"
SUPPLIES = ("VDD", "VSS")
DML_CLOCK_PIN = "CLK"

EDGE_PS = 20                # ideal clock and vector edges
STEP_PS = 10                # largest time step
SETTLE_NS = 1.0             # after the last measured edge
COMPLETE = 0.10             # share of VDD from the precharge rail
WARM_UP = 2                 # clock cycles of one full toggle ahead of the measured ones


class CriticalError(ValueError):
    pass


def precharge_level(instance):
    """Level of a DML output while its clock precharges."""
    return {"A": 1, "B": 0}[instance.dml]


# --------------------------------------------------------------------------
# Parasitics
# --------------------------------------------------------------------------

def read_spef(path):
    """Nets of a SPEF file: connections, grounded capacitances and resistors, names mapped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CriticalError(f"SPEF {path} is missing")
    names, ports, nets, units = {}, {}, {}, set()
    section, net = None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head in ("*NAME_MAP", "*PORTS"):
            section = head
            continue
        if head in ("*C_UNIT", "*R_UNIT"):
            expected = {"*C_UNIT": ["1", "PF"], "*R_UNIT": ["1", "OHM"]}[head]
            if [word.upper() for word in words[1:]] != expected:
                raise CriticalError(f"{path}:{number}: {head} {' '.join(words[1:])}, {' '.join(expected)} expected")
            units.add(head)
            continue
        if head == "*D_NET":
            if net is not None:
                raise CriticalError(f"{path}:{number}: net {net['name']} has no *END before the next D_NET")
            if len(words) != 3:
                raise CriticalError(f"{path}:{number}: D_NET line not understood: '{line}'")
            name = _mapped(names, words[1], path, number)
            net = {"name": name, "conns": [], "caps": [], "res": [], "total": _number(words[2], path, number)}
            nets[name] = net
            section = "*D_NET"
            continue
        if head in ("*CONN", "*CAP", "*RES"):
            if net is None:
                raise CriticalError(f"{path}:{number}: {head} outside a D_NET")
            section = head
            continue
        if head == "*END":
            if net is None:
                raise CriticalError(f"{path}:{number}: *END outside a D_NET")
            net, section = None, None
            continue
        if section == "*NAME_MAP":
            if len(words) != 2 or not re.fullmatch(r"\*\d+", head):
                raise CriticalError(f"{path}:{number}: name map line not understood: '{line}'")
            names[head] = words[1]
        elif section == "*PORTS":
            if len(words) != 2:
                raise CriticalError(f"{path}:{number}: port line not understood: '{line}'")
            ports[_mapped(names, head, path, number)] = words[1]
        elif section == "*CONN":
            if head not in ("*I", "*P") or len(words) < 3:
                raise CriticalError(f"{path}:{number}: connection not understood: '{line}'")
            cell = words[words.index("*D") + 1] if "*D" in words[3:-1] else None
            net["conns"].append((head, _node(names, words[1], path, number), words[2], cell))
        elif section == "*CAP":
            if len(words) == 3:
                net["caps"].append((_node(names, words[1], path, number), _number(words[2], path, number)))
            elif len(words) == 4:
                # A coupling capacitance is grounded at this net's end
                own = _node(names, words[1], path, number)
                other = _node(names, words[2], path, number)
                net["caps"].append((_own_end(net, own, other), _number(words[3], path, number)))
            else:
                raise CriticalError(f"{path}:{number}: capacitance not understood: '{line}'")
        elif section == "*RES":
            if len(words) != 4:
                raise CriticalError(f"{path}:{number}: resistance not understood: '{line}'")
            net["res"].append((_node(names, words[1], path, number), _node(names, words[2], path, number),
                               _number(words[3], path, number)))
        elif head.startswith("*") and section is None:
            continue
        elif section is None:
            raise CriticalError(f"{path}:{number}: line not understood: '{line}'")
        else:
            raise CriticalError(f"{path}:{number}: line not understood in {section}: '{line}'")
    if net is not None:
        raise CriticalError(f"{path}: net {net['name']} has no *END")
    if not nets:
        raise CriticalError(f"{path} holds no net")
    if units != {"*C_UNIT", "*R_UNIT"}:
        raise CriticalError(f"{path} gives no capacitance or resistance unit")
    return {"ports": ports, "nets": nets}


def _number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise CriticalError(f"{path}:{number}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise CriticalError(f"{path}:{number}: '{text}' is not a finite value of zero or more")
    return value


def _mapped(names, word, path, number):
    if word.startswith("*"):
        if word not in names:
            raise CriticalError(f"{path}:{number}: {word} is not in the name map")
        return names[word]
    return word


def _node(names, word, path, number):
    """'net:index', 'instance:pin' or a port name."""
    if ":" in word:
        owner, rest = word.split(":", 1)
        return f"{_mapped(names, owner, path, number)}:{rest}"
    return _mapped(names, word, path, number)


def _own_end(net, first, second):
    for node in (first, second):
        if node.split(":")[0] == net["name"] or any(node == conn[1] for conn in net["conns"]):
            return node
    return first


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------

def read_cells(paths):
    """Pins of every Liberty cell: direction, capacitance, function, clock."""
    cells = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise CriticalError(f"Liberty file {path} is missing")
        try:
            found = liberty.cells(liberty.read(path))
        except liberty.LibertyError as error:
            raise CriticalError(f"Liberty file {path}: {error}") from None
        for name, cell in found.items():
            pins = {}
            for pin in cell.find("pin"):
                attributes = pin.attributes
                capacitance = attributes.get("capacitance")
                pins[pin.name] = {"direction": attributes.get("direction"),
                                  "capacitance": float(capacitance) if capacitance is not None else None,
                                  "function": attributes.get("function"),
                                  "clock": attributes.get("clock") == "true"}
            cells[name] = {"pins": pins, "sequential": bool(cell.find("ff") or cell.find("latch"))}
    return cells


def subckt_ports(cell, folder=EXTRACTED):
    """Port order of a cell's extracted netlist."""
    path = pathlib.Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CriticalError(f"cell {cell} has no extracted netlist {path}; make it with signoff extract")
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CriticalError(f"{path} holds no subcircuit {cell}")
    ports = [word for word in match.group(1).split() if "=" not in word]
    if not ports:
        raise CriticalError(f"{path}: subcircuit {cell} has no ports")
    return ports


# --------------------------------------------------------------------------
# Logic of a Liberty function
# --------------------------------------------------------------------------

def evaluate(function, values):
    """Value (0 or 1) of a Liberty function for pin values."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()']|\S", function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value = both() | value
        return value

    def both():
        value = differ()
        while peek() is not None and (peek() in ("&", "*") or peek() == "!" or peek() == "("
                                      or re.fullmatch(r"[A-Za-z_]\w*|[01]", peek())):
            if peek() in ("&", "*"):
                take()
            value = differ() & value
        return value

    def differ():
        value = unary()
        while peek() == "^":
            take()
            value = unary() ^ value
        return value

    def unary():
        if peek() == "!":
            take()
            return 1 - unary()
        token = take() if peek() is not None else None
        if token == "(":
            value = either()
            if take() != ")" if peek() is not None else True:
                raise CriticalError(f"function '{function}': unbalanced parentheses")
        elif token in ("0", "1"):
            value = int(token)
        elif token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in values:
                raise CriticalError(f"function '{function}': no value for {token}")
            value = values[token]
        else:
            raise CriticalError(f"function '{function}' not understood at '{token}'")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    result = either()
    if position != len(tokens):
        raise CriticalError(f"function '{function}' not understood at '{tokens[position]}'")
    return result


def sensitising(function, path_pins, free, fixed, invert=None):
    """Levels of the free pins under which the output follows the path pins; the first such in order.

    A free entry may be a tuple of pins on one net, which take one level. With
    invert given, only levels under which the output has that sense count.
    """
    groups = [entry if isinstance(entry, tuple) else (entry,) for entry in free]
    for levels in itertools.product((0, 1), repeat=len(groups)):
        values = dict(fixed)
        for group, level in zip(groups, levels):
            values.update({pin: level for pin in group})
        low = evaluate(function, {**values, **{pin: 0 for pin in path_pins}})
        high = evaluate(function, {**values, **{pin: 1 for pin in path_pins}})
        if low != high and (invert is None or (high < low) == invert):
            return {pin: values[pin] for group in groups for pin in group}, high < low
    sense = "" if invert is None else (" inverted" if invert else " unchanged")
    raise CriticalError(f"function '{function}': no levels let {', '.join(path_pins)} through{sense}")


def evaluating(function, free, fixed, target, rest):
    """Levels of the free pins that give the output target, with the fewest pins away from rest.

    A free entry may be a tuple of pins on one net, which take one level; a tie keeps the first in order.
    """
    groups = [entry if isinstance(entry, tuple) else (entry,) for entry in free]
    best, moved = None, None
    for levels in itertools.product((0, 1), repeat=len(groups)):
        values = dict(fixed)
        for group, level in zip(groups, levels):
            values.update({pin: level for pin in group})
        if evaluate(function, values) != target:
            continue
        count = sum(len(group) for group, level in zip(groups, levels) if level != rest)
        if best is None or count < moved:
            best, moved = {pin: values[pin] for group in groups for pin in group}, count
    if best is None:
        pins = ", ".join(pin for group in groups for pin in group)
        raise CriticalError(f"function '{function}': no levels of {pins} give {target}")
    return best


# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

class Design:
    def __init__(self, netlist, spef, cells, extracted=EXTRACTED):
        self.netlist = netlist
        self.spef = spef
        self.cells = cells
        self.extracted = pathlib.Path(extracted)
        self.instances = {instance.name: instance for instance in netlist.instances}
        self.ports = dict(spef["ports"])
        self.drivers = {}
        for instance in netlist.instances:
            if instance.cell not in cells:
                raise CriticalError(f"instance {instance.name}: cell {instance.cell} is in no Liberty file")
            for pin, net in instance.pins.items():
                if self.direction(instance, pin) == "output":
                    if net in self.drivers:
                        raise CriticalError(f"net {net} has two drivers")
                    self.drivers[net] = (instance.name, pin)
        for port, direction in self.ports.items():
            if direction == "I":
                self.drivers[port] = (None, port)
        self._ports_only = {}

    def direction(self, instance, pin):
        pins = self.cells[instance.cell]["pins"]
        if pin not in pins:
            raise CriticalError(f"instance {instance.name}: cell {instance.cell} has no pin {pin}")
        return pins[pin]["direction"]

    def inputs(self, instance):
        return [pin for pin, data in self.cells[instance.cell]["pins"].items() if data["direction"] == "input"]

    def outputs(self, instance):
        return [pin for pin, data in self.cells[instance.cell]["pins"].items() if data["direction"] == "output"]

    def net(self, name, pin):
        instance = self.instance(name)
        if pin not in instance.pins:
            raise CriticalError(f"pin {name}/{pin} is not connected")
        return instance.pins[pin]

    def instance(self, name):
        if name not in self.instances:
            raise CriticalError(f"instance {name} is not in the netlist")
        return self.instances[name]

    def driver(self, net):
        if net not in self.drivers:
            raise CriticalError(f"net {net} has no driver")
        return self.drivers[net]

    def sequential(self, instance):
        return self.cells[instance.cell]["sequential"]

    def ports_only(self, net, seen=()):
        """Ports that a net's whole fan-in cone reaches, or None if a register or DML cell lies in it."""
        if net in self._ports_only:
            return self._ports_only[net]
        if net in seen:
            raise CriticalError(f"net {net} lies on a combinational loop")
        name, pin = self.driver(net)
        if name is None:
            found = frozenset([pin])
        else:
            instance = self.instance(name)
            if self.sequential(instance) or instance.dml:
                found = None
            else:
                found = frozenset()
                for input_pin in self.inputs(instance):
                    reached = self.ports_only(self.net(name, input_pin), seen + (net,))
                    if reached is None:
                        found = None
                        break
                    found = found | reached
        self._ports_only[net] = found
        return found

    def level(self, net, ports):
        """Logic level of a net whose cone holds ports only."""
        name, pin = self.driver(net)
        if name is None:
            if pin not in ports:
                raise CriticalError(f"port {pin} has no level")
            return ports[pin]
        instance = self.instance(name)
        values = {input_pin: self.level(self.net(name, input_pin), ports) for input_pin in self.inputs(instance)}
        return evaluate(self.function(instance, pin), values)

    def function(self, instance, pin):
        function = self.cells[instance.cell]["pins"][pin]["function"]
        if not function:
            raise CriticalError(f"cell {instance.cell} has no function on {pin}")
        return function

    def behind_buffers(self, net):
        """Buffers that drive a net, nearest first, and the net that feeds them."""
        chain = []
        for _ in range(len(self.instances) + 1):
            name, _ = self.driver(net)
            if name is None or not generate.BUFFER.fullmatch(self.instance(name).cell):
                return chain, net
            chain.append(name)
            net = self.net(name, "A")
        raise CriticalError(f"net {net} lies in a loop of buffers")

    def gate_pins(self, instance):
        """Clock pin and data pins of an evaluation gate, or None for any other cell."""
        if instance.dml or self.sequential(instance) or len(self.outputs(instance)) != 1:
            return None
        clocks, data = [], []
        for pin in self.inputs(instance):
            reached = self.ports_only(self.net(instance.name, pin))
            if reached is None:
                data.append(pin)
            elif CLOCK_PORT in reached:
                clocks.append(pin)
        if len(clocks) != 1 or not data:
            return None
        return clocks[0], data

    def spef_net(self, net):
        if net not in self.spef["nets"]:
            raise CriticalError(f"net {net} has no parasitics in the SPEF")
        return self.spef["nets"][net]


def load_design(netlist_path, spef_path, libraries, extracted=EXTRACTED):
    path = pathlib.Path(netlist_path)
    if not path.is_file():
        raise CriticalError(f"routed netlist {path} is missing")
    try:
        netlist = generate.read_verilog(path.read_text())
    except generate.NetlistError as error:
        raise CriticalError(f"{path}: {error}") from None
    return Design(netlist, read_spef(spef_path), read_cells(libraries), extracted)


# --------------------------------------------------------------------------
# Circuits
# --------------------------------------------------------------------------

def _instance_pin(text):
    if "/" not in text:
        return None, text
    name, pin = text.rsplit("/", 1)
    return name, pin


def path_steps(rows):
    """(instance, input pin, output pin) along a report path, the port rows left out."""
    steps = []
    for row in rows:
        name, pin = _instance_pin(row["pin"])
        if name is None:
            continue
        if steps and steps[-1][0] == name and steps[-1][2] is None:
            steps[-1] = (name, steps[-1][1], pin)
        else:
            steps.append((name, pin, None))
    if not steps:
        raise CriticalError("the path holds no cell pin")
    return steps


class Circuit:
    """One path and all that drives it: clock cones, side inputs and loads."""

    def __init__(self, design, name, mode, kind, rows, launch=False, branch=0):
        if mode not in PORT_LEVELS:
            raise CriticalError(f"circuit {name}: unknown mode {mode}")
        self.design = design
        self.name = name
        self.mode = mode
        self.kind = kind
        self.ports = PORT_LEVELS[mode]
        self.launch = launch
        self.branch = branch
        self.members = {}           # instance -> role
        self.through = {}           # instance -> (input pin, output pin) on the path or launch cone
        self.sides = {}             # (instance, pin) -> ("level", 0|1) | ("vector", None)
        self.evaluating = {}        # side (instance, pin) -> its level while its source evaluates
        self.net_levels = {}        # net driven by a side member -> its level while evaluating
        self.vector = None          # launch register and its D pin
        self.launch_pin = None      # evaluation gate data pin fed by the launch cone
        self.rows = rows
        self.steps = path_steps(rows)
        for instance, input_pin, output_pin in self.steps:
            self._add(instance, "path")
            self.through[instance] = (input_pin, output_pin)
        queue = list(self.members)
        while queue:
            queue += self._resolve(queue.pop(0))

    def _add(self, name, role):
        self.design.instance(name)
        if name in self.members:
            return False
        self.members[name] = role
        return True

    def clocked(self, net):
        reached = self.design.ports_only(net)
        return reached is not None and CLOCK_PORT in reached

    def constant(self, net):
        reached = self.design.ports_only(net)
        return reached is not None and CLOCK_PORT not in reached

    def wired(self, net):
        name, _ = self.design.driver(net)
        return name in self.members if name is not None else net == CLOCK_PORT

    def _resolve(self, name):
        """Classify every input pin of a member; return the members that this adds."""
        instance = self.design.instance(name)
        role = self.members[name]
        added, open_pins = [], []
        for pin in self.design.inputs(instance):
            if (name, pin) in self.sides:
                continue
            net = self.design.net(name, pin)
            if self.wired(net):
                continue
            if self.design.sequential(instance) and pin == "D" and (
                    role == "launch" or (self.kind == "static" and self.steps[0][0] == name)):
                self.sides[(name, pin)] = ("vector", None)
                self.vector = (name, pin)
                continue
            if self.clocked(net):
                driver, _ = self.design.driver(net)
                if self._add(driver, "clock"):
                    added.append(driver)
                continue
            if self.constant(net):
                self.sides[(name, pin)] = ("level", self.design.level(net, self.ports))
                continue
            if role in ("clock", "side"):
                raise CriticalError(f"circuit {self.name}: {role} cell {name} has data on {pin}")
            if self.design.sequential(instance):
                raise CriticalError(f"circuit {self.name}: register {name} has no level for {pin}")
            if (self.launch and self.launch_pin is None and role == "path" and not instance.dml
                    and name in self.through and self.clocked(instance.pins[self.through[name][0]])):
                self.launch_pin = (name, pin)
                added += self._launch_cone(net)
                continue
            open_pins.append(pin)
        if open_pins:
            added += self._sensitise(name, open_pins)
        return added

    def _launch_cone(self, net):
        """Cells from the launch register to an evaluation gate's data pin."""
        added = []
        branch = self.branch
        for _ in range(len(self.design.instances)):
            name, pin = self.design.driver(net)
            if name is None:
                raise CriticalError(f"circuit {self.name}: launch cone reaches port {pin}, not a register")
            instance = self.design.instance(name)
            if name in self.members:
                raise CriticalError(f"circuit {self.name}: launch cone meets {name}, already in the circuit")
            if self.design.sequential(instance):
                self._add(name, "launch")
                clock = [p for p in self.design.inputs(instance) if self.design.cells[instance.cell]["pins"][p]["clock"]]
                self.through[name] = (clock[0] if clock else None, pin)
                return added + [name]
            self._add(name, "launch_path")
            added.append(name)
            data = [input_pin for input_pin in self.design.inputs(instance)
                    if self.design.ports_only(instance.pins[input_pin]) is None]
            if len(data) <= branch:
                raise CriticalError(f"circuit {self.name}: {name} on the launch cone has no data input {branch + 1}")
            self.through[name] = (data[branch], pin)
            net = instance.pins[data[branch]]
            branch = 0
        raise CriticalError(f"circuit {self.name}: launch cone does not end")

    def _sensitise(self, name, open_pins):
        """Levels of a path cell's open inputs, then a source for each; return the members added."""
        instance = self.design.instance(name)
        if self.members[name] == "driver":
            input_pin, output = DML_CLOCK_PIN, self.design.outputs(instance)[0]
            path_net = instance.pins[input_pin]
        elif name in self.through and self.through[name][1] is not None:
            input_pin, output = self.through[name]
            path_net = instance.pins[input_pin]
        else:
            raise CriticalError(f"circuit {self.name}: {name} is off the path but has open inputs")
        fixed, path_pins = {}, []
        for pin in self.design.inputs(instance):
            net = instance.pins[pin]
            if net == path_net:
                path_pins.append(pin)
            elif pin in open_pins:
                continue
            elif self.sides.get((name, pin), (None,))[0] == "level":
                fixed[pin] = self.sides[(name, pin)][1]
            elif net in self.net_levels:
                fixed[pin] = self.net_levels[net]
            elif self.design.ports_only(net) is not None:
                fixed[pin] = self.design.level(net, {**self.ports, CLOCK_PORT: 1})
            else:
                fixed[pin] = 0
        groups = {}
        for pin in open_pins:
            groups.setdefault(instance.pins[pin], []).append(pin)
        free = [tuple(pins) for pins in groups.values()]
        function = self.design.function(instance, output)
        if instance.dml and input_pin == DML_CLOCK_PIN:
            # Entered by CLK, or driving a side input, the cell must evaluate away from its
            # precharge level with the fewest inputs off theirs, which precharges soonest
            rail = precharge_level(instance)
            levels = evaluating(function, free, fixed, 1 - rail, 1 - rail)
        else:
            levels, _ = sensitising(function, path_pins, free, fixed, self.sense(name))
        added = []
        for pins in free:
            added += self._drive(name, pins, levels[pins[0]])
        return added

    def sense(self, name):
        """Whether STA's path inverts through a cell, from its rows' edges; None where they give none."""
        input_pin, output_pin = self.through[name]
        edges = {row["pin"]: row.get("rising") for row in self.rows}
        before, after = edges.get(f"{name}/{input_pin}"), edges.get(f"{name}/{output_pin}")
        if before is None or after is None:
            return None
        return before != after

    def _drive(self, name, pins, level):
        """Source of side inputs on one net that must reach level while the block evaluates."""
        design = self.design
        instance = design.instance(name)
        net = instance.pins[pins[0]]
        for pin in pins:
            self.evaluating[(name, pin)] = level
        chain, source = design.behind_buffers(net)
        driver_name, _ = design.driver(source)
        driver = design.instance(driver_name) if driver_name is not None else None
        if self.mode != "dynamic" or driver is None:
            return self._hold(name, pins, level)

        # Evaluation gate: in the circuit, its data at the level that passes level through
        gate = design.gate_pins(driver)
        if gate is not None:
            clock_pin, data_pins = gate
            clock_net = driver.pins[clock_pin]
            function = design.function(driver, design.outputs(driver)[0])
            constants = {pin: design.level(driver.pins[pin], self.ports) for pin in design.inputs(driver)
                         if pin != clock_pin and pin not in data_pins}
            clock = [design.level(clock_net, {**self.ports, CLOCK_PORT: clk}) for clk in (0, 1)]
            found = None
            for data in itertools.product((0, 1), repeat=len(data_pins)):
                values = dict(zip(data_pins, data))
                phase = [evaluate(function, {**constants, **values, clock_pin: clock[clk]}) for clk in (0, 1)]
                if phase[1] == level:
                    found = (values, phase[0])
                    break
            if found is None:
                raise CriticalError(f"circuit {self.name}: evaluation gate {driver_name} cannot give"
                                    f" {level} to {name}")
            values, precharge = found
            if precharge == level:
                return self._hold(name, pins, level)
            added = self._chain(chain)
            if self._add(driver_name, "side"):
                added.append(driver_name)
                for pin in data_pins:
                    self.sides[(driver_name, pin)] = ("level", values[pin])
            self.net_levels[net] = level
            return added

        # DML driver: in the circuit, evaluating towards level, so that it releases the side input
        # when its own network is off. A hold circuit holds a kit gate's side input instead,
        # because a precharging side can only block the path, and D's earliest move is wanted.
        if driver.dml:
            rail = precharge_level(driver)
            if rail == level or (self.kind == "hold" and not instance.dml):
                return self._hold(name, pins, level)
            added = self._chain(chain)
            if self._add(driver_name, "driver"):
                added.append(driver_name)
            self.net_levels[net] = level
            return added
        return self._hold(name, pins, level)

    def _hold(self, name, pins, level):
        for pin in pins:
            self.sides[(name, pin)] = ("level", level)
        return []

    def _chain(self, chain):
        added = []
        for buffer in chain:
            if self._add(buffer, "side"):
                added.append(buffer)
        return added

    # ----------------------------------------------------------------------
    # Levels along the path
    # ----------------------------------------------------------------------

    def side_level(self, name, pin):
        """Level of a member's input while the block evaluates, for the path's parity."""
        instance = self.design.instance(name)
        side = self.sides.get((name, pin))
        if side is not None and side[0] == "level":
            return side[1]
        if (name, pin) in self.evaluating:
            return self.evaluating[(name, pin)]
        net = instance.pins[pin]
        if net in self.net_levels:
            return self.net_levels[net]
        if self.design.ports_only(net) is not None:
            return self.design.level(net, {**self.ports, CLOCK_PORT: 1})
        return 0

    def parity(self, name):
        """1 if the instance's path output follows its path input, 0 if it inverts."""
        instance = self.design.instance(name)
        input_pin, output_pin = self.through[name]
        if self.design.sequential(instance):
            return 0 if output_pin.endswith("_N") else 1
        path_net = instance.pins[input_pin]
        values = {pin: self.side_level(name, pin) for pin in self.design.inputs(instance)
                  if instance.pins[pin] != path_net}
        function = self.design.function(instance, output_pin)
        low = evaluate(function, {**values, **{pin: 0 for pin in self.design.inputs(instance)
                                               if instance.pins[pin] == path_net}})
        high = evaluate(function, {**values, **{pin: 1 for pin in self.design.inputs(instance)
                                                if instance.pins[pin] == path_net}})
        if low == high:
            raise CriticalError(f"circuit {self.name}: {name} does not pass its path input")
        return high

    def path_parity(self):
        """1 if the capture register's D follows the launch register's D along the path."""
        level = 1
        for name, _, output in self.steps:
            if output is not None:
                level = level if self.parity(name) else 1 - level
        return level

    def vector_levels(self):
        """Launch register D for (holding, evaluating) cycles."""
        if self.vector is None:
            return None
        if self.launch_pin is None:
            return (0, 1)
        gate, data_pin = self.launch_pin
        instance = self.design.instance(gate)
        clock_pin = self.through[gate][0]
        levels, _ = sensitising(self.design.function(instance, self.through[gate][1]), [clock_pin], [data_pin], {})
        level = levels[data_pin]
        net = instance.pins[data_pin]
        chain = []
        for _ in range(len(self.design.instances)):
            name, _ = self.design.driver(net)
            chain.append(name)
            if self.members.get(name) == "launch":
                break
            net = self.design.instance(name).pins[self.through[name][0]]
        for name in chain:
            if self.parity(name) == 0:
                level = 1 - level
        return (1 - level, level)


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def safe(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Writer:
    def __init__(self, design, folder=EXTRACTED):
        self.design = design
        self.folder = folder
        self.lines = []
        self.ports_of = {}

    def ports(self, cell):
        if cell not in self.ports_of:
            self.ports_of[cell] = subckt_ports(cell, self.folder)
        return self.ports_of[cell]

    def circuit(self, index, circuit, clocks):
        prefix = f"c{index}"
        design = self.design
        lines = [f"* {circuit.name}: {circuit.kind}, {circuit.mode} mode"]
        supply, supply_dml = f"{prefix}_vdd", f"{prefix}_vdd_dml"
        lines.append(f"v{prefix}_supply {supply} 0 {{vdd}}")
        lines.append(f"v{prefix}_supply_dml {supply_dml} 0 {{vdd}}")
        nodes = {}
        counter = itertools.count()

        def pin_node(name, pin):
            return f"{prefix}_{safe(name)}_{safe(pin)}"

        # Wires of every net that a member drives, and the clock port's
        nets = []
        for name in circuit.members:
            instance = design.instance(name)
            for pin in design.outputs(instance):
                if pin in instance.pins:
                    nets.append(instance.pins[pin])
        if any(design.instance(name).pins.get(pin) == CLOCK_PORT
               for name in circuit.members for pin in design.inputs(design.instance(name))):
            nets.append(CLOCK_PORT)
        self.check_inputs(circuit, nets)
        for net in nets:
            data = design.spef_net(net)
            mapping = {}
            sinks = {(name, pin) for name in circuit.members
                     for pin, value in design.instance(name).pins.items() if value == net}
            for kind, node, direction, cell in data["conns"]:
                if kind == "*P":
                    mapping[node] = f"{prefix}_port_{safe(node)}"
                    if direction == "O":
                        lines.append(f"c{prefix}_{next(counter)} {mapping[node]} 0 {OUTPUT_LOAD}p")
                    continue
                name, pin = node.split(":", 1)
                if name in circuit.members:
                    mapping[node] = pin_node(name, pin)
                    sinks.discard((name, pin))
                else:
                    load = f"{prefix}_load{next(counter)}"
                    mapping[node] = load
                    if name in design.instances:
                        cell = design.instance(name).cell
                    if cell not in design.cells or pin not in design.cells[cell]["pins"]:
                        raise CriticalError(f"net {net}: sink {name}/{pin} ({cell}) has no Liberty pin")
                    capacitance = design.cells[cell]["pins"][pin]["capacitance"]
                    if capacitance is None:
                        raise CriticalError(f"pin {name}/{pin} has no capacitance in the Liberty files")
                    lines.append(f"c{prefix}_{next(counter)} {load} 0 {capacitance:.6g}p")
            if sinks:
                missing = ", ".join(f"{name}/{pin}" for name, pin in sorted(sinks))
                raise CriticalError(f"net {net}: the SPEF does not connect {missing}")

            def node_of(spef_node):
                if spef_node in mapping:
                    return mapping[spef_node]
                if ":" not in spef_node or spef_node.split(":")[0] != net:
                    raise CriticalError(f"net {net}: SPEF node {spef_node} belongs to no connection")
                if spef_node not in nodes:
                    nodes[spef_node] = f"{prefix}_w{next(counter)}"
                return nodes[spef_node]

            for spef_node, value in data["caps"]:
                if value > 0:
                    lines.append(f"c{prefix}_{next(counter)} {node_of(spef_node)} 0 {value:.6g}p")
            for first, second, value in data["res"]:
                lines.append(f"r{prefix}_{next(counter)} {node_of(first)} {node_of(second)} {max(value, 1e-3):.6g}")
        if CLOCK_PORT in nets:
            port = f"{prefix}_port_{safe(CLOCK_PORT)}"
            lines.append(self.instance_line(f"x{prefix}_clock_driver", DRIVER,
                                            {"A": clocks[circuit.mode], "X": port}, supply))

        # Sides
        vector = None
        for (name, pin), side in sorted(circuit.sides.items()):
            node = pin_node(name, pin)
            if side[0] == "level":
                lines.append(f"v{prefix}_{safe(name)}_{safe(pin)} {node} 0 {'{vdd}' if side[1] else 0}")
            elif side[0] == "vector":
                vector = node
            else:
                raise CriticalError(f"circuit {circuit.name}: unknown side {side}")
        if vector is not None:
            lines.append(f"v{prefix}_vector {vector} 0 {vector_source(circuit)}")

        # Cells
        for name in circuit.members:
            instance = design.instance(name)
            pins = {pin: pin_node(name, pin) for pin in design.cells[instance.cell]["pins"]}
            power = supply_dml if instance.dml else supply
            lines.append(self.instance_line(f"x{prefix}_{safe(name)}", instance.cell, pins, power))
        return lines

    def check_inputs(self, circuit, nets):
        """Every input of every member is wired or has one source."""
        design = self.design
        for name in circuit.members:
            instance = design.instance(name)
            for pin in design.inputs(instance):
                net = instance.pins.get(pin)
                wired = net is not None and net in nets
                if (name, pin) in circuit.sides and wired:
                    raise CriticalError(f"circuit {circuit.name}: {name}/{pin} is wired and has a source too")
                if (name, pin) not in circuit.sides and not wired:
                    raise CriticalError(f"circuit {circuit.name}: input {name}/{pin} is left floating")

    def instance_line(self, name, cell, pins, supply):
        nodes = []
        for port in self.ports(cell):
            if port == "VDD":
                nodes.append(supply)
            elif port == "VSS":
                nodes.append("0")
            elif port in pins:
                nodes.append(pins[port])
            else:
                raise CriticalError(f"cell {cell}: port {port} of the extracted netlist is not a Liberty pin")
        return f"{name} {' '.join(nodes)} {cell}"


OUTPUT_LOAD = 0.01          # pF, the SDC's set_load on outputs


def corner_parameter(values):
    """A parameter that takes each corner's value by its supply."""
    text = "-1"
    for vdd, value in sorted(values.items(), reverse=True):
        text = f"abs(vdd-{vdd:g}) < 1m ? {value:.6g}n : {text}"
    return "{" + text + "}"


def vector_source(circuit):
    """Launch register D: holding, then evaluating and holding twice, the first pair as the warm-up."""
    holding, evaluating = circuit.vector_levels()
    level = {0: "0", 1: "{vdd}"}
    first, second = level[holding], level[evaluating]
    if circuit.mode == "static":
        # launched at (k - 0.5) periods; measured from 1.5 + WARM_UP
        period, start = "period_static", 1.0
    else:
        # launched at k periods; measured from 2 + WARM_UP
        period, start = "period_dynamic", 1.75
    points = [f"0 {first}"]
    value = first
    for cycle in range(2 + WARM_UP):
        moment = start + cycle
        after = second if value == first else first
        points.append(f"{{{moment:g}*{period}}} {value} {{{moment:g}*{period}+{EDGE_PS}p}} {after}")
        value = after
    return f"pwl({' '.join(points)})"


# --------------------------------------------------------------------------
# Paths of the routed block
# --------------------------------------------------------------------------

def _endpoint_path(paths, endpoint, what):
    found = [path for path in paths if path["pins"][-1]["pin"] == endpoint]
    if not found:
        raise CriticalError(f"no {what} path ends at {endpoint}")
    return min(found, key=lambda path: path["slack"])


def worst(items, key, what):
    """The item with the greatest key; a tie keeps the first."""
    best = None
    for item in items:
        value = key(item)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CriticalError(f"{what}: {value!r} is not a number")
        if best is None or value > key(best):
            best = item
    if best is None:
        raise CriticalError(f"{what}: nothing to choose from")
    return best


def shortest(items, key, what):
    """The item with the least key; a tie keeps the first."""
    best = None
    for item in items:
        value = key(item)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CriticalError(f"{what}: {value!r} is not a number")
        if best is None or value < key(best):
            best = item
    if best is None:
        raise CriticalError(f"{what}: nothing to choose from")
    return best


def _port_time(path):
    rows = [row for row in path["pins"] if row["pin"] == CLOCK_PORT]
    if not rows:
        raise CriticalError(f"a path from the clock does not start at port {CLOCK_PORT}")
    return rows[0]["time"]


def _pins(path):
    return [row["pin"] for row in path["pins"]]


def read_reports(folder=BUILD):
    """Static and phase reports and the phase figures of every corner."""
    folder = pathlib.Path(folder)
    reports = {}
    dynamic_path = folder / "dynamic.json"
    if not dynamic_path.is_file():
        raise CriticalError(f"{dynamic_path} is missing; run make timing")
    try:
        dynamic = json.loads(dynamic_path.read_text())["corners"]
    except (json.JSONDecodeError, KeyError) as error:
        raise CriticalError(f"{dynamic_path}: not the phase figures ({error})") from None
    for corner in CORNERS:
        if corner not in dynamic:
            raise CriticalError(f"{dynamic_path} holds no figures of {corner}")
        try:
            reports[corner] = {
                "static": timing.read(folder / f"sta_{corner}.rpt", corner),
                "evaluate": phases.read(folder / f"dynamic_evaluate_{corner}.rpt", corner, "evaluate"),
                "precharge": phases.read(folder / f"dynamic_precharge_{corner}.rpt", corner, "precharge"),
                "phases": dynamic[corner],
            }
        except (timing.TimingError, phases.PhaseError, OSError) as error:
            raise CriticalError(str(error)) from None
    return reports


def choose(reports, chosen_at=CORNERS[0]):
    """Paths of the decks, chosen at one corner: (name, kind, mode, rows, options)."""
    report = reports[chosen_at]
    figures = report["phases"]
    chosen = [("static", "static", "static", report["static"]["setup_path"]["pins"], {})]
    endpoint = worst(figures["evaluate"], lambda item: item["need"], "evaluate needs")["endpoint"]
    evaluate = _endpoint_path(report["evaluate"]["evaluate"], endpoint, "evaluate")
    chosen.append(("evaluate", "evaluate", "dynamic", evaluate["pins"], {"launch": True}))
    node = worst(figures["precharge"], lambda item: item["need"], "precharge needs")
    rows = phases.node_path(report["precharge"], node)
    chosen.append(("precharge", "precharge", "dynamic", rows, {"node": node["pin"]}))
    # Both registers of the worst launched data pin's cone, since STA's latest may come through either
    launch = worst(figures["launch"], lambda item: item["need"], "launch needs")
    for branch in (0, 1):
        chosen.append((f"launch_{branch + 1}", "launch", "dynamic", None,
                       {"launch": True, "pin": launch["pin"], "branch": branch}))
    by_endpoint = {}
    for path in report["precharge"]["hold"]:
        endpoint = path["pins"][-1]["pin"]
        by_endpoint.setdefault(endpoint, []).append(path)
    for endpoint in sorted(by_endpoint):
        path = shortest(by_endpoint[endpoint], lambda item: item["slack"], f"hold paths to {endpoint}")
        name = "hold_" + safe(endpoint.split("/")[0])
        chosen.append((name, "hold", "dynamic", path["pins"], {}))
    return chosen


def launch_rows(design, pin):
    """Rows of an evaluation gate entered by its clock pin, for a launch circuit."""
    name, data_pin = pin.rsplit("/", 1)
    instance = design.instance(name)
    clocks = [input_pin for input_pin in design.inputs(instance)
              if input_pin != data_pin and design.ports_only(instance.pins[input_pin]) is not None
              and CLOCK_PORT in design.ports_only(instance.pins[input_pin])]
    outputs = design.outputs(instance)
    if len(clocks) != 1 or len(outputs) != 1:
        raise CriticalError(f"{pin} is not the data pin of an evaluation gate")
    return [{"pin": f"{name}/{clocks[0]}"}, {"pin": f"{name}/{outputs[0]}"}]


def references(reports, circuit, options):
    """STA's figures for one circuit at every corner."""
    found = {}
    for corner, report in reports.items():
        figures = report["phases"]
        entry = {}
        if circuit.kind == "static":
            path = report["static"]["setup_path"]
            entry.update(arrival=path["arrival"], rising=path["pins"][-1]["rising"],
                         endpoint=path["pins"][-1]["pin"], same=_pins(path) == [row["pin"] for row in circuit.rows],
                         stages=[{"pin": row["pin"], "time": row["time"], "rising": row["rising"]}
                                 for row in path["pins"]])
        elif circuit.kind == "evaluate":
            endpoint = circuit.rows[-1]["pin"]
            path = _endpoint_path(report["evaluate"]["evaluate"], endpoint, "evaluate")
            entry.update(arrival=path["arrival"], rising=path["pins"][-1]["rising"], endpoint=endpoint,
                         port_time=_port_time(path), same=_pins(path) == [row["pin"] for row in circuit.rows])
        elif circuit.kind == "precharge":
            node = [item for item in figures["precharge"] if item["pin"] == options["node"]]
            if not node:
                raise CriticalError(f"{corner}: no precharge figure of {options['node']}")
            path = phases.node_path(report["precharge"], node[0])
            entry.update(complete=node[0]["complete"], bound=node[0]["bound"], node=options["node"],
                         port_time=path[0]["time"] - report["precharge"]["fall"] if path[0]["pin"] == CLOCK_PORT
                         else _port_time({"pins": path}) - report["precharge"]["fall"],
                         same=[row["pin"] for row in path] == [row["pin"] for row in circuit.rows])
        elif circuit.kind == "launch":
            rows = [row for row in report["precharge"]["pins"]
                    if row["role"] == "launch" and row["pin"] == options["pin"]]
            if not rows:
                raise CriticalError(f"{corner}: no launched arrival at {options['pin']}")
            fall = report["precharge"]["fall"]
            path = report["precharge"]["nodes"][0]
            entry.update(latest=max(row["latest"] for row in rows) - fall, pin=options["pin"],
                         port_time=_port_time(path) - fall)
        elif circuit.kind == "hold":
            endpoint = circuit.rows[-1]["pin"]
            paths = [path for path in report["precharge"]["hold"] if path["pins"][-1]["pin"] == endpoint]
            if not paths:
                raise CriticalError(f"{corner}: no hold path ends at {endpoint}")
            path = shortest(paths, lambda item: item["slack"], f"hold paths to {endpoint}")
            register = endpoint.rsplit("/", 1)[0] + "/CLK"
            clock = [row for row in report["precharge"]["pins"] if row["role"] == "register" and row["pin"] == register]
            if not clock:
                raise CriticalError(f"{corner}: no clock arrival at {register}")
            fall = report["precharge"]["fall"]
            entry.update(slack=path["slack"], arrival=path["arrival"] - fall, clock=clock[0]["latest"] - fall,
                         rising=path["pins"][-1]["rising"], endpoint=endpoint, port_time=_port_time(path) - fall,
                         same=_pins(path) == [row["pin"] for row in circuit.rows])
            entry["requirement"] = entry["arrival"] - entry["clock"] - entry["slack"]
        found[corner] = entry
    return found


# --------------------------------------------------------------------------
# Deck and record
# --------------------------------------------------------------------------

Q_SETTLE_NS = 1.2           # after the capture register's clock edge
LIMITS = REPO / "signoff" / "tumol.limits.toml"
SDC = REPO / "block" / "constraint.sdc"


def corner_supplies(path=LIMITS):
    import tomllib
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CriticalError(f"{path}: {error}") from None
    supplies = {corner["name"]: float(corner["vdd"]) for corner in data.get("corner", [])}
    for corner in CORNERS:
        if corner not in supplies:
            raise CriticalError(f"{path} gives no supply of {corner}")
    if len(set(supplies.values())) != len(supplies):
        raise CriticalError(f"{path}: two corners share a supply, so the deck cannot tell them apart")
    return supplies


def static_clock_pin(path=SDC):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CriticalError(f"{path} is missing")
    found = re.findall(r"^create_clock\b.*\[get_pins\s+(\S+?)\]", path.read_text(), re.M)
    if len(found) != 1:
        raise CriticalError(f"{path}: {len(found)} clocks on a pin, one expected")
    return found[0]


def build(design, reports):
    circuits = []
    for name, kind, mode, rows, options in choose(reports):
        if kind == "launch":
            rows = launch_rows(design, options["pin"])
        circuit = Circuit(design, name, mode, kind, rows, launch=options.get("launch", False),
                          branch=options.get("branch", 0))
        if kind == "launch" and circuit.launch_pin != tuple(options["pin"].rsplit("/", 1)):
            raise CriticalError(f"launch circuit does not reach {options['pin']}")
        circuits.append((circuit, options))
    return circuits


def record(circuits, reports, supplies, clock_pin):
    """What post needs of each circuit: nodes, senses and STA's figures."""
    entries = []
    for index, (circuit, options) in enumerate(circuits):
        prefix = f"c{index}"

        def node(pin):
            name, pin_name = pin.rsplit("/", 1)
            return f"{prefix}_{safe(name)}_{safe(pin_name)}"

        entry = {"name": circuit.name, "kind": circuit.kind, "mode": circuit.mode, "prefix": prefix,
                 "current": f"v{prefix}_supply_dml#branch",
                 "path": [row["pin"] for row in circuit.rows],
                 "members": len(circuit.members), "sta": references(reports, circuit, options)}
        if circuit.mode == "static":
            name = clock_pin.rsplit("/", 1)[0]
            if name not in circuit.members:
                raise CriticalError(f"circuit {circuit.name} does not hold the clock source {clock_pin}")
            entry["clock"] = node(clock_pin)
        else:
            entry["clock"] = f"{prefix}_port_{safe(CLOCK_PORT)}"
        last = circuit.rows[-1]["pin"]
        if circuit.kind in ("static", "evaluate", "hold"):
            register = last.rsplit("/", 1)[0]
            entry.update(d=node(last), register_clock=node(register + "/CLK"), q=node(register + "/Q"))
        if circuit.kind == "static":
            entry["d_evaluating"] = circuit.path_parity() if circuit.vector_levels()[1] else 1 - circuit.path_parity()
            entry["stages"] = [{"pin": row["pin"], "node": node(row["pin"]) if "/" in row["pin"]
                                else f"{prefix}_port_{safe(row['pin'])}", "rising": row["rising"]}
                               for row in circuit.rows]
        if circuit.kind == "precharge":
            name = options["node"].rsplit("/", 1)[0]
            kind = circuit.design.instance(name).dml
            # Every DML cell of the circuit draws on its supply, the side inputs' drivers too
            outputs = [f"{member}/{pin}" for member in circuit.members if circuit.design.instance(member).dml
                       for pin in circuit.design.outputs(circuit.design.instance(member))]
            entry.update(node=node(options["node"]), precharge_rail=1 if kind == "A" else 0, dml_outputs=outputs)
        if circuit.kind == "launch":
            entry["data"] = node(options["pin"])
        if circuit.kind == "evaluate":
            first = [step for step in circuit.steps if circuit.design.instance(step[0]).dml]
            if not first:
                raise CriticalError(f"circuit {circuit.name} holds no DML cell")
            kind = circuit.design.instance(first[0][0]).dml
            entry.update(first_dml=node(f"{first[0][0]}/{first[0][2]}"), first_rail=1 if kind == "A" else 0)
        entries.append(entry)
    periods = {corner: {"dynamic": report["phases"]["period_50"], "static": report["static"]["p_close"]}
               for corner, report in reports.items()}
    return {"generator": "block/critical.py deck", "supplies": supplies, "periods": periods,
            "circuits": entries}


def stop_ns(periods):
    longest = 0.0
    for figures in periods.values():
        longest = max(longest, (3.5 + WARM_UP) * figures["static"] + 2.0, (4.0 + WARM_UP) * figures["dynamic"] + 2.0)
    return round(longest, 3)


def deck_text(design, circuits, meta, folder=EXTRACTED):
    writer = Writer(design, folder)
    supplies = meta["supplies"]
    periods = meta["periods"]
    dynamic = corner_parameter({supplies[corner]: periods[corner]["dynamic"] for corner in periods})
    static = corner_parameter({supplies[corner]: periods[corner]["static"] for corner in periods})
    stop = stop_ns(periods)
    lines = ["* critical.sp, generated by block/critical.py deck from the routed block; do not edit",
             "",
             "* Each corner's periods, told apart by the supply",
             f".param period_dynamic = {dynamic}",
             f".param period_static = {static}",
             "",
             "* Clocks: dynamic mode evaluates while clk is high; static mode launches on clk falling",
             f"vclock_dynamic clock_dynamic 0 pulse(0 {{vdd}} {{period_dynamic/2}} {EDGE_PS}p {EDGE_PS}p"
             f" {{period_dynamic/2-{EDGE_PS}p}} {{period_dynamic}})",
             f"vclock_static clock_static 0 pulse({{vdd}} 0 {{period_static/2}} {EDGE_PS}p {EDGE_PS}p"
             f" {{period_static/2-{EDGE_PS}p}} {{period_static}})",
             ""]
    clocks = {"dynamic": "clock_dynamic", "static": "clock_static"}
    vectors = ["v(clock_dynamic)", "v(clock_static)"]
    for index, (circuit, _) in enumerate(circuits):
        lines += writer.circuit(index, circuit, clocks)
        lines.append("")
    for entry in meta["circuits"]:
        for key in ("clock", "d", "register_clock", "q", "node", "data", "first_dml"):
            if key in entry:
                vectors.append(f"v({entry[key]})")
        for stage in entry.get("stages", []):
            if f"v({stage['node']})" not in vectors:
                vectors.append(f"v({stage['node']})")
        vectors.append(entry["current"])
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option method=gear",
              f"tran 1p {stop}n 0 {STEP_PS}p",
              f"wrdata {WAVES} " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def write(out=OUT, build_folder=BUILD, netlist=None, spef=None, libraries=None, extracted=EXTRACTED):
    reports = read_reports(build_folder)
    corner = CORNERS[0]
    netlist = netlist or FLOW / "6_final.v"
    spef = spef or pathlib.Path(build_folder) / f"wakeup_match_{corner}.spef"
    libraries = libraries or library_paths()
    design = load_design(netlist, spef, libraries, extracted)
    circuits = build(design, reports)
    meta = record(circuits, reports, corner_supplies(), static_clock_pin())
    text = deck_text(design, circuits, meta, extracted)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / DECK).write_text(text)
    (out / CIRCUITS).write_text(json.dumps(meta, indent=1) + "\n")
    return circuits, meta


def library_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CriticalError("PDK_ROOT is not set")
    return [pathlib.Path(root) / KIT_LIB, REPO / TUMOL_LIB]


# --------------------------------------------------------------------------
# Figures of a run
# --------------------------------------------------------------------------

from tumol.characterise import measure  # noqa: E402
from tumol.characterise.measure import MeasureError  # noqa: E402


def _column(waves, name):
    try:
        return measure.column(waves, name)
    except MeasureError as error:
        raise CriticalError(str(error)) from None


def _cross(times, values, level, direction, after, before, what):
    try:
        moment = measure.crossing(times, values, level, direction, after)
    except MeasureError:
        moment = math.inf
    if not moment < before:
        raise CriticalError(f"{what}: no {direction} through {level:.3g} V between {after * 1e9:.4f}"
                            f" and {before * 1e9:.4f} ns")
    return moment


def _at(times, values, moment, what):
    try:
        return measure.value_at(times, values, moment)
    except MeasureError as error:
        raise CriticalError(f"{what}: {error}") from None


def clock_edges(times, values, vdd, direction, count, what):
    edges, after = [], times[0]
    for _ in range(count):
        edge = _cross(times, values, 0.5 * vdd, direction, after, times[-1], what)
        edges.append(edge)
        after = edge + 1e-12
    return edges


def captured(times, entry, waves, vdd, edge, period, what):
    """Level the capture register holds after the clock edge at edge."""
    clock = _column(waves, f"v({entry['register_clock']})")
    tick = _cross(times, clock, 0.5 * vdd, "rise", edge, edge + period, f"{what}: register clock")
    moment = tick + min(Q_SETTLE_NS * 1e-9, 0.8 * period)
    return 1 if _at(times, _column(waves, f"v({entry['q']})"), moment, what) > 0.5 * vdd else 0, tick


def static_figures(entry, waves, vdd, period, corner):
    times = _column(waves, "time")
    sta = entry["sta"][corner]
    clock = _column(waves, f"v({entry['clock']})")
    d = _column(waves, f"v({entry['d']})")
    edges = clock_edges(times, clock, vdd, "rise", 4 + WARM_UP, f"{entry['name']}: static clock")
    delays, errors, launches = {}, 0, {}
    # After the warm-up the vector launches its evaluating level at edge 1 and its holding level at edge 2
    first = WARM_UP
    for launch, capture, level in ((edges[first + 1], edges[first + 2], entry["d_evaluating"]),
                                   (edges[first + 2], edges[first + 3], 1 - entry["d_evaluating"])):
        direction = "rise" if level else "fall"
        # D may settle after the next edge at the clock source, since the capture clock comes later
        arrival = _cross(times, d, 0.5 * vdd, direction, launch, launch + 1.9 * period, f"{entry['name']}: D")
        delays[direction] = arrival - launch
        launches[direction] = launch
        held, _ = captured(times, entry, waves, vdd, capture, period, entry["name"])
        errors += held != level
    edge = "rise" if sta["rising"] else "fall"
    if edge not in delays:
        raise CriticalError(f"{entry['name']}: D never moves {edge} as STA's path does")
    return {"delay_ns": delays[edge] * 1e9, "other_ns": delays[other(edge)] * 1e9 if other(edge) in delays else None,
            "sta_ns": sta["arrival"], "ratio": delays[edge] * 1e9 / sta["arrival"], "errors": errors,
            "stages": stages(entry, waves, vdd, period, corner, launches)}


def stages(entry, waves, vdd, period, corner, launches):
    """OpenSTA's arrival and the ngspice 50 % crossing at every pin of the static path."""
    if not entry.get("stages"):
        raise CriticalError(f"{entry['name']}: the deck probes no pin of the path")
    times = _column(waves, "time")
    last = "rise" if entry["stages"][-1]["rising"] else "fall"
    launch = launches[last]
    rows = {row["pin"]: row for row in entry["sta"][corner].get("stages", [])}
    table = []
    for stage in entry["stages"]:
        direction = "rise" if stage["rising"] else "fall"
        # The pins of the clock tree may cross a little before the source pin's own edge
        moment = _cross(times, _column(waves, f"v({stage['node']})"), 0.5 * vdd, direction,
                        launch - 0.25 * period, launch + 1.9 * period, f"{entry['name']}: {stage['pin']}")
        spice = (moment - launch) * 1e9
        row = rows.get(stage["pin"])
        sta = row["time"] if row is not None and row["rising"] == stage["rising"] else None
        table.append({"pin": stage["pin"], "edge": direction, "sta_ns": sta, "spice_ns": spice,
                      "difference_ns": spice - sta if sta is not None else None})
    return table


def other(edge):
    return "fall" if edge == "rise" else "rise"


def dynamic_edges(entry, waves, vdd, count=4 + WARM_UP):
    times = _column(waves, "time")
    clock = _column(waves, f"v({entry['clock']})")
    rises = clock_edges(times, clock, vdd, "rise", count, f"{entry['name']}: clk")
    falls = clock_edges(times, clock, vdd, "fall", count, f"{entry['name']}: clk")
    return times, rises, falls


def evaluate_figures(entry, waves, vdd, period, corner):
    times, rises, falls = dynamic_edges(entry, waves, vdd)
    rises, falls = rises[WARM_UP:], falls[WARM_UP:]
    sta = entry["sta"][corner]
    d = _column(waves, f"v({entry['d']})")
    edge = "rise" if sta["rising"] else "fall"
    # After the warm-up, cycle 3 evaluates after holding in cycle 2; cycle 4 holds after evaluating
    arrival = _cross(times, d, 0.5 * vdd, edge, rises[2], falls[2] + 0.5 * period, f"{entry['name']}: D")
    delay = arrival - rises[2] + sta["port_time"] * 1e-9
    errors = 0
    for cycle, evaluating in ((1, False), (2, True), (3, False)):
        level, _ = captured(times, entry, waves, vdd, falls[cycle], period, entry["name"])
        expected = (1 if sta["rising"] else 0) if evaluating else (0 if sta["rising"] else 1)
        errors += level != expected
    first = _column(waves, f"v({entry['first_dml']})")
    rail = entry["first_rail"] * vdd
    start = times.index(next(t for t in times if t >= rises[3]))
    stop = next((index for index, t in enumerate(times) if t >= falls[3]), len(times))
    glitch = max(abs(first[index] - rail) for index in range(start, stop)) / vdd
    return {"delay_ns": delay * 1e9, "sta_ns": sta["arrival"], "ratio": delay * 1e9 / sta["arrival"],
            "errors": errors, "match_glitch": glitch}


def precharge_figures(entry, waves, vdd, period, corner):
    times, rises, falls = dynamic_edges(entry, waves, vdd)
    rises, falls = rises[WARM_UP:], falls[WARM_UP:]
    sta = entry["sta"][corner]
    node = _column(waves, f"v({entry['node']})")
    rail = entry["precharge_rail"]
    # The last nodes evaluate near the clk fall, and precharge starts a clock latency later
    evaluated = _cross(times, node, 0.5 * vdd, "fall" if rail else "rise", rises[2], falls[2] + 0.5 * period,
                       f"{entry['name']}: node evaluating")
    level = (1 - COMPLETE) * vdd if rail else COMPLETE * vdd
    # The next evaluate edge reaches the cell's CLK pin a clock latency after clk rises
    done = _cross(times, node, level, "rise" if rail else "fall", max(evaluated, falls[2]),
                  rises[3] + 0.5 * period, f"{entry['name']}: node")
    complete = done - falls[2] + sta["port_time"] * 1e-9
    # Charge that the circuit's DML cells draw over the low phase of that cycle
    current = _column(waves, entry["current"])
    try:
        charge = -measure.integral(times, current, falls[2], rises[3])
    except MeasureError as error:
        raise CriticalError(f"{entry['name']}: {error}") from None
    return {"complete_ns": complete * 1e9, "sta_ns": sta["complete"], "bound_ns": sta["bound"],
            "charge_fc": charge * 1e15,
            "ratio": complete * 1e9 / sta["complete"], "bound_ratio": complete * 1e9 / sta["bound"]}


def launch_figures(entry, waves, vdd, period, corner):
    times, rises, falls = dynamic_edges(entry, waves, vdd)
    rises, falls = rises[WARM_UP:], falls[WARM_UP:]
    sta = entry["sta"][corner]
    data = _column(waves, f"v({entry['data']})")
    arrivals = []
    for cycle in (1, 2):
        before = _at(times, data, falls[cycle], entry["name"])
        direction = "fall" if before > 0.5 * vdd else "rise"
        moment = _cross(times, data, 0.5 * vdd, direction, falls[cycle], falls[cycle] + period,
                        f"{entry['name']}: data")
        arrivals.append(moment - falls[cycle] + sta["port_time"] * 1e-9)
    latest = max(arrivals)
    return {"latest_ns": latest * 1e9, "sta_ns": sta["latest"], "ratio": latest * 1e9 / sta["latest"]}


def hold_figures(entry, waves, vdd, period, corner):
    times, rises, falls = dynamic_edges(entry, waves, vdd)
    rises, falls = rises[WARM_UP:], falls[WARM_UP:]
    sta = entry["sta"][corner]
    d = _column(waves, f"v({entry['d']})")
    edge = "rise" if sta["rising"] else "fall"
    margins, errors = [], 0
    for cycle in (1, 2):
        level, tick = captured(times, entry, waves, vdd, falls[cycle], period, entry["name"])
        moved = _cross(times, d, 0.5 * vdd, edge, falls[cycle], falls[cycle] + period, f"{entry['name']}: D")
        margins.append((moved - tick) * 1e9 - sta["requirement"])
        errors += level != (0 if sta["rising"] else 1)
    margin = min(margins)
    return {"margin_ns": margin, "sta_ns": sta["slack"], "lead_ns": margin - sta["slack"], "errors": errors}


KINDS = {"static": static_figures, "evaluate": evaluate_figures, "precharge": precharge_figures,
         "launch": launch_figures, "hold": hold_figures}


def figures(meta, waves, corner, vdd, table=None):
    """'critical.NAME' figures and notes of one corner's run; table, if given, takes the static stages."""
    if corner not in meta["periods"]:
        raise CriticalError(f"the deck was written without corner {corner}")
    results = {}
    for entry in meta["circuits"]:
        mode = entry["mode"]
        period = meta["periods"][corner][mode] * 1e-9
        if corner not in entry["sta"]:
            raise CriticalError(f"{entry['name']}: no STA figures of {corner}")
        results[entry["name"]] = dict(KINDS[entry["kind"]](entry, waves, vdd, period, corner), kind=entry["kind"])
    by_kind = {}
    for name, result in results.items():
        by_kind.setdefault(result["kind"], []).append((name, result))
    for kind in ("static", "evaluate", "precharge", "launch", "hold"):
        if kind not in by_kind:
            raise CriticalError(f"the run holds no {kind} circuit")
    static = by_kind["static"][0][1]
    evaluate = by_kind["evaluate"][0][1]
    precharge = by_kind["precharge"][0][1]
    launch_name, launch = worst(by_kind["launch"], lambda item: item[1]["latest_ns"], "launched arrivals")
    hold_name, hold = shortest(by_kind["hold"], lambda item: item[1]["margin_ns"], "hold margins")
    lead_name, lead = shortest(by_kind["hold"], lambda item: item[1]["lead_ns"], "hold leads")
    errors = sum(result.get("errors", 0) for result in results.values())
    values = [("static_ratio", static["ratio"]),
              ("evaluate_ratio", evaluate["ratio"]),
              ("launch_ratio", launch["ratio"]),
              ("precharge_ratio", precharge["ratio"]),
              ("precharge_bound_ratio", precharge["bound_ratio"]),
              ("hold_margin_ns", hold["margin_ns"]),
              ("hold_sta_lead_ns", lead["lead_ns"]),
              ("capture_errors", errors),
              ("static_ns", static["delay_ns"]),
              ("evaluate_ns", evaluate["delay_ns"]),
              ("precharge_ns", precharge["complete_ns"]),
              ("precharge_charge_fc", precharge["charge_fc"])]
    notes = [f"critical: {corner} static {static['delay_ns']:.4f} ns against STA {static['sta_ns']:.4f} ns,"
             f" the other edge {static['other_ns']:.4f} ns" if static["other_ns"] is not None else
             f"critical: {corner} static {static['delay_ns']:.4f} ns against STA {static['sta_ns']:.4f} ns",
             f"critical: {corner} evaluate {evaluate['delay_ns']:.4f} ns against STA {evaluate['sta_ns']:.4f} ns,"
             f" holding cycle after evaluating moves the first DML node {evaluate['match_glitch']:.1%} of VDD",
             f"critical: {corner} precharge complete {precharge['complete_ns']:.4f} ns against the arcs"
             f" {precharge['sta_ns']:.4f} ns and the static-edge bound {precharge['bound_ns']:.4f} ns",
             f"critical: {corner} launched data {launch['latest_ns']:.4f} ns through {launch_name}"
             f" against STA {launch['sta_ns']:.4f} ns"]
    for name, result in results.items():
        if result.get("errors"):
            notes.append(f"critical: {corner} {name} captured {result['errors']} wrong values")
    for name, result in by_kind["hold"]:
        notes.append(f"critical: {corner} {name} margin {result['margin_ns']:.4f} ns against STA slack"
                     f" {result['sta_ns']:.4f} ns")
    notes.append(f"critical: {corner} least hold margin at {hold_name}, least lead over STA at {lead_name}")
    for stage in static["stages"]:
        sta = f"{stage['sta_ns']:.4f}" if stage["sta_ns"] is not None else "none"
        difference = f"{stage['difference_ns']:+.4f}" if stage["difference_ns"] is not None else "none"
        notes.append(f"critical: {corner} stage {stage['pin']} {stage['edge']} STA {sta} ns,"
                     f" ngspice {stage['spice_ns']:.4f} ns, difference {difference} ns")
    if table is not None:
        table[corner] = static["stages"]
    for entry in meta["circuits"]:
        if entry["sta"][corner].get("same") is False:
            notes.append(f"critical: {corner} STA's worst path to {entry['name']} differs from the deck's")
    return values, notes


def post(folder=None, circuits=OUT / CIRCUITS):
    """Figures of one signoff run, from the environment that signoff sets; the stages go beside circuits."""
    from tumol.bench import common
    folder = pathlib.Path(folder) if folder else common.run_folder()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise CriticalError("SIGNOFF_CORNER is not set; run the bench through signoff")
    vdd = common.supply_voltage()
    path = pathlib.Path(circuits)
    if not path.is_file():
        raise CriticalError(f"{path} is missing; run block/critical.py deck")
    try:
        meta = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CriticalError(f"{path}: {error}") from None
    if not isinstance(meta, dict) or any(key not in meta for key in ("periods", "circuits")):
        raise CriticalError(f"{path} is not a record of block/critical.py deck")
    try:
        waves = measure.read_waves(folder / WAVES)
    except MeasureError as error:
        raise CriticalError(str(error)) from None
    table = {}
    result = figures(meta, waves, corner, vdd, table)
    write_stages(path.parent / STAGES.format(corner=corner), corner, table[corner])
    return result


def write_stages(path, corner, rows):
    """Per-stage table of the static path at one corner; each corner has its own
    file, because signoff may run the corners side by side."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generator": "block/critical.py post", "corner": corner, "stages": rows},
                               indent=1) + "\n")


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Critical-path decks of the routed block")
    parser.add_argument("command", choices=("deck", "cells", "post"))
    arguments = parser.parse_args(argv)
    from tumol.bench import common
    try:
        if arguments.command == "post":
            values, notes = post()
            lines = common.figure_lines(values)
            for note in notes:
                print(note)
            for line in lines:
                print(line)
            return 0
        if arguments.command == "cells":
            reports = read_reports()
            design = load_design(FLOW / "6_final.v", BUILD / f"wakeup_match_{CORNERS[0]}.spef", library_paths())
            cells = {DRIVER}
            for circuit, _ in build(design, reports):
                cells |= {design.instance(name).cell for name in circuit.members}
            print(" ".join(sorted(cells)))
            return 0
        circuits, meta = write()
        print(f"critical: {len(circuits)} circuits, "
              f"{sum(entry['members'] for entry in meta['circuits'])} cells, in {OUT / DECK}")
        return 0
    except (CriticalError, common.BenchError) as error:
        print(f"critical: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
