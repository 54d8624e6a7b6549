# ==========================================================================
# test_hand.py    Unit tests of the bench hand checks
# ==========================================================================

import math
import pytest

from conftest import CASES, REPO
from tumol.bench import hand
from tumol.bench.common import BenchError
from tumol.characterise import spice

NOR2 = CASES / "extracted_nor2a.spice"
STA = CASES / "sta_chain20_typ.rpt"
TYP = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


# --------------------------------------------------------------------------
# Numbers and netlists
# --------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("0.74u", 0.74e-6), ("28.5f", 28.5e-15), ("1.1e-16", 1.1e-16),
                                         ("2meg", 2e6), ("-3n", -3e-9)])
def test_spice_numbers(text, value):
    assert hand.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "1.2x", "nan", "1..2"])
def test_garbled_number_is_refused(text):
    with pytest.raises(BenchError):
        hand.number(text)


def test_extracted_netlist_read():
    circuit = hand.read_extracted(NOR2)
    assert circuit.ports == ("A", "B", "CLK", "Y", "VDD", "VSS")
    assert len(circuit.devices) == 5 and len(circuit.capacitors) == 4
    assert circuit.devices[2].source_area == pytest.approx(0.1005e-12)


@pytest.mark.parametrize("spoil", ["drop_ends", "garble", "no_area", "second"])
def test_spoilt_netlist_is_refused(tmp_path, spoil):
    text = NOR2.read_text()
    if spoil == "drop_ends":
        text = text.replace(".ends tumol_nor2a_1\n", "")
    elif spoil == "garble":
        text = text.replace("Cw0 A VSS 1.0e-16", "Cw0 A VSS")
    elif spoil == "no_area":
        text = text.replace("ad=0.1406p pd=1.12u as=0.2516p", "pd=1.12u as=0.2516p", 1)
    else:
        text += text
    path = tmp_path / "spoilt.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        hand.read_extracted(path)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(BenchError, match="make extract"):
        hand.read_extracted(tmp_path / "none.spice")


# --------------------------------------------------------------------------
# Switched nets
# --------------------------------------------------------------------------

def test_stack_node_moves_with_the_output_when_its_device_is_on():
    circuit = hand.read_extracted(NOR2)
    # B low turns X3 on, so n1 follows Y; CLK high keeps X4 off
    assert hand.switching_group(circuit, "Y", {"B": 0, "CLK": 1}) == {"Y", "n1"}
    assert hand.switching_group(circuit, "Y", {"B": 1, "CLK": 1}) == {"Y"}


def test_rails_never_join_a_group():
    circuit = hand.read_extracted(NOR2)
    assert hand.switching_group(circuit, "Y", {"A": 0, "B": 0, "CLK": 0}) == {"Y", "n1"}


def test_wire_capacitance_leaves_out_the_group_itself():
    circuit = hand.read_extracted(NOR2)
    assert hand.wire_capacitance(circuit, {"Y"}) == pytest.approx(2.5e-16)
    assert hand.wire_capacitance(circuit, {"Y", "n1"}) == pytest.approx(2.03e-16)


def test_terminals_on_a_net():
    circuit = hand.read_extracted(NOR2)
    kinds = sorted((kind, device.name) for kind, device in hand.terminals(circuit, {"A"}))
    assert kinds == [("gate", "X0"), ("gate", "X2")]


# --------------------------------------------------------------------------
# Chain description
# --------------------------------------------------------------------------

def test_chain_alternates_and_loads_each_stage_three_times():
    text = hand.chain_verilog(hand.DML_CHAIN)
    assert text.count("tumol_nor4a_1 s") == 10 and text.count("tumol_nand4b_1 s") == 10
    assert "tumol_nor4a_1 s1 " in text and "tumol_nand4b_1 s20 " in text
    # Two copies beside each next stage, three after the last
    copies = [line for line in text.splitlines() if line.startswith("  tumol_") and line.split()[1].startswith("c")]
    assert len(copies) == 19 * 2 + 3
    assert "tumol_nor4a_1 c20_2 (.A(n20)" in text


def test_chain_nodes_count_each_switched_node():
    nodes = hand.chain_nodes(hand.KIT_CHAIN)
    assert sum(1 for cell, net, _ in nodes if net == "A") == 60
    assert sum(1 for cell, net, _ in nodes if net == "Y") == 20 + 41


def test_chain_nodes_of_one_cell():
    rising = hand.chain_nodes(hand.DML_CHAIN, only="tumol_nand4b_1")
    # Ten stages with three loads each, two copies beside each of the ten
    assert sum(1 for cell, net, _ in rising if net == "Y") == 10 + 20
    assert sum(1 for cell, net, _ in rising if net == "A") == 30
    assert all(cell == "tumol_nand4b_1" for cell, net, _ in rising if net == "Y")
    falling = hand.chain_nodes(hand.DML_CHAIN, only="tumol_nor4a_1")
    assert len(rising) + len(falling) == len(hand.chain_nodes(hand.DML_CHAIN))


def test_static_clock_levels_of_the_chain():
    assert hand.held_levels("tumol_nor4a_1") == {"B": 0, "C": 0, "D": 0, "CLK": 1}
    assert hand.held_levels("tumol_nand4b_1") == {"B": 1, "C": 1, "D": 1, "CLK": 0}
    assert "CLK" not in hand.held_levels("sg13g2_nand4_1")


# --------------------------------------------------------------------------
# STA report
# --------------------------------------------------------------------------

def test_sta_path_delays_from_the_input_port():
    report = STA.read_text()
    assert hand.path_delay(report, "rise") == pytest.approx(0.81011 - 0.00552)
    assert hand.path_delay(report, "fall") > 10 * hand.path_delay(report, "rise")


def test_sta_report_without_a_path_is_refused():
    report = STA.read_text()
    with pytest.raises(BenchError, match="path fall"):
        hand.path_delay(report.split("path fall")[0], "fall")
    with pytest.raises(BenchError, match="does not pass"):
        hand.path_delay(report.replace("s20/Y", "s19/Y"), "rise")


def test_sta_path_of_the_other_edge_is_refused():
    report = STA.read_text()
    swapped = report.replace("path rise", "path swap").replace("path fall", "path rise").replace("path swap", "path fall")
    with pytest.raises(BenchError, match="starts with"):
        hand.path_delay(swapped, "rise")


# --------------------------------------------------------------------------
# Checks and figures
# --------------------------------------------------------------------------

@pytest.mark.parametrize("measured, passed", [(1.0, True), (1.49, True), (1.51, False), (0.67, True), (0.66, False)])
def test_band_just_inside_and_past_each_limit(measured, passed):
    assert hand.Check("x", "typ", measured, 1.0, "fJ").passed is passed


def test_factor_of_two_fails_both_ways():
    assert not hand.Check("x", "typ", 2.0, 1.0, "fJ").passed
    assert not hand.Check("x", "typ", 1.0, 2.0, "fJ").passed


@pytest.mark.parametrize("hand_value", [0.0, -1.0, math.nan])
def test_check_without_a_hand_value_fails(hand_value):
    assert not hand.Check("x", "typ", 1.0, hand_value, "fJ").passed


def test_figures_read_from_the_post_output(tmp_path):
    (tmp_path / "post.log").write_text("miss: none\nstatic_delay_ns = 5.5\nwins = 3\n")
    assert hand.figures(tmp_path) == {"static_delay_ns": 5.5, "wins": 3.0}
    with pytest.raises(BenchError, match="printed no"):
        hand.figure(hand.figures(tmp_path), "precharge_ns", tmp_path)


def test_garbled_or_missing_post_output_is_refused(tmp_path):
    with pytest.raises(BenchError, match="no post output"):
        hand.figures(tmp_path)
    (tmp_path / "post.log").write_text("static_delay_ns = fast\n")
    with pytest.raises(BenchError):
        hand.figures(tmp_path)


# --------------------------------------------------------------------------
# Simulated terms
# --------------------------------------------------------------------------

def test_device_capacitance_grows_with_width(tmp_path):
    keys = [("gate", "sg13_lv_nmos", 0.74e-6, 0.13e-6, 0.0, 0.0), ("gate", "sg13_lv_nmos", 1.48e-6, 0.13e-6, 0.0, 0.0),
            ("junction", "sg13_lv_pmos", 0.15e-6, 0.13e-6, 28.5e-15, 0.53e-6)]
    found = hand.device_capacitances(keys, TYP, tmp_path)
    narrow, wide = found[keys[0]], found[keys[1]]
    assert 0.5e-15 < narrow < 2e-15
    assert wide == pytest.approx(2 * narrow, rel=0.15)
    assert 0 < found[keys[2]] < narrow


def test_precharge_current_of_a_chain_cell(tmp_path):
    if not (REPO / "build" / "extracted" / "tumol_nor4a_1.spice").exists():
        pytest.fail("build/extracted/tumol_nor4a_1.spice is missing; run make extract")
    current = hand.saturation_current("tumol_nor4a_1", TYP, tmp_path / "held", REPO)
    released = hand.saturation_current("tumol_nor4a_1", TYP, tmp_path / "released", REPO, released=True)
    assert 10e-6 < current < 200e-6
    assert released > current


def test_precharge_estimate_takes_the_released_current(tmp_path, monkeypatch):
    calls = []

    def current(cell, corner, folder, root=".", released=False):
        calls.append((cell, released))
        return 40e-6 if released else 10e-6

    monkeypatch.setattr(hand, "saturation_current", current)
    monkeypatch.setattr(hand, "switched_capacitance", lambda nodes, folder, corner, root=".": 2e-15)
    total, currents = hand.precharge_estimate(hand.DML_CHAIN, TYP, tmp_path)
    assert sorted(calls) == sorted((cell, True) for cell in hand.DML_CHAIN)
    assert currents == {cell: 40e-6 for cell in hand.DML_CHAIN}
    swing = 0.5 * (hand.STAGES - 1) + 0.9
    assert total == pytest.approx(2e-15 * swing * 1.2 / 40e-6)


def test_hand_checks_without_bench_runs_fail(tmp_path, capsys):
    out = tmp_path / "report.txt"
    assert hand.main(["--runs", str(tmp_path / "none"), "--work", str(tmp_path / "work"), "--out", str(out)]) == 1
    assert not out.exists()
    assert "no post output" in capsys.readouterr().err


# --------------------------------------------------------------------------
# The block's precharge deck against contention and precharged loads
# --------------------------------------------------------------------------

import json  # noqa: E402

CURRENTS = {"tumol_nand4b_1": 8e-5, "tumol_oai21a_1": 5e-5}


def critical_root(tmp_path, measured, corner="typ_1p20V_25C", loads=True, outputs=("u_b/Y", "u_a/Y")):
    """A project folder with a precharge deck's run and the block files the check reads."""
    power = {"corner": corner,
             "contention": {"cells": {cell: {"current": current} for cell, current in CURRENTS.items()},
                            "instances": [{"instance": "u_b", "cell": "tumol_nand4b_1", "wait_ns": 0.1},
                                          {"instance": "u_a", "cell": "tumol_oai21a_1", "wait_ns": 0.2}]}}
    outputs = list(outputs)
    circuits = {"circuits": [{"kind": "precharge", "path": ["clk", "u_b/C", "u_b/Y", "u_a/A1", "u_a/Y"],
                              "dml_outputs": outputs}]}
    build = tmp_path / "block" / "build"
    (build / "critical").mkdir(parents=True)
    (build / "power.json").write_text(json.dumps(power))
    (build / "critical" / "circuits.json").write_text(json.dumps(circuits))
    rows = ["load      u_b/Y   tumol_nand4b_1   0.004000", "load      u_a/Y   tumol_oai21a_1   0.010000"]
    (build / "dynamic_precharge_typ_1p20V_25C.rpt").write_text("\n".join(rows if loads else ["pins"]) + "\n")
    run = tmp_path / "run"
    run.mkdir()
    (run / "post.log").write_text(f"precharge_charge_fc = {measured}\n")
    return run


# 8 fC and 10 fC of contention, and 12 fC to charge the Type A output's 10 fF
HAND_FC = 8.0 + 10.0 + 12.0


def test_critical_charge_sums_contention_and_type_a_loads(tmp_path):
    check, = hand.critical_check(TYP, critical_root(tmp_path, HAND_FC), tmp_path)
    assert check.hand == pytest.approx(HAND_FC)
    assert check.passed


def test_critical_charge_counts_a_side_inputs_driver_off_the_path(tmp_path):
    # u_b drives a side input of u_a and is no path cell, but draws on the DML supply all the same
    run = critical_root(tmp_path, HAND_FC, outputs=("u_b/Y", "u_a/Y"))
    circuits = tmp_path / "block" / "build" / "critical" / "circuits.json"
    record = json.loads(circuits.read_text())
    record["circuits"][0]["path"] = ["clk", "u_a/B1", "u_a/Y"]
    circuits.write_text(json.dumps(record))
    check, = hand.critical_check(TYP, run, tmp_path)
    assert check.hand == pytest.approx(HAND_FC)


@pytest.mark.parametrize("outputs, message", [((), "lists no DML output"),
                                              (("u_b/Y", "u_c/Y"), "no contention wait of u_c/Y")],
                         ids=["none", "unknown"])
def test_critical_charge_refuses_missing_or_unknown_outputs(tmp_path, outputs, message):
    with pytest.raises(BenchError, match=message):
        hand.critical_check(TYP, critical_root(tmp_path, HAND_FC, outputs=outputs), tmp_path)


@pytest.mark.parametrize("share, passed", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_critical_charge_band_edges(tmp_path, share, passed):
    check, = hand.critical_check(TYP, critical_root(tmp_path, HAND_FC * share), tmp_path)
    assert check.passed is passed


def test_critical_charge_refuses_power_of_another_corner(tmp_path):
    with pytest.raises(BenchError, match="slow_1p08V_125C"):
        hand.critical_check(TYP, critical_root(tmp_path, HAND_FC, corner="slow_1p08V_125C"), tmp_path)


def test_critical_charge_needs_the_loads(tmp_path):
    with pytest.raises(BenchError, match="no load row"):
        hand.critical_check(TYP, critical_root(tmp_path, HAND_FC, loads=False), tmp_path)


def test_critical_charge_needs_power_and_the_figure(tmp_path):
    run = critical_root(tmp_path, HAND_FC)
    (run / "post.log").write_text("precharge_ns = 1.0\n")
    with pytest.raises(BenchError, match="precharge_charge_fc"):
        hand.critical_check(TYP, run, tmp_path)
    (tmp_path / "block" / "build" / "power.json").unlink()
    (run / "post.log").write_text(f"precharge_charge_fc = {HAND_FC}\n")
    with pytest.raises(BenchError, match="power.json is missing"):
        hand.critical_check(TYP, run, tmp_path)
