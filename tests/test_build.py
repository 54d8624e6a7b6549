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


def _gds(path, labels, boundary=True, name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    metal = layout.layer(*tech.LAYERS["Metal1"])
    text = layout.layer(*tech.LAYERS["Metal1.text"])
    cell.shapes(metal).insert(db.Box(0, -220, 960, 220))
    cell.shapes(metal).insert(db.Box(0, 3560, 960, 4000))
    cell.shapes(metal).insert(db.Box(200, 1000, 460, 1400))
    cell.shapes(metal).insert(db.Box(600, 1000, 760, 2600))
    if boundary:
        cell.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(db.Box(0, 0, 960, 3780))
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
