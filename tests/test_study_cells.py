# ==========================================================================
# test_study_cells.py    Unit tests of the study's per-cell figures
# ==========================================================================

import math
import os
import re
import shutil

import pytest

from conftest import REPO
from tumol import cells
from tumol.characterise import spice
from tumol.study import StudyError, cellbench, points

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 1.2
CORNER = spice.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
SLOW = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)
CELL = "tumol_nand4a_1"
EVERY_INPUT_HIGH = "A&B&C&D"

# Agreement of the contention level with the forced-Y balance
TOLERANCE_V = 5e-3


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)


def point_root(root, point=points.KIT_POINT, names=None):
    """A root laid out like a point folder, holding the library's extracted netlists."""
    source = REPO / "build" / "extracted"
    target = points.folder(point, root) / "build" / "extracted"
    target.mkdir(parents=True, exist_ok=True)
    for name in names or cells.ORDER_ONE:
        path = source / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path}: no extracted netlist, run make first")
        shutil.copy(path, target / path.name)
    return root


# --------------------------------------------------------------------------
# Guard band
# --------------------------------------------------------------------------

EDGES = [
    (0.35, 1e-6, True), (0.35, -1e-6, False), (0.35, 0.0, True),
    (0.65, -1e-6, True), (0.65, 1e-6, False), (0.65, 0.0, True),
]


@pytest.mark.parametrize("vdd", [VDD, SLOW.vdd])
@pytest.mark.parametrize("share, offset, inside", EDGES)
def test_band_edges(vdd, share, offset, inside):
    assert cellbench.in_band(share * vdd + offset, vdd) is inside


def test_band_middle_and_rails():
    assert cellbench.in_band(0.6, VDD)
    assert not cellbench.in_band(0.0, VDD)
    assert not cellbench.in_band(VDD, VDD)


@pytest.mark.parametrize("volts, vdd", [(math.nan, VDD), (None, VDD), (0.6, 0.0), (0.6, math.inf)])
def test_band_refuses_what_is_not_a_level(volts, vdd):
    with pytest.raises(StudyError):
        cellbench.in_band(volts, vdd)


@pytest.mark.parametrize("order", [("tumol_nand4a_1", "tumol_nor4a_1"), ("tumol_nor4a_1", "tumol_nand4a_1")])
def test_band_problems_pick_the_cell_inside(order):
    record = {"tumol_nand4a_1": {"A&B&C&D": 0.43, "A&B&C&!D": 0.41},
              "tumol_nor4a_1": {"A&!B&!C&!D": 0.04}}
    levels = {name: record[name] for name in order}
    assert cellbench.band_problems(levels, VDD) == [("tumol_nand4a_1", "A&B&C&D", 0.43)]


@pytest.mark.parametrize("order", [("tumol_aoi21b_1", "tumol_oai21b_1"), ("tumol_oai21b_1", "tumol_aoi21b_1")])
def test_band_problems_at_the_high_edge_in_both_orders(order):
    record = {"tumol_aoi21b_1": {"A1&A2&!B1": 0.77}, "tumol_oai21b_1": {"A1&!A2&B1": 0.79}}
    levels = {name: record[name] for name in order}
    assert cellbench.band_problems(levels, VDD) == [("tumol_aoi21b_1", "A1&A2&!B1", 0.77)]


@pytest.mark.parametrize("levels", [{}, {"tumol_nand4a_1": {}}, {"tumol_nand4a_1": {"A&B&C&D": math.nan}}])
def test_band_problems_refuse_an_empty_or_garbled_record(levels):
    with pytest.raises(StudyError):
        cellbench.band_problems(levels, VDD)


# --------------------------------------------------------------------------
# Equal currents
# --------------------------------------------------------------------------

VOLTS = [index * 0.01 for index in range(121)]


@pytest.mark.parametrize("strength, expected", [(2.0, 0.8), (0.5, 0.4)])
def test_equal_point_of_straight_lines(strength, expected):
    pull_up = [strength * (VDD - volts) for volts in VOLTS]
    pull_down = list(VOLTS)
    level = cellbench.equal_point(VOLTS, pull_up, pull_down)
    assert level == pytest.approx(expected, abs=1e-9)


def test_swapped_curves_refused():
    pull_up = [2.0 * (VDD - volts) for volts in VOLTS]
    with pytest.raises(StudyError, match="does not exceed"):
        cellbench.equal_point(VOLTS, list(VOLTS), pull_up)


def test_curves_that_never_meet_refused():
    with pytest.raises(StudyError, match="is not below"):
        cellbench.equal_point(VOLTS, [1.0] * len(VOLTS), [0.5] * len(VOLTS))


def test_curves_that_meet_three_times_refused():
    excess = [math.cos(3 * math.pi * volts / VDD) for volts in VOLTS]
    with pytest.raises(StudyError, match="at 3 places"):
        cellbench.equal_point(VOLTS, [1.0 + value for value in excess], [1.0] * len(VOLTS))


def test_curves_of_unequal_length_refused():
    with pytest.raises(StudyError, match="do not match"):
        cellbench.equal_point(VOLTS, VOLTS[1:], VOLTS)


def test_state_that_does_not_evaluate_refused():
    with pytest.raises(StudyError, match="precharge level"):
        cellbench.state_of(cells.cell(CELL), "!A&B&C&D")


def test_state_of_unknown_pins_refused():
    with pytest.raises(StudyError, match="not a state"):
        cellbench.state_of(cells.cell(CELL), "A1&A2&B1")


# --------------------------------------------------------------------------
# Missing and garbled inputs
# --------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, kit):
    with pytest.raises(StudyError, match=f"no extracted netlist of {CELL}"):
        cellbench.contention(points.KIT_POINT, CORNER, CELL, tmp_path / "run", tmp_path)
    with pytest.raises(StudyError, match=f"no extracted netlist of {CELL}"):
        cellbench.balance(points.KIT_POINT, CORNER, CELL, EVERY_INPUT_HIGH, tmp_path / "run", tmp_path)


def test_missing_kit_netlist_fails(tmp_path, kit):
    root = point_root(tmp_path)
    with pytest.raises(StudyError, match="sg13g2_a21oi_1.spice: no extracted netlist"):
        cellbench.versus_kit(points.KIT_POINT, CORNER, tmp_path / "run", root)


def test_netlist_without_its_subcircuit_fails(tmp_path, kit):
    root = point_root(tmp_path, names=[CELL])
    path = points.folder(points.KIT_POINT, root) / "build" / "extracted" / f"{CELL}.spice"
    path.write_text("* garbled\nX0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u\n")
    with pytest.raises(StudyError, match=f"{CELL}.spice: holds no .subckt"):
        cellbench.contention(points.KIT_POINT, CORNER, CELL, tmp_path / "run", root)


def test_unknown_corner_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(REPO / spice.LIMITS, tmp_path / spice.LIMITS)
    with pytest.raises(StudyError, match="no corner nokit_1p20V_25C"):
        cellbench.contention(points.KIT_POINT, "nokit_1p20V_25C", CELL, tmp_path / "run", tmp_path)


def fake_run(files):
    """ngspice stand-in that writes the given files into the run folder."""
    def run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (folder / name).write_text(text)
        return folder
    return run


GARBLED = [("nan", "v(y)\nnan\n", "is nan"), ("word", "v(y)\n0.2x\n", "is not a number"),
           ("empty", "", "no data")]


@pytest.mark.parametrize("kind, text, message", GARBLED)
def test_garbled_contention_wave_fails(tmp_path, kit, monkeypatch, kind, text, message):
    root = point_root(tmp_path, names=[CELL])
    monkeypatch.setattr(spice, "run", fake_run({"state0.txt": text}))
    with pytest.raises(StudyError, match=f"state0.txt.*{message}"):
        cellbench.contention(points.KIT_POINT, CORNER, CELL, tmp_path / "run", root)


def test_missing_contention_wave_fails(tmp_path, kit, monkeypatch):
    root = point_root(tmp_path, names=[CELL])
    monkeypatch.setattr(spice, "run", fake_run({}))
    with pytest.raises(StudyError, match="state0.txt: ngspice wrote no output"):
        cellbench.contention(points.KIT_POINT, CORNER, CELL, tmp_path / "run", root)


@pytest.mark.parametrize("text, message", [
    ("v-sweep v(y) i(vvdd)\n0 0 -1e-5\n1.2 1.2 0\n", "no column i\\(vvss\\)"),
    ("v-sweep v(y) i(vvdd) i(vvss)\n0 0 -1e-5 0\n1.2 1.2 nan 1e-5\n", "is nan"),
    ("v-sweep v(y) i(vvdd) i(vvss)\n0 0 -1e-5 0\n0.6 0.6 0 1e-5\n", "not 0 to 1.2 V"),
])
def test_garbled_balance_wave_fails(tmp_path, kit, monkeypatch, text, message):
    root = point_root(tmp_path, names=[CELL])
    monkeypatch.setattr(spice, "run", fake_run({"balance.txt": text}))
    with pytest.raises(StudyError, match=f"balance.txt.*{message}"):
        cellbench.balance(points.KIT_POINT, CORNER, CELL, EVERY_INPUT_HIGH, tmp_path / "run", root)


def test_garbled_bench_wave_fails(tmp_path, kit, monkeypatch):
    root = point_root(tmp_path)
    (root / "build" / "extracted").mkdir(parents=True)
    for name in cellbench.bench.KIT_COMPARED + list(cellbench.BENCH_KIT_CELLS):
        shutil.copy(REPO / "build" / "extracted" / f"{name}.spice", root / "build" / "extracted")
    monkeypatch.setattr(spice, "run", fake_run({"tumol_aoi21a_1.txt": "time v(x)\n0 1.2x\n"}))
    with pytest.raises(StudyError, match="tumol_aoi21a_1.txt.*is not a number"):
        cellbench.versus_kit(points.KIT_POINT, CORNER, tmp_path / "run", root)


# --------------------------------------------------------------------------
# Points
# --------------------------------------------------------------------------

@pytest.mark.parametrize("nmos, pmos", [(140, 150), (150, 140), (750, 1120), (740, 1130)])
def test_width_past_either_end_refused(nmos, pmos):
    with pytest.raises(StudyError, match="lies outside"):
        points.Point(nmos, pmos)


def test_grid_runs_from_the_least_width_to_the_kit():
    found = points.grid()
    assert found[0] == points.Point(150, 150)
    assert found[-1] == points.Point(cells.EVAL_NMOS, cells.EVAL_PMOS) == points.KIT_POINT
    assert len(found) == points.STEPS + 1


def devices(text):
    """{device: (model, width in um)} of a schematic."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[5], re.search(r"\bw=([0-9.]+)u", line).group(1))
    return found


@pytest.mark.parametrize("name", cells.ORDER_ONE)
def test_rewrite_resizes_the_evaluation_devices_only(name):
    description = cells.cell(name)
    before = devices((REPO / "cells" / f"{name}.spice").read_text())
    evaluation = "sg13_lv_nmos" if description.kind == "A" else "sg13_lv_pmos"
    width = 440 if description.kind == "A" else 640
    after = devices(points.rewrite((REPO / "cells" / f"{name}.spice").read_text(), name, width))
    assert after.keys() == before.keys()
    precharge = "XPC" if description.kind == "A" else "XNC"
    assert after[precharge] == (description.precharge_model, "0.15")
    for device, (model, value) in after.items():
        assert value == (f"{width / 1000:g}" if model == evaluation else "0.15"), device


def test_schematic_without_an_evaluation_device_refused():
    text = (REPO / "cells" / f"{CELL}.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if "sg13_lv_nmos" not in line)
    with pytest.raises(StudyError, match="no sg13_lv_nmos device to resize"):
        points.rewrite(text, CELL, 440)


# --------------------------------------------------------------------------
# With ngspice
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit_point(tmp_path_factory):
    return point_root(tmp_path_factory.mktemp("kit_point"))


@pytest.fixture(scope="module")
def held(kit_point):
    """Contention level and balance of tumol_nand4a_1 with every input high at typ."""
    os.environ.setdefault("PDK_ROOT", PDK_ROOT)
    level = cellbench.contention(points.KIT_POINT, CORNER, CELL, kit_point / "contention", kit_point)
    found = cellbench.balance(points.KIT_POINT, CORNER, CELL, EVERY_INPUT_HIGH, kit_point / "balance", kit_point)
    return level[EVERY_INPUT_HIGH], found


@pytest.mark.ngspice
def test_contention_level_matches_the_balance(held):
    level, found = held
    assert abs(level - found.level) <= TOLERANCE_V


@pytest.mark.ngspice
def test_swapped_networks_would_be_caught(held):
    level, found = held

    # The two networks really fight at the level
    index = min(range(len(found.volts)), key=lambda place: abs(found.volts[place] - level))
    assert found.pull_up[index] > 1e-6 and found.pull_down[index] > 1e-6

    # Supplies read the other way round are refused, and the level read from
    # the other rail misses by far more than the tolerance
    with pytest.raises(StudyError, match="does not exceed"):
        cellbench.equal_point(found.volts, found.pull_down, found.pull_up)
    assert abs((VDD - found.level) - level) > 100 * TOLERANCE_V


@pytest.mark.ngspice
def test_garbled_netlist_fails_in_ngspice(tmp_path, kit):
    root = point_root(tmp_path, names=[CELL])
    path = points.folder(points.KIT_POINT, root) / "build" / "extracted" / f"{CELL}.spice"
    text, count = re.subn(r"(?m)^(X\S+ \S+ \S+) .*$", r"\1", path.read_text(), count=1)
    assert count == 1
    path.write_text(text)
    with pytest.raises(StudyError, match=f"{CELL}.spice.*ngspice failed"):
        cellbench.contention(points.KIT_POINT, CORNER, CELL, tmp_path / "run", root)
