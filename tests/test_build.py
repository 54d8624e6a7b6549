# ==========================================================================
# test_build.py    Choice among routed placements and LEF read-back
# ==========================================================================

import klayout.db as db
import pytest

from tumol import build, lef, tech

# --------------------------------------------------------------------------
# Least layout among the routed placements
# --------------------------------------------------------------------------


def _candidate(width, unreached, label):
    return ((width, unreached), label)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_width_first(order):
    candidates = [_candidate(2880, 2, "narrow"), _candidate(3360, 0, "wide")]
    routed = [candidates[index] for index in order]
    assert build.least(routed)[1] == "narrow"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_unreached_on_equal_width(order):
    candidates = [_candidate(2880, 1, "one"), _candidate(2880, 0, "none")]
    routed = [candidates[index] for index in order]
    assert build.least(routed)[1] == "none"


def test_least_keeps_first_on_tie():
    routed = [_candidate(2880, 0, "first"), _candidate(2880, 0, "second")]
    assert build.least(routed)[1] == "first"


# --------------------------------------------------------------------------
# LEF read back from small GDS cases
# --------------------------------------------------------------------------

PORTS = ("A", "Y", "VDD", "VSS")
DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


# One transistor with its gate on A and its drain on Y: a 0.13 x 0.4 um gate and
# 0.47 x 0.4 um of drain. The left end of Activ is on no net.
DEVICE = {
    "GatPoly": [db.Box(220, 1040, 440, 1360), db.Box(300, 1040, 430, 2600)],
    "Activ":   [db.Box(200, 2000, 900, 2400)],
    "Cont":    [db.Box(250, 1120, 410, 1280), db.Box(600, 2120, 760, 2280)],
}


def _gds(path, labels, boundary=True, name="case", device=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(*tech.LAYERS["Metal1"])
    text = layout.layer(*tech.LAYERS["Metal1.text"])
    cell.shapes(metal).insert(db.Box(0, -220, 960, 220))
    cell.shapes(metal).insert(db.Box(0, 3560, 960, 4000))
    cell.shapes(metal).insert(db.Box(200, 1000, 460, 1400))
    cell.shapes(metal).insert(db.Box(600, 1000, 760, 2600))
    for layer, boxes in (DEVICE if device is None else device).items():
        for box in boxes:
            cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(box)
    if boundary:
        cell.shapes(layout.layer(*tech.LAYERS["prBoundary.boundary"])).insert(db.Box(0, 0, 960, 3780))
    for net, (x, y) in labels.items():
        cell.shapes(text).insert(db.Text(net, db.Trans(db.Vector(x, y))))
    layout.write(str(path))
    return path


GOOD = {"VSS": (480, 0), "VDD": (480, 3780), "A": (330, 1200), "Y": (680, 2000)}


def test_abstract_of_a_good_case(tmp_path):
    lines = lef.abstract(_gds(tmp_path / "case.gds", GOOD), "case", PORTS, DIRECTIONS)
    text = "\n".join(lines)
    assert "SIZE 0.96 BY 3.78 ;" in text
    assert "RECT 0.2 1 0.46 1.4 ;" in text
    assert "USE GROUND ;" in text and "USE POWER ;" in text
    assert "OBS" not in text
    assert lines[lines.index("  PIN A") + 3:lines.index("  PIN A") + 6] == [
        "    ANTENNAMODEL OXIDE1 ;",
        "      ANTENNAGATEAREA 0.052 LAYER Metal1 ;",
        "    PORT",
    ]
    assert lines[lines.index("  PIN Y") + 3:lines.index("  PIN Y") + 5] == [
        "    ANTENNADIFFAREA 0.188 LAYER Metal1 ;",
        "    PORT",
    ]
    assert "ANTENNA" not in "\n".join(lines[lines.index("  PIN VDD"):])


def test_unlabelled_metal_is_obstruction(tmp_path):
    labels = dict(GOOD)
    labels.pop("Y")
    path = _gds(tmp_path / "case.gds", labels)
    text = "\n".join(lef.abstract(path, "case", ("A", "VDD", "VSS"), DIRECTIONS))
    assert "OBS" in text
    assert "RECT 0.6 1 0.76 2.6 ;" in text.split("OBS")[1]


def test_port_without_label(tmp_path):
    labels = dict(GOOD)
    labels.pop("Y")
    path = _gds(tmp_path / "case.gds", labels)
    with pytest.raises(lef.AbstractError, match="port Y has no labelled Metal1"):
        lef.abstract(path, "case", PORTS, DIRECTIONS)


def test_two_labels_on_one_shape(tmp_path):
    labels = dict(GOOD)
    labels["Y"] = (330, 1300)
    with pytest.raises(lef.AbstractError, match="holds labels"):
        lef.abstract(_gds(tmp_path / "case.gds", labels), "case", PORTS, DIRECTIONS)


def test_label_that_is_no_port(tmp_path):
    labels = dict(GOOD)
    labels["B"] = labels.pop("A")
    with pytest.raises(lef.AbstractError, match="label B is not a port"):
        lef.abstract(_gds(tmp_path / "case.gds", labels), "case", PORTS, DIRECTIONS)


def test_missing_boundary(tmp_path):
    with pytest.raises(lef.AbstractError, match="prBoundary missing"):
        lef.abstract(_gds(tmp_path / "case.gds", GOOD, boundary=False), "case", PORTS, DIRECTIONS)


def test_missing_cell(tmp_path):
    with pytest.raises(lef.AbstractError, match="no cell other"):
        lef.abstract(_gds(tmp_path / "case.gds", GOOD), "other", PORTS, DIRECTIONS)


def test_missing_file(tmp_path):
    with pytest.raises(lef.AbstractError, match="cannot read"):
        lef.abstract(tmp_path / "absent.gds", "case", PORTS, DIRECTIONS)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(lef.AbstractError, match="cannot read"):
        lef.abstract(path, "case", PORTS, DIRECTIONS)


# --------------------------------------------------------------------------
# Antenna areas of the small GDS cases
# --------------------------------------------------------------------------


def _varied(**changes):
    device = dict(DEVICE)
    device.update(changes)
    return device


def _antenna_lines(tmp_path, device):
    path = _gds(tmp_path / "case.gds", GOOD, device=device)
    return [line.strip() for line in lef.abstract(path, "case", PORTS, DIRECTIONS) if "ANTENNA" in line]


def test_gate_five_nm_into_activ(tmp_path):
    device = _varied(GatPoly=[db.Box(220, 1040, 440, 1360), db.Box(300, 1040, 430, 2005)])
    assert "ANTENNAGATEAREA 0.00065 LAYER Metal1 ;" in _antenna_lines(tmp_path, device)


def test_gate_touching_activ_fails(tmp_path):
    device = _varied(GatPoly=[db.Box(220, 1040, 440, 1360), db.Box(300, 1040, 430, 2000)])
    with pytest.raises(lef.AbstractError, match="input A reaches no gate"):
        _antenna_lines(tmp_path, device)


def test_input_without_gate_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="input A reaches no gate"):
        _antenna_lines(tmp_path, _varied(GatPoly=[]))


@pytest.mark.parametrize("left, fails", [(435, False), (440, True)])
def test_gate_contact_at_poly_edge(tmp_path, left, fails):
    device = _varied(Cont=[db.Box(left, 1120, left + 160, 1280), DEVICE["Cont"][1]])
    if fails:
        with pytest.raises(lef.AbstractError, match="input A reaches no gate"):
            _antenna_lines(tmp_path, device)
    else:
        assert "ANTENNAGATEAREA 0.052 LAYER Metal1 ;" in _antenna_lines(tmp_path, device)


@pytest.mark.parametrize("right, fails", [(605, False), (600, True)])
def test_drain_contact_at_activ_edge(tmp_path, right, fails):
    device = _varied(Activ=[db.Box(200, 2000, right, 2400)])
    if fails:
        with pytest.raises(lef.AbstractError, match="output Y reaches no diffusion"):
            _antenna_lines(tmp_path, device)
    else:
        assert "ANTENNADIFFAREA 0.07 LAYER Metal1 ;" in _antenna_lines(tmp_path, device)


def test_output_without_diffusion_fails(tmp_path):
    with pytest.raises(lef.AbstractError, match="output Y reaches no diffusion"):
        _antenna_lines(tmp_path, _varied(Cont=DEVICE["Cont"][:1]))
