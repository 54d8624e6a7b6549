# ==========================================================================
# route.py    Metal1 tracks, straps and gate contacts by z3
# ==========================================================================

from dataclasses import dataclass, field

import z3

from . import solver as solving
from . import tech
from .geometry import Box
from .netlist import RAILS

R = tech.RULES
GRID = 5

# --------------------------------------------------------------------------
# Shapes drawn by the router, in nm
# --------------------------------------------------------------------------

STRAP_HALF = tech.STRAP_WIDTH // 2
END_CAP = R["M1.c1"]
TRUNK_HEIGHT = {"pin": 260, "wire": 160}
PAD_HALF_WIDTH = (R["Cnt.a"] // 2, 130)
PAD_HALF_HEIGHT = (tech.LANDING_END, 175)
POLY_PAD_HALF = R["Cnt.a"] // 2 + R["Cnt.d"]
RAIL_SPACE = R["M1.e"]
CONT_PITCH = R["Cnt.a"] + R["Cnt.b"]
UNREACHED = 100000
SHARED_TRACK = 10000


@dataclass
class Wiring:
    contacts: list = field(default_factory=list)    # (net, Box) on Activ and on GatPoly
    metal: list = field(default_factory=list)       # (net, Box)
    poly: list = field(default_factory=list)        # (net, Box)
    pins: dict = field(default_factory=dict)        # net -> Boxes, the first holding its label
    tracks: dict = field(default_factory=dict)      # net -> x of its Metal2 access track
    proven: bool = True
    note: str = ""


class RouteError(Exception):
    pass


@dataclass
class _Shape:
    net: str
    kind: str
    x0: object
    y0: object
    x1: object
    y1: object
    present: object = None

    def fixed_x(self):
        return isinstance(self.x0, int) and isinstance(self.x1, int)


def _q(value):
    if value % GRID:
        raise RouteError(f"{value} nm is off the {GRID} nm grid")
    return value // GRID


def region_contacts(region):
    low, high = region.y_range()
    room = high - low - 2 * R["Cnt.c"]
    count = (room + R["Cnt.b"]) // CONT_PITCH
    if count < 1:
        raise RouteError(f"{region.row} region {region.net} is too narrow for a contact")
    used = count * R["Cnt.a"] + (count - 1) * R["Cnt.b"]
    start = low + (high - low - used) // 2
    start -= start % GRID
    half = R["Cnt.a"] // 2
    return [Box(region.contact_x - half, start + k * CONT_PITCH,
                region.contact_x + half, start + k * CONT_PITCH + R["Cnt.a"]) for k in range(count)]


def route(frame, ports, rlimit=solving.ROUTE_RLIMIT):
    width = frame.width
    model, context = solving.optimizer(rlimit)
    top = _q(tech.ROW_HEIGHT)
    low_limit = _q(tech.RAIL_HALF + RAIL_SPACE)
    high_limit = top - low_limit
    edge = _q(tech.EDGE_METAL1)
    space = _q(R["M1.b"])
    shapes = []
    wiring = Wiring()
    costs = []

    # Straps over the diffusion contacts
    straps = {}
    tracks = {}
    landings = {}
    for index, region in enumerate(frame.regions):
        if not region.contacted:
            continue
        cuts = region_contacts(region)
        for cut in cuts:
            wiring.contacts.append((region.net, cut))
        x0 = _q(region.contact_x - STRAP_HALF)
        x1 = _q(region.contact_x + STRAP_HALF)
        need0 = _q(cuts[0].y0 - END_CAP)
        need1 = _q(cuts[-1].y1 + END_CAP)
        if region.net == RAILS["n"]:
            shape = _Shape(region.net, "strap", x0, _q(-tech.RAIL_HALF), x1, need1)
        elif region.net == RAILS["p"]:
            shape = _Shape(region.net, "strap", x0, need0, x1, top + _q(tech.RAIL_HALF))
        else:
            y0, y1 = z3.Int(f"strap{index}_y0", context), z3.Int(f"strap{index}_y1", context)
            model.add(y0 <= need0, y1 >= need1, y0 >= low_limit, y1 <= high_limit)
            shape = _Shape(region.net, "strap", x0, y0, x1, y1)
            costs.append(y1 - y0)
        straps.setdefault(region.net, []).append(shape)
        shapes.append(shape)

    # Horizontal trunk of every net with more than one strap
    for net in sorted(straps):
        if net in RAILS.values() or len(straps[net]) < 2:
            continue
        height = _q(TRUNK_HEIGHT["pin" if net in ports else "wire"])
        x0 = min(s.x0 for s in straps[net])
        x1 = max(s.x1 for s in straps[net])
        y0 = z3.Int(f"trunk_{net}_y0", context)
        trunk = _Shape(net, "trunk", x0, y0, x1, y0 + height)
        model.add(y0 >= low_limit, y0 + height <= high_limit)
        for strap in straps[net]:
            model.add(strap.y0 <= trunk.y0, strap.y1 >= trunk.y1)
        if net in ports:
            track = _track(model, net, tracks, True)
            model.add(trunk.x0 <= track - _q(tech.LANDING_END), trunk.x1 >= track + _q(tech.LANDING_END))
        shapes.append(trunk)

    # Gate contacts, one for each poly column
    activ = [box for _, _, box in frame.activ]
    pads = []
    lines = []
    for gate in frame.gates:
        name = f"g{gate.column}"
        cx, cy = z3.Int(f"{name}_x", context), z3.Int(f"{name}_y", context)
        half_w, half_h = z3.Int(f"{name}_w", context), z3.Int(f"{name}_h", context)
        gx = _q(gate.x)
        model.add(cx - gx <= _q(POLY_PAD_HALF), gx - cx <= _q(POLY_PAD_HALF))
        model.add(half_w >= _q(PAD_HALF_WIDTH[0]), half_w <= _q(PAD_HALF_WIDTH[1]))
        model.add(half_h >= _q(PAD_HALF_HEIGHT[0]), half_h <= _q(PAD_HALF_HEIGHT[1]))
        model.add(cx - half_w >= edge, cx + half_w <= _q(width) - edge)
        model.add(cy - half_h >= low_limit, cy + half_h <= high_limit)
        metal = _Shape(gate.net, "pad", cx - half_w, cy - half_h, cx + half_w, cy + half_h)
        if gate.net in ports:
            present = z3.Bool(f"{name}_reached", context)
            track = _track(model, gate.net, tracks, present)
            side, end = _q(tech.LANDING_SIDE), _q(tech.LANDING_END)
            # An upright landing sits on the track; a flat one may stretch to reach the pad.
            upright = z3.Bool(f"{name}_upright", context)
            reach0, reach1 = z3.Int(f"{name}_reach0", context), z3.Int(f"{name}_reach1", context)
            model.add(reach0 >= 0, reach1 >= 0)
            model.add(z3.Implies(upright, z3.And(reach0 == 0, reach1 == 0)))
            costs.append(reach0 + reach1)
            across = z3.If(upright, side, end)
            along = z3.If(upright, end, side)
            landing = _Shape(gate.net, "landing", track - across - reach0, cy - along,
                             track + across + reach1, cy + along, present)
            model.add(z3.Implies(present, z3.And(landing.y0 >= low_limit, landing.y1 <= high_limit)))
            model.add(z3.Implies(present, z3.And(landing.x0 <= metal.x1, landing.x1 >= metal.x0,
                                                 landing.x0 >= edge, landing.x1 <= _q(width) - edge)))
            costs.append(z3.If(present, 0, UNREACHED))
            shapes.append(landing)
            landings[gate.net] = landing
        shapes.append(metal)
        costs.append(-4 * half_w - 4 * half_h)

        poly_half = _q(POLY_PAD_HALF)
        poly = _Shape(gate.net, "poly", cx - poly_half, cy - poly_half, cx + poly_half, cy + poly_half)
        cut_half = _q(R["Cnt.a"] // 2)
        cut = _Shape(gate.net, "cut", cx - cut_half, cy - cut_half, cx + cut_half, cy + cut_half)
        for box in activ:
            _apart(model, poly, box, _q(R["Gat.d"]))
            _apart(model, cut, box, _q(R["Cnt.e"]))
        model.add(poly.x0 >= _q(tech.EDGE_POLY), poly.x1 <= _q(width - tech.EDGE_POLY))

        low, high = gate.extent()
        line_y0 = z3.If(poly.y0 < _q(low), poly.y0, _q(low))
        line_y1 = z3.If(poly.y1 > _q(high), poly.y1, _q(high))
        line = _Shape(gate.net, "line", _q(gate.x - tech.GATE_HALF), line_y0,
                      _q(gate.x + tech.GATE_HALF), line_y1)
        pads.append((gate, poly, cut, metal, cx, cy))
        lines.append(line)

    # Poly spacing between columns
    for index, (gate, poly, *_rest) in enumerate(pads):
        for other, line in zip(frame.gates, lines):
            if other is not gate:
                _apart(model, poly, line, _q(R["Gat.b"]))
        for other in pads[index + 1:]:
            _apart(model, poly, other[1], _q(R["Gat.b"]))

    # Metal1 spacing between nets
    for index, shape in enumerate(shapes):
        for other in shapes[index + 1:]:
            if shape.net != other.net:
                _apart(model, shape, other, space)

    nets = sorted(tracks)
    for index, net in enumerate(nets):
        for other in nets[index + 1:]:
            (track, present), (other_track, other_present) = tracks[net], tracks[other]
            costs.append(z3.If(z3.And(present, other_present, track == other_track), SHARED_TRACK, 0))

    cost = z3.Sum(costs) if costs else z3.IntVal(0, context)
    outcome = solving.solve(model, cost, f"{frame.name} routing", rlimit)
    found = outcome.model
    wiring.proven = outcome.proven
    wiring.note = outcome.note

    def box(shape):
        return Box(*(value(found, term) for term in (shape.x0, shape.y0, shape.x1, shape.y1)))

    for net, (track, present) in tracks.items():
        if holds(found, present):
            wiring.tracks[net] = value(found, track)
    for shape in shapes:
        if shape.present is None or holds(found, shape.present):
            wiring.metal.append((shape.net, box(shape)))
    for (gate, poly, cut, metal, cx, cy), line in zip(pads, lines):
        wiring.poly.append((gate.net, box(poly)))
        wiring.poly.append((gate.net, box(line)))
        wiring.contacts.append((gate.net, box(cut)))
        if gate.net in ports:
            wiring.pins[gate.net] = [box(metal)]
            if gate.net in wiring.tracks:
                wiring.pins[gate.net].append(box(landings[gate.net]))
    for shape in shapes:
        if shape.kind == "trunk" and shape.net in ports:
            wiring.pins[shape.net] = [box(shape)]
    for net in ports:
        if net not in wiring.pins and net not in RAILS.values():
            raise RouteError(f"{frame.name}: port {net} has no pin")
    return wiring


def _track(model, net, tracks, present):
    """Centre of a Metal2 track at a site centre, in grid units."""
    context = model.ctx
    index = z3.Int(f"track_{net}", context)
    model.add(index >= 0)
    centre = _q(tech.TRACK_OFFSET) + index * _q(tech.SITE_WIDTH)
    tracks[net] = (centre, z3.BoolVal(True, context) if present is True else present)
    return centre


def _apart(model, shape, other, distance):
    """Require a gap of at least distance in x or in y."""
    x0, y0, x1, y1 = _terms(other)
    options = [z3.Not(item.present) for item in (shape, other)
               if getattr(item, "present", None) is not None]
    if shape.fixed_x() and isinstance(x0, int) and isinstance(x1, int):
        if shape.x1 + distance <= x0 or x1 + distance <= shape.x0:
            return
    else:
        options += [shape.x1 + distance <= x0, x1 + distance <= shape.x0]
    options += [shape.y1 + distance <= y0, y1 + distance <= shape.y0]
    terms = [option for option in options if not isinstance(option, bool)]
    if any(option is True for option in options):
        return
    if not terms:
        raise RouteError(f"{shape.net} and a neighbour are fixed closer than {distance * GRID} nm")
    model.add(z3.Or(terms))


def _terms(item):
    if isinstance(item, Box):
        return _q(item.x0), _q(item.y0), _q(item.x1), _q(item.y1)
    return item.x0, item.y0, item.x1, item.y1


# --------------------------------------------------------------------------
# Reading the solver's model
# --------------------------------------------------------------------------

# Terms are read with model completion, so that a variable the solver left
# out of its model takes z3's default (0, false) instead of staying symbolic.
def value(model, term):
    """A coordinate in nm, from grid units."""
    if isinstance(term, int):
        return term * GRID
    return model.eval(term, model_completion=True).as_long() * GRID


def holds(model, term):
    return z3.is_true(model.eval(term, model_completion=True))
