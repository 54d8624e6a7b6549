# ==========================================================================
# test_block_phases.py    Dynamic-mode phase needs of wakeup_match
# ==========================================================================

import functools
import json
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(REPO / "block"))

import phases  # noqa: E402

TYP, SLOW = phases.CORNERS
ODB = REPO / "block" / "build" / "flow" / "results" / "ihp-sg13g2" / "wakeup_match" / "base" / "6_final.odb"

# Rows of a precharge path into a Type B output, from clk falling
NODE_ROWS = """\
                      10.0000   10.0000   clock clk (fall edge)
                       0.0000   10.0000   clock source latency
   0.0049    0.0186    0.0036   10.0036 v clk (in)
             0.0186    0.0000   10.0036 v input1/A (sg13g2_buf_1)
   0.0093    0.0377    0.0731   10.0767 v input1/X (sg13g2_buf_1)
             0.0377    0.0003   10.0770 v g_or2_1_0/A (sg13g2_or2_1)
   0.0248    0.0891    0.1661   10.2431 v g_or2_1_0/X (sg13g2_or2_1)
             0.0894    0.0039   10.2470 v eval_a_0/B (sg13g2_and2_1)
   0.0029    0.0224    0.0990   10.3460 v eval_a_0/X (sg13g2_and2_1)
             0.0224    0.0002   10.3462 v u_oai21a_1_0/B1 (tumol_oai21a_1)
   0.0068    0.1536    0.1342   10.4804 ^ u_oai21a_1_0/Y (tumol_oai21a_1)
             0.1536    0.0004   10.4808 ^ u_aoi21b_1_1/B1 (tumol_aoi21b_1)
   0.0043    0.0858    0.1112   10.5920 v u_aoi21b_1_1/Y (tumol_aoi21b_1)
             0.0858    0.0002   10.5922 v grant_reg_2/D (sg13g2_dfrbp_1)
"""

EVALUATE_ROWS = """\
                       0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock source latency
   0.0053    0.0224    0.0046    0.0046 ^ clk (in)
             0.0224    0.0000    0.0046 ^ input1/A (sg13g2_buf_1)
   0.0111    0.0536    0.0808    0.0854 ^ input1/X (sg13g2_buf_1)
             0.0536    0.0003    0.0857 ^ g_nor2_1_0/A (sg13g2_nor2_1)
   0.1551    0.4795    0.3792    0.4649 v g_nor2_1_0/Y (sg13g2_nor2_1)
             0.4801    0.0142    0.4791 v eval_b_1/B (sg13g2_or2_1)
   0.0036    0.0441    0.2043    0.6833 v eval_b_1/X (sg13g2_or2_1)
             0.0441    0.0002    0.6836 v grant_reg_6/D (sg13g2_dfrbp_1)
"""


def path(rows, arrival, slack, kind="max"):
    return (f"Startpoint: clk (clock source 'clk')\n"
            f"Endpoint: grant_reg_2 (rising edge-triggered flip-flop clocked by clk')\n"
            f"Path Group: clk\nPath Type: {kind}\n\n"
            f"      Cap      Slew     Delay      Time   Description\n{'-' * 79}\n"
            f"{rows}{arrival:33.4f}   data arrival time\n\n"
            f"{'-' * 79}\n{slack:33.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n")


def fields(corner=TYP, phase="precharge", **changes):
    values = {"design": "wakeup_match", "corner": corner, "phase": phase, "liberty": "tumol.lib",
              "spef": "wakeup_match.spef", "time_unit": "ns", "capacitance_unit": "pF", "clock": "clk",
              "period": "20.000000", "fall": "10.000000", "uncertainty": "0.100000", "dml_cells": "2",
              "evaluation_gates": "2", "capture_registers": "1", "unannotated_nets": "0",
              "partially_annotated": "0"}
    values.update(changes)
    return [f"{key:20} {value}" for key, value in values.items()]


def pin_row(role, pin, cell, edge, latest, earliest, slew):
    return f"{role:9} {pin:26} {cell:16} {edge:4} {latest:12.6f} {earliest:12.6f} {slew:10.6f}"


# Pins section: two DML cells, two evaluation gates and a capture register
NODE_A = [
    pin_row("clock", "u_oai21a_1_0/CLK", "tumol_oai21a_1", "fall", 10.25, 10.24, 0.09),
    pin_row("evaluate", "u_oai21a_1_0/CLK", "tumol_oai21a_1", "rise", 0.236, 0.221, 0.116),
    pin_row("input", "u_oai21a_1_0/A1", "tumol_oai21a_1", "fall", 10.40, 10.30, 0.05),
    pin_row("input", "u_oai21a_1_0/A2", "tumol_oai21a_1", "fall", 10.40, 10.30, 0.05),
    pin_row("input", "u_oai21a_1_0/B1", "tumol_oai21a_1", "fall", 10.3462, 10.3462, 0.0224),
    pin_row("output", "u_oai21a_1_0/Y", "tumol_oai21a_1", "rise", 10.4804, 10.4804, 0.1536),
    "load      u_oai21a_1_0/Y             tumol_oai21a_1   0.006800",
]

NODE_B = [
    pin_row("clock", "u_aoi21b_1_1/CLK", "tumol_aoi21b_1", "rise", 10.30, 10.28, 0.10),
    pin_row("evaluate", "u_aoi21b_1_1/CLK", "tumol_aoi21b_1", "fall", 0.30, 0.28, 0.10),
    pin_row("input", "u_aoi21b_1_1/A1", "tumol_aoi21b_1", "rise", 10.52, 10.50, 0.05),
    pin_row("input", "u_aoi21b_1_1/A2", "tumol_aoi21b_1", "rise", 10.50, 10.48, 0.05),
    pin_row("input", "u_aoi21b_1_1/B1", "tumol_aoi21b_1", "rise", 10.4808, 10.4808, 0.1536),
    pin_row("output", "u_aoi21b_1_1/Y", "tumol_aoi21b_1", "fall", 10.5920, 10.5920, 0.0858),
    "load      u_aoi21b_1_1/Y             tumol_aoi21b_1   0.004300",
]

# Gate A has the greater launch need, gate B the smaller gate hold margin
GATE_A = [
    pin_row("gate", "eval_a_0/B", "sg13g2_and2_1", "rise", 0.25, 0.24, 0.09),
    pin_row("closing", "eval_a_0/B", "sg13g2_and2_1", "fall", 10.26, 10.25, 0.09),
    pin_row("launch", "eval_a_0/A", "sg13g2_and2_1", "rise", 10.60, 10.50, 0.05),
    pin_row("launch", "eval_a_0/A", "sg13g2_and2_1", "fall", 10.70, 10.50, 0.05),
]

GATE_B = [
    pin_row("gate", "eval_b_3/A", "sg13g2_or2_1", "fall", 0.31, 0.30, 0.09),
    pin_row("closing", "eval_b_3/A", "sg13g2_or2_1", "rise", 10.33, 10.32, 0.09),
    pin_row("launch", "eval_b_3/B", "sg13g2_or2_1", "rise", 10.58, 10.46, 0.05),
    pin_row("launch", "eval_b_3/B", "sg13g2_or2_1", "fall", 10.55, 10.48, 0.05),
]

REGISTER = [pin_row("register", "grant_reg_2/CLK", "sg13g2_dfrbp_1", "rise", 10.44, 10.42, 0.04)]

PINS = NODE_A + NODE_B + GATE_A + GATE_B + REGISTER


def precharge_text(corner=TYP, pins=None, hold=0.1058, extra=None, rows=NODE_ROWS, arrival=10.5922, **changes):
    lines = ["# Generated by block/dynamic.tcl; do not edit."] + fields(corner, "precharge", **changes)
    lines += ["", "== pins =="] + (PINS if pins is None else pins) + (extra or [])
    lines += ["", "== hold paths ==", path(rows, arrival, hold, "min")]
    lines += ["== node paths ==", path(rows, arrival, 8.0), path(rows, arrival, 8.0)]
    lines += ["== end =="]
    return "\n".join(lines) + "\n"


def evaluate_text(corner=TYP, slacks=(8.85,), register=(19.4, 19.7), rows=EVALUATE_ROWS, arrival=0.6836):
    lines = ["# Generated by block/dynamic.tcl; do not edit."] + fields(corner, "evaluate")
    lines += ["", "== evaluate paths =="] + [path(rows, arrival, slack) for slack in slacks]
    lines += ["== register paths =="] + [path(rows, arrival, slack) for slack in register] + ["== end =="]
    return "\n".join(lines) + "\n"


def arcs(corner=TYP, clock=0.3, data=0.2, drop=None):
    slews = [0.0186, 0.0966, 0.174, 0.3294, 0.6408]
    loads = [0.001, 0.0234, 0.039, 0.0648, 0.108]
    cells = {}
    for cell in ("tumol_oai21a_1", "tumol_aoi21b_1", "tumol_aoi21a_1", "tumol_oai21b_1"):
        pins = ("A1", "A2", "B1")
        entries = {pin: {"complete": [[data] * 5 for _ in slews]} for pin in pins}
        entries["CLK_released"] = {"complete": [[clock] * 5 for _ in slews[:4]]}
        if drop and drop[0] == cell:
            del entries[drop[1]]
        cells[cell] = {"arcs": entries}
    return {"corner": corner, "slews": slews, "loads": loads, "clock_slews": slews[:4], "cells": cells}


def write(tmp_path, name, text):
    target = tmp_path / name
    target.write_text(text)
    return target


# --------------------------------------------------------------------------
# Reports
# --------------------------------------------------------------------------

def test_precharge_report_is_read(tmp_path):
    report = phases.read(write(tmp_path, "p.rpt", precharge_text()), TYP, "precharge")
    assert len(report["pins"]) == 21
    assert report["loads"]["u_aoi21b_1_1/Y"] == pytest.approx(0.0043)
    assert report["hold"][0]["slack"] == pytest.approx(0.1058)


def test_missing_report_fails(tmp_path):
    with pytest.raises(phases.PhaseError, match="precharge report of typ_1p20V_25C is missing"):
        phases.read(tmp_path / "none.rpt", TYP, "precharge")


def test_unparsed_pin_line_fails(tmp_path):
    text = precharge_text(extra=["clock u_x/CLK tumol_nor4a_1 fall 10.2 ten 0.1"])
    with pytest.raises(phases.PhaseError, match="pins: line not understood"):
        phases.read(write(tmp_path, "p.rpt", text), TYP, "precharge")


def test_unparsed_path_line_fails(tmp_path):
    text = precharge_text().replace("10.5920 v u_aoi21b_1_1/Y", "10.5920 v u_aoi21b_1_1/Y ??", 1)
    with pytest.raises(phases.PhaseError, match="not understood"):
        phases.read(write(tmp_path, "p.rpt", text), TYP, "precharge")


@pytest.mark.parametrize("old, new", [
    ("0.0036   10.0036 v clk (in)", "0.0036   10.0036 v clk (in"),
    ("0.0036   10.0036 v clk (in)", "0.0036   10.0036   clk (in)"),
    ("0.0049    0.0186    0.0036   10.0036 v clk", "0.0049    0.0186    0.OO36   10.0036 v clk"),
    ("0.0000   10.0000   clock source latency", "0.0000   10.0000   clock source"),
    ("10.0000   clock clk (fall edge)", "10.0000   clock clk (fall)"),
], ids=["port_cell", "port_edge", "port_delay", "source_latency", "clock_edge"])
def test_garbled_row_before_the_first_pin_fails(tmp_path, old, new):
    text = precharge_text()
    pins = phases.read(write(tmp_path, "p.rpt", text), TYP, "precharge")["hold"][0]["pins"]
    assert len(pins) == 12 and [row["pin"] for row in pins[:2]] == ["clk", "input1/A"]
    hold = text.index("== hold paths ==")
    assert old in text[hold:text.index("== node paths ==")]
    text = text[:hold] + text[hold:].replace(old, new, 1)
    with pytest.raises(phases.PhaseError, match="hold paths: data path row not understood"):
        phases.read(write(tmp_path, "p.rpt", text), TYP, "precharge")


def test_garbled_field_and_first_line_fail(tmp_path):
    with pytest.raises(phases.PhaseError, match="first line"):
        phases.read(write(tmp_path, "p.rpt", "\n".join(precharge_text().splitlines()[1:])), TYP, "precharge")
    with pytest.raises(phases.PhaseError, match="fall 'ten' is not a number"):
        phases.read(write(tmp_path, "p.rpt", precharge_text(fall="ten")), TYP, "precharge")


def test_missing_section_fails(tmp_path):
    text = precharge_text().replace("== hold paths ==", "== holds ==")
    with pytest.raises(phases.PhaseError, match="unknown section 'holds'"):
        phases.read(write(tmp_path, "p.rpt", text), TYP, "precharge")


def test_report_of_other_corner_or_phase_fails(tmp_path):
    target = write(tmp_path, "p.rpt", precharge_text(corner=SLOW))
    with pytest.raises(phases.PhaseError, match="report of slow_1p08V_125C precharge"):
        phases.read(target, TYP, "precharge")


def test_precharge_path_with_an_evaluate_edge_fails(tmp_path):
    text = precharge_text().replace("10.5920 v u_aoi21b_1_1/Y", "10.5920 ^ u_aoi21b_1_1/Y")
    with pytest.raises(phases.PhaseError, match="moves u_aoi21b_1_1/Y against the precharge phase"):
        phases.read(write(tmp_path, "p.rpt", text), TYP, "precharge")


def test_evaluate_path_with_a_precharge_edge_fails(tmp_path):
    rows = EVALUATE_ROWS.replace(
        "             0.0441    0.0002    0.6836 v grant_reg_6/D (sg13g2_dfrbp_1)\n",
        "             0.0441    0.0002    0.6836 v u_nand4b_1_0/B (tumol_nand4b_1)\n"
        "   0.0078    0.0494    0.0518    0.7354 v u_nand4b_1_0/Y (tumol_nand4b_1)\n"
        "             0.0494    0.0004    0.7358 v grant_reg_6/D (sg13g2_dfrbp_1)\n")
    text = evaluate_text().replace(EVALUATE_ROWS, rows, 1)
    with pytest.raises(phases.PhaseError, match="moves u_nand4b_1_0/Y against the evaluate phase"):
        phases.read(write(tmp_path, "e.rpt", text), TYP, "evaluate")
    assert phases.wrong_edges({"pins": [{"cell": "tumol_nand4b_1", "cap": 0.01, "rising": True,
                                         "pin": "u/Y"}]}, "evaluate") == []


def test_unannotated_net_fails(tmp_path):
    with pytest.raises(phases.PhaseError, match="1 routed nets unannotated"):
        phases.read(write(tmp_path, "p.rpt", precharge_text(unannotated_nets="1")), TYP, "precharge")


# --------------------------------------------------------------------------
# Precharge arcs
# --------------------------------------------------------------------------

def test_cell_without_precharge_arc_fails():
    data = arcs()
    del data["cells"]["tumol_aoi21b_1"]
    with pytest.raises(phases.PhaseError, match="tumol_aoi21b_1 has no precharge arc"):
        phases.completion(data, "tumol_aoi21b_1", "B1", 0.1, 0.01)


def test_pin_without_precharge_arc_fails():
    with pytest.raises(phases.PhaseError, match="no precharge arc from CLK"):
        phases.completion(arcs(drop=("tumol_oai21a_1", "CLK_released")), "tumol_oai21a_1", "CLK", 0.1, 0.01)


def test_lookup_just_past_the_grid_fails():
    data = arcs()
    assert phases.completion(data, "tumol_oai21a_1", "CLK", 0.3294, 0.108) == pytest.approx(0.3)
    with pytest.raises(phases.PhaseError, match="0.3295 lies outside"):
        phases.completion(data, "tumol_oai21a_1", "CLK", 0.3295, 0.01)
    with pytest.raises(phases.PhaseError, match="0.1081 lies outside"):
        phases.completion(data, "tumol_oai21a_1", "B1", 0.1, 0.1081)


def test_gap_in_completion_table_fails():
    data = arcs()
    data["cells"]["tumol_oai21a_1"]["arcs"]["B1"]["complete"][2][3] = None
    with pytest.raises(phases.PhaseError, match="has a gap"):
        phases.completion(data, "tumol_oai21a_1", "B1", 0.1, 0.01)


def test_missing_or_garbled_arcs_file_fails(tmp_path):
    with pytest.raises(phases.PhaseError, match="precharge arcs of typ_1p20V_25C are missing"):
        phases.read_arcs(tmp_path / "none.json", TYP)
    with pytest.raises(phases.PhaseError, match="not JSON"):
        phases.read_arcs(write(tmp_path, "a.json", "{corner"), TYP)
    with pytest.raises(phases.PhaseError, match="arcs of corner slow"):
        phases.read_arcs(write(tmp_path, "a.json", json.dumps(arcs(SLOW))), TYP)


# --------------------------------------------------------------------------
# Pickers
# --------------------------------------------------------------------------

def test_greatest_in_both_orders():
    items = [{"name": "a", "value": 1.0}, {"name": "b", "value": 2.0}]
    assert phases.greatest(items, key=lambda item: item["value"])["name"] == "b"
    assert phases.greatest(items[::-1], key=lambda item: item["value"])["name"] == "b"
    with pytest.raises(phases.PhaseError):
        phases.greatest([], key=lambda item: item)


def test_ranked_keeps_the_greatest_first():
    values = [0.3, 1.2, 0.7, 1.2, 0.1, 0.9]
    assert phases.ranked(values, key=lambda value: value, count=4) == [1.2, 1.2, 0.9, 0.7]
    assert phases.ranked(values[::-1], key=lambda value: value, count=2) == [1.2, 1.2]


def report_pair(tmp_path, pins=None, hold=0.1058, slacks=(8.85,), register=(19.4, 19.7)):
    precharge = phases.read(write(tmp_path, "p.rpt", precharge_text(pins=pins, hold=hold)), TYP, "precharge")
    evaluate = phases.read(write(tmp_path, "e.rpt", evaluate_text(slacks=slacks, register=register)),
                           TYP, "evaluate")
    return evaluate, precharge


def test_later_of_clock_and_network_governs(tmp_path):
    _, precharge = report_pair(tmp_path)
    clock_late = {node["instance"]: node for node in phases.nodes(precharge, arcs(clock=0.5, data=0.1))}
    data_late = {node["instance"]: node for node in phases.nodes(precharge, arcs(clock=0.1, data=0.5))}
    assert clock_late["u_oai21a_1_0"]["governing"] == "CLK"
    assert clock_late["u_oai21a_1_0"]["complete"] == pytest.approx(0.25 + 0.5)
    assert data_late["u_oai21a_1_0"]["governing"] == "B1"
    assert data_late["u_oai21a_1_0"]["complete"] == pytest.approx(0.3462 + 0.5)
    assert data_late["u_oai21a_1_0"]["clock_complete"] == pytest.approx(0.25 + 0.1)


def test_node_need_counts_its_evaluate_latency(tmp_path):
    _, precharge = report_pair(tmp_path)
    node = {item["instance"]: item for item in phases.nodes(precharge, arcs(clock=0.1, data=0.5))}
    entry = node["u_aoi21b_1_1"]
    assert entry["complete"] == pytest.approx(0.4808 + 0.5)
    assert entry["need"] == pytest.approx(0.4808 + 0.5 - 0.28 + 0.1)


# The rise row holds the later latest arrival, the fall row the earlier earliest one
LAUNCH_EDGES = [pin_row("launch", "eval_a_0/A", "sg13g2_and2_1", "rise", 10.70, 10.50, 0.05),
                pin_row("launch", "eval_a_0/A", "sg13g2_and2_1", "fall", 10.60, 10.45, 0.05)]


def launch_of(tmp_path, edges):
    pins = NODE_A + NODE_B + GATE_A[:2] + edges + GATE_B + REGISTER
    _, precharge = report_pair(tmp_path, pins=pins)
    return {item["pin"]: item for item in phases.launches(precharge)}["eval_a_0/A"]


@pytest.mark.parametrize("edges", [LAUNCH_EDGES, LAUNCH_EDGES[::-1]], ids=["rise_first", "fall_first"])
def test_launch_need_takes_the_later_edge(tmp_path, edges):
    assert launch_of(tmp_path, edges)["need"] == pytest.approx(0.70 - 0.24 + 0.1)


def test_period_from_the_longer_half(tmp_path):
    bound = None
    for slacks, expected in (((9.5,), "low"), ((8.0,), "high")):
        evaluate, precharge = report_pair(tmp_path, slacks=slacks)
        bound = precharge
        result = phases.figures(TYP, evaluate, precharge, bound, arcs(clock=0.5, data=0.5), 3.0)
        high, low = result["high_need"], result["low_need"]
        assert high == pytest.approx(10.0 - slacks[0])
        assert result["period_50"] == pytest.approx(2 * max(high, low))
        assert result["sum_of_needs"] == pytest.approx(high + low)
        assert (high > low) == (expected == "high")


@pytest.mark.parametrize("register", [(19.4, 16.0), (16.0, 19.4)])
def test_register_path_can_set_the_period(tmp_path, register):
    evaluate, precharge = report_pair(tmp_path, register=register)
    result = phases.figures(TYP, evaluate, precharge, precharge, arcs(), 3.0)
    assert result["register_need"] == pytest.approx(4.0)
    assert result["period_50"] == pytest.approx(4.0)


def test_worst_evaluate_path_in_both_orders(tmp_path):
    for slacks in ((8.9, 8.6), (8.6, 8.9)):
        evaluate, precharge = report_pair(tmp_path, slacks=slacks)
        result = phases.figures(TYP, evaluate, precharge, precharge, arcs(), 3.0)
        assert result["high_need"] == pytest.approx(1.4)


def test_worst_hold_in_both_orders(tmp_path):
    met = path(NODE_ROWS, 10.5922, 0.12, "min")
    missed = path(NODE_ROWS.replace("grant_reg_2/D", "grant_reg_3/D"), 10.5922, -0.03, "min")
    for first, second in ((met, missed), (missed, met)):
        text = precharge_text().replace(path(NODE_ROWS, 10.5922, 0.1058, "min"), first + second)
        precharge = phases.read(write(tmp_path, "p.rpt", text), TYP, "precharge")
        evaluate = phases.read(write(tmp_path, "e.rpt", evaluate_text()), TYP, "evaluate")
        result = phases.figures(TYP, evaluate, precharge, precharge, arcs(), 3.0)
        assert result["hold_slack"] == pytest.approx(-0.03)
        assert result["hold_endpoint"] == "grant_reg_3/D"
        assert [item["slack"] for item in result["hold"]] == pytest.approx([-0.03, 0.12])


# With 0.5 ns completions the precharge nodes set the low half
@pytest.mark.parametrize("nodes", [NODE_A + NODE_B, NODE_B + NODE_A], ids=["a_first", "b_first"])
def test_worst_precharge_node_in_both_orders(tmp_path, nodes):
    evaluate, precharge = report_pair(tmp_path, pins=nodes + GATE_A + GATE_B + REGISTER, slacks=(9.5,))
    result = phases.figures(TYP, evaluate, precharge, precharge, arcs(clock=0.5, data=0.5), 3.0)
    worst = 0.4808 + 0.5 - 0.28 + 0.1
    assert result["low_precharge_need"] == pytest.approx(worst)
    assert result["low_need"] == pytest.approx(worst)
    assert result["period_50"] == pytest.approx(2 * worst)
    assert [item["pin"] for item in result["precharge"]] == ["u_aoi21b_1_1/Y", "u_oai21a_1_0/Y"]
    assert [item["need"] for item in result["precharge"]] == pytest.approx([worst, 0.8462 - 0.221 + 0.1])


@pytest.mark.parametrize("gates", [GATE_A + GATE_B, GATE_B + GATE_A], ids=["a_first", "b_first"])
def test_worst_launch_and_gate_in_both_orders(tmp_path, gates):
    evaluate, precharge = report_pair(tmp_path, pins=NODE_A + NODE_B + gates + REGISTER, slacks=(9.5,))
    result = phases.figures(TYP, evaluate, precharge, precharge, arcs(), 3.0)
    need = 0.70 - 0.24 + 0.1
    assert result["low_launch_need"] == pytest.approx(need)
    assert result["low_need"] == pytest.approx(need)
    assert result["period_50"] == pytest.approx(2 * need)
    assert [item["pin"] for item in result["launch"]] == ["eval_a_0/A", "eval_b_3/B"]
    assert result["gate_margin"] == pytest.approx(10.46 - 10.33 - 0.1)
    assert result["gate_pin"] == "eval_b_3/B"
    assert [item["pin"] for item in result["gating"]] == ["eval_b_3/B", "eval_a_0/A"]
    assert [item["margin"] for item in result["gating"]] == pytest.approx([0.03, 0.14])


def test_clock_slew_just_past_the_arcs_is_a_problem(tmp_path):
    pins = list(PINS)
    pins[0] = pin_row("clock", "u_oai21a_1_0/CLK", "tumol_oai21a_1", "fall", 10.25, 10.24, 0.3295)
    _, precharge = report_pair(tmp_path, pins=pins)
    assert phases.clock_problems(precharge, arcs()) == [
        "u_oai21a_1_0/CLK fall slew 0.3295 ns is beyond the 0.3294 ns of the precharge arcs"]
    pins[0] = pin_row("clock", "u_oai21a_1_0/CLK", "tumol_oai21a_1", "fall", 10.25, 10.24, 0.3294)
    _, precharge = report_pair(tmp_path, pins=pins)
    assert phases.clock_problems(precharge, arcs()) == []


def test_clock_latencies_against_their_edges(tmp_path):
    _, precharge = report_pair(tmp_path)
    found = phases.clocks(precharge)
    assert found["dml_clk_a_precharge"]["earliest"] == pytest.approx(0.24)
    assert found["dml_clk_b_evaluate"]["latest"] == pytest.approx(0.30)
    assert found["register_capture"]["latest"] == pytest.approx(0.44)
    assert found["skew_evaluate"] == pytest.approx(0.30 - 0.221)
    assert found["skew_precharge"] == pytest.approx(0.30 - 0.24)
    assert found["precharge_after_register"] == pytest.approx(0.24 - 0.44)


def test_output_without_load_fails(tmp_path):
    pins = [line for line in PINS if not line.startswith("load      u_aoi21b_1_1")]
    _, precharge = report_pair(tmp_path, pins=pins)
    with pytest.raises(phases.PhaseError, match="no load on u_aoi21b_1_1/Y"):
        phases.nodes(precharge, arcs())


@pytest.mark.parametrize("load, passes", [(0.00078, False), (0.00080, True), (0.0200, True), (0.0202, False)],
                         ids=["below", "just_inside_low", "just_inside_high", "above"])
def test_output_load_must_lie_in_the_grid_rules_range(tmp_path, load, passes):
    pins = [line if not line.startswith("load      u_aoi21b_1_1") else
            f"load      u_aoi21b_1_1/Y             tumol_aoi21b_1   {load:.6f}" for line in PINS]
    _, precharge = report_pair(tmp_path, pins=pins)
    # Tables that reach below the rule's range, so that only the rule decides
    tables = arcs()
    tables["loads"][0] = 0.0005
    if passes:
        assert phases.nodes(precharge, tables)
    else:
        with pytest.raises(phases.PhaseError, match="u_aoi21b_1_1/Y: load .* lies outside the 0.79 to 20.1 fF"):
            phases.nodes(precharge, tables)


# --------------------------------------------------------------------------
# Evaluation network
# --------------------------------------------------------------------------

def dml_pins(cell, arrivals, tied=(), instance="u_test_0"):
    """Pin rows of one DML instance, data pins at the given latest arrivals."""
    kind = phases.kind_of(cell)
    release, evaluate = ("fall", "rise") if kind == "A" else ("rise", "fall")
    lines = [pin_row("clock", f"{instance}/CLK", cell, release, 10.20, 10.19, 0.09),
             pin_row("evaluate", f"{instance}/CLK", cell, evaluate, 0.25, 0.24, 0.09)]
    for pin, latest in arrivals:
        lines.append(pin_row("input", f"{instance}/{pin}", cell, release, latest, latest - 0.02, 0.05))
    lines.append(pin_row("output", f"{instance}/Y", cell, phases.precharge_edge(kind), 10.9, 10.9, 0.1))
    lines.append(f"load      {instance}/Y             {cell}   0.005000")
    lines += [f"tied      {instance}/{pin} {cell} {level}" for pin, level in tied]
    return lines


# Data arcs of 0.5 ns against a CLK arc of 0.1 ns, so the network sets Y
def node_of(tmp_path, pins, schematics=phases.SCHEMATICS):
    _, precharge = report_pair(tmp_path, pins=pins)
    return phases.nodes(precharge, arcs(clock=0.1, data=0.5), schematics=schematics)[0]


@pytest.mark.parametrize("cell, paths", [
    ("tumol_oai21a_1", {("A1", "B1"), ("A2", "B1")}),
    ("tumol_aoi21a_1", {("A1", "A2"), ("B1",)}),
    ("tumol_oai21b_1", {("A1", "A2"), ("B1",)}),
    ("tumol_aoi21b_1", {("A1", "B1"), ("A2", "B1")}),
    ("tumol_nand4a_1", {("A", "B", "C", "D")}),
    ("tumol_nand4b_1", {("A",), ("B",), ("C",), ("D",)}),
    ("tumol_nor4a_1", {("A",), ("B",), ("C",), ("D",)}),
    ("tumol_nor4b_1", {("A", "B", "C", "D")}),
])
def test_network_paths_from_the_schematic(cell, paths):
    assert {tuple(sorted(path)) for path in phases.network(cell)} == paths


# OAI21 Type A pulls Y down through B1 and either of A1 and A2
@pytest.mark.parametrize("arrivals, pin, release", [
    ((("A1", 10.40), ("A2", 10.45), ("B1", 10.30)), "B1", 10.30),
    ((("B1", 10.30), ("A2", 10.45), ("A1", 10.40)), "B1", 10.30),
    ((("A1", 10.30), ("A2", 10.35), ("B1", 10.45)), "A2", 10.35),
    ((("A1", 10.35), ("A2", 10.30), ("B1", 10.45)), "A1", 10.35),
], ids=["b1_first", "b1_first_rows_reversed", "a1_a2_first", "a2_a1_first"])
def test_oai21a_completes_when_its_network_is_off(tmp_path, arrivals, pin, release):
    node = node_of(tmp_path, dml_pins("tumol_oai21a_1", arrivals))
    assert node["governing"] == pin
    assert node["complete"] == pytest.approx(release + 0.5 - 10.0)
    assert node["clock_complete"] == pytest.approx(0.20 + 0.1)


@pytest.mark.parametrize("releases, expected", [
    ({"A1": 1.0, "A2": 2.0, "B1": 3.0}, (2.0, "A2")),
    ({"A1": 2.0, "A2": 1.0, "B1": 3.0}, (2.0, "A1")),
    ({"A1": 2.0, "A2": 3.0, "B1": 1.0}, (1.0, "B1")),
    ({"A1": 3.0, "A2": 2.0, "B1": 1.0}, (1.0, "B1")),
])
def test_network_off_is_the_latest_path_of_earliest_releases(releases, expected):
    paths = phases.network("tumol_oai21a_1")
    assert phases.network_off(paths, releases) == expected
    assert phases.network_off(paths[::-1], releases) == expected


SCHEMATIC = (REPO / "cells" / "tumol_oai21a_1.spice").read_text()


@pytest.mark.parametrize("change, message", [
    (None, "cannot read the schematic"),
    (("XN2 Y B1 n1 VSS", "XN2 Y B1 n3 VSS"), "no path from Y to VSS"),
    (("XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n",
      "XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\nXN3 n1 n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1\n"),
     "XN3 of the evaluation network has its gate on n2, not on a data pin"),
    (("XN2 Y B1 n1 VSS", "XN2 Y B1 n1 VDD"), "gives no evaluation network"),
], ids=["missing", "no_path", "gate_off_the_data_pins", "garbled"])
def test_cell_without_its_network_is_refused(tmp_path, change, message):
    folder = tmp_path / "cells"
    folder.mkdir()
    if change is not None:
        assert change[0] in SCHEMATIC
        write(folder, "tumol_oai21a_1.spice", SCHEMATIC.replace(*change))
    pins = dml_pins("tumol_oai21a_1", (("A1", 10.4), ("A2", 10.4), ("B1", 10.3)))
    with pytest.raises(phases.PhaseError, match=message):
        node_of(tmp_path, pins, schematics=folder)


def test_cell_outside_the_library_is_refused():
    with pytest.raises(phases.PhaseError, match="tumol_oai21a_2: no such cell in the library"):
        phases.network("tumol_oai21a_2")


# A2 tied; each case has the other two pins in the order that tells the levels apart
@pytest.mark.parametrize("cell, level, arrivals, pin", [
    ("tumol_oai21a_1", 0, (("A1", 10.30), ("B1", 10.40)), "A1"),
    ("tumol_oai21a_1", 1, (("A1", 10.30), ("B1", 10.40)), "B1"),
    ("tumol_aoi21a_1", 0, (("A1", 10.40), ("B1", 10.30)), "B1"),
    ("tumol_aoi21a_1", 1, (("A1", 10.40), ("B1", 10.30)), "A1"),
    ("tumol_oai21b_1", 1, (("A1", 10.40), ("B1", 10.30)), "B1"),
    ("tumol_oai21b_1", 0, (("A1", 10.40), ("B1", 10.30)), "A1"),
    ("tumol_aoi21b_1", 1, (("A1", 10.30), ("B1", 10.40)), "A1"),
    ("tumol_aoi21b_1", 0, (("A1", 10.30), ("B1", 10.40)), "B1"),
], ids=["oai21a_low", "oai21a_high", "aoi21a_low", "aoi21a_high", "oai21b_high", "oai21b_low",
        "aoi21b_high", "aoi21b_low"])
def test_tied_pin_by_its_level(tmp_path, cell, level, arrivals, pin):
    node = node_of(tmp_path, dml_pins(cell, arrivals, tied=(("A2", level),)))
    assert node["governing"] == pin
    assert node["complete"] == pytest.approx(dict(arrivals)[pin] + 0.5 - 10.0)


@pytest.mark.parametrize("tied, message", [
    ((("A2", 1), ("B1", 1)), "path B1-A2 of the evaluation network never turns off"),
    ((("B1", 0),), "the evaluation network never conducts"),
], ids=["never_off", "never_on"])
def test_tied_network_that_cannot_switch_is_refused(tmp_path, tied, message):
    arrivals = [(pin, 10.3) for pin in ("A1", "A2", "B1") if pin not in dict(tied)]
    with pytest.raises(phases.PhaseError, match=message):
        node_of(tmp_path, dml_pins("tumol_oai21a_1", arrivals, tied=tied))


def test_pin_without_row_or_tied_line_is_refused(tmp_path):
    pins = [line for line in PINS if "u_oai21a_1_0/A2" not in line]
    _, precharge = report_pair(tmp_path, pins=pins)
    with pytest.raises(phases.PhaseError, match="u_oai21a_1_0/A2 has neither an arrival nor a tied line"):
        phases.nodes(precharge, arcs())


@pytest.mark.parametrize("tied, message", [
    ("tied      u_oai21a_1_0/A2 tumol_oai21a_1 0", "u_oai21a_1_0/A2 has both an arrival and a tied line"),
    ("tied      u_other_0/A2 tumol_oai21a_1 0", "tied pin u_other_0/A2 belongs to no DML instance"),
    ("tied      u_aoi21b_1_1/A2 tumol_aoi21a_1 1", "tied line names tumol_aoi21a_1, the pins section tumol_aoi21b_1"),
], ids=["with_row", "no_instance", "other_cell"])
def test_tied_line_that_does_not_fit_is_refused(tmp_path, tied, message):
    pins = [line for line in PINS if "u_aoi21b_1_1/A2" not in line or tied.split()[1] != "u_aoi21b_1_1/A2"]
    _, precharge = report_pair(tmp_path, pins=pins + [tied])
    with pytest.raises(phases.PhaseError, match=message):
        phases.nodes(precharge, arcs())


@pytest.mark.parametrize("line, message", [
    ("tied      u_oai21a_1_0/A2 tumol_oai21a_1 2", "line not understood"),
    ("tied      u_oai21a_1_0/A2 tumol_oai21a_1", "line not understood"),
    ("tied      u_oai21a_1_0 tumol_oai21a_1 0", "line not understood"),
    ("tied      u_oai21a_1_0/A2 tumol_oai21a_1 1 0", "line not understood"),
    ("tied      u_oai21a_1_0/A2 tumol_oai21a_1 high", "line not understood"),
    ("tied      eval_a_0/A sg13g2_and2_1 1", "on sg13g2_and2_1, not on a DML cell"),
], ids=["level_2", "no_level", "no_pin", "extra_word", "level_word", "kit_cell"])
def test_garbled_tied_line_fails(tmp_path, line, message):
    with pytest.raises(phases.PhaseError, match=message):
        phases.read(write(tmp_path, "p.rpt", precharge_text(extra=[line])), TYP, "precharge")


def test_pin_tied_twice_fails(tmp_path):
    line = "tied      u_test_0/A2 tumol_oai21a_1 0"
    with pytest.raises(phases.PhaseError, match="u_test_0/A2 is tied twice"):
        phases.read(write(tmp_path, "p.rpt", precharge_text(extra=[line, line])), TYP, "precharge")


def test_tied_line_is_read(tmp_path):
    pins = dml_pins("tumol_oai21a_1", (("A1", 10.3), ("B1", 10.4)), tied=(("A2", 0),))
    report = phases.read(write(tmp_path, "p.rpt", precharge_text(pins=pins)), TYP, "precharge")
    assert report["tied"] == {"u_test_0/A2": {"pin": "u_test_0/A2", "cell": "tumol_oai21a_1", "level": 0}}
    assert all(row["role"] != "tied" for row in report["pins"])


# --------------------------------------------------------------------------
# Misses and pending rows
# --------------------------------------------------------------------------

def result(period, static, hold, gate=0.05):
    return {"period_50": period, "static_period": static, "hold_slack": hold, "hold_endpoint": "grant_reg_2/D",
            "gate_margin": gate, "gate_pin": "eval_a_0/A"}


def test_period_just_past_static_is_a_miss():
    assert phases.misses({TYP: result(3.2203, 3.2202, 0.1)}) != {}
    assert phases.misses({TYP: result(3.2202, 3.2202, 0.1)}) == {}


def test_hold_just_below_zero_is_a_miss():
    found = phases.misses({TYP: result(2.0, 3.0, -0.0001), SLOW: result(2.0, 3.0, 0.0)})
    assert list(found) == [phases.ROW_HOLD]
    assert "typ_1p20V_25C -0.0001 ns at grant_reg_2/D" in found[phases.ROW_HOLD]


def test_gate_hold_just_below_zero_is_a_miss():
    found = phases.misses({TYP: result(2.0, 3.0, 0.1, gate=-0.0001), SLOW: result(2.0, 3.0, 0.1, gate=0.0)})
    assert list(found) == [phases.ROW_GATE]
    assert "typ_1p20V_25C -0.0001 ns at eval_a_0/A" in found[phases.ROW_GATE]


@pytest.mark.parametrize("edges", [LAUNCH_EDGES, LAUNCH_EDGES[::-1]], ids=["rise_first", "fall_first"])
def test_gate_margin_from_the_earliest_launch(tmp_path, edges):
    assert launch_of(tmp_path, edges)["margin"] == pytest.approx(10.45 - 10.26 - 0.1)


def test_gate_without_closing_row_fails(tmp_path):
    pins = [line for line in PINS if not line.startswith("closing")]
    _, precharge = report_pair(tmp_path, pins=pins)
    with pytest.raises(phases.PhaseError, match="lacks a clock row"):
        phases.launches(precharge)


def test_miss_needs_its_pending_row():
    found = {phases.ROW_HOLD: "typ -0.01 ns"}
    assert phases.pending_problems(found, f"{phases.ROW_HOLD}   typ -0.01 ns\n") == []
    assert "has no row" in phases.pending_problems(found, "plan:other  x\n")[0]
    assert "the figure is met" in phases.pending_problems({}, f"{phases.ROW_PERIOD}  x\n")[0]


# --------------------------------------------------------------------------
# OpenSTA script
# --------------------------------------------------------------------------

def run_dynamic(tmp_path, **settings):
    environment = dict(os.environ, CORNER=TYP, PHASE="precharge", ODB=str(ODB),
                       LIB=str(REPO / "lib" / f"tumol_{TYP}.lib"), OUT=str(tmp_path / "out.rpt"))
    environment.update(settings)
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not installed"
    return subprocess.run([openroad, "-exit", "-no_splash", str(REPO / "block" / "dynamic.tcl")], cwd=REPO,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_missing_spef_fails(tmp_path):
    done = run_dynamic(tmp_path, SPEF=str(tmp_path / "none.spef"))
    assert done.returncode != 0
    # openroad writes a script's stderr to its stdout
    output = done.stdout + done.stderr
    assert "SPEF (written by block/sta.tcl)" in output and "none.spef is missing" in output
    assert not (tmp_path / "out.rpt").exists()


def test_constant_clock_pin_fails(tmp_path):
    assert ODB.is_file(), "the routed block is not built"
    sdc = (REPO / "block" / "dynamic.sdc").read_text() + "set_case_analysis 0 [get_pins u_nor4a_1_0/CLK]\n"
    done = run_dynamic(tmp_path, SDC=str(write(tmp_path, "constant.sdc", sdc)),
                       SPEF=str(write(tmp_path, "unread.spef", "")))
    assert done.returncode != 0
    assert "DML clock pin u_nor4a_1_0/CLK is held at 0 in dynamic mode" in done.stdout + done.stderr


def test_tie_cells_give_tied_lines(tmp_path):
    assert ODB.is_file(), "the routed block is not built"
    environment = dict(os.environ, ODB=str(ODB), OUT=str(tmp_path / "tied.odb"))
    done = subprocess.run([shutil.which("openroad"), "-exit", "-no_splash", str(CASES / "tie_spare_inputs.tcl")],
                          cwd=REPO, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    done = run_dynamic(tmp_path, ODB=str(tmp_path / "tied.odb"))
    assert done.returncode == 0, done.stdout + done.stderr
    report = phases.read(tmp_path / "out.rpt", TYP, "precharge")
    # The routed block has tie cells of its own; these two are the script's
    assert report["tied"]["u_oai21a_1_1/A2"] == {"pin": "u_oai21a_1_1/A2", "cell": "tumol_oai21a_1", "level": 0}
    assert report["tied"]["u_aoi21b_1_0/A2"] == {"pin": "u_aoi21b_1_0/A2", "cell": "tumol_aoi21b_1", "level": 1}
    inputs = {row["pin"] for row in report["pins"] if row["role"] == "input"}
    assert {"u_oai21a_1_1/A1", "u_oai21a_1_1/B1", "u_aoi21b_1_0/A1", "u_aoi21b_1_0/B1"} <= inputs
    assert not inputs & set(report["tied"])


# --------------------------------------------------------------------------
# Hand checks
# --------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def libraries(corner=TYP):
    kit = phases.liberty.read(pathlib.Path(os.environ["PDK_ROOT"]) / phases.timing.KIT_LIB.format(corner=corner))
    tumol = phases.liberty.read(REPO / phases.timing.TUMOL_LIB.format(corner=corner))
    return {"evaluate": [kit, tumol], "precharge": [kit, tumol]}


def test_hand_checks_follow_the_paths(tmp_path):
    evaluate, precharge = report_pair(tmp_path)
    result = phases.figures(TYP, evaluate, precharge, precharge, arcs(), 3.0)
    checks = phases.hand_checks(precharge, result, libraries())
    assert [arc["instance"] for arc in checks["evaluate"]["arcs"]] == ["input1", "g_nor2_1_0", "eval_b_1"]
    assert checks["evaluate"]["sta_delay"] == pytest.approx(0.6836 - 0.0046)
    assert abs(checks["evaluate"]["share"]) < 0.02
    assert checks["precharge"]["arcs"][-1]["instance"] == "u_aoi21b_1_1"


# Listed miss: the delays of the made-up precharge report were written
# against the tables before each table took its slowest side state at every
# point. tumol_oai21a_1's B1 arc now reads 0.1375 ns where the report gives
# 0.1342 ns, and the hand sum lies 2.09 % off the report's, past the 2 %.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the report's delays lie 2.09 % off the hand sum of the committed tables")
def test_hand_check_of_the_precharge_path_within_bar(tmp_path):
    evaluate, precharge = report_pair(tmp_path)
    result = phases.figures(TYP, evaluate, precharge, precharge, arcs(), 3.0)
    checks = phases.hand_checks(precharge, result, libraries())
    assert abs(checks["precharge"]["share"]) < 0.02


def test_hand_check_sees_a_doubled_delay(tmp_path):
    evaluate, precharge = report_pair(tmp_path)
    for row in evaluate["evaluate"][0]["pins"]:
        if row["pin"] == "g_nor2_1_0/Y":
            row["delay"] *= 2
            row["time"] += 0.3792
    evaluate["evaluate"][0]["arrival"] += 0.3792
    result = phases.figures(TYP, evaluate, precharge, precharge, arcs(), 3.0)
    checks = phases.hand_checks(precharge, result, libraries())
    assert checks["evaluate"]["share"] < -phases.HAND_LIMIT


def test_hand_check_refuses_a_swapped_edge(tmp_path):
    evaluate, precharge = report_pair(tmp_path)
    for path in precharge["nodes"]:
        for row in path["pins"]:
            if row["pin"] == "u_aoi21b_1_1/Y":
                row["rising"] = True
    result = phases.figures(TYP, evaluate, precharge, precharge, arcs(clock=0.1, data=0.5), 3.0)
    assert result["precharge"][0]["pin"] == "u_aoi21b_1_1/Y"
    with pytest.raises(phases.PhaseError, match="no node path reaches u_aoi21b_1_1/Y"):
        phases.hand_checks(precharge, result, libraries())


# --------------------------------------------------------------------------
# Verdict
# --------------------------------------------------------------------------

def timed_rows(rows, corner, stretch=None):
    """Template rows with every cell delay taken from the corner's Liberty tables.
    A stretch (pin, ns) is added to that row's delay and moves the STA delay off the hand sum."""
    pins = phases.timing._paths("rows", "rows", path(rows, 99.0, 0.0).splitlines())[0]["pins"]
    cells = [row for row in pins if row["cell"] not in ("in", "out")]
    check = phases.timing.hand_check({"setup_path": {"pins": cells, "arrival": 99.0}},
                                     libraries(corner)["evaluate"])
    delays = {f"{arc['instance']}/{arc['output']}": arc["liberty"] for arc in check["arcs"]}
    lines, time = [], None
    for line in rows.splitlines():
        row = phases.timing.PIN.fullmatch(line)
        if not row:
            lines.append(line)
            continue
        numbers = [float(word) for word in row.group(1).split()]
        pin = row.group(3)
        delay = delays.get(pin, numbers[-2])
        if stretch and stretch[0] == pin:
            delay += stretch[1]
        time = numbers[-1] if time is None else time + delay
        cap = f"{numbers[0]:9.4f}" if len(numbers) == 4 else " " * 9
        lines.append(f"{cap}{numbers[-3]:10.4f}{delay:10.4f}{time:10.4f} {row.group(2)} {pin} ({row.group(4)})")
    return "\n".join(lines) + "\n", round(time, 4)


def report_set(evaluate_stretch=None, precharge_stretch=None, pins=None):
    """Evaluate, precharge and static-bound reports of both corners; changes apply at typ only."""
    texts = {}
    for corner in phases.CORNERS:
        typical = corner == TYP
        evaluate_rows, evaluate_end = timed_rows(EVALUATE_ROWS, corner, evaluate_stretch if typical else None)
        node_rows, node_end = timed_rows(NODE_ROWS, corner, precharge_stretch if typical else None)
        texts[corner] = {
            "evaluate":  evaluate_text(corner, rows=evaluate_rows, arrival=evaluate_end),
            "precharge": precharge_text(corner, pins=pins if typical else None, rows=node_rows, arrival=node_end),
            "bound":     precharge_text(corner, rows=node_rows, arrival=node_end),
        }
    return texts


def run_set(tmp_path, texts, static=None, pending=""):
    reports = {}
    for corner in phases.CORNERS:
        reports[corner] = tuple(
            phases.read(write(tmp_path, f"dynamic_{name}_{corner}.rpt", texts[corner][name]), corner,
                        "evaluate" if name == "evaluate" else "precharge")
            for name in ("evaluate", "precharge", "bound"))
    periods = dict({corner: 3.0 for corner in phases.CORNERS}, **(static or {}))
    return phases.run(reports, {corner: arcs(corner) for corner in phases.CORNERS}, periods,
                      {corner: libraries(corner) for corner in phases.CORNERS}, pending, tmp_path / "dynamic.json")


def written(tmp_path):
    return json.loads((tmp_path / "dynamic.json").read_text())


def test_clean_set_passes_through_run(tmp_path):
    assert run_set(tmp_path, report_set()) == []
    figures = written(tmp_path)
    assert sorted(figures["corners"]) == sorted(phases.CORNERS)
    assert figures["misses"] == {} and figures["problems"] == []
    for corner in phases.CORNERS:
        assert figures["corners"][corner]["period_50"] == pytest.approx(2.3)
        for kind in ("evaluate", "precharge"):
            assert abs(figures["hand_check"][corner][kind]["share"]) < 0.001


# The stretch sets the STA delay to hand / (1 + share)
@pytest.mark.parametrize("kind, pin", [("evaluate", "g_nor2_1_0/Y"), ("precharge", "u_oai21a_1_0/Y")],
                         ids=["evaluate", "precharge"])
@pytest.mark.parametrize("share", [0.1005, -0.1005, 0.0995, -0.0995], ids=["past", "past_low", "inside",
                                                                         "inside_low"])
def test_hand_check_at_the_limit(tmp_path, kind, pin, share):
    run_set(tmp_path, report_set())
    hand = written(tmp_path)["hand_check"][TYP][kind]["hand_delay"]
    stretch = (pin, hand / (1 + share) - hand)
    texts = report_set(**{f"{kind}_stretch": stretch})
    failed = run_set(tmp_path, texts)
    found = written(tmp_path)["hand_check"][TYP][kind]["share"]
    assert abs(found - share) < 0.0003
    if abs(share) > phases.HAND_LIMIT:
        assert failed == [f"{TYP}: hand check of the {kind} path is {found * 100:+.2f} % off its delay,"
                          f" more than 10 %"]
    else:
        assert failed == []


def test_miss_without_its_pending_row_fails_through_run(tmp_path):
    failed = run_set(tmp_path, report_set(), static={TYP: 2.0})
    assert failed == [f"miss {phases.ROW_PERIOD} ({TYP} 2.300 ns against static 2.000 ns)"
                      " has no row in signoff/pending"]
    assert written(tmp_path)["misses"] == {phases.ROW_PERIOD: f"{TYP} 2.300 ns against static 2.000 ns"}
    pending = f"# Open misses\n{phases.ROW_PERIOD}   typ period past static\n"
    assert run_set(tmp_path, report_set(), static={TYP: 2.0}, pending=pending) == []


def test_stale_pending_row_fails_through_run(tmp_path):
    failed = run_set(tmp_path, report_set(), pending=f"{phases.ROW_GATE}   gate hold\n")
    assert failed == [f"signoff/pending keeps {phases.ROW_GATE}, but the figure is met"]


def test_clock_slew_past_the_arcs_fails_through_run(tmp_path):
    for slew, expected in ((0.3295, [f"{TYP}: u_oai21a_1_0/CLK rise slew 0.3295 ns is beyond the 0.3294 ns"
                                     " of the precharge arcs"]), (0.3294, [])):
        pins = list(PINS)
        pins[1] = pin_row("evaluate", "u_oai21a_1_0/CLK", "tumol_oai21a_1", "rise", 0.236, 0.221, slew)
        assert run_set(tmp_path, report_set(pins=pins)) == expected


def test_precharge_clock_slew_past_the_arcs_fails_through_run(tmp_path):
    pins = list(PINS)
    pins[0] = pin_row("clock", "u_oai21a_1_0/CLK", "tumol_oai21a_1", "fall", 10.25, 10.24, 0.3295)
    with pytest.raises(phases.PhaseError, match="0.3295 lies outside"):
        run_set(tmp_path, report_set(pins=pins))


def write_folder(tmp_path, texts, static=3.0, pending=""):
    """Reports, arcs, static figures and pending rows as main() reads them."""
    for folder in ("reports", "arcs"):
        (tmp_path / folder).mkdir()
    for corner in phases.CORNERS:
        for name, text in texts[corner].items():
            write(tmp_path / "reports", f"dynamic_{name}_{corner}.rpt", text)
        write(tmp_path / "arcs", f"precharge_{corner}.json", json.dumps(arcs(corner)))
        shutil.copy(REPO / phases.timing.TUMOL_LIB.format(corner=corner), tmp_path / "arcs"
                    / f"tumol_precharge_{corner}.lib")
    write(tmp_path, "timing.json", json.dumps({"corners": {corner: {"p_close": static}
                                                            for corner in phases.CORNERS}}))
    write(tmp_path, "pending", pending)
    return ["--reports", str(tmp_path / "reports"), "--arcs", str(tmp_path / "arcs"),
            "--static", str(tmp_path / "timing.json"), "--pending", str(tmp_path / "pending"),
            "--json", str(tmp_path / "dynamic.json")]


def test_clean_folder_passes_through_main(tmp_path, capsys):
    code = phases.main(write_folder(tmp_path, report_set()))
    captured = capsys.readouterr()
    assert code == 0, captured.err
    assert captured.out.splitlines()[-1] == "phases: PASS"
    figures = written(tmp_path)
    assert figures["problems"] == [] and sorted(figures["corners"]) == sorted(phases.CORNERS)


def test_miss_without_its_pending_row_fails_through_main(tmp_path, capsys):
    code = phases.main(write_folder(tmp_path, report_set(), static=2.0))
    assert code == 1
    assert f"phases: FAIL: miss {phases.ROW_PERIOD}" in capsys.readouterr().err


@pytest.mark.parametrize("missing, message", [
    ("reports/dynamic_bound_slow_1p08V_125C.rpt", "precharge report of slow_1p08V_125C is missing"),
    ("reports/dynamic_evaluate_typ_1p20V_25C.rpt", "evaluate report of typ_1p20V_25C is missing"),
    ("arcs/precharge_slow_1p08V_125C.json", "precharge arcs of slow_1p08V_125C are missing"),
    ("pending", "pending is missing"),
    ("timing.json", "static timing figures are missing"),
], ids=["bound_report", "evaluate_report", "arcs", "pending", "static"])
def test_missing_input_fails_through_main(tmp_path, capsys, missing, message):
    arguments = write_folder(tmp_path, report_set())
    (tmp_path / missing).unlink()
    assert phases.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "dynamic.json").exists()


def test_missing_pdk_root_fails_through_main(tmp_path, capsys, monkeypatch):
    arguments = write_folder(tmp_path, report_set())
    monkeypatch.delenv("PDK_ROOT")
    assert phases.main(arguments) == 1
    assert "phases: FAIL: PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "dynamic.json").exists()


@pytest.mark.parametrize("text, message", [
    ("{corners", "not JSON"),
    ('{"corners": {"typ_1p20V_25C": {"p_close": 3.0}}}', "no static period for 'slow_1p08V_125C'"),
], ids=["garbled", "corner_missing"])
def test_garbled_static_figures_fail_through_main(tmp_path, capsys, text, message):
    arguments = write_folder(tmp_path, report_set())
    write(tmp_path, "timing.json", text)
    assert phases.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "dynamic.json").exists()
