# ==========================================================================
# test_geometry.py    Site width, cell width and its right extent
# ==========================================================================

import pytest

from tumol import geometry, tech

SITE = tech.SITE_WIDTH

# --------------------------------------------------------------------------
# Whole sites
# --------------------------------------------------------------------------

@pytest.mark.parametrize("sites", [1, 6, 7])
def test_check_width_whole_sites(sites):
    assert geometry.check_width(SITE * sites) == SITE * sites


@pytest.mark.parametrize("width", [SITE * 6 + 5, SITE * 6 - 5, SITE + 1, SITE - 1, 0, -SITE, -5])
def test_check_width_refused(width):
    with pytest.raises(geometry.GeometryError, match=f"cell width {width} nm is not a whole number"):
        geometry.check_width(width)


@pytest.mark.parametrize("extent, width", [
    (SITE * 6,      SITE * 6),
    (SITE * 6 + 1,  SITE * 7),
    (SITE * 6 - 1,  SITE * 6),
    (SITE,          SITE),
    (1,             SITE),
])
def test_site_width_rounds_up(extent, width):
    assert geometry.site_width(extent) == width


# --------------------------------------------------------------------------
# Right extent over gates and regions
# --------------------------------------------------------------------------

def _gate(x):
    return geometry.Gate(column=0, net="A", rows={"n": 740}, x=x)


def _region(x1, contacted=False, contact_x=0):
    return geometry.Region(row="n", net="n1", left=0, right=None, height=740,
                           contacted=contacted, x1=x1, contact_x=contact_x)


def _both_orders(gates, regions):
    first = geometry._width(gates, regions)
    second = geometry._width(list(reversed(gates)), list(reversed(regions)))
    assert first == second
    return first


def test_width_greatest_gate():
    near, far = _gate(500), _gate(2000)
    expected = geometry.site_width(2000 + tech.GATE_HALF + tech.EDGE_POLY)
    assert _both_orders([near, far], []) == expected
    assert expected > geometry.site_width(500 + tech.GATE_HALF + tech.EDGE_POLY)


def test_width_region_beyond_gates():
    gates = [_gate(500), _gate(1000)]
    region = _region(x1=2600)
    expected = geometry.site_width(2600 + tech.EDGE_ACTIV)
    assert _both_orders(gates, [region]) == expected
    assert _both_orders([], [_region(x1=700), region]) == expected


def test_width_gate_beyond_regions():
    gates = [_gate(300), _gate(3000)]
    regions = [_region(x1=800), _region(x1=1500)]
    expected = geometry.site_width(3000 + tech.GATE_HALF + tech.EDGE_POLY)
    assert _both_orders(gates, regions) == expected


def test_width_strap_beyond_activ():
    strap = _region(x1=1000, contacted=True, contact_x=2900)
    other = _region(x1=2000, contacted=True, contact_x=1900)
    expected = geometry.site_width(2900 + tech.STRAP_WIDTH // 2 + tech.EDGE_METAL1)
    assert expected > geometry.site_width(2000 + tech.EDGE_ACTIV)
    assert _both_orders([_gate(400)], [strap, other]) == expected


def test_width_ignores_contact_of_uncontacted_region():
    region = _region(x1=1000, contacted=False, contact_x=4000)
    assert _both_orders([_gate(400)], [region]) == geometry.site_width(1000 + tech.EDGE_ACTIV)


# --------------------------------------------------------------------------
# Left end of an island against the cell's side
# --------------------------------------------------------------------------

def _left_end(step):
    gate = geometry.Gate(column=0, net="A", rows={"n": 740})
    region = geometry.Region(row="n", net="Y", left=None, right=0, height=740, contacted=True)
    region.step_right = step
    geometry._compact("case", [gate], [region])
    return gate, region


@pytest.mark.parametrize("step", [False, True])
def test_left_end_activ_governs(step):
    gate, region = _left_end(step)
    assert region.x0 == tech.EDGE_ACTIV
    assert region.contact_x - tech.STRAP_WIDTH // 2 > tech.EDGE_METAL1


@pytest.mark.parametrize("step", [False, True])
def test_left_end_strap_governs(monkeypatch, step):
    # With the Activ edge rule relaxed, the strap's clearance sets the gate.
    monkeypatch.setattr(tech, "EDGE_ACTIV", 0)
    gate, region = _left_end(step)
    assert region.contact_x - tech.STRAP_WIDTH // 2 == tech.EDGE_METAL1
    assert region.x0 > 0
