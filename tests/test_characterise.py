# ==========================================================================
# test_characterise.py    Unit tests of the characteriser
# ==========================================================================

import os
import pathlib
import re
import shutil
import stat

import pytest

from conftest import REPO
from tumol import cells, liberty as reader, verilog
from tumol.characterise import __main__ as command, decks, grid, liberty, logic, measure, spice

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL = "tumol_nor4a_1"
VDD = 1.2
CORNER = spice.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
NANO = 1e-9


def _wrdata(names, rows):
    return "\n".join(" ".join(str(value) for value in row) for row in [names] + rows) + "\n"


def _ramp(times, begin, end, first, last):
    """Straight ramp from first to last between begin and end, held outside."""
    return [first if time <= begin else last if time >= end
            else first + (last - first) * (time - begin) / (end - begin) for time in times]


def _garbled(kind, names):
    """Text of a wrdata file spoilt in one way, or zeros throughout for flat."""
    good = [[index * 1e-10] + [0.0] * (len(names) - 1) for index in range(3)]
    rows = {
        "empty": [],
        "nan": good[:2] + [good[2][:-1] + ["nan"]],
        "word": good[:2] + [good[2][:-1] + ["1.2x"]],
        "short": good[:2] + [good[2][:-1]],
        "flat": good,
    }[kind]
    return _wrdata(names, rows)


def _figures(cell, leakage):
    """Measured figures of one cell with constant made-up values."""
    points = [{"delay": 0.1, "transition": 0.05, "energy": 0.002}] * (len(grid.SLEWS) * len(grid.LOADS))
    edges = ("rise", "fall")
    return {
        "arcs": {(pin, edge): points for pin in cell.inputs for edge in edges},
        "capacitance": {(pin, edge): 0.002 for pin in cell.inputs + ("CLK",) for edge in edges},
        "clock": {edge: [0.001] * len(grid.SLEWS) for edge in edges},
        "leakage": leakage,
    }


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)


# --------------------------------------------------------------------------
# Delay and transition on written ramps
# --------------------------------------------------------------------------

# Times in ns, VDD 1.2 V, run of 5 ns.
#
# A rises 0 to 1.2 V over 1.0..2.0 ns, Y falls 1.2 to 0 V over 1.5..3.5 ns
#   A at 50 %: 1.0 + 0.5 * 1.0 = 1.5 ns, Y at 50 %: 1.5 + 0.5 * 2.0 = 2.5 ns
#   delay 2.5 - 1.5 = 1.0 ns
#   Y at 80 %: 1.5 + 0.2 * 2.0 = 1.9 ns, Y at 20 %: 1.5 + 0.8 * 2.0 = 3.1 ns
#   transition 3.1 - 1.9 = 1.2 ns
#
# A falls 1.2 to 0 V over 1.0..2.0 ns, Y rises 0 to 1.2 V over 2.0..2.5 ns
#   A at 50 %: 1.5 ns, Y at 50 %: 2.0 + 0.5 * 0.5 = 2.25 ns
#   delay 2.25 - 1.5 = 0.75 ns
#   Y at 20 %: 2.0 + 0.2 * 0.5 = 2.1 ns, Y at 80 %: 2.0 + 0.8 * 0.5 = 2.4 ns
#   transition 2.4 - 2.1 = 0.3 ns
RAMPS = {
    "rise": ((1.0, 2.0, 0.0, VDD), (1.5, 3.5, VDD, 0.0), 1.0, 1.2),
    "fall": ((1.0, 2.0, VDD, 0.0), (2.0, 2.5, 0.0, VDD), 0.75, 0.3),
}


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_delay_and_transition_by_hand(tmp_path, direction):
    source, target, delay, transition = RAMPS[direction]
    times = [index * 0.05 for index in range(101)]
    rows = [[time * NANO, a, y, 0.0, 0.0]
            for time, a, y in zip(times, _ramp(times, *source), _ramp(times, *target))]
    path = tmp_path / "point0.txt"
    path.write_text(_wrdata(["time", "v(A)", "v(y)", "i(vvdd)", "i(v_A)"], rows))
    (tmp_path / "point0.end.txt").write_text(_wrdata(["vdd", "i(vvdd)"], [[VDD, 0.0]]))

    arc = decks.arcs(cells.cell(CELL), "A", direction)[0]
    result = decks.measure_arc(arc, CORNER, path, (grid.SLEWS[0], grid.LOADS[0], 5.0))
    assert arc.output == ("fall" if direction == "rise" else "rise")
    assert result["delay"] == pytest.approx(delay, rel=1e-9)
    assert result["transition"] == pytest.approx(transition, rel=1e-9)


def test_missing_end_point_fails(tmp_path):
    times = [index * 0.05 for index in range(101)]
    source, target, _, _ = RAMPS["rise"]
    rows = [[time * NANO, a, y, 0.0, 0.0]
            for time, a, y in zip(times, _ramp(times, *source), _ramp(times, *target))]
    path = tmp_path / "point0.txt"
    path.write_text(_wrdata(["time", "v(A)", "v(y)", "i(vvdd)", "i(v_A)"], rows))
    arc = decks.arcs(cells.cell(CELL), "A", "rise")[0]
    with pytest.raises(measure.MeasureError, match="no output"):
        decks.measure_arc(arc, CORNER, path, (grid.SLEWS[0], grid.LOADS[0], 5.0))


def test_crossing_before_start_is_passed_over():
    # 0 V at 0 ns to 1 V at 1 ns, sampled at 0 and 1 ns: the 0.5 V point is 0.5 ns
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert measure.crossing(times, values, 0.5, "rise") == pytest.approx(0.5)
    assert measure.crossing(times, values, 0.5, "rise", after=0.75) == pytest.approx(2.5)


def test_output_short_of_threshold_refused():
    times = [index * 0.05 for index in range(101)]
    source = _ramp(times, 1.0, 2.0, 0.0, VDD)
    target = _ramp(times, 1.5, 3.5, VDD, 0.6 * VDD)
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.delay(times, source, target, VDD, "rise", "fall")


def test_output_stuck_fails_measurement(tmp_path):
    times = [index * 0.05 for index in range(101)]
    rows = [[time * NANO, a, VDD, 0.0, 0.0] for time, a in zip(times, _ramp(times, 1.0, 2.0, 0.0, VDD))]
    path = tmp_path / "point0.txt"
    path.write_text(_wrdata(["time", "v(A)", "v(y)", "i(vvdd)", "i(v_A)"], rows))

    arc = decks.arcs(cells.cell(CELL), "A", "rise")[0]
    with pytest.raises(measure.MeasureError, match="point0.txt"):
        decks.measure_arc(arc, CORNER, path, (grid.SLEWS[0], grid.LOADS[0], 5.0))


# --------------------------------------------------------------------------
# Slowest side state
# --------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [(3.0, 1.0, 2.0), (1.0, 2.0, 3.0)])
def test_slowest_unequal(delays):
    candidates = list(enumerate(delays))
    assert command.slowest(candidates, key=lambda item: item[1]) == candidates[delays.index(3.0)]


def test_slowest_tie_takes_first():
    candidates = [("first", 2.0), ("second", 2.0), ("third", 1.0)]
    assert command.slowest(candidates, key=lambda item: item[1])[0] == "first"


def test_slowest_empty_refused():
    with pytest.raises(ValueError):
        command.slowest([], key=lambda item: item)


def _point(delay, transition, energy, charge):
    return {"delay": delay, "transition": transition, "energy": energy, "charge": charge}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_points_take_each_figure_from_its_slowest_state(order):
    states = [[_point(0.30, 0.10, 0.002, 1e-15), _point(0.20, 0.05, 0.001, 2e-15)],
              [_point(0.29, 0.12, 0.003, 0.5e-15), _point(0.21, 0.04, 0.001, 3e-15)]]
    worst = command.worst_points([states[index] for index in order])
    assert worst == [_point(0.30, 0.12, 0.003, 1e-15), _point(0.21, 0.05, 0.001, 3e-15)]


def test_worst_points_of_one_state_unchanged():
    points = [_point(0.30, 0.10, 0.002, 1e-15), _point(0.20, 0.05, -0.001, 2e-15)]
    assert command.worst_points([points]) == points


@pytest.mark.parametrize("states", [[], [[_point(0.3, 0.1, 0.0, 0.0)], []]])
def test_worst_points_refuse_unequal_or_no_states(states):
    with pytest.raises(ValueError):
        command.worst_points(states)


def test_worst_points_refuse_missing_figure():
    with pytest.raises(KeyError):
        command.worst_points([[{"delay": 0.3, "transition": 0.1, "energy": 0.0}]])


# --------------------------------------------------------------------------
# Missing or garbled ngspice output
# --------------------------------------------------------------------------

NAMES = ["time", "v(A)", "v(y)", "i(vvdd)", "i(v_A)"]

GARBLED = [
    ("missing", "ngspice wrote no output"),
    ("empty", "no data"),
    ("nan", "is nan"),
    ("word", "'1.2x' is not a number"),
    ("short", "4 values for 5 names"),
]


@pytest.mark.parametrize("kind, message", GARBLED)
def test_garbled_wrdata_refused(tmp_path, kind, message):
    path = tmp_path / "point0.txt"
    if kind != "missing":
        path.write_text(_garbled(kind, NAMES))
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waves(path)


@pytest.fixture
def root(tmp_path, library):
    """Run root with the limits, the cell's drawn LEF and a stand-in netlist.

    ngspice is replaced in every test that uses it, so the netlist only has
    to exist.
    """
    root = tmp_path / "root"
    for source, part in ((REPO, "signoff/tumol.limits.toml"), (library, f"build/lef/{CELL}.lef")):
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / part, root / part)
    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f".subckt {CELL} A B C D CLK Y VDD VSS\n.ends {CELL}\n")
    return root


def _fake_run(kind):
    """Stand-in for spice.run that writes every wrdata file of the deck spoilt."""
    def fake(folder, deck):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        for name, vectors in re.findall(r"^wrdata (\S+) (.+)$", deck, re.M):
            if kind != "missing":
                (folder / name).write_text(_garbled(kind, ["time"] + vectors.split()))
        return folder
    return fake


@pytest.mark.parametrize("kind, message", GARBLED + [("flat", "output ends at")])
def test_garbled_run_writes_no_liberty(root, kit, monkeypatch, capsys, kind, message):
    monkeypatch.setattr(spice, "run", _fake_run(kind))
    assert command.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert message in capsys.readouterr().err

    # Stand-in reached the workers
    assert list(root.rglob("deck.sp"))
    assert not list(root.rglob("ngspice.log"))
    assert not list(root.rglob("*.lib"))


def test_worker_crash_writes_no_liberty(root, kit, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda folder, deck: os._exit(3))
    try:
        assert command.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    finally:
        assert not list(root.rglob("*.lib"))


def test_ngspice_error_line_fails(tmp_path, kit, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Circuit: * stand-in'\necho 'Error: made-up failure'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="Error: made-up failure"):
        spice.run(tmp_path / "run", "* stand-in\n.end\n")


def test_hung_ngspice_fails(tmp_path, kit, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text("#!/bin/sh\nsleep 5\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(spice, "TIMEOUT_S", 1)
    with pytest.raises(spice.SpiceError, match="ran past 1 s"):
        spice.run(tmp_path / "run", "* stand-in\n.end\n")


def test_real_ngspice_error_fails(tmp_path, kit):
    # ngspice exits 0 on an unknown vector, so only its log line shows the failure
    deck = "* unknown vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata out.txt v(nowhere)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(tmp_path / "run", deck)


# --------------------------------------------------------------------------
# Table points at and past the indices
# --------------------------------------------------------------------------

PAST = [
    (grid.SLEWS[-1] * (1 + 1e-6), grid.KIT_LOADS[3]),
    (grid.SLEWS[0] * (1 - 1e-6), grid.KIT_LOADS[3]),
    (grid.SLEWS[3], grid.LOADS[-1] * (1 + 1e-6)),
    (grid.SLEWS[3], grid.LOADS[0] * (1 - 1e-6)),
]
EDGES = [(grid.SLEWS[0], grid.LOADS[0]), (grid.SLEWS[-1], grid.LOADS[-1]),
         (grid.SLEWS[0], grid.LOADS[-1]), (grid.SLEWS[-1], grid.LOADS[0])]


@pytest.mark.parametrize("slew, load", PAST)
def test_point_past_table_refused(kit, slew, load):
    arc = decks.arcs(cells.cell(CELL), "A", "rise")[0]
    with pytest.raises(grid.GridError):
        grid.check_point(slew, load)
    with pytest.raises(grid.GridError):
        decks.arc_deck(arc.cell, CORNER, NETLIST, [(arc, slew, load, 5.0)])


@pytest.mark.parametrize("slew, load", EDGES)
def test_point_at_table_edge_accepted(kit, slew, load):
    arc = decks.arcs(cells.cell(CELL), "A", "rise")[0]
    grid.check_point(slew, load)
    deck = decks.arc_deck(arc.cell, CORNER, NETLIST, [(arc, slew, load, 5.0)])
    assert f"alter cload {load * 1e-12:.6g}" in deck


# --------------------------------------------------------------------------
# Leakage states
# --------------------------------------------------------------------------

# tumol_nor4a_1, legal CLK | !(A|B|C|D): 16 states with CLK high, 1 with CLK low
# tumol_nor4b_1, legal !CLK | (A|B|C|D): 16 states with CLK low, 15 with CLK high
LEGAL = {
    "tumol_nor4a_1": (17, lambda state: state["CLK"] or not any(state[pin] for pin in "ABCD")),
    "tumol_nor4b_1": (31, lambda state: not state["CLK"] or any(state[pin] for pin in "ABCD")),
}
ILLEGAL = {
    "tumol_nor4a_1": {"A": 1, "B": 0, "C": 0, "D": 0, "CLK": 0},
    "tumol_nor4b_1": {"A": 0, "B": 0, "C": 0, "D": 0, "CLK": 1},
}


@pytest.mark.parametrize("name", sorted(LEGAL))
def test_leakage_states_legal(name):
    count, legal = LEGAL[name]
    found = logic.leakage_states(cells.cell(name))
    assert len(found) == count
    assert len({tuple(sorted(state.items())) for state in found}) == count
    assert all(legal(state) for state in found)


@pytest.mark.parametrize("name", sorted(LEGAL))
def test_illegal_leakage_state_refused_by_deck(kit, name):
    cell = cells.cell(name)
    states = logic.leakage_states(cell)
    assert decks.leakage_deck(cell, CORNER, NETLIST, states).count("\nop\n") == len(states)
    with pytest.raises(logic.LogicError, match="breaks legal"):
        decks.leakage_deck(cell, CORNER, NETLIST, states[:2] + [ILLEGAL[name]])


@pytest.mark.parametrize("name", sorted(LEGAL))
def test_illegal_leakage_state_refused_by_writer(name):
    cell = cells.cell(name)
    states = logic.leakage_states(cell)[:3]
    assert liberty.cell_group(cell, 5.0, _figures(cell, [(state, 100.0) for state in states]))
    with pytest.raises(logic.LogicError, match="breaks legal"):
        liberty.cell_group(cell, 5.0, _figures(cell, [(state, 100.0) for state in states[:2] + [ILLEGAL[name]]]))


def test_too_few_leakage_states_refused():
    cell = cells.cell(CELL)
    states = logic.leakage_states(cell)[:2]
    with pytest.raises(ValueError, match="at least 3"):
        liberty.cell_group(cell, 5.0, _figures(cell, [(state, 100.0) for state in states]))


def test_repeated_leakage_state_refused():
    cell = cells.cell(CELL)
    state = logic.leakage_states(cell)[0]
    with pytest.raises(ValueError, match="listed twice"):
        liberty.cell_group(cell, 5.0, _figures(cell, [(state, 100.0)] * 3))


# --------------------------------------------------------------------------
# Liberty reader
# --------------------------------------------------------------------------

TABLE = """\
library (demo) {
  cell (one) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.03");
          values ("1, 2", \\
                  "3, 5");
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("text", [
    "library (demo) {\n  cell (one) {\n    area : 1;\n  }\n",
    "cell (one) {\n  area : 1;\n}\n",
    "",
    TABLE.replace("0.01, 0.03", "0.01, x"),
])
def test_garbled_liberty_refused(text):
    with pytest.raises(reader.LibertyError):
        library = reader.parse(text)
        reader.Table(reader.arc(reader.cells(library)["one"], "A").one("cell_rise"))


def _table():
    return reader.Table(reader.arc(reader.cells(reader.parse(TABLE))["one"], "A").one("cell_rise"))


@pytest.mark.parametrize("slew, load", [(0.2 + 1e-6, 0.02), (0.15, 0.03 + 1e-6),
                                        (0.1 - 1e-6, 0.02), (0.15, 0.01 - 1e-6)])
def test_table_past_index_refused(slew, load):
    with pytest.raises(reader.LibertyError, match="outside"):
        _table().at(slew, load)


# At 0.125 ns and 0.025 pF, a quarter along index_1 and three quarters along index_2
#   row 0.1: 1 + 0.75 * (2 - 1) = 1.75
#   row 0.2: 3 + 0.75 * (5 - 3) = 4.5
#   between: 1.75 + 0.25 * (4.5 - 1.75) = 2.4375
@pytest.mark.parametrize("slew, load, value", [(0.1, 0.01, 1.0), (0.1, 0.03, 2.0), (0.2, 0.01, 3.0),
                                               (0.2, 0.03, 5.0), (0.125, 0.025, 2.4375)])
def test_table_lookup(slew, load, value):
    assert _table().at(slew, load) == pytest.approx(value, rel=1e-12)


# --------------------------------------------------------------------------
# Verilog models
# --------------------------------------------------------------------------

@pytest.mark.parametrize("function", ["A ^ B", "!A + B", "A1 ~& B1", "A & B; $finish", "A &\nB", ""])
def test_function_character_refused(function):
    with pytest.raises(reader.LibertyError):
        verilog.expression(function)


def test_function_naming_no_input_refused():
    assert verilog.expression("!(A&B)", ("A", "B")) == "~(A&B)"
    with pytest.raises(reader.LibertyError, match="Z"):
        verilog.expression("!(A&Z)", ("A", "B"))


def test_attribute_without_value_refused():
    with pytest.raises(reader.LibertyError, match="no value"):
        reader.parse("library (x) { cell (c) { area : ; } }")


def test_function_converted():
    assert verilog.expression("!((A1&A2)|B1)") == "~((A1&A2)|B1)"


def test_cell_missing_from_liberty(tmp_path, capsys):
    cell = cells.cell(CELL)
    group = liberty.cell_group(cell, 5.0, _figures(cell, [(state, 100.0) for state in logic.leakage_states(cell)]))
    lib = tmp_path / "one.lib"
    lib.write_text(liberty.library(CORNER, [group]))

    # Present cell
    assert "assign value = ~(A|B|C|D);" in verilog.write(lib, [CELL], tmp_path / "one.v").read_text()

    # Absent cell
    with pytest.raises(reader.LibertyError, match="no cell tumol_nor4b_1"):
        verilog.write(lib, ["tumol_nor4b_1"], tmp_path / "two.v")
    assert verilog.main([str(lib), str(tmp_path / "three.v"), "tumol_nor4b_1"]) == 1
    assert "tumol_nor4b_1" in capsys.readouterr().err
    assert not (tmp_path / "two.v").exists() and not (tmp_path / "three.v").exists()


# --------------------------------------------------------------------------
# Supply energy
# --------------------------------------------------------------------------

# Currents drawn from VDD in uA, times in ns, input edge (middle) at 3 ns.
# Leakage steps linearly from its value before to its value after over 2.9..3.1 ns,
# which integrates exactly as a step at 3 ns.
# Triangle from 2 to 4 ns peaking at 100 uA at 3 ns: area 0.5 * 2 ns * 100 uA = 100 fC
# Energy 1.2 V * 100 fC = 120 fJ
TIMES = [0.0, 2.0, 2.9, 3.0, 3.1, 4.0, 10.0]
TRIANGLE = [0.0, 0.0, 90.0, 100.0, 90.0, 0.0, 0.0]


@pytest.mark.parametrize("before, after", [(2.0, 2.0), (2.0, 5.0), (5.0, 2.0)])
def test_supply_energy_of_pulse(before, after):
    leakage = _ramp(TIMES, 2.9, 3.1, before, after)
    times = [time * NANO for time in TIMES]

    # ngspice reads a delivering supply as negative
    current = [-(leak + pulse) * 1e-6 for leak, pulse in zip(leakage, TRIANGLE)]
    energy = measure.supply_energy(times, current, VDD, times[0], 3.0 * NANO, times[-1])
    assert energy == pytest.approx(120e-15, rel=1e-9)
