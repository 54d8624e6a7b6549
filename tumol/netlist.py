# ==========================================================================
# netlist.py    Schematic reader for the layout generator
# ==========================================================================

import re
from dataclasses import dataclass

from . import cells as library

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RAILS = {"n": "VSS", "p": "VDD"}


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    row: str            # "n" or "p"
    drain: str
    gate: str
    source: str
    width: int          # nm
    length: int         # nm


@dataclass
class Schematic:
    name: str
    ports: tuple
    devices: list

    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.drain, device.gate, device.source))
        return names


def _size(text, where):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise SchematicError(f"{where}: cannot read size '{text}'")
    try:
        value = float(match.group(1))
    except ValueError:
        raise SchematicError(f"{where}: cannot read size '{text}'") from None
    unit = match.group(2)
    if unit == "u":
        value *= 1000.0
    elif unit is None:
        value *= 1e9
    return int(round(value))


def parse(text, name, where=None):
    where = where or name
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    devices = []
    ended = False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 3 or words[1] != name:
                raise SchematicError(f"{where}: expected '.subckt {name} ...'")
            ports = tuple(words[2:])
        elif head == ".ends":
            ended = True
        elif head.startswith("x") and ports is not None and not ended:
            devices.append(_device(words, where))
        else:
            raise SchematicError(f"{where}: unexpected line '{line}'")

    if ports is None or not ended:
        raise SchematicError(f"{where}: no complete .subckt {name}")
    if not devices:
        raise SchematicError(f"{where}: no device lines")
    schematic = Schematic(name, ports, devices)
    _check(schematic, where)
    return schematic


def _device(words, where):
    if len(words) < 6:
        raise SchematicError(f"{where}: short device line '{' '.join(words)}'")
    name, drain, gate, source, body, model = words[:6]
    if model not in MODELS:
        raise SchematicError(f"{where}: {name} has unknown model '{model}'")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise SchematicError(f"{where}: {name} has a stray word '{word}'")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if "m" in params:
        raise SchematicError(f"{where}: {name} uses m=, repeat the instance instead")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: {name} has no {key}=")
    if params.get("ng", "1") != "1":
        raise SchematicError(f"{where}: {name} has ng other than 1")
    row = MODELS[model]
    if body != RAILS[row]:
        raise SchematicError(f"{where}: {name} has its body on {body}, not {RAILS[row]}")
    width = _size(params["w"], f"{where}: {name}")
    length = _size(params["l"], f"{where}: {name}")
    if width < library.MIN_WIDTH:
        raise SchematicError(f"{where}: {name} is {width} nm wide, below {library.MIN_WIDTH} nm")
    if length != library.LENGTH:
        raise SchematicError(f"{where}: {name} has L = {length} nm, the generator draws {library.LENGTH} nm")
    return Device(name, row, drain, gate, source, width, length)


def _check(schematic, where):
    description = library.cell(schematic.name)
    if schematic.ports != description.ports:
        raise SchematicError(
            f"{where}: ports {' '.join(schematic.ports)}, expected {' '.join(description.ports)}")
    nets = schematic.nets()
    for port in schematic.ports:
        if port not in nets and port not in ("VDD", "VSS"):
            raise SchematicError(f"{where}: port {port} is not connected")
    names = [device.name for device in schematic.devices]
    if len(set(names)) != len(names):
        raise SchematicError(f"{where}: a device name is used twice")
    for net in description.inputs:
        rows = sorted(device.row for device in schematic.devices if device.gate == net)
        if rows != ["n", "p"]:
            raise SchematicError(f"{where}: input {net} drives {len(rows)} devices, "
                                 f"expected one n-type and one p-type device")
    precharge = [d for d in schematic.devices if d.gate == "CLK"]
    row = "p" if description.kind == "A" else "n"
    if len(precharge) != 1 or precharge[0].row != row:
        raise SchematicError(f"{where}: Type {description.kind} needs one {row}-type precharge device on CLK")


def read(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SchematicError(f"{path}: cannot read the schematic ({error.strerror})") from error
    return parse(text, name, where=str(path))
