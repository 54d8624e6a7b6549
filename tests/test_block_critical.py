# ==========================================================================
# test_block_critical.py    Critical-path decks of the block and their figures
# ==========================================================================

import functools
import json
import math
import pathlib
import re
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "critical"
EXTRACTED = CASES / "extracted"
sys.path.insert(0, str(REPO / "block"))

import critical  # noqa: E402

TYP, SLOW = critical.CORNERS
VDD = 1.2
LIBRARIES = [CASES / "kit.lib", CASES / "tumol.lib"]


def changed(tmp_path, name, *replacements):
    """Copy of a fixture with pieces of text replaced, each once."""
    text = (CASES / name).read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new, 1)
    target = tmp_path / name
    target.write_text(text)
    return target


# --------------------------------------------------------------------------
# Parasitics
# --------------------------------------------------------------------------

def test_spef_is_read():
    spef = critical.read_spef(CASES / "small.spef")
    assert spef["ports"] == {"clk": "I", "y": "O"}
    assert sorted(spef["nets"]) == ["net_a", "net_b"]
    net_a, net_b = spef["nets"]["net_a"], spef["nets"]["net_b"]
    assert net_a["total"] == pytest.approx(0.0062)
    assert net_a["conns"] == [("*I", "drv_a:X", "O", "sg13g2_buf_1"), ("*I", "load_a:A", "I", "sg13g2_inv_1")]
    assert net_b["conns"] == [("*P", "y", "O", None), ("*I", "drv_b:Y", "O", "sg13g2_inv_1")]
    assert net_a["res"] == [("drv_a:X", "net_a:1", 12.5), ("net_a:1", "load_a:A", 30.0)]
    assert net_b["res"] == [("drv_b:Y", "net_b:1", 20.0), ("net_b:1", "y", 15.25)]


def test_coupling_is_grounded_at_the_own_end():
    nets = critical.read_spef(CASES / "small.spef")["nets"]
    # net_a lists its own node second, once as an internal node and once as a pin
    assert nets["net_a"]["caps"] == [("drv_a:X", 0.001), ("net_a:1", 0.002), ("load_a:A", 0.0025),
                                     ("net_a:1", 0.0005), ("load_a:A", 0.0001)]
    assert nets["net_b"]["caps"] == [("drv_b:Y", 0.0008), ("net_b:1", 0.0013), ("net_b:1", 0.0005),
                                     ("y", 0.0015)]


def test_missing_spef_fails(tmp_path):
    with pytest.raises(critical.CriticalError, match="none.spef is missing"):
        critical.read_spef(tmp_path / "none.spef")


# The first case drops the last net's *END, the second the first net's, ahead of the next *D_NET
@pytest.mark.parametrize("old, new", [
    ("2 *2:1 y 15.25\n*END", "2 *2:1 y 15.25"),
    ("2 *1:1 *4:A 30\n*END", "2 *1:1 *4:A 30"),
], ids=["last_net", "first_net"])
def test_net_without_end_fails(tmp_path, old, new):
    with pytest.raises(critical.CriticalError, match=r"has no \*END"):
        critical.read_spef(changed(tmp_path, "small.spef", (old, new)))


@pytest.mark.parametrize("old, new, message", [
    ("*I *5:Y O *D sg13g2_inv_1", "*I *9:Y O *D sg13g2_inv_1", r"\*9 is not in the name map"),
    ("2 *1:1 0.002", "2 *1:1 0.0O2", "'0.0O2' is not a number"),
    ("3 *4:A 0.0025", "3 *4:A -0.0025", "'-0.0025' is not a finite value of zero or more"),
    ("1 *3:X *1:1 12.5", "1 *3:X *1:1 -12.5", "'-12.5' is not a finite value of zero or more"),
    ("*NAME_MAP", "stray words\n*NAME_MAP", "line not understood: 'stray words'"),
    ("1 *3:X *1:1 12.5", "1 *3:X *1:1", "resistance not understood"),
    ("2 *1:1 0.002", "2 *1:1 *2:1 *3:X 0.002", "capacitance not understood"),
    ("*CONN\n*I *3:X", "stray words\n*CONN\n*I *3:X", r"line not understood in \*D_NET"),
], ids=["unmapped", "garbled_number", "negative_cap", "negative_res", "stray_line", "short_res", "long_cap",
        "stray_in_net"])
def test_garbled_spef_fails(tmp_path, old, new, message):
    with pytest.raises(critical.CriticalError, match=message):
        critical.read_spef(changed(tmp_path, "small.spef", (old, new)))


# --------------------------------------------------------------------------
# Liberty functions
# --------------------------------------------------------------------------

@pytest.mark.parametrize("function, values, expected", [
    ("!(A^B)", {"A": 1, "B": 1}, 1),
    ("!(A^B)", {"A": 1, "B": 0}, 0),
    ("!(!A_N*B)", {"A_N": 0, "B": 1}, 0),
    ("!(!A_N*B)", {"A_N": 1, "B": 1}, 1),
    ("!(A+B+C)", {"A": 0, "B": 0, "C": 0}, 1),
    ("!(A+B+C)", {"A": 0, "B": 1, "C": 0}, 0),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 1, "B1": 0}, 0),
    ("!((A1&A2)|B1)", {"A1": 1, "A2": 0, "B1": 0}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A'", {"A": 0}, 1),
    ("(A+B)'", {"A": 0, "B": 0}, 1),
    ("A*B'", {"A": 1, "B": 0}, 1),
    ("A+B*C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A^B*C", {"A": 1, "B": 0, "C": 0}, 0),
    ("1", {}, 1),
])
def test_function_is_evaluated(function, values, expected):
    assert critical.evaluate(function, values) == expected


@pytest.mark.parametrize("function, message", [
    ("A+", "not understood"),
    ("(A*B", "unbalanced parentheses"),
    ("A*B)", "not understood at '\\)'"),
    ("A$B", "not understood at '\\$'"),
    ("", "not understood"),
    ("A*Z", "no value for Z"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(critical.CriticalError, match=message):
        critical.evaluate(function, {"A": 1, "B": 1})


def test_side_levels_let_the_path_through():
    levels, inverting = critical.sensitising("!(A&B&C&D)", ["A"], ["B", "C", "D"], {})
    assert levels == {"B": 1, "C": 1, "D": 1} and inverting
    levels, inverting = critical.sensitising("!(A+B+C)", ["C"], ["A", "B"], {})
    assert levels == {"A": 0, "B": 0} and inverting
    levels, _ = critical.sensitising("!((A1&A2)|B1)", ["B1"], ["A1", "A2"], {})
    assert levels["A1"] & levels["A2"] == 0
    levels, _ = critical.sensitising("!((A1|A2)&B1)", ["A1"], ["A2", "B1"], {})
    assert levels == {"A2": 0, "B1": 1}
    levels, inverting = critical.sensitising("!(A^B)", ["A"], ["B"], {})
    assert levels == {"B": 0} and inverting
    levels, inverting = critical.sensitising("!(A^B)", ["A"], [], {"B": 1})
    assert levels == {} and not inverting


def test_side_levels_give_the_sense_of_the_path_in_both_orders():
    # XNOR2 passes A either way; STA's edges pick which
    levels, inverting = critical.sensitising("!(A^B)", ["A"], ["B"], {}, invert=False)
    assert levels == {"B": 1} and not inverting
    levels, inverting = critical.sensitising("!(A^B)", ["A"], ["B"], {}, invert=True)
    assert levels == {"B": 0} and inverting
    levels, inverting = critical.sensitising("A^B", ["A"], ["B"], {}, invert=True)
    assert levels == {"B": 1} and inverting


def test_sense_that_no_side_level_gives_fails():
    with pytest.raises(critical.CriticalError, match="no levels let A through unchanged"):
        critical.sensitising("!(A&B)", ["A"], ["B"], {}, invert=False)


def test_output_that_no_side_level_passes_fails():
    with pytest.raises(critical.CriticalError, match="no levels let A through"):
        critical.sensitising("B", ["A"], ["B"], {})
    with pytest.raises(critical.CriticalError, match="no levels let A1 through"):
        critical.sensitising("!((A1|A2)&B1)", ["A1"], ["A2"], {"B1": 0})


# --------------------------------------------------------------------------
# Extracted netlists
# --------------------------------------------------------------------------

def test_port_order_from_the_extracted_netlist():
    assert critical.subckt_ports("sg13g2_dfrbp_1", EXTRACTED) == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert critical.subckt_ports("sg13g2_nand2_1", EXTRACTED) == ["Y", "B", "A", "VDD", "VSS"]


def test_cell_without_extracted_netlist_fails(tmp_path):
    with pytest.raises(critical.CriticalError, match="no extracted netlist .*make it with signoff extract"):
        critical.subckt_ports("sg13g2_nand2_1", tmp_path)


def test_netlist_without_the_subcircuit_fails(tmp_path):
    text = (EXTRACTED / "sg13g2_inv_1.spice").read_text().replace(".subckt sg13g2_inv_1", ".subckt sg13g2_inv_2")
    (tmp_path / "sg13g2_inv_1.spice").write_text(text)
    with pytest.raises(critical.CriticalError, match="holds no subcircuit sg13g2_inv_1"):
        critical.subckt_ports("sg13g2_inv_1", tmp_path)


# --------------------------------------------------------------------------
# Circuits and decks
# --------------------------------------------------------------------------

HOLD_PINS = ["clk", "clkbuf/A", "clkbuf/X", "u_dml/CLK", "u_dml/Y", "g_nand/A", "g_nand/Y", "g_nor/A", "g_nor/Y",
             "cap_reg/D"]


def design(spef=CASES / "block.spef"):
    return critical.load_design(CASES / "block.v", spef, LIBRARIES, EXTRACTED)


def hold_circuit(block, mode="dynamic"):
    return critical.Circuit(block, "hold_cap_reg", mode, "hold", [{"pin": pin} for pin in HOLD_PINS])


def deck(block, circuit):
    meta = {"supplies": {TYP: 1.2, SLOW: 1.08},
            "periods": {TYP: {"dynamic": 2.0, "static": 3.0}, SLOW: {"dynamic": 3.0, "static": 4.0}},
            "circuits": [{"clock": "c0_port_clk", "d": "c0_cap_reg_D", "current": "vc0_supply_dml#branch"}]}
    return critical.deck_text(block, [(circuit, {})], meta, EXTRACTED)


def elements(text, letter):
    """(node, node, value) of every element of one kind in circuit c0."""
    return [tuple(line.split()[1:4]) for line in text.splitlines() if line.startswith(f"{letter}c0_")]


def wire(resistors, start, end, seen=()):
    """Resistor values from start to end through internal nodes only, or None."""
    for first, second, value in resistors:
        for here, there in ((first, second), (second, first)):
            if here != start or there in seen:
                continue
            if there == end:
                return [value]
            if re.fullmatch(r"c0_w\d+", there):
                rest = wire(resistors, there, end, seen + (start,))
                if rest:
                    return [value] + rest
    return None


def test_clock_cone_is_pulled_in_back_to_the_port():
    circuit = hold_circuit(design())
    assert circuit.members == {"clkbuf": "path", "u_dml": "path", "g_nand": "path", "g_nor": "path",
                               "cap_reg": "path", "clk_inv2": "clock", "clk_inv1": "clock"}
    assert circuit.through["u_dml"] == ("CLK", "Y")


# Entered by CLK, u_dml must evaluate high. C comes from a register, so it is held: low where A and B
# are high, at the input precharge level where the low A and B already do it.
@pytest.mark.parametrize("mode, fast, side", [("dynamic", 1, 0), ("static", 0, 1)])
def test_constant_ports_and_sides_get_levels(mode, fast, side):
    circuit = hold_circuit(design(), mode)
    assert circuit.sides == {("u_dml", "A"): ("level", fast), ("u_dml", "B"): ("level", fast),
                             ("u_dml", "C"): ("level", side), ("u_dml", "D"): ("level", 1),
                             ("g_nand", "B"): ("level", 1), ("g_nor", "B"): ("level", 1 - fast),
                             ("cap_reg", "RESET_B"): ("level", 1)}


def test_deck_holds_the_instances_in_port_order():
    block = design()
    lines = deck(block, hold_circuit(block)).splitlines()
    for line in ("xc0_cap_reg c0_cap_reg_Q c0_cap_reg_Q_N c0_cap_reg_CLK c0_cap_reg_D c0_cap_reg_RESET_B c0_vdd 0"
                 " sg13g2_dfrbp_1",
                 "xc0_g_nand c0_g_nand_Y c0_g_nand_B c0_g_nand_A c0_vdd 0 sg13g2_nand2_1",
                 "xc0_u_dml c0_u_dml_A c0_u_dml_B c0_u_dml_C c0_u_dml_D c0_u_dml_CLK c0_u_dml_Y c0_vdd_dml 0"
                 " tumol_nand4b_1",
                 "xc0_clk_inv1 c0_clk_inv1_Y c0_clk_inv1_A c0_vdd 0 sg13g2_inv_1",
                 "xc0_clock_driver c0_port_clk clock_dynamic c0_vdd 0 sg13g2_buf_4",
                 "vc0_g_nand_B c0_g_nand_B 0 {vdd}",
                 "vc0_g_nor_B c0_g_nor_B 0 0",
                 "vc0_u_dml_C c0_u_dml_C 0 0"):
        assert line in lines
    assert not any(line.startswith(("xc0_side_reg", "xc0_inv_fast")) for line in lines)


def test_deck_holds_the_wires_of_every_member_driven_net():
    block = design()
    text = deck(block, hold_circuit(block))
    resistors, capacitors = elements(text, "r"), elements(text, "c")
    load = [first for first, _, value in capacitors if value == "0.0015p" and first.startswith("c0_load")]
    assert len(load) == 1
    for start, end, values in (("c0_port_clk", "c0_clkbuf_A", ["10", "21"]),
                               ("c0_port_clk", "c0_clk_inv1_A", ["10", "22"]),
                               ("c0_clkbuf_X", "c0_u_dml_CLK", ["31"]),
                               ("c0_clk_inv1_Y", "c0_clk_inv2_A", ["41", "42"]),
                               ("c0_clk_inv1_Y", load[0], ["41", "43"]),
                               ("c0_clk_inv2_Y", "c0_cap_reg_CLK", ["51"]),
                               ("c0_u_dml_Y", "c0_g_nand_A", ["61"]),
                               ("c0_g_nand_Y", "c0_g_nor_A", ["71", "72"]),
                               ("c0_g_nor_Y", "c0_cap_reg_D", ["81"]),
                               ("c0_cap_reg_Q", "c0_port_y", ["91"])):
        assert wire(resistors, start, end) == values, (start, end)
    assert len(resistors) == 13
    # The coupling to nor_y is grounded at g_nor/A, its zero ground capacitance left out
    assert [value for first, _, value in capacitors if first == "c0_g_nor_A"] == ["0.0002p"]
    assert sorted(value for first, _, value in capacitors if first == "c0_port_y") == ["0.0007p", "0.01p"]


def test_member_driven_net_without_parasitics_fails(tmp_path):
    text = (CASES / "block.spef").read_text()
    net = text[text.index("*D_NET *7 "):]
    net = net[:net.index("*END") + len("*END\n")]
    block = design(changed(tmp_path, "block.spef", (net, "")))
    with pytest.raises(critical.CriticalError, match="net nor_y has no parasitics"):
        deck(block, hold_circuit(block))


def test_spef_without_a_member_pin_fails(tmp_path):
    block = design(changed(tmp_path, "block.spef", ("*I *16:A I *D sg13g2_nor2_1\n", "")))
    with pytest.raises(critical.CriticalError, match="net nand_y: the SPEF does not connect g_nor/A"):
        deck(block, hold_circuit(block))


# The second sink is an instance that the netlist lacks, of a cell in no Liberty file
@pytest.mark.parametrize("replacements, message", [
    ([("*I *18:CLK I *D sg13g2_dfrbp_1", "*I *18:CK I *D sg13g2_dfrbp_1")],
     r"sink side_reg/CK \(sg13g2_dfrbp_1\) has no Liberty pin"),
    ([("*18 side_reg", "*18 side_reg\n*19 spare_cell"),
      ("*I *18:CLK I *D sg13g2_dfrbp_1", "*I *18:CLK I *D sg13g2_dfrbp_1\n*I *19:A I *D sg13g2_and9_1")],
     r"sink spare_cell/A \(sg13g2_and9_1\) has no Liberty pin"),
], ids=["unknown_pin", "unknown_cell"])
def test_off_circuit_sink_without_liberty_pin_fails(tmp_path, replacements, message):
    block = design(changed(tmp_path, "block.spef", *replacements))
    with pytest.raises(critical.CriticalError, match=message):
        deck(block, hold_circuit(block))


# --------------------------------------------------------------------------
# Side inputs as the block drives them
# --------------------------------------------------------------------------

# Path into u_oai21a_1_0 by B1 from its evaluation gate, with A1 from the Type B u_nand4b_1_0
THROUGH_B1 = ["clk", "clock_a/A", "clock_a/X", "leaf_a_0/A", "leaf_a_0/X", "eval_a_0/B", "eval_a_0/X",
              "u_oai21a_1_0/B1", "u_oai21a_1_0/Y", "cap_reg/D"]
# Path through u_nand4b_1_0 into u_oai21a_1_0 by A1, with B1 from the Type A evaluation gate eval_a_0
THROUGH_A1 = ["clk", "clock_b/A", "clock_b/Y", "leaf_b_0/A", "leaf_b_0/X", "eval_b_0/B", "eval_b_0/X",
              "u_nand4b_1_0/A", "u_nand4b_1_0/Y", "u_oai21a_1_0/A1", "u_oai21a_1_0/Y"]


def sides_design():
    return critical.load_design(CASES / "sides.v", CASES / "sides.spef", LIBRARIES, EXTRACTED)


def sides_circuit(pins, mode="dynamic", kind="precharge", block=None):
    return critical.Circuit(block or sides_design(), "sides", mode, kind, [{"pin": pin} for pin in pins])


def test_tie_cells_are_constants_of_their_level():
    block = sides_design()
    for net, level in (("one_0", 1), ("one_1", 1), ("zero_0", 0)):
        assert block.ports_only(net) == frozenset()
        assert block.level(net, critical.PORT_LEVELS["dynamic"]) == level


def test_tie_driven_side_inputs_are_held_at_the_tie_level():
    circuit = sides_circuit(THROUGH_A1)
    assert circuit.sides[("u_nand4b_1_0", "C")] == ("level", 1)
    assert circuit.sides[("u_nand4b_1_0", "D")] == ("level", 1)
    assert circuit.sides[("u_oai21a_1_0", "A2")] == ("level", 0)
    lines = sides_deck(circuit).splitlines()
    for line in ("vc0_u_nand4b_1_0_C c0_u_nand4b_1_0_C 0 {vdd}", "vc0_u_nand4b_1_0_D c0_u_nand4b_1_0_D 0 {vdd}",
                 "vc0_u_oai21a_1_0_A2 c0_u_oai21a_1_0_A2 0 0"):
        assert line in lines
    assert not any(line.startswith(("xc0_tie_", "xc0_eval_b_1 ")) for line in lines)


def sides_deck(circuit):
    meta = {"supplies": {TYP: 1.2, SLOW: 1.08},
            "periods": {TYP: {"dynamic": 2.0, "static": 3.0}, SLOW: {"dynamic": 3.0, "static": 4.0}},
            "circuits": [{"clock": "c0_port_clk", "current": "vc0_supply_dml#branch"}]}
    return critical.deck_text(circuit.design, [(circuit, {})], meta, EXTRACTED)


def test_side_input_from_an_evaluation_gate_has_the_gate_on_its_own_clock():
    circuit = sides_circuit(THROUGH_A1)
    # B1 must be high to pass A1; the AND gate is low in precharge, so it moves with the Type A clock
    assert circuit.members["eval_a_0"] == "side"
    assert circuit.sides[("eval_a_0", "A")] == ("level", 1)
    assert ("u_oai21a_1_0", "B1") not in circuit.sides
    assert circuit.members["leaf_a_0"] == "clock" and circuit.members["clock_a"] == "clock"
    text = sides_deck(circuit)
    lines = text.splitlines()
    assert "xc0_eval_a_0 c0_eval_a_0_X c0_eval_a_0_A c0_eval_a_0_B c0_vdd 0 sg13g2_and2_1" in lines
    assert "vc0_eval_a_0_A c0_eval_a_0_A 0 {vdd}" in lines
    resistors = elements(text, "r")
    assert wire(resistors, "c0_leaf_a_0_X", "c0_eval_a_0_B") == ["40"]
    assert wire(resistors, "c0_eval_a_0_X", "c0_u_oai21a_1_0_B1") == ["60"]
    assert wire(resistors, "c0_port_clk", "c0_clock_a_A") == ["11"]


def test_side_input_at_its_precharge_level_stays_constant():
    circuit = sides_circuit(THROUGH_A1)
    # B of the NAND4 passes A when high, which is where its OR gate precharges too
    assert circuit.sides[("u_nand4b_1_0", "B")] == ("level", 1)
    assert "eval_b_1" not in circuit.members


def test_side_input_from_a_dml_cell_has_its_driver_evaluating_in_the_circuit():
    circuit = sides_circuit(THROUGH_B1, kind="evaluate")
    # A1 must be high to pass B1; the Type B NAND4 gives it by evaluating, with one input low
    assert circuit.members["u_nand4b_1_0"] == "driver"
    assert ("u_oai21a_1_0", "A1") not in circuit.sides
    assert circuit.members["leaf_b_0"] == "clock" and circuit.members["clock_b"] == "clock"
    # Its first input comes through its OR gate on the Type B clock, its second stays high
    assert circuit.members["eval_b_0"] == "side" and circuit.sides[("eval_b_0", "A")] == ("level", 0)
    assert circuit.sides[("u_nand4b_1_0", "B")] == ("level", 1)
    text = sides_deck(circuit)
    assert ("xc0_u_nand4b_1_0 c0_u_nand4b_1_0_A c0_u_nand4b_1_0_B c0_u_nand4b_1_0_C c0_u_nand4b_1_0_D"
            " c0_u_nand4b_1_0_CLK c0_u_nand4b_1_0_Y c0_vdd_dml 0 tumol_nand4b_1") in text.splitlines()
    assert wire(elements(text, "r"), "c0_leaf_b_0_X", "c0_u_nand4b_1_0_CLK") == ["52"]


# Into grant_reg through the NOR2 g_grant by B, with A from the Type A cell u_oai21a_1_0
THROUGH_GRANT = ["clk", "clock_b/A", "clock_b/Y", "leaf_b_0/A", "leaf_b_0/X", "eval_b_0/B", "eval_b_0/X",
                 "g_grant/B", "g_grant/Y", "grant_reg/D"]


def test_hold_circuit_holds_a_kit_gates_side_from_a_dml_cell():
    circuit = sides_circuit(THROUGH_GRANT, kind="hold")
    # A must be low to pass B; u_oai21a_1_0 would block the path as it precharges high
    assert circuit.sides[("g_grant", "A")] == ("level", 0)
    assert "u_oai21a_1_0" not in circuit.members


def test_other_circuits_drive_a_kit_gates_side_from_its_dml_cell():
    circuit = sides_circuit(THROUGH_GRANT, kind="precharge")
    assert ("g_grant", "A") not in circuit.sides
    assert circuit.members["u_oai21a_1_0"] == "driver"


def test_dml_driver_at_its_precharge_level_stays_out():
    circuit = sides_circuit(THROUGH_A1)
    # The NAND4 on the path is no side; the OAI21's B1 comes from its AND gate, not a DML cell
    assert not [name for name, role in circuit.members.items() if role == "driver"]


def test_static_mode_holds_every_side_input():
    circuit = sides_circuit(THROUGH_B1, mode="static", kind="static")
    assert circuit.sides[("u_oai21a_1_0", "A1")] == ("level", 1)
    assert not [name for name, role in circuit.members.items() if role == "side"]


def test_side_input_left_floating_is_refused():
    circuit = sides_circuit(THROUGH_A1)
    del circuit.sides[("u_nand4b_1_0", "C")]
    with pytest.raises(critical.CriticalError, match="input u_nand4b_1_0/C is left floating"):
        sides_deck(circuit)


def test_side_input_with_a_source_on_a_wired_pin_is_refused():
    circuit = sides_circuit(THROUGH_A1)
    circuit.sides[("u_oai21a_1_0", "B1")] = ("level", 1)
    with pytest.raises(critical.CriticalError, match="u_oai21a_1_0/B1 is wired and has a source too"):
        sides_deck(circuit)


# A Type B cell entered by CLK evaluates high with B1 low or with both tied A pins low; each order
# of the inputs gives the state with the fewest pins off their precharge level
@pytest.mark.parametrize("free", [[("A1", "A2"), "B1"], ["B1", ("A1", "A2")]], ids=["tied_first", "tied_last"])
def test_evaluating_levels_move_the_fewest_inputs(free):
    levels = critical.evaluating("!((A1|A2)&B1)", free, {}, 1, 1)
    assert levels == {"A1": 1, "A2": 1, "B1": 0}


@pytest.mark.parametrize("free", [["A1", "A2", "B1"], ["B1", "A2", "A1"]], ids=["forward", "reverse"])
def test_evaluating_levels_in_both_orders_of_single_pins(free):
    levels = critical.evaluating("!((A1&A2)|B1)", free, {}, 1, 1)
    # One of A1 and A2 low and B1 low: two inputs move, never three; a tie keeps the first in order
    low = "A1" if free[0] == "A1" else "A2"
    assert levels == {"A1": 1, "A2": 1, "B1": 0, low: 0}


def test_evaluating_levels_that_cannot_be_reached_fail():
    with pytest.raises(critical.CriticalError, match="no levels of A give 1"):
        critical.evaluating("A&B", ["A"], {"B": 0}, 1, 0)


def test_tied_pins_take_one_level():
    levels, _ = critical.sensitising("!((A1&A2)|B1)", ["B1"], [("A1", "A2")], {})
    assert levels == {"A1": 0, "A2": 0}


# --------------------------------------------------------------------------
# Warm-up
# --------------------------------------------------------------------------

def vector_levels_at(source, period, moments):
    """Levels of a deck's pwl vector at moments given in periods."""
    words = source[len("pwl("):-1].split()
    points = []
    for time, level in zip(words[::2], words[1::2]):
        match = re.fullmatch(r"\{([\d.]+)\*period_\w+(\+20p)?\}|0", time)
        assert match, time
        moment = 0.0 if time == "0" else float(match.group(1)) * period + (20e-3 if match.group(2) else 0.0)
        points.append((moment, 1 if level == "{vdd}" else 0))
    found = []
    for moment in moments:
        before = [level for time, level in points if time <= moment * period]
        found.append(before[-1])
    return found


@pytest.mark.parametrize("mode", ["static", "dynamic"])
def test_launch_register_toggles_a_full_cycle_before_the_measured_edges(mode):
    circuit = sides_circuit(THROUGH_B1, mode=mode, kind="static" if mode == "static" else "evaluate")
    circuit.vector = ("a_reg", "D")
    source = critical.vector_source(circuit)
    # The register takes D at (k + 0.5) periods in static mode and at k + 1 in dynamic mode
    takes = [k + (0.5 if mode == "static" else 1.0) for k in range(3 + critical.WARM_UP)]
    holding, evaluating = circuit.vector_levels()
    expected = [holding] + [evaluating, holding] * (critical.WARM_UP // 2) + [evaluating, holding]
    assert vector_levels_at(source, 2.0, takes) == expected


def test_first_measured_edge_follows_the_warm_up():
    waves = base_waves()
    # D settles 0.1 ns later in the warm-up than in the measured cycle
    waves["v(s_d)"] = steps(0, 3.6, 5.4, WARM + 3.5, WARM + 5.4)
    assert run(static_entry(), waves)["delay_ns"] == pytest.approx(0.5, abs=1e-6)


def test_stop_time_covers_the_warm_up():
    periods = {TYP: {"dynamic": 2.0, "static": 3.0}}
    assert critical.stop_ns(periods) == pytest.approx((3.5 + critical.WARM_UP) * 3.0 + 2.0)
    periods = {TYP: {"dynamic": 3.0, "static": 3.0}}
    assert critical.stop_ns(periods) == pytest.approx((4.0 + critical.WARM_UP) * 3.0 + 2.0)


# --------------------------------------------------------------------------
# Pickers
# --------------------------------------------------------------------------

def value(item):
    return item[1]


@pytest.mark.parametrize("items", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]], ids=["rising", "falling"])
def test_worst_and_shortest_in_both_orders(items):
    assert critical.worst(items, value, "test")[0] == "b"
    assert critical.shortest(items, value, "test")[0] == "a"


def test_tie_keeps_the_first():
    items = [("a", 1.0), ("b", 1.0)]
    assert critical.worst(items, value, "test")[0] == "a"
    assert critical.shortest(items, value, "test")[0] == "a"
    assert critical.worst(items[::-1], value, "test")[0] == "b"
    assert critical.shortest(items[::-1], value, "test")[0] == "b"


@pytest.mark.parametrize("picker", [critical.worst, critical.shortest], ids=["worst", "shortest"])
@pytest.mark.parametrize("bad", [math.nan, None], ids=["nan", "none"])
def test_picker_refuses_a_value_that_is_not_a_number(picker, bad):
    with pytest.raises(critical.CriticalError, match="is not a number"):
        picker([("a", 1.0), ("b", bad)], value, "test")


@pytest.mark.parametrize("picker", [critical.worst, critical.shortest], ids=["worst", "shortest"])
def test_picker_refuses_an_empty_list(picker):
    with pytest.raises(critical.CriticalError, match="nothing to choose from"):
        picker([], value, "test")


def rows(*pins, rising=True):
    return [{"pin": pin, "rising": rising} for pin in pins]


def fake_report(order):
    """Report dicts as read_reports gives them; order 1 or -1 lists every choice one way or the other."""
    def ordered(items):
        return items[::order]

    evaluate_paths = [{"pins": rows("clk", "u_a/CLK", "u_a/Y", "reg_a/D"), "slack": 8.8},
                      {"pins": rows("clk", "u_b/CLK", "u_b/Y", "reg_b/D"), "slack": 8.9},
                      {"pins": rows("clk", "u_c/CLK", "u_c/Y", "reg_b/D"), "slack": 8.7}]
    node_paths = [{"pins": rows("clk", "u_a/CLK") + rows("u_a/Y") + rows("reg_a/D")},
                  {"pins": rows("clk", "u_b/CLK") + rows("u_b/Y", rising=False) + rows("reg_b/D")}]
    hold_paths = [{"pins": rows("clk", "u_a/CLK", "u_a/Y", "g_x/A", "g_x/Y", "reg_a/D"), "slack": 0.12},
                  {"pins": rows("clk", "u_a/CLK", "u_a/Y", "reg_a/D"), "slack": 0.05},
                  {"pins": rows("clk", "u_b/CLK", "u_b/Y", "reg_b/D"), "slack": 0.20}]
    phases = {"evaluate": ordered([{"endpoint": "reg_a/D", "need": 1.1}, {"endpoint": "reg_b/D", "need": 1.3}]),
              "precharge": ordered([{"pin": "u_a/Y", "cell": "tumol_nand4a_1", "need": 0.90},
                                    {"pin": "u_b/Y", "cell": "tumol_nor4b_1", "need": 0.95}]),
              "launch": ordered([{"pin": "eval_a/A", "need": 0.5}, {"pin": "eval_b/B", "need": 0.6}])}
    return {TYP: {"static": {"setup_path": {"pins": rows("reg_s/CLK", "reg_s/Q", "reg_a/D")}},
                  "evaluate": {"evaluate": ordered(evaluate_paths)},
                  "precharge": {"nodes": ordered(node_paths), "hold": ordered(hold_paths)},
                  "phases": phases}}


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_choose_picks_the_worst_needs_and_the_shortest_holds(order):
    chosen = {name: (kind, mode, path, options) for name, kind, mode, path, options in
              critical.choose(fake_report(order), TYP)}
    assert list(chosen) == ["static", "evaluate", "precharge", "launch_1", "launch_2", "hold_reg_a", "hold_reg_b"]
    pins = {name: [row["pin"] for row in entry[2]] for name, entry in chosen.items() if entry[2] is not None}
    assert pins["evaluate"] == ["clk", "u_c/CLK", "u_c/Y", "reg_b/D"]
    assert pins["precharge"] == ["clk", "u_b/CLK", "u_b/Y"]
    assert chosen["precharge"][3] == {"node": "u_b/Y"}
    assert chosen["launch_1"][3] == {"launch": True, "pin": "eval_b/B", "branch": 0}
    assert chosen["launch_2"][3] == {"launch": True, "pin": "eval_b/B", "branch": 1}
    assert pins["hold_reg_a"] == ["clk", "u_a/CLK", "u_a/Y", "reg_a/D"]
    assert pins["hold_reg_b"] == ["clk", "u_b/CLK", "u_b/Y", "reg_b/D"]
    assert chosen["hold_reg_a"][3] == {}


# --------------------------------------------------------------------------
# Figures of a run
# --------------------------------------------------------------------------

# Waves on a 1 ps grid; a clock period of 2 ns in both modes, clk rising at odd and falling at even ns.
# The warm-up takes the first WARM ns, and each data wave repeats its moves after it.
TIMES = [index * 1e-12 for index in range(14001)]
PERIOD = 2.0
WARM = critical.WARM_UP * PERIOD


def pwl(*points):
    """Column through (ns, share of VDD) corners, flat outside them."""
    values, index = [], 0
    for time in TIMES:
        moment = time * 1e9
        while index + 1 < len(points) and points[index + 1][0] <= moment:
            index += 1
        if moment <= points[0][0] or index + 1 == len(points):
            share = points[0][1] if moment <= points[0][0] else points[-1][1]
        else:
            (begin, low), (end, high) = points[index], points[index + 1]
            share = low + (high - low) * (moment - begin) / (end - begin)
        values.append(share * VDD)
    return values


def steps(first, *moments):
    """Logic wave that toggles at each moment (ns), through 50 % exactly then, with 20 ps edges."""
    points, level = [(0.0, first)], first
    for moment in moments:
        points += [(moment - 0.01, level), (moment + 0.01, 1 - level)]
        level = 1 - level
    return pwl(*points)


def twice(first, *moments):
    """Logic wave that makes its moves once in the warm-up and again after it."""
    return steps(first, *moments, *[moment + WARM for moment in moments])


def clock(first, *moments):
    """Clock wave that repeats its cycle every PERIOD up to the end of the run."""
    shifted = [moment + PERIOD * cycle for cycle in range(7) for moment in moments]
    return steps(first, *[moment for moment in shifted if moment < TIMES[-1] * 1e9])


def node_wave(rail=1, evaluates=5.5 + WARM, start=6.3 + WARM, reached=1.0):
    """Precharge node that evaluates away from its rail, then climbs back over 200 ps from start."""
    def level(share):
        return share if rail else 1 - share
    return pwl((0, level(1)), (evaluates - 0.01, level(1)), (evaluates + 0.01, level(0)), (start, level(0)),
               (start + 0.2, level(reached)))


@functools.lru_cache(maxsize=None)
def clean_waves():
    return {
        "time":       TIMES,
        "v(clk)":     clock(0, 1, 2),
        "v(s_d)":     twice(0, 3.5, 5.4),
        "v(s_rclk)":  clock(0, 1.1, 2.1),
        "v(s_q)":     twice(0, 5.2, 7.2),
        "v(s_a)":     twice(0, 3.2, 5.2),
        "v(s_b)":     twice(1, 3.3, 5.25),
        "v(e_d)":     twice(0, 5.6, 6.5),
        "v(e_rclk)":  clock(0, 4.2 - PERIOD, 5 - PERIOD),
        "v(e_q)":     twice(0, 6.3, 8.3),
        "v(e_first)": steps(0),
        "v(p_node)":  node_wave(),
        "p_current":  [-1e-5] * len(TIMES),
        "v(l1_data)": twice(0, 4.7, 6.6),
        "v(l2_data)": twice(0, 4.5, 6.8),
        "v(h_rclk)":  clock(0, 2.44, 3),
        "v(h_q)":     steps(1),
        "v(ha_d)":    twice(1, 4.5, 5.5, 6.5, 7.5),
        "v(hb_d)":    twice(1, 4.55, 5.5, 6.55, 7.5),
    }


def base_waves():
    return dict(clean_waves())


STAGES = [("reg_s/Q", "s_a", True, 0.18), ("g_x/Y", "s_b", False, 0.33), ("reg_a/D", "s_d", True, 0.45)]


def static_entry():
    return {"name": "static", "kind": "static", "mode": "static", "clock": "clk", "d": "s_d",
            "register_clock": "s_rclk", "q": "s_q", "d_evaluating": 1,
            "stages": [{"pin": pin, "node": node, "rising": rising} for pin, node, rising, _ in STAGES],
            "sta": {TYP: {"arrival": 0.45, "rising": True,
                          "stages": [{"pin": pin, "time": time, "rising": rising} for pin, _, rising, time in STAGES]}}}


def evaluate_entry():
    return {"name": "evaluate", "kind": "evaluate", "mode": "dynamic", "clock": "clk", "d": "e_d",
            "register_clock": "e_rclk", "q": "e_q", "first_dml": "e_first", "first_rail": 0,
            "sta": {TYP: {"arrival": 0.5, "rising": True, "port_time": 0.01}}}


def precharge_entry(rail=1):
    return {"name": "precharge", "kind": "precharge", "mode": "dynamic", "clock": "clk", "node": "p_node",
            "current": "p_current", "precharge_rail": rail, "sta": {TYP: {"complete": 0.5, "bound": 1.0, "port_time": 0.01}}}


def launch_entry(name="launch_1", data="l1_data"):
    return {"name": name, "kind": "launch", "mode": "dynamic", "clock": "clk", "data": data,
            "sta": {TYP: {"latest": 0.7, "port_time": 0.01}}}


def hold_entry(name="hold_a", d="ha_d", slack=0.0):
    return {"name": name, "kind": "hold", "mode": "dynamic", "clock": "clk", "d": d, "register_clock": "h_rclk",
            "q": "h_q", "sta": {TYP: {"slack": slack, "requirement": 0.01, "rising": False}}}


def meta(launches=None, holds=None):
    launches = launches or [launch_entry(), launch_entry("launch_2", "l2_data")]
    holds = holds or [hold_entry(), hold_entry("hold_b", "hb_d", 0.08)]
    return {"periods": {TYP: {"dynamic": PERIOD, "static": PERIOD}},
            "circuits": [static_entry(), evaluate_entry(), precharge_entry()] + launches + holds}


def run(entry, waves):
    return critical.KINDS[entry["kind"]](entry, waves, VDD, PERIOD * 1e-9, TYP)


def test_clean_waves_give_every_figure():
    values, notes = critical.figures(meta(), base_waves(), TYP, VDD)
    found = dict(values)
    assert found["static_ns"] == pytest.approx(0.5, abs=1e-6)
    assert found["static_ratio"] == pytest.approx(0.5 / 0.45, abs=1e-5)
    assert found["evaluate_ns"] == pytest.approx(0.61, abs=1e-6)
    assert found["precharge_ns"] == pytest.approx(0.48 + 0.01, abs=1e-6)
    assert found["precharge_bound_ratio"] == pytest.approx(0.49, abs=1e-5)
    assert found["launch_ratio"] == pytest.approx(0.81 / 0.7, abs=1e-5)
    assert found["capture_errors"] == 0
    # 10 uA drawn over the low phase from 6 to 7 ns
    assert found["precharge_charge_fc"] == pytest.approx(10.0, abs=1e-6)
    assert "critical: typ_1p20V_25C launched data 0.8100 ns through launch_2 against STA 0.7000 ns" in notes


def test_sooner_d_gets_the_smaller_hold_margin():
    waves = base_waves()
    sooner = run(hold_entry("hold_a", "ha_d"), waves)
    later = run(hold_entry("hold_b", "hb_d"), waves)
    assert sooner["margin_ns"] == pytest.approx(0.06 - 0.01, abs=1e-6)
    assert later["margin_ns"] == pytest.approx(0.11 - 0.01, abs=1e-6)
    assert sooner["errors"] == later["errors"] == 0


@pytest.mark.parametrize("moves", [(4.5, 6.7), (4.7, 6.5)], ids=["first_sooner", "second_sooner"])
def test_hold_margin_is_the_lesser_of_both_cycles(moves):
    waves = base_waves()
    waves["v(ha_d)"] = steps(1, 4.5, 5.5, 6.5, 7.5, *[moment + WARM for moment in (moves[0], 5.5, moves[1], 7.5)])
    assert run(hold_entry(), waves)["margin_ns"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reverse"])
def test_least_hold_margin_and_worst_launch_in_both_orders(order):
    holds = [hold_entry(), hold_entry("hold_b", "hb_d", 0.08)][::order]
    launches = [launch_entry(), launch_entry("launch_2", "l2_data")][::order]
    values, notes = critical.figures(meta(launches, holds), base_waves(), TYP, VDD)
    found = dict(values)
    assert found["hold_margin_ns"] == pytest.approx(0.05, abs=1e-6)
    assert found["hold_sta_lead_ns"] == pytest.approx(0.10 - 0.08, abs=1e-6)
    assert found["launch_ratio"] == pytest.approx(0.81 / 0.7, abs=1e-5)
    assert "critical: typ_1p20V_25C least hold margin at hold_a, least lead over STA at hold_b" in notes


def test_wave_without_crossing_fails_with_the_circuit_name():
    waves = base_waves()
    waves["v(hb_d)"] = steps(1)
    with pytest.raises(critical.CriticalError, match="^hold_b: D: no fall through 0.6 V"):
        critical.figures(meta(), waves, TYP, VDD)


def test_missing_column_fails():
    waves = base_waves()
    del waves["v(hb_d)"]
    with pytest.raises(critical.CriticalError, match=r"no column v\(hb_d\)"):
        critical.figures(meta(), waves, TYP, VDD)


# Each case: entry, column, wave through its crossing at t (ns), window edge (ns), and the side the
# window lies on: +1 if it opens at the edge, -1 if it closes there
W = WARM
WINDOWS = {
    "static_opens":        (static_entry, "v(s_d)", lambda t: steps(0, 3.5, 5.4, t, W + 5.4), W + 3.0, 1),
    "static_closes":       (static_entry, "v(s_d)", lambda t: steps(0, 3.5, 5.4, t, W + 7.5),
                            W + 3.0 + 1.9 * PERIOD, -1),
    "evaluate_opens":      (evaluate_entry, "v(e_d)", lambda t: steps(0, 5.6, 6.5, t, W + 6.5), W + 5.0, 1),
    "evaluate_closes":     (evaluate_entry, "v(e_d)", lambda t: steps(0, 5.6, 6.5, t, W + 7.5), W + 7.0, -1),
    "precharge_opens":     (precharge_entry, "v(p_node)", lambda t: node_wave(evaluates=t), W + 5.0, 1),
    "precharge_evaluates": (precharge_entry, "v(p_node)", lambda t: node_wave(evaluates=t, start=W + 7.3),
                            W + 7.0, -1),
    "precharge_closes":    (precharge_entry, "v(p_node)", lambda t: node_wave(start=t - 0.18), W + 8.0, -1),
    "launch_opens":        (launch_entry, "v(l1_data)", lambda t: steps(0, 4.7, 6.6, W + 4.7, t), W + 6.0, 1),
    "launch_closes":       (launch_entry, "v(l1_data)", lambda t: steps(0, 4.7, 6.6, W + 4.7, t), W + 8.0, -1),
    "hold_opens":          (hold_entry, "v(ha_d)", lambda t: steps(1, 4.5, 5.5, 6.5, 7.5, W + 4.5, W + 5.5, t),
                            W + 6.0, 1),
    "hold_closes":         (hold_entry, "v(ha_d)", lambda t: steps(1, 4.5, 5.5, 6.5, 7.5, W + 4.5, W + 5.5, t),
                            W + 8.0, -1),
    "hold_clock_closes":   (hold_entry, "v(h_rclk)",
                            lambda t: steps(0, 2.44, 3, 4.44, 5, 6.44, 7, 8.44, 9, W + 4.44, W + 5, t), W + 8.0, -1),
}


@pytest.mark.parametrize("case", sorted(WINDOWS))
def test_crossing_one_picosecond_inside_the_window_is_found(case):
    entry, column, wave, edge, side = WINDOWS[case]
    waves = base_waves()
    waves[column] = wave(edge + side * 0.001)
    run(entry(), waves)


@pytest.mark.parametrize("case", sorted(WINDOWS))
def test_crossing_one_picosecond_outside_the_window_fails(case):
    entry, column, wave, edge, side = WINDOWS[case]
    waves = base_waves()
    waves[column] = wave(edge - side * 0.001)
    with pytest.raises(critical.CriticalError, match=f"^{entry()['name']}: "):
        run(entry(), waves)


# --------------------------------------------------------------------------
# Stages of the static path
# --------------------------------------------------------------------------

def test_stage_table_sets_each_crossing_beside_opensta():
    table = run(static_entry(), base_waves())["stages"]
    assert [(row["pin"], row["edge"]) for row in table] == [("reg_s/Q", "rise"), ("g_x/Y", "fall"),
                                                            ("reg_a/D", "rise")]
    for row, spice, sta in zip(table, (0.2, 0.3, 0.5), (0.18, 0.33, 0.45)):
        assert row["spice_ns"] == pytest.approx(spice, abs=1e-6)
        assert row["sta_ns"] == sta
        assert row["difference_ns"] == pytest.approx(spice - sta, abs=1e-6)


def test_stage_that_sta_times_on_the_other_edge_has_no_difference():
    entry = static_entry()
    entry["sta"][TYP]["stages"][1]["rising"] = True
    row = run(entry, base_waves())["stages"][1]
    assert row["sta_ns"] is None and row["difference_ns"] is None


def test_stage_without_its_crossing_fails():
    waves = base_waves()
    waves["v(s_b)"] = steps(1)
    with pytest.raises(critical.CriticalError, match="^static: g_x/Y: no fall through"):
        run(static_entry(), waves)


def test_static_entry_without_stages_fails():
    entry = static_entry()
    del entry["stages"]
    with pytest.raises(critical.CriticalError, match="probes no pin of the path"):
        run(entry, base_waves())


def test_stage_tables_keep_one_file_a_corner(tmp_path):
    for corner, pin in ((SLOW, "a"), (TYP, "b"), (SLOW, "c")):
        critical.write_stages(tmp_path / critical.STAGES.format(corner=corner), corner, [{"pin": pin}])
    for corner, pin in ((SLOW, "c"), (TYP, "b")):
        found = json.loads((tmp_path / critical.STAGES.format(corner=corner)).read_text())
        assert found["corner"] == corner and found["stages"] == [{"pin": pin}]


# --------------------------------------------------------------------------
# Precharge completion
# --------------------------------------------------------------------------

@pytest.mark.parametrize("rail", [1, 0], ids=["type_a", "type_b"])
def test_precharge_just_short_of_complete_fails(rail):
    waves = base_waves()
    waves["v(p_node)"] = node_wave(rail, reached=1 - critical.COMPLETE - 0.001)
    with pytest.raises(critical.CriticalError, match="^precharge: node: no"):
        run(precharge_entry(rail), waves)


@pytest.mark.parametrize("rail", [1, 0], ids=["type_a", "type_b"])
def test_precharge_just_past_complete_passes(rail):
    waves = base_waves()
    waves["v(p_node)"] = node_wave(rail, reached=1 - critical.COMPLETE + 0.001)
    found = run(precharge_entry(rail), waves)
    assert found["complete_ns"] == pytest.approx(0.3 + 0.2 * 0.9 / 0.901 + 0.01, abs=1e-5)


# --------------------------------------------------------------------------
# Post
# --------------------------------------------------------------------------

def write_run(tmp_path, waves):
    names = list(waves)
    lines = [" ".join(names)]
    lines += [" ".join(repr(waves[name][index]) for name in names) for index in range(len(waves["time"]))]
    (tmp_path / critical.WAVES).write_text("\n".join(lines) + "\n")
    (tmp_path / critical.CIRCUITS).write_text(json.dumps(meta()))
    return tmp_path / critical.CIRCUITS


@pytest.fixture
def signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", TYP)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return monkeypatch


def test_post_reads_a_clean_run(tmp_path, signoff):
    values, notes = critical.post(tmp_path, write_run(tmp_path, base_waves()))
    assert dict(values)["hold_margin_ns"] == pytest.approx(0.05, abs=1e-6)
    table = json.loads((tmp_path / critical.STAGES.format(corner=TYP)).read_text())["stages"]
    assert [row["pin"] for row in table] == ["reg_s/Q", "g_x/Y", "reg_a/D"]
    assert f"critical: {TYP} stage g_x/Y fall STA 0.3300 ns, ngspice 0.3000 ns, difference -0.0300 ns" in notes


def test_post_refuses_a_nan_in_the_waves(tmp_path, signoff):
    circuits = write_run(tmp_path, base_waves())
    text = (tmp_path / critical.WAVES).read_text().splitlines()
    words = text[5000].split()
    words[1] = "nan"
    text[5000] = " ".join(words)
    (tmp_path / critical.WAVES).write_text("\n".join(text) + "\n")
    with pytest.raises(critical.CriticalError, match=r"v\(clk\) is nan"):
        critical.post(tmp_path, circuits)


def test_post_without_waves_fails(tmp_path, signoff):
    circuits = write_run(tmp_path, base_waves())
    (tmp_path / critical.WAVES).unlink()
    with pytest.raises(critical.CriticalError, match="ngspice wrote no output"):
        critical.post(tmp_path, circuits)


def test_post_without_corner_fails(tmp_path, signoff):
    circuits = write_run(tmp_path, base_waves())
    signoff.delenv("SIGNOFF_CORNER")
    with pytest.raises(critical.CriticalError, match="SIGNOFF_CORNER is not set"):
        critical.post(tmp_path, circuits)


@pytest.mark.parametrize("text", ["{periods", "{}"], ids=["not_json", "no_periods"])
def test_post_with_garbled_circuits_fails(tmp_path, signoff, text):
    circuits = write_run(tmp_path, base_waves())
    circuits.write_text(text)
    with pytest.raises(critical.CriticalError, match=str(circuits)):
        critical.post(tmp_path, circuits)


def test_post_without_circuits_fails(tmp_path, signoff):
    circuits = write_run(tmp_path, base_waves())
    circuits.unlink()
    with pytest.raises(critical.CriticalError, match="is missing; run block/critical.py deck"):
        critical.post(tmp_path, circuits)


# --------------------------------------------------------------------------
# Units of the parasitics
# --------------------------------------------------------------------------

@pytest.mark.parametrize("line, unit", [("*C_UNIT 1 FF", "*C_UNIT"), ("*R_UNIT 1 KOHM", "*R_UNIT")])
def test_spef_in_other_units_fails(tmp_path, line, unit):
    text = (CASES / "small.spef").read_text()
    start = line.split()[0]
    changed = "\n".join(line if row.startswith(start) else row for row in text.splitlines())
    path = tmp_path / "units.spef"
    path.write_text(changed + "\n")
    with pytest.raises(critical.CriticalError, match=re.escape(unit)):
        critical.read_spef(path)


def test_spef_without_units_fails(tmp_path):
    text = (CASES / "small.spef").read_text()
    path = tmp_path / "units.spef"
    path.write_text("\n".join(row for row in text.splitlines() if not row.startswith(("*C_UNIT", "*R_UNIT"))) + "\n")
    with pytest.raises(critical.CriticalError, match="unit"):
        critical.read_spef(path)
