# ==========================================================================
# place.py    Transistor order and orientation by z3
# ==========================================================================

from dataclasses import dataclass

import z3

from . import solver as solving
from .netlist import RAILS


@dataclass(frozen=True)
class Slot:
    device: object
    left: str           # net of the diffusion left of the gate
    right: str


@dataclass
class Placement:
    columns: list       # per column, {"n": Slot or None, "p": Slot or None}
    proven: bool
    note: str


def place(schematic, rlimit=solving.PLACE_RLIMIT, exclude=()):
    rows = {row: [d for d in schematic.devices if d.row == row] for row in "np"}
    nets = sorted(schematic.nets())
    number = {net: index for index, net in enumerate(nets)}
    limit = len(schematic.devices)

    model, context = solving.optimizer(rlimit)
    column = {d.name: z3.Int(f"col_{d.name}", context) for d in schematic.devices}
    flip = {d.name: z3.Bool(f"flip_{d.name}", context) for d in schematic.devices}
    width = z3.Int("columns", context)

    def left(d):
        return z3.If(flip[d.name], number[d.drain], number[d.source])

    def right(d):
        return z3.If(flip[d.name], number[d.source], number[d.drain])

    for row, devices in rows.items():
        model.add(z3.Distinct([column[d.name] for d in devices]) if len(devices) > 1 else True)
        for d in devices:
            model.add(column[d.name] >= 0, column[d.name] < width)
        for a in devices:
            for b in devices:
                if a is not b:
                    model.add(z3.Implies(column[b.name] == column[a.name] + 1, right(a) == left(b)))
    model.add(width <= limit)
    for index in range(limit):
        model.add(z3.Implies(index < width, z3.Or([column[d.name] == index for d in schematic.devices])))

    # Gates of one net in both rows share a poly line.
    for net in nets:
        n_side = [d for d in rows["n"] if d.gate == net]
        p_side = [d for d in rows["p"] if d.gate == net]
        if len(n_side) == 1 and len(p_side) == 1:
            model.add(column[n_side[0].name] == column[p_side[0].name])

    # Spread of each signal net over the diffusion gaps, for the channel's tracks.
    spread = []
    for net in nets:
        if net in RAILS.values():
            continue
        places = []
        for d in schematic.devices:
            if net in (d.drain, d.source):
                side = z3.If(left(d) == number[net], 0, 1)
                places.append(column[d.name] + side)
        if len(places) < 2:
            continue
        low, high = z3.Int(f"low_{net}", context), z3.Int(f"high_{net}", context)
        for place_ in places:
            model.add(low <= place_, place_ <= high)
        spread.append(high - low)

    # Placements already tried, and their mirror images
    for tried in exclude:
        count = len(tried.columns)
        chosen = {}
        for index, slots in enumerate(tried.columns):
            for slot in slots.values():
                if slot:
                    chosen[slot.device.name] = (index, slot.left != slot.device.source)
        for mirrored in (False, True):
            same = []
            for d in schematic.devices:
                index, flipped = chosen[d.name]
                if mirrored:
                    index, flipped = count - 1 - index, not flipped
                same += [column[d.name] == index, flip[d.name] == flipped]
            model.add(z3.Not(z3.And(same + [width == count])))

    cost = width * 1000 + (z3.Sum(spread) if spread else 0)
    outcome = solving.solve(model, cost, f"{schematic.name} placement", rlimit)
    found = outcome.model

    count = found.eval(width, model_completion=True).as_long()
    columns = [{"n": None, "p": None} for _ in range(count)]
    for d in schematic.devices:
        index = found.eval(column[d.name], model_completion=True).as_long()
        flipped = z3.is_true(found.eval(flip[d.name], model_completion=True))
        slot = Slot(d, d.drain if flipped else d.source, d.source if flipped else d.drain)
        columns[index][d.row] = slot
    _check_sharing(columns, schematic.name)
    return Placement(columns, outcome.proven, outcome.note)


def _check_sharing(columns, name):
    for row in "np":
        for here, there in zip(columns, columns[1:]):
            a, b = here[row], there[row]
            if a and b and a.right != b.left:
                raise solving.SolverError(f"{name}: placement joins {a.right} to {b.left}")
