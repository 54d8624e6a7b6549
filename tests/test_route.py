# ==========================================================================
# test_route.py    Trunk span and Metal2 track landings
# ==========================================================================

import itertools

import klayout.db as db
import pytest
import z3

from conftest import CELLS
from tumol import cells, draw, geometry, netlist, place, route, tech

# --------------------------------------------------------------------------
# Trunk over straps of one net
# --------------------------------------------------------------------------

STRAPS = [("n", 400), ("p", 1200), ("n", 1900)]


def _strap_region(row, contact_x):
    return geometry.Region(row=row, net="Y", left=None, right=None, height=740,
                           contacted=True, contact_x=contact_x)


@pytest.mark.parametrize("order", list(itertools.permutations(range(len(STRAPS)))))
def test_trunk_spans_outer_straps(order):
    regions = [_strap_region(*STRAPS[index]) for index in order]
    frame = geometry.Frame("trunk", 2400, [], regions)
    wiring = route.route(frame, {"Y"})
    trunk = wiring.pins["Y"][0]
    half = tech.STRAP_WIDTH // 2
    assert (trunk.x0, trunk.x1) == (400 - half, 1900 + half)
    assert wiring.proven


# --------------------------------------------------------------------------
# Metal2 tracks of a real cell
# --------------------------------------------------------------------------

CELL = "tumol_aoi21a_1"


@pytest.fixture(scope="module")
def routed():
    description = cells.cell(CELL)
    schematic = netlist.read(CELLS / f"{CELL}.spice", CELL)
    frame = geometry.build(CELL, place.place(schematic), {"Y"})
    wiring = route.route(frame, set(description.ports))
    layout = draw.draw(frame, wiring, description.ports)
    return description, frame, wiring, layout


def _labelled_metal(layout, net):
    """Merged Metal1 polygon that holds the label of one net."""
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["Metal1"]))).merged()
    labels = top.shapes(layout.find_layer(*tech.LAYERS["Metal1.text"]))
    point = next(db.Point(shape.text_pos.x, shape.text_pos.y)
                 for shape in labels.each() if shape.is_text() and shape.text_string == net)
    return [polygon for polygon in metal.each() if polygon.inside(point)]


def test_every_pin_has_a_track(routed):
    description, _, wiring, _ = routed
    assert sorted(wiring.tracks) == sorted(description.inputs + ("CLK", "Y"))


def test_tracks_on_site_centres(routed):
    _, frame, wiring, _ = routed
    for net, x in wiring.tracks.items():
        assert (x - tech.TRACK_OFFSET) % tech.SITE_WIDTH == 0, net
        assert 0 < x < frame.width, net


def test_landings_inside_their_metal(routed):
    description, _, wiring, layout = routed
    for net in description.inputs + ("CLK",):
        pad, landing = wiring.pins[net]
        track = wiring.tracks[net]
        assert landing.x0 < track < landing.x1, net
        owners = _labelled_metal(layout, net)
        assert len(owners) == 1, net
        outside = db.Region(db.Box(landing.x0, landing.y0, landing.x1, landing.y1)) - db.Region(owners[0])
        assert outside.is_empty(), net


def test_output_track_crosses_trunk(routed):
    _, _, wiring, _ = routed
    trunk = wiring.pins["Y"][0]
    assert trunk.x0 < wiring.tracks["Y"] < trunk.x1


def test_gates_drawn_over_their_devices(routed):
    _, frame, _, layout = routed
    top = layout.top_cell()
    poly, activ = (db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS[key]))).merged()
                   for key in ("GatPoly", "Activ"))
    for gate in frame.gates:
        low, high = gate.extent()
        stripe = db.Region(db.Box(gate.x - tech.GATE_HALF, low, gate.x + tech.GATE_HALF, high))
        assert (stripe - poly).is_empty(), gate.column

    channels = list((poly & activ).each())
    assert len(channels) == sum(len(gate.rows) for gate in frame.gates)
    for channel in channels:
        assert channel.is_box() and channel.bbox().width() == 2 * tech.GATE_HALF, channel


# --------------------------------------------------------------------------
# Reading the solver's model
# --------------------------------------------------------------------------

def _partial_model():
    """Model of y == 3 alone, which leaves x and b out.

    Each test takes a fresh one, because model completion writes the
    defaults of x and b into the model it reads.
    """
    x, y, b = z3.Int("x"), z3.Int("y"), z3.Bool("b")
    solver = z3.Solver()
    solver.add(y == 3)
    assert solver.check() == z3.sat
    model = solver.model()
    assert [item.name() for item in model.decls()] == ["y"]
    return model, x, y, b


def test_value_of_fixed_and_solved_terms():
    model, _, y, _ = _partial_model()
    assert route.value(model, 7) == 7 * route.GRID
    assert route.value(model, y) == 3 * route.GRID
    assert route.value(model, y + 2) == 5 * route.GRID


def test_value_of_a_free_variable():
    model, x, y, _ = _partial_model()
    assert route.value(model, x) == 0
    assert route.value(model, y - x) == 3 * route.GRID


def test_holds_on_solved_terms():
    model, _, y, _ = _partial_model()
    assert route.holds(model, z3.BoolVal(True))
    assert route.holds(model, y == 3)
    assert not route.holds(model, y == 4)


def test_free_boolean_reads_false():
    model, _, _, b = _partial_model()
    assert not route.holds(model, b)
    assert route.holds(model, z3.Not(b))
