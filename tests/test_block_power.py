# ==========================================================================
# test_block_power.py    Block power per mode from simulated activity
# ==========================================================================

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "power"
sys.path.insert(0, str(REPO / "block"))

import power  # noqa: E402

ODB = REPO / "block" / "build" / "flow" / "results" / "ihp-sg13g2" / "wakeup_match" / "base" / "6_final.odb"
SPEF = REPO / "block" / "build" / f"wakeup_match_{power.CORNER}.spef"

# The case runs four cycles and 4.4 periods; d is high at the rising edges
# 10, 30 and 40 ns, so both DML outputs evaluate three times.
CYCLES = 4.4
DURATION = 44e-9


def netlist():
    return power._netlist(CASES / "netlist.v")


def waves(name):
    return power.read_vcd(CASES / name)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# --------------------------------------------------------------------------
# VCD
# --------------------------------------------------------------------------

def test_vcd_names_and_transitions():
    static = waves("static.vcd")
    assert static.duration == pytest.approx(DURATION)
    assert static.transitions("clk") == 8
    assert static.transitions("u_a/Y") == 3
    assert static.transitions("ya") == 3
    assert static.transitions("dml_clk_a") == 0
    assert static.samples("u_b/Y", [10000, 20000, 30000, 40000]) == ["1", "0", "1", "1"]


def test_vcd_vector_bits():
    static = waves("static.vcd")
    assert static.samples("q[0]", [10000, 20000]) == static.samples("ya", [10000, 20000])
    assert static.samples("q[1]", [10000, 20000]) == static.samples("yb", [10000, 20000])
    assert static.transitions("q[1]") == static.transitions("yb")


def test_vcd_unknown_start_is_no_transition():
    static = waves("static.vcd")
    assert static.levels("d")[0] == (0, "0")


def test_vcd_without_the_netlist_scope_fails():
    with pytest.raises(power.PowerError, match="no signal below scope tb_wakeup_match/netlist"):
        waves("no_scope.vcd")


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(power.PowerError, match="VCD is missing"):
        power.read_vcd(tmp_path / "none.vcd")


@pytest.mark.parametrize("old,new,message", [
    ("#30000", "#3x000", "time '#3x000' not understood"),
    ("#30000", "#3000", "time '#3000' not understood"),
    ("1!\n", "7!\n", "value change '7!' not understood"),
    ("$timescale\n\t1ps\n$end", "$timescale\n\t3ps\n$end", "timescale '3ps' not understood"),
    ("$enddefinitions $end", "", "header token '#0' not understood"),
])
def test_garbled_vcd_fails(tmp_path, old, new, message):
    text = (CASES / "static.vcd").read_text()
    assert old in text
    with pytest.raises(power.PowerError, match=message):
        power.read_vcd(write(tmp_path, "garbled.vcd", text.replace(old, new, 1)))


def test_unknown_signal_fails():
    with pytest.raises(power.PowerError, match="no signal u_c/Y"):
        waves("static.vcd").transitions("u_c/Y")


def test_uneven_clock_fails(tmp_path):
    text = (CASES / "static.vcd").read_text().replace("#20000", "#21000")
    with pytest.raises(power.PowerError, match="not 10 ns apart"):
        power.rising_edges(power.read_vcd(write(tmp_path, "uneven.vcd", text)))


# --------------------------------------------------------------------------
# Activity rule
# --------------------------------------------------------------------------

LEVELS = ["0", "1", "0", "0"]


def test_type_a_evaluates_low():
    entry = power.rule_activity(LEVELS, "A", 4)
    assert entry["evaluated"] == 3
    assert entry["activity"] == pytest.approx(1.5)
    assert entry["density"] == pytest.approx(0.15)
    assert entry["duty"] == pytest.approx(1 - 0.375)


def test_type_b_evaluates_high():
    entry = power.rule_activity(LEVELS, "B", 4)
    assert entry["evaluated"] == 1
    assert entry["activity"] == pytest.approx(0.5)
    assert entry["duty"] == pytest.approx(0.125)


def test_precharge_level_never_toggles():
    assert power.rule_activity(["1"] * 4, "A", 4)["activity"] == 0
    assert power.rule_activity(["0"] * 4, "B", 4)["activity"] == 0
    assert power.rule_activity(["0"] * 4, "A", 4)["activity"] == pytest.approx(2.0)
    assert power.rule_activity(["1"] * 4, "B", 4)["duty"] == pytest.approx(0.5)


def test_unknown_level_and_empty_run_fail():
    with pytest.raises(power.PowerError, match="unknown in 1 cycles, the first at edge 2"):
        power.rule_activity(["0", "1", "x", "0"], "A", 4)
    with pytest.raises(power.PowerError, match="no cycle"):
        power.rule_activity([], "B", 0)
    with pytest.raises(power.PowerError, match="neither A nor B"):
        power.rule_activity(LEVELS, "C", 4)


def test_rule_of_the_case():
    activity = power.dynamic_activity(netlist(), waves("static.vcd"), waves("dynamic.vcd"))
    assert activity["cycles"] == pytest.approx(CYCLES)
    assert activity["clock_nets"] == ["clk_a_leaf", "dml_clk_a", "dml_clk_b"]
    assert activity["evaluation_gates"] == ["eval_a"]
    for pin, duty in (("u_a/Y", 1 - 1.5 / CYCLES), ("u_b/Y", 1.5 / CYCLES)):
        entry = activity["outputs"][pin]
        assert entry["evaluated"] == 3
        assert entry["density"] == pytest.approx(6 / 44)
        assert entry["duty"] == pytest.approx(duty)
        # The dynamic run's extra precharge when fast is asserted
        assert entry["difference"] == 1


def test_activity_file(tmp_path):
    activity = power.dynamic_activity(netlist(), waves("static.vcd"), waves("dynamic.vcd"))
    power.write_activity(activity, tmp_path / "activity.txt")
    lines = (tmp_path / "activity.txt").read_text().splitlines()
    assert lines[0] == power.WRITTEN
    assert lines[1].split() == ["u_a/Y", f"{6 / 44:.9f}", f"{1 - 1.5 / CYCLES:.9f}"]
    assert len(lines) == 3


def test_toggling_clock_in_static_mode_fails():
    with pytest.raises(power.PowerError, match="DML clock net clk_a_leaf toggles 8 times in static mode"):
        power.dynamic_activity(netlist(), waves("dynamic.vcd"), waves("dynamic.vcd"))


def test_constant_clock_in_dynamic_mode_fails():
    with pytest.raises(power.PowerError, match="toggles 0 times in dynamic mode, clk 8"):
        power.dynamic_activity(netlist(), waves("static.vcd"), waves("static.vcd"))


def test_dynamic_run_off_the_rule_fails(tmp_path):
    # u_a/Y (code ')') no longer precharges at 15 and 35 ns
    text = (CASES / "dynamic.vcd").read_text()
    for stamp in ("#15000", "#35000"):
        head, tail = text.split(stamp + "\n", 1)
        block, rest = re.split(r"(?m)^(?=#\d)", tail, maxsplit=1)
        assert "1)\n" in block
        text = head + stamp + "\n" + block.replace("1)\n", "") + rest
    held = power.read_vcd(write(tmp_path, "held.vcd", text))
    with pytest.raises(power.PowerError, match="other than the rule: u_a/Y -3"):
        power.dynamic_activity(netlist(), waves("static.vcd"), held)


# --------------------------------------------------------------------------
# OpenSTA reports
# --------------------------------------------------------------------------

def report_text():
    return (CASES / "dml_static.rpt").read_text()


def test_report_of_the_case(tmp_path):
    report = power.read_report(CASES / "dml_static.rpt", "static")
    assert report["power"]["total"]["total"] == pytest.approx(4.292901e-04)
    assert report["power"]["groups"]["Clock"]["switching"] == pytest.approx(4.245491e-05)
    assert report["unannotated"] == [["ANTENNA_1/A", "sg13g2_antennanp"]]
    assert [row["net"] for row in report["drivers"]] == ["clk_n", None, "own_miss_0", "grant[0]"]
    result = power.figures(report)
    assert result["total_mw"] == pytest.approx(0.4292901)
    assert result["total_pj"] == pytest.approx(4.292901)
    assert result["leakage_mw"] == pytest.approx(5.420342e-05)


@pytest.mark.parametrize("old,new,message", [
    ("Clock                3.691014e-05", "Clock                3.691014e-0x", "power line not understood"),
    ("Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n", "",
     "power rows missing: Pad"),
    ("Sequential           3.056098e-04", "Sequential           3.156098e-04", "internal column sums to"),
    ("Power (Watts)", "Power (mW)", "does not give Watts"),
    ("Sequential  ", "Registers   ", "power row 'Registers' unknown"),
])
def test_unparsed_or_wrong_power_table_fails(tmp_path, old, new, message):
    text = report_text()
    assert old in text
    with pytest.raises(power.PowerError, match=message):
        power.read_report(write(tmp_path, "bad.rpt", text.replace(old, new, 1)), "static")


@pytest.mark.parametrize("old,new,message", [
    ("mode                 static", "mode                 dynamic", "report of mode dynamic, static expected"),
    ("\n== drivers ==\n", "\n", "section 'drivers' is missing"),
    ("output43/X                               grant[0]                           0.013845",
     "output43/X                               grant[0]                           0.01x845", "driver row not understood"),
    ("unannotated_pins     1", "unannotated_pins     2", "2 unannotated pins counted, 1 listed"),
    ("corner               typ_1p20V_25C", "corner               nokit_corner", "typ_1p20V_25C expected"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    text = report_text()
    assert old in text
    with pytest.raises(power.PowerError, match=message):
        power.read_report(write(tmp_path, "bad.rpt", text.replace(old, new, 1)), "static")


def test_missing_report_fails(tmp_path):
    with pytest.raises(power.PowerError, match="power report \\(static\\) is missing"):
        power.read_report(tmp_path / "none.rpt", "static")


# --------------------------------------------------------------------------
# Hand sum of the switching power
# --------------------------------------------------------------------------

def test_hand_switching_by_hand():
    drivers = [{"pin": "u_a/Y", "net": "ya", "load": 0.01},
               {"pin": "root_a/X", "net": "dml_clk_a", "load": 0.02},
               {"pin": "u_b/Q_N", "net": None, "load": 0.0}]
    # Three transitions of 0.01 pF at 1.2 V in 44 ns; the DML clock is constant.
    expected = 0.5 * 0.01e-12 * 1.2 ** 2 * 3 / DURATION
    assert power.hand_switching(drivers, waves("static.vcd"), 1.2) == pytest.approx(expected)


def test_hand_switching_missing_driver_fails():
    with pytest.raises(power.PowerError, match="no signal for the drivers u_c/Y"):
        power.hand_switching([{"pin": "u_c/Y", "net": "yc", "load": 0.01}], waves("static.vcd"), 1.2)


@pytest.mark.parametrize("hand,passed", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_hand_check_limit(hand, passed):
    check = power.hand_check(1.0, hand)
    assert check["ratio"] == pytest.approx(hand)
    assert check["pass"] is passed


def test_hand_check_without_sta_power_fails():
    with pytest.raises(power.PowerError, match="switching power is 0"):
        power.hand_check(0.0, 1e-5)


# --------------------------------------------------------------------------
# Contention
# --------------------------------------------------------------------------

def pins(rows):
    return {"pins": [{"role": role, "pin": pin, "cell": cell, "latest": latest}
                     for role, pin, cell, latest in rows]}


def test_wait_of_a_series_network_takes_its_earliest_release_in_both_orders():
    # NAND4 Type A: one series path, off at its earliest release
    first = power.waits(pins([("clock", "u_a/CLK", "tumol_nand4a_1", 10.40),
                              ("input", "u_a/A", "tumol_nand4a_1", 10.65),
                              ("input", "u_a/B", "tumol_nand4a_1", 10.50),
                              ("input", "u_a/C", "tumol_nand4a_1", 10.70),
                              ("input", "u_a/D", "tumol_nand4a_1", 10.70)]))
    second = power.waits(pins([("clock", "u_a/CLK", "tumol_nand4a_1", 10.40),
                               ("input", "u_a/A", "tumol_nand4a_1", 10.50),
                               ("input", "u_a/B", "tumol_nand4a_1", 10.65),
                               ("input", "u_a/C", "tumol_nand4a_1", 10.70),
                               ("input", "u_a/D", "tumol_nand4a_1", 10.70)]))
    assert first["u_a"]["wait"] == pytest.approx(0.10) and first["u_a"]["pin"] == "B"
    assert second["u_a"]["wait"] == pytest.approx(0.10) and second["u_a"]["pin"] == "A"


def test_wait_follows_the_network_paths_in_both_orders():
    # NOR4 Type A: four parallel paths, off at the latest release
    rows = [("clock", "u_a/CLK", "tumol_nor4a_1", 10.40), ("input", "u_a/A", "tumol_nor4a_1", 10.65),
            ("input", "u_a/B", "tumol_nor4a_1", 10.50), ("input", "u_a/C", "tumol_nor4a_1", 10.45),
            ("input", "u_a/D", "tumol_nor4a_1", 10.45)]
    first = power.waits(pins(rows))
    rows[1], rows[2] = ("input", "u_a/A", "tumol_nor4a_1", 10.50), ("input", "u_a/B", "tumol_nor4a_1", 10.65)
    second = power.waits(pins(rows))
    assert first["u_a"]["wait"] == pytest.approx(0.25) and first["u_a"]["pin"] == "A"
    assert second["u_a"]["wait"] == pytest.approx(0.25) and second["u_a"]["pin"] == "B"


def test_wait_of_oai21a_ends_at_b1_when_it_releases_first():
    report = pins([("clock", "u_a/CLK", "tumol_oai21a_1", 10.40), ("input", "u_a/A1", "tumol_oai21a_1", 10.73),
                   ("input", "u_a/B1", "tumol_oai21a_1", 10.49)])
    report["tied"] = {"u_a/A2": {"pin": "u_a/A2", "cell": "tumol_oai21a_1", "level": 0}}
    found = power.waits(report)
    assert found["u_a"]["wait"] == pytest.approx(0.09) and found["u_a"]["pin"] == "B1"


def test_wait_with_a_data_pin_missing_fails():
    with pytest.raises(power.PowerError, match="has no row of A2"):
        power.waits(pins([("clock", "u_a/CLK", "tumol_oai21a_1", 10.40),
                          ("input", "u_a/A1", "tumol_oai21a_1", 10.73),
                          ("input", "u_a/B1", "tumol_oai21a_1", 10.49)]))


def test_contention_energy_by_hand():
    outputs = {"u_a/Y": {"cell": "tumol_nand4a_1", "share": 0.5},
               "u_b/Y": {"cell": "tumol_nor4b_1", "share": 0.25}}
    holds = {"u_a": {"cell": "tumol_nand4a_1", "wait": 0.2, "pin": "A"},
             "u_b": {"cell": "tumol_nor4b_1", "wait": -0.05, "pin": "C"}}
    currents = {"tumol_nand4a_1": {"current": 50e-6}, "tumol_nor4b_1": {"current": 80e-6}}
    rows, energy, watts = power.contention_energy(outputs, holds, currents, 1.2)
    # 1.2 V x 50 uA x 0.2 ns = 12 fJ in half the cycles; u_b's inputs release
    # before its precharge edge, so it has no contention.
    assert rows[0]["energy_fj"] == pytest.approx(12.0)
    assert rows[0]["per_cycle_fj"] == pytest.approx(6.0)
    assert rows[1]["energy_fj"] == 0
    assert energy == pytest.approx(6e-15)
    assert watts == pytest.approx(6e-15 / 10e-9)


def test_contention_of_an_instance_without_report_row_fails():
    with pytest.raises(power.PowerError, match="u_a: no row in the precharge report"):
        power.contention_energy({"u_a/Y": {"cell": "tumol_nand4a_1", "share": 0.5}}, {},
                                {"tumol_nand4a_1": {"current": 1e-6}}, 1.2)


def test_contention_state():
    cell = power.library.cell("tumol_aoi21b_1")
    assert power.parse_state("!A1&!A2&!B1", cell) == {"A1": 0, "A2": 0, "B1": 0}
    with pytest.raises(power.PowerError, match="does not evaluate"):
        power.parse_state("A1&A2&B1", cell)
    with pytest.raises(power.PowerError, match="does not set every input"):
        power.parse_state("!A1&!A2", cell)
    with pytest.raises(power.PowerError, match="names 'C'"):
        power.parse_state("!A1&!A2&!C", cell)


def test_contention_current_in_ngspice(tmp_path):
    record = json.loads((REPO / "build" / "dynamic" / f"precharge_{power.CORNER}.json").read_text())
    entry = record["cells"]["tumol_nand4b_1"]
    found = power.contention_current("tumol_nand4b_1", entry, power._vdd(power.CORNER),
                                     REPO / "build" / "extracted", tmp_path)
    assert found["level"] == pytest.approx(entry["contention_v"], abs=power.LEVEL_LIMIT)
    assert 1e-6 < found["current"] < 1e-3


def test_contention_level_off_the_record_fails(tmp_path):
    record = json.loads((REPO / "build" / "dynamic" / f"precharge_{power.CORNER}.json").read_text())
    entry = dict(record["cells"]["tumol_nand4b_1"])
    entry["contention_v"] += 0.0011
    with pytest.raises(power.PowerError, match="the precharge record says"):
        power.contention_current("tumol_nand4b_1", entry, power._vdd(power.CORNER), REPO / "build" / "extracted",
                                 tmp_path)


def test_record_without_contention_level_fails(tmp_path):
    entry = {"contention_state": "!A&!B&!C&!D"}
    with pytest.raises(power.PowerError, match="the precharge record has no contention_v"):
        power.contention_current("tumol_nand4b_1", entry, power._vdd(power.CORNER), REPO / "build" / "extracted",
                                 tmp_path)


def test_missing_extracted_cell_fails(tmp_path):
    entry = {"contention_state": "!A&!B&!C&!D", "contention_v": 1.16}
    with pytest.raises(power.PowerError, match="extracted netlist is missing"):
        power.contention_current("tumol_nand4b_1", entry, power._vdd(power.CORNER), tmp_path, tmp_path)


# --------------------------------------------------------------------------
# OpenSTA script
# --------------------------------------------------------------------------

def run_power(tmp_path, **settings):
    environment = dict(os.environ, MODE="static", ODB=str(ODB), SPEF=str(SPEF), VCD=str(CASES / "static.vcd"),
                       OUT=str(tmp_path / "out.rpt"))
    environment.update(settings)
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not installed"
    return subprocess.run([openroad, "-exit", "-no_splash", str(REPO / "block" / "power.tcl")], cwd=REPO,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_power_script_fails_on_a_vcd_without_the_netlist_scope(tmp_path):
    assert ODB.is_file() and SPEF.is_file(), "the routed block is not built and timed"
    done = run_power(tmp_path, VCD=str(CASES / "no_scope.vcd"))
    assert done.returncode != 0
    assert "read_vcd annotated no pin" in done.stdout + done.stderr
    assert not (tmp_path / "out.rpt").exists()


def test_power_script_needs_the_activity_in_dynamic_mode(tmp_path):
    done = run_power(tmp_path, MODE="dynamic", ACTIVITY=str(tmp_path / "none.txt"))
    assert done.returncode != 0
    assert "dynamic-mode activity" in done.stdout + done.stderr and "none.txt is missing" in done.stdout + done.stderr


def test_power_script_refuses_an_unknown_mode(tmp_path):
    done = run_power(tmp_path, MODE="fast")
    assert done.returncode != 0
    assert "unknown mode 'fast'" in done.stdout + done.stderr
