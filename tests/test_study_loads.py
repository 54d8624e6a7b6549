# ==========================================================================
# test_study_loads.py    Block loads and one DML stage into them
# ==========================================================================

import os
import shutil

import pytest

from conftest import REPO
from tumol import cells, liberty
from tumol.characterise import grid, measure
from tumol.study import StudyError, loads, points

CASES = REPO / "tests" / "cases" / "critical"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TYP = "typ_1p20V_25C"
NANO = 1e-9


@pytest.fixture
def fixture_files(tmp_path):
    """Copies of the critical tests' routed netlist, SPEF and Liberty, with one text replaced."""
    def make(name=None, old=None, new=None):
        copies = {}
        for source in ("block.v", "block.spef", "kit.lib", "tumol.lib"):
            text = (CASES / source).read_text()
            if source == name:
                assert old in text
                text = text.replace(old, new, 1)
            copies[source] = tmp_path / source
            copies[source].write_text(text)
        return copies["block.v"], copies["block.spef"], [copies["kit.lib"], copies["tumol.lib"]]
    return make


# --------------------------------------------------------------------------
# Load table and bins
# --------------------------------------------------------------------------

BLOCK = [1.85, 2.07, 9.49, 18.24, 3.62, 5.45]


@pytest.mark.parametrize("order", [sorted, lambda values: sorted(values, reverse=True)])
def test_table_covers_the_loads_in_either_order(order):
    table = loads.table_loads(order(BLOCK))
    assert table == loads.table_loads(BLOCK)
    assert table[0] < 1.85 and table[-1] > 18.24
    assert len(table) == 8
    ratios = [later / earlier for earlier, later in zip(table, table[1:])]
    assert max(ratios) / min(ratios) < 1.01
    assert loads.bins(order(BLOCK), table) == loads.bins(BLOCK, table)
    assert sum(loads.bins(BLOCK, table)) == len(BLOCK)


def test_table_count_is_limited():
    assert len(loads.table_loads([1.0, 1000.0])) == 8
    assert len(loads.table_loads([5.0, 5.0])) == 2


def test_bins_take_each_end_and_refuse_a_load_just_past_it():
    table = [2.0, 4.0, 8.0]
    assert loads.bins([2.0, 3.9, 4.0, 8.0], table) == [2, 2]
    with pytest.raises(StudyError, match="outside"):
        loads.bins([1.999], table)
    with pytest.raises(StudyError, match="outside"):
        loads.bins([8.001], table)


@pytest.mark.parametrize("values", [[], [2.0, 0.0], [2.0, float("nan")]])
def test_table_refuses_no_load_or_a_load_that_is_not_positive(values):
    with pytest.raises(StudyError):
        loads.table_loads(values)


def test_bins_refuse_a_falling_table():
    with pytest.raises(StudyError, match="does not rise"):
        loads.bins([3.0], [4.0, 2.0])


# --------------------------------------------------------------------------
# Loads of a routed netlist
# --------------------------------------------------------------------------

def test_dml_output_load_is_wire_and_pins(fixture_files):
    # dml_y: 0.4 + 0.5 fF of wire and the 2.3 fF A pin of sg13g2_nand2_1
    records = loads.net_loads(*fixture_files())
    assert len(records) == 1
    record = records[0]
    assert (record["instance"], record["net"]) == ("u_dml", "dml_y")
    assert record["sinks"] == [("g_nand", "A", "sg13g2_nand2_1", pytest.approx(2.3))]
    assert record["wire_ff"] == pytest.approx(0.9)
    assert record["load_ff"] == pytest.approx(3.2)
    assert record["total_holds_pins"] is False


def test_total_that_holds_the_pins_is_not_counted_twice(fixture_files):
    records = loads.net_loads(*fixture_files("block.spef", "*D_NET *5 0.0009", "*D_NET *5 0.0032"))
    assert records[0]["total_holds_pins"] is True
    assert records[0]["load_ff"] == pytest.approx(3.2)


def test_total_that_matches_neither_fails(fixture_files):
    with pytest.raises(StudyError, match="totals 2.0000 fF"):
        loads.net_loads(*fixture_files("block.spef", "*D_NET *5 0.0009", "*D_NET *5 0.0020"))


def test_garbled_spef_line_fails(fixture_files):
    with pytest.raises(StudyError, match=r"block\.spef:\d+: 'zero' is not a number"):
        loads.net_loads(*fixture_files("block.spef", "2 *15:A 0.0005", "2 *15:A zero"))


def test_missing_net_fails(fixture_files):
    with pytest.raises(StudyError, match="no D_NET for dml_y"):
        loads.net_loads(*fixture_files("block.spef", "*5 dml_y", "*5 dml_z"))


def test_missing_liberty_pin_fails(fixture_files):
    pin = "    pin (A) {\n      direction : input;\n      capacitance : 0.0023;\n    }\n"
    with pytest.raises(StudyError, match="sg13g2_nand2_1 has no pin A"):
        loads.net_loads(*fixture_files("kit.lib", pin, ""))


def test_liberty_pin_without_capacitance_fails(fixture_files):
    with pytest.raises(StudyError, match="pin A of sg13g2_nand2_1 has no capacitance"):
        loads.net_loads(*fixture_files("kit.lib", "      capacitance : 0.0023;\n", ""))


def test_missing_netlist_fails(fixture_files):
    netlist, spef, libraries = fixture_files()
    netlist.unlink()
    with pytest.raises(StudyError, match=r"block\.v: missing"):
        loads.net_loads(netlist, spef, libraries)


def _record(load):
    timed = dict.fromkeys(("rise min", "rise max", "fall min", "fall max", "greatest"), load)
    return {"instance": "u", "output": "Y", "wire_ff": 1.0, "load_ff": load, "timed_ff": timed}


@pytest.mark.parametrize("load, printed, passes", [
    (3.2, 3.49, True), (3.2, 3.51, False), (3.2, 2.91, True), (3.2, 2.89, False),
    (20.0, 20.6, True), (20.0, 20.7, False), (20.0, 19.45, True), (20.0, 19.35, False),
])
def test_report_cap_beyond_three_percent_and_a_third_of_a_femtofarad_fails(load, printed, passes):
    found = {"u/Y": [("dynamic_evaluate.rpt evaluate", "rise max", printed)]}
    if passes:
        assert loads.check_reports([_record(load)], found)[0]["report_ff"] == [printed]
    else:
        with pytest.raises(StudyError, match="u/Y has a Cap"):
            loads.check_reports([_record(load)], found)


def test_report_pin_missing_from_the_netlist_fails():
    with pytest.raises(StudyError, match="netlist lacks: v/Y"):
        loads.check_reports([_record(3.0)], {"v/Y": [("report", "rise max", 3.0)]})


@pytest.mark.block
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_block_loads_of_the_routed_block(corner, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    found = loads.block_loads(corner, REPO)
    assert len(found) == 22
    assert all(record["load_ff"] > 0 for record in found)
    assert not any(record["total_holds_pins"] for record in found)


# --------------------------------------------------------------------------
# Release measurement
# --------------------------------------------------------------------------

TIMES = [index * 0.01 * NANO for index in range(301)]


def _release(start, end, tau_ns=0.3, vdd=1.2):
    """Type A release: A falls over 0.02 to 0.22 ns, Y rises from start towards end."""
    source = [vdd if time <= 0.02 * NANO else 0.0 if time >= 0.22 * NANO
              else vdd * (0.22 * NANO - time) / (0.2 * NANO) for time in TIMES]
    target = [start if time <= 0.02 * NANO else end + (start - end) * 2.718281828 ** (-(time - 0.02 * NANO)
              / (tau_ns * NANO)) for time in TIMES]
    return loads.measure_release(cells.cell("tumol_nand4a_1"), vdd, TIMES, source, target, "fall")


def test_release_from_below_half_is_timed():
    result = _release(0.1, 1.2)
    assert result["crossing"] and result["delay"] > 0
    assert result["precharged"] > result["delay"]


def test_release_from_past_half_is_flagged_with_zero_delay():
    result = _release(0.8, 1.2)
    assert (result["crossing"], result["delay"]) == (False, 0.0)
    assert result["precharged"] > 0


def test_release_within_the_band_is_already_precharged():
    assert _release(1.1, 1.2)["precharged"] == 0.0


def test_release_that_never_reaches_the_band_fails():
    with pytest.raises(measure.MeasureError, match="not within 10 %"):
        _release(0.1, 1.0)


# --------------------------------------------------------------------------
# Stage in ngspice
# --------------------------------------------------------------------------

@pytest.fixture
def point_root(tmp_path, monkeypatch):
    """Project root whose kit point holds the library's extracted netlists; missing ones fail."""
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    (tmp_path / "signoff").mkdir()
    shutil.copy(REPO / "signoff" / "tumol.limits.toml", tmp_path / "signoff")
    target = points.folder(points.KIT_POINT, tmp_path) / "build" / "extracted"
    target.mkdir(parents=True)
    for name in cells.ORDER_ONE:
        shutil.copy(REPO / "build" / "extracted" / f"{name}.spice", target)
    return tmp_path


@pytest.mark.ngspice
@pytest.mark.parametrize("cell, pin", [("tumol_nor4a_1", "A"), ("tumol_nand4b_1", "D")])
def test_evaluate_delay_matches_the_library(point_root, cell, pin):
    # Type A evaluates with Y falling, Type B with Y rising
    load = grid.KIT_LOADS[1]
    assert loads.SLEW_NS in grid.SLEWS
    view = liberty.cells(liberty.read(REPO / "lib" / f"tumol_{TYP}.lib"))[cell]
    arc = liberty.arc(view, pin)
    edge = "fall" if cells.cell(cell).kind == "A" else "rise"
    other = "rise" if edge == "fall" else "fall"
    expected = liberty.Table(arc.one(f"cell_{edge}")).at(loads.SLEW_NS, load)
    assert abs(liberty.Table(arc.one(f"cell_{other}")).at(loads.SLEW_NS, load) / expected - 1) > 0.1

    result = loads.stage(points.KIT_POINT, TYP, cell, [load * 1000], point_root / "run", point_root)
    assert result["evaluate_edge"] == edge
    assert result["pins"][pin]["evaluate_ns"][0] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("text, message", [
    (None, "no extracted netlist of tumol_nor4a_1"),
    ("* nothing here\n", "holds no .subckt tumol_nor4a_1"),
    (".subckt tumol_nor4a_1 A B C D Y CLK VDD VSS\n.ends\n", "has ports A B C D Y CLK VDD VSS"),
])
def test_stage_without_a_good_netlist_fails(tmp_path, text, message):
    (tmp_path / "signoff").mkdir()
    shutil.copy(REPO / "signoff" / "tumol.limits.toml", tmp_path / "signoff")
    if text is not None:
        target = points.folder(points.KIT_POINT, tmp_path) / "build" / "extracted"
        target.mkdir(parents=True)
        (target / "tumol_nor4a_1.spice").write_text(text)
    with pytest.raises(StudyError, match=message):
        loads.stage(points.KIT_POINT, TYP, "tumol_nor4a_1", [5.0], tmp_path / "run", tmp_path)


def test_stage_refuses_a_falling_table(point_root):
    with pytest.raises(StudyError, match="not a rising list"):
        loads.stage(points.KIT_POINT, TYP, "tumol_nor4a_1", [5.0, 2.0], point_root / "run", point_root)


@pytest.mark.parametrize("text, message", [(None, "ngspice wrote no output"), ("time v(rise)\n0 zero\n",
                                                                                "'zero' is not a number")])
def test_missing_or_garbled_wave_file_fails(point_root, monkeypatch, text, message):
    def fake_run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        if text is not None:
            (folder / loads.wave_name("A")).write_text(text)
        return folder
    monkeypatch.setattr(loads.spice, "run", fake_run)
    with pytest.raises(StudyError, match=rf"stage_a\.txt.*{message}"):
        loads.stage(points.KIT_POINT, TYP, "tumol_nor4a_1", [5.0], point_root / "run", point_root)
