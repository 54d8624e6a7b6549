# ==========================================================================
# test_study_chains.py    Unit tests of the study's 20-stage chains
# ==========================================================================

import dataclasses
import os
import shutil

import pytest

from conftest import REPO
from test_chain20 import FALL_NS, STEP_NS, Run, write_run
from tumol.bench import chain20
from tumol.characterise import spice
from tumol.study import StudyError, chains, points

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 1.2
CORNER = spice.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
NANO = 1e-9

# Pin on the chain and side levels of each pairing, Type A then Type B
EXPECTED = {
    "nor4_nand4": ("A", ("tumol_nor4a_1", "tumol_nand4b_1"), ("sg13g2_nor4_1", "sg13g2_nand4_1"),
                   ({"B": 0, "C": 0, "D": 0}, {"B": 1, "C": 1, "D": 1})),
    "aoi21": ("A1", ("tumol_aoi21a_1", "tumol_aoi21b_1"), ("sg13g2_a21oi_1", "sg13g2_a21oi_1"),
              ({"A2": 1, "B1": 0}, {"A2": 1, "B1": 0})),
    "oai21": ("A1", ("tumol_oai21a_1", "tumol_oai21b_1"), ("sg13g2_o21ai_1", "sg13g2_o21ai_1"),
              ({"A2": 0, "B1": 1}, {"A2": 0, "B1": 1})),
}

SUPPLY = {"static": "vdd_static", "dynamic": "vdd_dynamic", "kit": "vdd_kit"}


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit root holding only the folder that the model lines name."""
    root = tmp_path / "pdk"
    (root / spice.KIT / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def stub(folder, cell, order=None):
    """Netlist holding only a cell's .subckt line."""
    order = order or chain20.default_ports(cell)
    path = folder / f"{cell}.spice"
    path.write_text(f"* {cell}\n.subckt {cell} {' '.join(order)}\n.ends {cell}\n")
    return path


def stubs(folder, pairing, circuits=chains.WITH_KIT, orders=None):
    folder.mkdir(parents=True, exist_ok=True)
    orders = orders or {}
    return {cell: stub(folder, cell, orders.get(cell)) for cell in chains.cells_of(pairing, circuits)}


def instances(text, netlists):
    """(name, model, {port: net}) of every instance, read by the netlists' port order."""
    order = {cell: chains.ports(path, cell) for cell, path in netlists.items()}
    found = []
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            model = words[-1]
            assert len(words) - 2 == len(order[model]), line
            found.append((words[0][1:], model, dict(zip(order[model], words[1:-1]))))
    return found


# --------------------------------------------------------------------------
# Decks of the three pairings
# --------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(EXPECTED))
def test_deck_of_each_pairing(tmp_path, kit, name):
    pin, dml, kit_cells, sides = EXPECTED[name]
    netlists = stubs(tmp_path / "netlists", name)
    text = chains.deck(name, CORNER, netlists)
    found = instances(text, netlists)

    for circuit in chain20.CIRCUITS:
        supply = SUPPLY[circuit]
        cells = [entry for entry in found if entry[0].startswith(f"{circuit}_")]
        assert len(cells) == 20 + 2 * 19 + 3
        assert {entry[0] for entry in cells} >= {f"{circuit}_{stage}" for stage in range(1, 21)}
        for entry_name, model, nets in cells:
            stage = int(entry_name.split("_")[1])
            kind = 0 if stage % 2 else 1
            assert model == (kit_cells if circuit == "kit" else dml)[kind], entry_name
            assert nets[pin] == f"{circuit}_{stage - 1}"
            for side, level in sides[kind].items():
                assert nets[side] == (supply if level else "0"), (entry_name, side)
            assert nets["VDD"] == supply and nets["VSS"] == "0"
            if circuit == "static":
                assert nets["CLK"] == (supply if kind == 0 else "0")
            if circuit == "dynamic":
                assert nets["CLK"] == ("clk_a" if kind == 0 else "clk_b")

        # Fanout: one cell on the input, three on every stage output
        for stage in range(21):
            node = f"{circuit}_{stage}"
            readers = [entry for entry in found if node in entry[2].values() and entry[2].get("Y") != node
                       and entry[2].get("X") != node]
            assert len(readers) == (1 if stage == 0 else 3), node
            assert all(entry[2][pin] == node for entry in readers)


@pytest.mark.parametrize("name", list(EXPECTED))
def test_header_of_each_pairing(tmp_path, kit, name):
    netlists = stubs(tmp_path / "netlists", name)
    lines = chains.deck(name, CORNER, netlists).splitlines()
    assert lines[0].startswith("* ")
    assert lines[1].startswith(".lib ") and lines[1].endswith(" mos_tt")
    for path in netlists.values():
        assert lines.count(f".include \"{path.resolve()}\"") == 1
    assert ".temp 25" in lines and ".param vdd=1.2" in lines
    assert len(netlists) == (5 if name == "nor4_nand4" else 4)


def test_reference_deck_is_the_bench_deck(tmp_path, kit):
    netlists = stubs(tmp_path / "netlists", "nor4_nand4")
    study = chains.deck("nor4_nand4", CORNER, netlists).split("\n\n", 1)[1]
    bench = (REPO / "benches" / "chain20.sp").read_text().split("\n\n", 1)[1]
    assert study == bench


def test_kit_chain_alone(tmp_path, kit):
    netlists = stubs(tmp_path / "netlists", "aoi21", chains.KIT_ONLY)
    assert set(netlists) == {"sg13g2_a21oi_1", "sg13g2_buf_1"}
    text = chains.deck("aoi21", CORNER, netlists, chains.KIT_ONLY)
    assert "tumol_" not in text and "clk_a" not in text and "vstatic" not in text
    assert len(instances(text, netlists)) == 1 + 61


def test_deck_follows_the_netlist_port_order(tmp_path, kit):
    order = {"sg13g2_a21oi_1": ("A1", "A2", "B1", "VDD", "VSS", "Y")}
    netlists = stubs(tmp_path / "netlists", "aoi21", orders=order)
    text = chains.deck("aoi21", CORNER, netlists)
    assert "xkit_2 kit_1 vdd_kit 0 vdd_kit 0 kit_2 sg13g2_a21oi_1" in text.splitlines()


def test_netlist_with_other_ports_is_refused(tmp_path, kit):
    order = {"sg13g2_o21ai_1": ("Y", "A1", "A2", "B2", "VDD", "VSS")}
    netlists = stubs(tmp_path / "netlists", "oai21", orders=order)
    with pytest.raises(StudyError, match="sg13g2_o21ai_1.spice: sg13g2_o21ai_1 has ports"):
        chains.deck("oai21", CORNER, netlists)


def test_netlist_without_the_cell_is_refused(tmp_path, kit):
    netlists = stubs(tmp_path / "netlists", "aoi21")
    netlists["tumol_aoi21b_1"].write_text(".subckt tumol_aoi21a_1 A1 A2 B1 CLK Y VDD VSS\n.ends\n")
    with pytest.raises(StudyError, match="tumol_aoi21b_1.spice: holds no .subckt tumol_aoi21b_1"):
        chains.deck("aoi21", CORNER, netlists)


def test_deck_without_a_netlist_is_refused(tmp_path, kit):
    netlists = stubs(tmp_path / "netlists", "nor4_nand4")
    del netlists["sg13g2_buf_1"]
    with pytest.raises(StudyError, match="no netlist of sg13g2_buf_1"):
        chains.deck("nor4_nand4", CORNER, netlists)


def test_kit_netlists_give_the_assumed_port_order():
    for cell in ("sg13g2_nor4_1", "sg13g2_nand4_1", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "sg13g2_buf_1"):
        path = REPO / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path}: no extracted netlist, run make first")
        assert chains.checked_ports(path, cell) == chain20.default_ports(cell)


# --------------------------------------------------------------------------
# Side levels
# --------------------------------------------------------------------------

def _changed(name, kind, pin, level):
    pairing = chains.PAIRINGS[name]
    field = "sides_a" if kind == "A" else "sides_b"
    sides = tuple((side, level if side == pin else value) for side, value in getattr(pairing, field))
    return dataclasses.replace(pairing, **{field: sides})


# Each is illegal in precharge: Y of a Type A stage low, or of a Type B stage high
ILLEGAL = [
    ("nor4_nand4", "A", "C", 1), ("nor4_nand4", "B", "D", 0),
    ("aoi21", "A", "B1", 1), ("aoi21", "B", "A2", 0),
    ("oai21", "A", "A2", 1), ("oai21", "B", "B1", 0),
]


@pytest.mark.parametrize("name, kind, pin, level", ILLEGAL)
def test_side_level_illegal_in_precharge_is_refused(tmp_path, kit, name, kind, pin, level):
    pairing = _changed(name, kind, pin, level)
    netlists = stubs(tmp_path / "netlists", pairing)
    with pytest.raises(StudyError, match="leaves its legal space"):
        chains.deck(pairing, CORNER, netlists)


@pytest.mark.parametrize("name", list(EXPECTED))
def test_pairings_pass_their_check(name):
    assert chain20.check(chains.PAIRINGS[name]) is chains.PAIRINGS[name]


def test_side_pins_must_be_the_other_inputs(tmp_path, kit):
    pairing = dataclasses.replace(chains.PAIRINGS["aoi21"], sides_b=(("A2", 1),))
    netlists = stubs(tmp_path / "netlists", pairing)
    with pytest.raises(StudyError, match="are not the inputs"):
        chains.deck(pairing, CORNER, netlists)


def test_unknown_pairing_is_refused():
    with pytest.raises(StudyError, match="no pairing nand2"):
        chains.pairing_of("nand2")


# --------------------------------------------------------------------------
# Figures of a synthetic run
# --------------------------------------------------------------------------

def _late(changes):
    """Delay the precharge move of each (stage, extra ns)."""
    def change(columns):
        begin = int(round(FALL_NS / STEP_NS))
        for stage, extra in changes:
            name = f"v(dynamic_{stage})"
            shift = int(round(extra / STEP_NS))
            values = columns[name]
            columns[name] = values[:begin] + [values[begin]] * shift + values[begin:len(values) - shift]
    return change


def _precharged(run, stage, extra):
    """CLK to a stage within 10 % of its rail, ramps passing that 0.04 ns after 50 %."""
    return stage / chain20.STAGES * (run.precharge_ns - 0.04) + extra + 0.04


@pytest.mark.parametrize("changes, stage", [(((7, 1.2), (12, 0.8)), 7), (((7, 0.8), (12, 1.2)), 12)])
def test_inner_stage_that_precharges_last(tmp_path, changes, stage):
    run = Run()
    found = chains.measured(write_run(tmp_path, run, _late(changes)), VDD)
    assert found["precharge_latest_stage"] == stage
    extra = dict(changes)[stage]
    assert found["precharge_ns"] == pytest.approx(_precharged(run, stage, extra), abs=0.011)
    assert len(found["precharge_stages_ns"]) == 20
    assert max(found["precharge_stages_ns"]) == found["precharge_ns"]
    assert found["precharge_stages_ns"][stage - 1] == found["precharge_ns"]
    other = [entry for entry in changes if entry[0] != stage][0]
    assert found["precharge_stages_ns"][other[0] - 1] == pytest.approx(_precharged(run, *other), abs=0.011)


def test_synthetic_figures_are_the_bench_figures(tmp_path, monkeypatch, capsys):
    folder = write_run(tmp_path)
    found = chains.measured(folder, VDD)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", f"{VDD}")
    assert chain20.main(["post"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert list(printed) == list(chain20.FIGURES)
    for name, value in printed.items():
        assert found[name] == pytest.approx(float(value), rel=1e-5), name


def test_missing_vector_fails(tmp_path):
    folder = write_run(tmp_path, change=lambda columns: columns.pop("v(dynamic_13)"))
    with pytest.raises(StudyError, match=r"chain20_waves.txt: no column v\(dynamic_13\)"):
        chains.measured(folder, VDD)


def test_garbled_wave_file_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / chain20.WAVES
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="chain20_waves.txt:41: 'x"):
        chains.measured(folder, VDD)


def test_run_without_the_kit_chain(tmp_path):
    folder = write_run(tmp_path)
    found = chains.measured(folder, VDD, chains.WITHOUT_KIT)
    assert not any(name.startswith("kit_") for name in found)
    assert "static_energy_ratio" not in found and "evaluate_speedup" not in found
    assert found["static_delay_ns"] == pytest.approx(6.0, rel=1e-3)


@pytest.mark.parametrize("static, kit, ratio", [(100.0, 200.0, 0.5), (200.0, 100.0, 2.0)])
def test_kit_figures_complete_a_run(static, kit, ratio):
    found = {"static_energy_fj": static, "evaluate_delay_ns": 1.0}
    merged = chains.with_kit(found, {"kit_static_delay_ns": 3.0, "kit_static_energy_fj": kit})
    assert merged["static_energy_ratio"] == pytest.approx(ratio)
    assert merged["evaluate_speedup"] == pytest.approx(3.0)
    assert merged["kit_static_energy_fj"] == kit


def test_kit_figures_missing_fail():
    with pytest.raises(StudyError, match="no kit_static_delay_ns"):
        chains.with_kit({"static_energy_fj": 1.0, "evaluate_delay_ns": 1.0}, {"kit_static_energy_fj": 1.0})


# --------------------------------------------------------------------------
# Runs that cannot give figures
# --------------------------------------------------------------------------

def test_missing_netlist_names_the_file(tmp_path, kit):
    with pytest.raises(StudyError, match=r"n0440_p0640/build/extracted/tumol_oai21a_1.spice: no extracted"):
        chains.run("oai21", points.parse("n0440_p0640"), CORNER, tmp_path / "run", tmp_path)


def test_missing_kit_netlist_names_the_file(tmp_path, kit):
    with pytest.raises(StudyError, match=r"build/extracted/sg13g2_a21oi_1.spice: no extracted"):
        chains.kit_run("aoi21", CORNER, tmp_path / "run", tmp_path)


def _kit_root(root):
    folder = root / "build" / "extracted"
    folder.mkdir(parents=True)
    for cell in chains.cells_of("aoi21", chains.KIT_ONLY):
        stub(folder, cell)
    return root


def test_failed_ngspice_names_the_deck(tmp_path, kit, monkeypatch):
    def failed(folder, deck, timeout=None):
        raise spice.SpiceError(f"{folder}: ngspice failed: exit code 1")
    monkeypatch.setattr(spice, "run", failed)
    with pytest.raises(StudyError, match="run/deck.sp: .*ngspice failed"):
        chains.kit_run("aoi21", CORNER, tmp_path / "run", _kit_root(tmp_path))


def test_stale_wave_file_is_not_read(tmp_path, kit, monkeypatch):
    (tmp_path / "run").mkdir()
    folder = write_run(tmp_path / "run")
    monkeypatch.setattr(spice, "run", lambda folder, deck, timeout=None: folder)
    with pytest.raises(StudyError, match="ngspice wrote no output"):
        chains.kit_run("aoi21", CORNER, folder, _kit_root(tmp_path))


def test_kit_flag_must_be_a_flag_or_figures(tmp_path):
    with pytest.raises(StudyError, match="kit is 'yes'"):
        chains.run("aoi21", points.KIT_POINT, CORNER, tmp_path / "run", tmp_path, kit="yes")


# --------------------------------------------------------------------------
# One ngspice run against the bench's post
# --------------------------------------------------------------------------

def point_root(root):
    """A root laid out like a point folder at the library's widths, holding make's netlists."""
    source = REPO / "build" / "extracted"
    target = points.folder(points.KIT_POINT, root) / "build" / "extracted"
    target.mkdir(parents=True)
    (root / "build" / "extracted").mkdir(parents=True, exist_ok=True)
    for cell in chains.cells_of("nor4_nand4", chains.WITH_KIT):
        path = source / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path}: no extracted netlist, run make first")
        shutil.copy(path, (target if cell.startswith("tumol_") else root / "build" / "extracted") / path.name)
    return root


@pytest.mark.ngspice
def test_reference_chain_matches_the_bench_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)
    root = point_root(tmp_path / "root")
    folder = tmp_path / "run"
    found = chains.run("nor4_nand4", points.KIT_POINT, CORNER, folder, root)

    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", f"{VDD}")
    assert chain20.main(["post"]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert list(printed) == list(chain20.FIGURES)
    for name, value in printed.items():
        assert found[name] == pytest.approx(float(value), rel=1e-5), name
    assert f"precharge: stage {found['precharge_latest_stage']} is the last" in out
    assert len(found["precharge_stages_ns"]) == 20
    assert max(found["precharge_stages_ns"]) == found["precharge_ns"]
