# ==========================================================================
# test_side_check.py    Unit tests of the side-state check
# ==========================================================================

import os
import pathlib
import re
import shutil
from collections import namedtuple

import pytest

from conftest import REPO
from tumol import cells, liberty as reader
from tumol.characterise import decks, side_check, spice

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL = "tumol_oai21a_1"

# ngspice of tumol_oai21a_1, B1 falling, at typ_1p20V_25C: delay and Y rise
# transition in ns of each side state, keyed by (slew ns, load pF), from the
# check's cell_job on the extracted netlist of commit a89d3aa
RECORDED = {
    "!A1&A2": {(0.6408, 0.001): (0.22706, 0.1467), (0.6408, 0.0022): (0.26731, 0.17527),
               (1.263, 0.001): (0.33133, 0.21007), (1.263, 0.0022): (0.38542, 0.2505)},
    "A1&!A2": {(0.6408, 0.001): (0.22798, 0.15512), (0.6408, 0.0022): (0.26815, 0.18222),
               (1.263, 0.001): (0.33296, 0.22185), (1.263, 0.0022): (0.38693, 0.26035)},
    "A1&A2":  {(0.6408, 0.001): (0.2273, 0.14647), (0.6408, 0.0022): (0.26748, 0.1751),
               (1.263, 0.001): (0.33223, 0.20933), (1.263, 0.0022): (0.38615, 0.24983)},
}

# cell_rise and rise_transition of B1 in lib/tumol_typ_1p20V_25C.lib of that
# commit at the same points, rows by slew, columns by load
OLD_TABLES = {
    "cell_rise":       [[0.22727, 0.26743], [0.33215, 0.38608]],
    "rise_transition": [[0.14674, 0.17533], [0.20968, 0.25016]],
}

Arc = namedtuple("Arc", "when output")


def _liberty(tables, pin="B1", cell=CELL):
    """Liberty text of one cell whose Y holds one timing group of tables on the check's points."""
    groups = []
    for name, rows in tables.items():
        values = ", ".join(f"\"{', '.join(f'{value:g}' for value in row)}\"" for row in rows)
        groups.append(f"        {name} (table) {{\n"
                      f"          index_1 (\"{', '.join(f'{slew:g}' for slew in side_check.SLEWS)}\");\n"
                      f"          index_2 (\"{', '.join(f'{load:g}' for load in side_check.LOADS)}\");\n"
                      f"          values ({values});\n"
                      "        }")
    return ("library (case) {\n"
            f"  cell ({cell}) {{\n"
            "    pin (Y) {\n"
            "      timing () {\n"
            f"        related_pin : \"{pin}\";\n" + "\n".join(groups) + "\n"
            "      }\n"
            "    }\n"
            "  }\n"
            "}\n")


def _timing(tables):
    return reader.arc(reader.cells(reader.parse(_liberty(tables)))[CELL], "B1")


def _results(recorded, output="rise"):
    return [(Arc(when, output), {point: {"delay": delay, "transition": transition}
                                 for point, (delay, transition) in points.items()})
            for when, points in recorded.items()]


def _table_of(state):
    """Tables equal to one recorded state."""
    points = RECORDED[state]
    return {name: [[points[(slew, load)][figure] for load in side_check.LOADS] for slew in side_check.SLEWS]
            for name, figure in (("cell_rise", 0), ("rise_transition", 1))}


# --------------------------------------------------------------------------
# Recorded case of the fault
# --------------------------------------------------------------------------

def test_recorded_states_miss_old_table():
    found = side_check.rows(CELL, "typ_1p20V_25C", "B1", "fall", _results(RECORDED), _timing(OLD_TABLES))
    misses = [(row["table"], row["slew"], row["load"], row["state"]) for row in found if not row["within"]]
    assert misses == [("rise_transition", 0.6408, 0.001, "A1&!A2"), ("rise_transition", 1.263, 0.001, "A1&!A2")]
    assert len(found) == 8


def test_recorded_states_pass_table_of_slowest():
    found = side_check.rows(CELL, "typ_1p20V_25C", "B1", "fall", _results(RECORDED), _timing(_table_of("A1&!A2")))
    assert all(row["within"] for row in found)


def test_recorded_arcs_are_the_cells_side_states():
    cell = cells.cell(CELL)
    assert sorted(arc.when for arc in decks.arcs(cell, "B1", "fall")) == sorted(RECORDED)
    assert {arc.output for arc in decks.arcs(cell, "B1", "fall")} == {"rise"}


# --------------------------------------------------------------------------
# Bar
# --------------------------------------------------------------------------

@pytest.mark.parametrize("table, simulated, expected", [
    (1.0499, 1.0, True), (1.0501, 1.0, False), (0.9501, 1.0, True), (0.9499, 1.0, False),
    (0.0119, 0.010, True), (0.0121, 0.010, False), (0.0081, 0.010, True), (0.0079, 0.010, False),
])
def test_bar_just_inside_and_past(table, simulated, expected):
    assert side_check.within(table, simulated) is expected


# --------------------------------------------------------------------------
# Slowest state, figure by figure
# --------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0.3, 0.1, 0.2), (0.1, 0.2, 0.3)])
def test_slowest_state_unequal(values):
    results = [(f"state{index}", {"delay": value}) for index, value in enumerate(values)]
    assert side_check.slowest_state(results, "delay")[0] == f"state{values.index(0.3)}"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_table_takes_its_own_slowest(order):
    # state X is slower by delay, state Y by transition
    states = {"X": (0.30, 0.10), "Y": (0.29, 0.12)}
    recorded = {when: {point: states[when] for point in RECORDED["A1&A2"]} for when in [("X", "Y")[i] for i in order]}
    tables = {"cell_rise": [[0.30] * 2] * 2, "rise_transition": [[0.12] * 2] * 2}
    found = side_check.rows(CELL, "typ_1p20V_25C", "B1", "fall", _results(recorded), _timing(tables))
    assert {row["state"] for row in found if row["table"] == "cell_rise"} == {"X"}
    assert {row["state"] for row in found if row["table"] == "rise_transition"} == {"Y"}
    assert all(row["within"] for row in found)


def test_outputs_both_ways_refused():
    results = _results(RECORDED)
    results[0] = (Arc(results[0][0].when, "fall"), results[0][1])
    with pytest.raises(side_check.CheckError, match="both ways"):
        side_check.rows(CELL, "typ_1p20V_25C", "B1", "fall", results, _timing(OLD_TABLES))


def test_missing_table_refused():
    with pytest.raises(side_check.CheckError, match="rise_transition"):
        side_check.rows(CELL, "typ_1p20V_25C", "B1", "fall", _results(RECORDED),
                        _timing({"cell_rise": OLD_TABLES["cell_rise"]}))


# --------------------------------------------------------------------------
# Pending row
# --------------------------------------------------------------------------

@pytest.mark.parametrize("misses, text, problem", [
    ([], "", None),
    ([{}], f"{side_check.ROW}  reason\n", None),
    ([{}], "other:row  reason\n", "has no row"),
    ([{}], f"# {side_check.ROW}  commented out\n", "has no row"),
    ([], f"{side_check.ROW}  reason\n", "keeps"),
])
def test_pending_row(misses, text, problem):
    found = side_check.pending_problem(misses, text)
    if problem is None:
        assert found is None
    else:
        assert problem in found


# --------------------------------------------------------------------------
# Missing or garbled inputs
# --------------------------------------------------------------------------

@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    root = tmp_path / "root"
    for part in ("signoff/tumol.limits.toml", "signoff/pending", "lib/tumol_typ_1p20V_25C.lib",
                 "lib/tumol_slow_1p08V_125C.lib"):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / part, root / part)
    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f".subckt {CELL} A1 A2 B1 CLK Y VDD VSS\n.ends {CELL}\n")
    return root


def _spoilt_run(folder, deck):
    """Stand-in for spice.run that writes a word in place of each number."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, vectors in re.findall(r"^wrdata (\S+) (.+)$", deck, re.M):
        names = ["time"] + vectors.split()
        (folder / name).write_text(" ".join(names) + "\n" + " ".join(["x"] * len(names)) + "\n")
    return folder


def _main(root):
    return side_check.main([CELL, "--root", str(root), "--jobs", "1"])


def test_missing_pending_fails(root, capsys):
    (root / "signoff" / "pending").unlink()
    assert _main(root) == 1
    assert "pending is missing" in capsys.readouterr().err


def test_missing_liberty_fails(root, capsys):
    (root / "lib" / "tumol_slow_1p08V_125C.lib").unlink()
    assert _main(root) == 1
    assert "no such Liberty file" in capsys.readouterr().err


def test_garbled_liberty_fails(root, capsys):
    path = root / "lib" / "tumol_typ_1p20V_25C.lib"
    path.write_text(path.read_text()[:5000])
    assert _main(root) == 1
    assert "cannot read Liberty" in capsys.readouterr().err


def test_cell_missing_from_liberty_fails(root, capsys):
    path = root / "lib" / "tumol_typ_1p20V_25C.lib"
    path.write_text(path.read_text().replace(f"cell ({CELL})", "cell (tumol_other_1)"))
    assert _main(root) == 1
    assert f"no cell {CELL}" in capsys.readouterr().err


def test_missing_netlist_fails(root, capsys):
    (root / "build" / "extracted" / f"{CELL}.spice").unlink()
    assert _main(root) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_garbled_ngspice_output_fails(root, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", _spoilt_run)
    assert _main(root) == 1
    assert "is not a number" in capsys.readouterr().err
    assert not (root / "build" / "side_check" / "report.txt").exists()
