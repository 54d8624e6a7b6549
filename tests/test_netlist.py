# ==========================================================================
# test_netlist.py    Schematic reader sizes and limits
# ==========================================================================

import pytest

from conftest import CELLS
from tumol import netlist

AOI21A = "tumol_aoi21a_1"
OAI21B = "tumol_oai21b_1"


def _text(cell):
    return (CELLS / f"{cell}.spice").read_text()


def _edit(cell, old, new):
    text = _text(cell)
    assert text.count(old) == 1, old
    return text.replace(old, new)


def _device(schematic, name):
    return next(device for device in schematic.devices if device.name == name)


# --------------------------------------------------------------------------
# Size units
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text, nm", [
    ("0.74u",   740),
    ("0.74U",   740),
    ("740n",    740),
    ("7.4e-7",  740),
    ("7.4E-7",  740),
    ("1u",      1000),
    ("999n",    999),
    ("0.13u",   130),
    ("130n",    130),
    ("1.3e-7",  130),
])
def test_size_units(text, nm):
    assert netlist._size(text, "case") == nm


def test_size_order_across_units():
    assert netlist._size("1u", "case") > netlist._size("999n", "case")
    assert netlist._size("999n", "case") < netlist._size("1u", "case")
    assert netlist._size("1.001e-6", "case") > netlist._size("1u", "case")


@pytest.mark.parametrize("text", ["abc", "0.74um", "0.74meg", "-0.74u", ""])
def test_size_unreadable(text):
    with pytest.raises(netlist.SchematicError, match="cannot read size"):
        netlist._size(text, "case")


@pytest.mark.parametrize("text", ["0.1.5u", "."])
def test_size_two_points(text):
    with pytest.raises(netlist.SchematicError, match="cannot read size"):
        netlist._size(text, "case")


# --------------------------------------------------------------------------
# Width and length at their limits
# --------------------------------------------------------------------------

XN0 = "XN0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1"


@pytest.mark.parametrize("width, nm", [("0.15u", 150), ("150n", 150), ("1.5e-7", 150)])
def test_width_at_minimum_accepted(width, nm):
    text = _edit(AOI21A, XN0, XN0.replace("w=0.74u", f"w={width}"))
    schematic = netlist.parse(text, AOI21A)
    assert _device(schematic, "XN0").width == nm


@pytest.mark.parametrize("width, nm", [("0.149u", 149), ("149n", 149), ("1.49e-7", 149)])
def test_width_below_minimum_refused(width, nm):
    text = _edit(AOI21A, XN0, XN0.replace("w=0.74u", f"w={width}"))
    with pytest.raises(netlist.SchematicError, match=f"XN0 is {nm} nm wide, below 150 nm"):
        netlist.parse(text, AOI21A)


@pytest.mark.parametrize("length", ["0.13u", "130n", "1.3e-7"])
def test_length_drawn_accepted(length):
    text = _edit(AOI21A, XN0, XN0.replace("l=0.13u", f"l={length}"))
    assert _device(netlist.parse(text, AOI21A), "XN0").length == 130


@pytest.mark.parametrize("length, nm", [("0.14u", 140), ("0.12u", 120), ("135n", 135)])
def test_length_other_refused(length, nm):
    text = _edit(AOI21A, XN0, XN0.replace("l=0.13u", f"l={length}"))
    with pytest.raises(netlist.SchematicError, match=f"XN0 has L = {nm} nm"):
        netlist.parse(text, AOI21A)


# --------------------------------------------------------------------------
# Body, precharge and device count
# --------------------------------------------------------------------------

def test_real_schematics_accepted():
    for cell in (AOI21A, OAI21B):
        assert len(netlist.parse(_text(cell), cell).devices) == 7


REFUSED = [
    (AOI21A, "XP0 n2 A1 VDD VDD", "XP0 n2 A1 VDD VSS", "XP0 has its body on VSS, not VDD"),
    (AOI21A, "XN0 Y A1 n1 VSS", "XN0 Y A1 n1 VDD", "XN0 has its body on VDD, not VSS"),
    (AOI21A, "XPC Y CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1",
     "XPC Y CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1\n"
     "XPD Y CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1",
     "Type A needs one p-type precharge device on CLK"),
    (AOI21A, "XPC Y CLK VDD VDD sg13_lv_pmos", "XPC Y CLK VSS VSS sg13_lv_nmos",
     "Type A needs one p-type precharge device on CLK"),
    (OAI21B, "XNC Y CLK VSS VSS sg13_lv_nmos", "XNC Y CLK VDD VDD sg13_lv_pmos",
     "Type B needs one n-type precharge device on CLK"),
    (AOI21A, "XN1 n1 A2", "XN0 n1 A2", "a device name is used twice"),
]


@pytest.mark.parametrize("cell, old, new, message", REFUSED,
                         ids=["pmos_body", "nmos_body", "two_precharge", "type_a_nmos_precharge",
                              "type_b_pmos_precharge", "name_twice"])
def test_edited_schematic_refused(cell, old, new, message):
    text = _edit(cell, old, new)
    with pytest.raises(netlist.SchematicError, match=message):
        netlist.parse(text, cell)


# --------------------------------------------------------------------------
# Port list of the .subckt line
# --------------------------------------------------------------------------

SUBCKT = ".subckt tumol_aoi21a_1 A1 A2 B1 CLK Y VDD VSS"


def test_one_port_read_and_refused():
    text = _edit(AOI21A, SUBCKT, ".subckt tumol_aoi21a_1 A1")
    with pytest.raises(netlist.SchematicError, match="ports A1, expected A1 A2 B1 CLK Y VDD VSS"):
        netlist.parse(text, AOI21A)


def test_no_port_refused():
    text = _edit(AOI21A, SUBCKT, ".subckt tumol_aoi21a_1")
    with pytest.raises(netlist.SchematicError, match="expected '.subckt tumol_aoi21a_1 ...'"):
        netlist.parse(text, AOI21A)
