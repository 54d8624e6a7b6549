# ==========================================================================
# test_schematic_faults.py    Garbled schematics stop the build
# ==========================================================================

import re

import pytest

from conftest import CASES, written
from tumol import build, netlist

CELL = "tumol_aoi21a_1"

# --------------------------------------------------------------------------
# Cases in tests/cases and the words their message must hold
# --------------------------------------------------------------------------

FAULTS = [
    ("no_devices.spice",        r"no device lines"),
    ("missing_precharge.spice", r"port CLK is not connected"),
    ("unknown_model.spice",     r"XN1 has unknown model 'sg13_lv_nmoss'"),
    ("missing_port.spice",      r"ports A1 A2 CLK Y VDD VSS, expected A1 A2 B1 CLK Y VDD VSS"),
    ("unconnected_port.spice",  r"port B1 is not connected"),
    ("narrow_device.spice",     r"XN2 is 100 nm wide, below 150 nm"),
    ("multiplier.spice",        r"XN2 uses m="),
    ("missing_xn2.spice",       r"input B1 drives 1 devices"),
]


def _garbled_root(make_root, case):
    return make_root(cell=CELL, schematic=(CASES / case).read_text())


@pytest.mark.parametrize("case, message", FAULTS)
def test_garbled_schematic_raises(make_root, case, message):
    root = _garbled_root(make_root, case)
    with pytest.raises(netlist.SchematicError, match=message):
        build.build(CELL, root)
    assert written(root, CELL) == []


@pytest.mark.parametrize("case, message", FAULTS)
def test_garbled_schematic_exits_one(make_root, capsys, case, message):
    root = _garbled_root(make_root, case)
    assert build.main([CELL, "--root", str(root)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"tumol.build: {CELL}: ")
    assert re.search(message, error)
    assert written(root, CELL) == []


# --------------------------------------------------------------------------
# Missing schematic file
# --------------------------------------------------------------------------

def test_missing_schematic_raises(make_root):
    root = make_root(cell=CELL, remove=True)
    with pytest.raises(netlist.SchematicError, match=f"{CELL}.spice"):
        build.build(CELL, root)
    assert written(root, CELL) == []


def test_missing_schematic_exits_one(make_root, capsys):
    root = make_root(cell=CELL, remove=True)
    assert build.main([CELL, "--root", str(root)]) == 1
    assert written(root, CELL) == []
    assert f"{CELL}.spice" in capsys.readouterr().err
