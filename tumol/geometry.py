# ==========================================================================
# geometry.py    Gate columns, diffusion regions and compaction
# ==========================================================================

from dataclasses import dataclass, field

from . import tech
from .netlist import RAILS

R = tech.RULES


class GeometryError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Region:
    row: str
    net: str
    left: int           # column of the gate on its left, or None
    right: int          # column of the gate on its right, or None
    height: int
    contacted: bool
    step_left: bool = False
    step_right: bool = False
    x0: int = 0         # Activ extent, without necks
    x1: int = 0
    contact_x: int = 0

    def y_range(self):
        if self.row == "n":
            return tech.N_BASE, tech.N_BASE + self.height
        return tech.P_BASE - self.height, tech.P_BASE


@dataclass
class Gate:
    column: int
    net: str
    rows: dict          # row -> device width
    x: int = 0

    def extent(self):
        low, high = None, None
        if "n" in self.rows:
            low = tech.N_BASE - R["Gat.c"]
            high = tech.N_BASE + self.rows["n"] + R["Gat.c"]
        if "p" in self.rows:
            top = tech.P_BASE + R["Gat.c"]
            bottom = tech.P_BASE - self.rows["p"] - R["Gat.c"]
            low = bottom if low is None else low
            high = top
        return low, high


@dataclass
class Frame:
    name: str
    width: int
    gates: list
    regions: list
    activ: list = field(default_factory=list)


def _offset(region, side):
    """Distance from a gate's poly edge to the contact on this region."""
    step = region.step_left if side == "left" else region.step_right
    return NECK_OFFSET if step else R["Cnt.f"]


NECK_OFFSET = tech.NECK + R["Cnt.c"]
END_CONTACTED = R["Cnt.a"] + R["Cnt.c"]


def build(name, placement, signal_nets):
    columns = placement.columns
    gates = []
    for index, column in enumerate(columns):
        nets = {slot.device.gate for slot in column.values() if slot}
        if len(nets) != 1:
            raise GeometryError(f"{name}: column {index} joins gates {sorted(nets)}")
        widths = {row: slot.device.width for row, slot in column.items() if slot}
        gates.append(Gate(index, nets.pop(), widths))

    count = {}
    for column in columns:
        for row, slot in column.items():
            if slot:
                for net in (slot.left, slot.right):
                    count[net] = count.get(net, 0) + 1

    regions = []
    for row in "np":
        island = []
        for index, column in enumerate(columns + [{"n": None, "p": None}]):
            slot = column[row]
            if slot:
                island.append(index)
                continue
            if island:
                regions += _island(row, island, columns, signal_nets, count)
                island = []

    _compact(name, gates, regions)
    width = _width(gates, regions)
    frame = Frame(name, width, gates, regions)
    frame.activ = _activ(frame)
    return frame


def _needs_contact(net, signal_nets, count, shared):
    if net in RAILS.values() or net in signal_nets:
        return True
    # An inner node of a stack needs no contact, but a node that appears in
    # two gaps must be wired.
    return count.get(net, 0) > (2 if shared else 1)


def _island(row, island, columns, signal_nets, count):
    regions = []
    first, last = island[0], island[-1]
    width = {index: columns[index][row].device.width for index in island}

    def add(net, left, right, shared):
        contacted = _needs_contact(net, signal_nets, count, shared)
        neighbours = [width[c] for c in (left, right) if c is not None]
        height = max(neighbours + ([tech.NARROW_LIMIT] if contacted else []))
        region = Region(row, net, left, right, height, contacted)
        region.step_left = left is not None and width[left] < height
        region.step_right = right is not None and width[right] < height
        regions.append(region)

    add(columns[first][row].left, None, first, False)
    for here, there in zip(island, island[1:]):
        add(columns[here][row].right, here, there, True)
    add(columns[last][row].right, last, None, False)
    return regions


def _end_length(region):
    """Activ beyond the poly edge at an island's end."""
    if not region.contacted:
        return R["Act.c"]
    side = "left" if region.left is not None else "right"
    return _offset(region, side) + END_CONTACTED


def _pitch(region):
    if region.contacted:
        return (2 * tech.GATE_HALF + _offset(region, "left") + R["Cnt.a"]
                + _offset(region, "right"))
    return tech.PITCH_SHARED


def _compact(name, gates, regions):
    count = len(gates)
    x = [0] * count
    left_need = [0] * count

    # Island ends against the cell's left side.
    for region in regions:
        if region.left is None:
            need = tech.EDGE_ACTIV + _end_length(region) + tech.GATE_HALF
            if region.contacted:
                need = max(need, tech.EDGE_METAL1 + tech.STRAP_WIDTH // 2
                           + R["Cnt.a"] // 2 + _offset(region, "right") + tech.GATE_HALF)
            left_need[region.right] = max(left_need[region.right], need)

    for index in range(count):
        position = max(left_need[index], tech.EDGE_POLY + tech.GATE_HALF)
        if index:
            position = max(position, x[index - 1] + tech.PITCH_SHARED)
        for region in regions:
            if region.right == index and region.left is not None:
                position = max(position, x[region.left] + _pitch(region))
        # Activ of separate islands in one row.
        for end in regions:
            if end.right is not None or end.left is None:
                continue
            for start in regions:
                if start.row != end.row or start.left is not None or start.right != index:
                    continue
                if end.left < index:
                    gap = _end_length(end) + R["Act.b"] + _end_length(start) + 2 * tech.GATE_HALF
                    position = max(position, x[end.left] + gap)
        x[index] = _snap(position)

    for gate in gates:
        gate.x = x[gate.column]
    for region in regions:
        _extent(region, x)


def _extent(region, x):
    half = tech.GATE_HALF
    if region.left is not None and region.right is not None:
        region.x0 = x[region.left] + half
        region.x1 = x[region.right] - half
        if region.contacted:
            low = region.x0 + _offset(region, "left")
            high = region.x1 - _offset(region, "right")
            region.contact_x = _snap((low + high) // 2)
    elif region.right is not None:
        region.x1 = x[region.right] - half
        region.x0 = region.x1 - _end_length(region)
        region.contact_x = region.x1 - _offset(region, "right") - R["Cnt.a"] // 2
    else:
        region.x0 = x[region.left] + half
        region.x1 = region.x0 + _end_length(region)
        region.contact_x = region.x0 + _offset(region, "left") + R["Cnt.a"] // 2


def _width(gates, regions):
    right = 0
    for gate in gates:
        right = max(right, gate.x + tech.GATE_HALF + tech.EDGE_POLY)
    for region in regions:
        right = max(right, region.x1 + tech.EDGE_ACTIV)
        if region.contacted:
            right = max(right, region.contact_x + tech.STRAP_WIDTH // 2 + tech.EDGE_METAL1)
    return site_width(right)


def site_width(extent):
    sites = -(-extent // tech.SITE_WIDTH)
    return sites * tech.SITE_WIDTH


def check_width(width):
    if width <= 0 or width % tech.SITE_WIDTH:
        raise GeometryError(f"cell width {width} nm is not a whole number of {tech.SITE_WIDTH} nm sites")
    return width


def _snap(value, grid=5):
    return -(-value // grid) * grid


def _activ(frame):
    boxes = []
    by_column = {gate.column: gate for gate in frame.gates}
    for region in frame.regions:
        low, high = region.y_range()
        x0 = region.x0 + (tech.NECK if region.step_left else 0)
        x1 = region.x1 - (tech.NECK if region.step_right else 0)
        boxes.append(("region", region, Box(x0, low, x1, high)))
    for gate in frame.gates:
        for row, width in gate.rows.items():
            if row == "n":
                low, high = tech.N_BASE, tech.N_BASE + width
            else:
                low, high = tech.P_BASE - width, tech.P_BASE
            neck = tech.GATE_HALF + tech.NECK
            boxes.append(("gate", by_column[gate.column], Box(gate.x - neck, low, gate.x + neck, high)))
    return boxes
