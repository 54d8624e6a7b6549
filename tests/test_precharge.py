# ==========================================================================
# test_precharge.py    Unit tests of the precharge arcs and their check
# ==========================================================================

import json
import os
import re
import shutil

import pytest

from conftest import REPO
from test_makefile import built, tree  # noqa: F401
from tumol import cells, liberty as reader
from tumol.characterise import grid, logic, measure, precharge, precharge_check, spice

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 1.2
CORNER = spice.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
NANO = 1e-9
TYPE_A = cells.cell("tumol_nand4a_1")
TYPE_B = cells.cell("tumol_nor4b_1")
OUTPUTS = ("tumol_precharge_typ_1p20V_25C.lib", "precharge_typ_1p20V_25C.json",
           "tumol_precharge_slow_1p08V_125C.lib", "precharge_slow_1p08V_125C.json")


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)


def _ramp(times, begin, end, first, last):
    """Straight ramp from first to last between begin and end (ns), held outside."""
    return [first if time <= begin else last if time >= end
            else first + (last - first) * (time - begin) / (end - begin) for time in times]


def _write(path, source_name, times, source, target):
    rows = [["time", f"v({source_name})", "v(y)"]]
    rows += [[time * NANO, a, y] for time, a, y in zip(times, source, target)]
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


TIMES = [index * 0.005 for index in range(201)]


# --------------------------------------------------------------------------
# Edges of the cells
# --------------------------------------------------------------------------

def test_data_edges_release_towards_precharge():
    # Type A: A falls from A&B&C&D with CLK low; Type B: A rises from all low with CLK high
    edge = precharge.data_edges(TYPE_A, "A")[0]
    assert (edge.state, edge.levels["CLK"], edge.direction, edge.output) == ("A&B&C&D", 0, "fall", "rise")
    edge = precharge.data_edges(TYPE_B, "A")[0]
    assert (edge.state, edge.levels["CLK"], edge.direction, edge.output) == ("!A&!B&!C&!D", 1, "rise", "fall")
    assert edge.contended and not edge.holding


def test_aoi21_pin_has_one_edge_per_side_state():
    edges = precharge.data_edges(cells.cell("tumol_aoi21a_1"), "B1")
    assert sorted(edge.state for edge in edges) == ["!A1&!A2&B1", "!A1&A2&B1", "A1&!A2&B1"]


def test_clock_edges_from_the_evaluating_state():
    state = {"A": 0, "B": 0, "C": 0, "D": 0}
    evaluating, released = precharge.clock_edges(TYPE_B, state)
    assert evaluating.moving == ("CLK",) and evaluating.holding and not evaluating.contended
    assert released.moving == ("CLK", "A", "B", "C", "D") and not released.holding
    assert released.final == {"A": 1, "B": 1, "C": 1, "D": 1, "CLK": 1}
    assert (evaluating.direction, evaluating.output) == ("rise", "fall")


def test_clock_edge_from_a_precharged_state_refused():
    with pytest.raises(logic.LogicError, match="does not evaluate"):
        precharge.clock_edges(TYPE_B, {"A": 1, "B": 0, "C": 0, "D": 0})


# --------------------------------------------------------------------------
# Crossings in the precharge direction only
# --------------------------------------------------------------------------

BEGIN = grid.START_NS * NANO


def _seconds(values):
    return [time * NANO for time in TIMES], values


def test_evaluate_edge_crossing_refused():
    # Type A, Y precharged at 1.2 V falls through 50 % at 0.15 ns: an evaluate edge, never timed
    times, values = _seconds(_ramp(TIMES, 0.1, 0.2, VDD, 0.0))
    assert measure.crossing(times, values, 0.5 * VDD, "fall", BEGIN) == pytest.approx(0.15 * NANO)
    assert precharge.precharge_crossing(times, values, VDD, "rise", BEGIN) is None


def _dip(time):
    """0.9 V, down to 0.3 V over 0.05..0.1 ns, up to 1.2 V over 0.1..0.3 ns."""
    if time <= 0.1:
        return _ramp([time], 0.05, 0.1, 0.9, 0.3)[0]
    return _ramp([time], 0.1, 0.3, 0.3, VDD)[0]


def test_dip_and_return_refused():
    # Type A, Y past 50 % when the edge starts dips through 50 % and comes back
    times, values = _seconds([_dip(time) for time in TIMES])
    assert measure.crossing(times, values, 0.5 * VDD, "rise", BEGIN) > BEGIN
    assert precharge.precharge_crossing(times, values, VDD, "rise", BEGIN) is None


def test_search_starts_at_the_edge():
    # Type B, Y falls through 50 % at 0.0225 ns and 0.4 ns and steps back up at 0.035 ns:
    # a search from 0.03 ns finds Y already low, one from 0.1 ns the fall at 0.4 ns
    values = [VDD if time < 0.02 else _ramp([time], 0.02, 0.025, VDD, 0.0)[0] if time < 0.035 else
              VDD if time < 0.35 else _ramp([time], 0.35, 0.45, VDD, 0.0)[0] for time in TIMES]
    times, values = _seconds(values)
    assert precharge.precharge_crossing(times, values, VDD, "fall", 0.03 * NANO) is None
    assert precharge.precharge_crossing(times, values, VDD, "fall", 0.1 * NANO) == pytest.approx(0.4 * NANO)


def test_crossing_back_fails():
    values = [first if time < 0.25 else second for time, first, second in
              zip(TIMES, _ramp(TIMES, 0.1, 0.2, 0.0, VDD), _ramp(TIMES, 0.3, 0.4, VDD, 0.0))]
    times, values = _seconds(values)
    with pytest.raises(measure.MeasureError, match="back to its evaluated side"):
        precharge.precharge_crossing(times, values, VDD, "rise", BEGIN)


# --------------------------------------------------------------------------
# Transition and completion
# --------------------------------------------------------------------------

def test_ramp_transition_of_a_straight_ramp():
    # 0 to 1.2 V over 0.1..0.3 ns: 20 % to 80 % takes 0.12 ns
    times, values = _seconds(_ramp(TIMES, 0.1, 0.3, 0.0, VDD))
    assert precharge.ramp_transition(times, values, VDD, "rise", BEGIN) == pytest.approx(0.12 * NANO)
    times, values = _seconds(_ramp(TIMES, 0.1, 0.3, VDD, 0.0))
    assert precharge.ramp_transition(times, values, VDD, "fall", BEGIN) == pytest.approx(0.12 * NANO)


def test_ramp_transition_of_a_start_past_forty_percent_refused():
    times, values = _seconds(_ramp(TIMES, 0.1, 0.3, 0.5, VDD))
    with pytest.raises(measure.MeasureError, match="starts past 40 %"):
        precharge.ramp_transition(times, values, VDD, "rise", BEGIN)


def test_entry_is_the_last_one():
    # Within 0.12 V of 1.2 V from 0.1 to 0.3 ns and again from 0.5 ns; the last step is
    # 0.9 V at 0.495 ns to 1.2 V at 0.5 ns, which passes 1.08 V at 0.495 + 0.6 * 0.005 ns
    values = [1.0 if time < 0.1 else 1.15 if time < 0.3 else 0.9 if time < 0.5 else VDD for time in TIMES]
    times, values = _seconds(values)
    assert precharge.entry(times, values, VDD, 0.1 * VDD, BEGIN) == pytest.approx(0.498 * NANO)


def test_entry_none_where_outside_at_the_end():
    times, values = _seconds(_ramp(TIMES, 0.1, 0.3, 0.0, 1.0))
    assert precharge.entry(times, values, VDD, 0.1 * VDD, BEGIN) is None


def test_entry_never_outside_is_the_start():
    times, values = _seconds([VDD] * len(TIMES))
    assert precharge.entry(times, values, VDD, 0.1 * VDD, BEGIN) == BEGIN


# --------------------------------------------------------------------------
# One point from a written waveform
# --------------------------------------------------------------------------

# Type A, pin A of tumol_nand4a_1, times in ns:
#   A falls 1.2 to 0 V over 0.02..0.12, 50 % at 0.07
#   Y held at 0.22 V rises to 1.2 V over 0.1..0.3 (0.98 V in 0.2 ns)
#   Y at 50 %: 0.1 + 0.2 * 0.38 / 0.98 = 0.177551, delay 0.107551
#   Y at 40 % and 60 %: 0.1 + 0.2 * 0.26 / 0.98 and 0.1 + 0.2 * 0.5 / 0.98,
#     apart by 0.048980, transition 3 * 0.048980 = 0.146939
#   Y at 90 %: 0.1 + 0.2 * 0.86 / 0.98 = 0.275510, completion 0.205510
CONTENTION = {"A&B&C&D": 0.22, "!A&!B&!C&!D": 0.227}


def test_point_by_hand(tmp_path):
    edge = precharge.data_edges(TYPE_A, "A")[0]
    path = tmp_path / "point0.txt"
    _write(path, "A", TIMES, _ramp(TIMES, 0.02, 0.12, VDD, 0.0), _ramp(TIMES, 0.1, 0.3, 0.22, VDD))
    result = precharge.measure_edge(edge, CORNER, path, CONTENTION)
    assert result["crossing"]
    assert result["delay"] == pytest.approx(0.107551, abs=1e-6)
    assert result["transition"] == pytest.approx(0.146939, abs=1e-6)
    assert result["complete"] == pytest.approx(0.205510, abs=1e-6)


# Type B, pin A of tumol_nor4b_1: Y held at 0.227 V falls to 0 over 0.1..0.3 ns
#   no 50 % crossing; Y at 10 % (0.12 V): 0.1 + 0.2 * 0.107 / 0.227 = 0.194273, completion 0.124273
def test_point_without_crossing_has_only_completion(tmp_path):
    edge = precharge.data_edges(TYPE_B, "A")[0]
    path = tmp_path / "point0.txt"
    _write(path, "A", TIMES, _ramp(TIMES, 0.02, 0.12, 0.0, VDD), _ramp(TIMES, 0.1, 0.3, 0.227, 0.0))
    result = precharge.measure_edge(edge, CORNER, path, CONTENTION)
    assert not result["crossing"]
    assert result["delay"] is None and result["transition"] is None
    assert result["complete"] == pytest.approx(0.124273, abs=1e-6)


def test_evaluate_edge_crossing_of_a_point_refused(tmp_path):
    # Y held at 0.9 V dips through 50 % (the evaluate direction) and returns to 1.2 V:
    # no delay, only the completion at 0.1 + 0.2 * 0.78 / 0.9 ns
    edge = precharge.data_edges(TYPE_A, "A")[0]
    path = tmp_path / "point0.txt"
    _write(path, "A", TIMES, _ramp(TIMES, 0.02, 0.12, VDD, 0.0), [_dip(time) for time in TIMES])
    result = precharge.measure_edge(edge, CORNER, path, {"A&B&C&D": 0.9})
    assert not result["crossing"] and result["delay"] is None
    assert result["complete"] == pytest.approx(0.1 + 0.2 * 0.78 / 0.9 - 0.07, abs=1e-6)


def test_evaluate_edge_run_refused(tmp_path):
    # Y falls from its contention level instead of rising
    edge = precharge.data_edges(TYPE_A, "A")[0]
    path = tmp_path / "point0.txt"
    _write(path, "A", TIMES, _ramp(TIMES, 0.02, 0.12, VDD, 0.0), _ramp(TIMES, 0.1, 0.3, 0.22, 0.0))
    with pytest.raises(measure.MeasureError, match="point0.txt: output ends at"):
        precharge.measure_edge(edge, CORNER, path, CONTENTION)


def test_wrong_start_level_refused(tmp_path):
    edge = precharge.data_edges(TYPE_A, "A")[0]
    path = tmp_path / "point0.txt"
    _write(path, "A", TIMES, _ramp(TIMES, 0.02, 0.12, VDD, 0.0), _ramp(TIMES, 0.1, 0.3, 0.0, VDD))
    with pytest.raises(measure.MeasureError, match="Y starts at 0 V"):
        precharge.measure_edge(edge, CORNER, path, CONTENTION)


def test_clock_evaluating_ends_at_the_contention_level(tmp_path):
    # Y leaves 1.2 V for 0.227 V: crosses 50 % at 0.1 + 0.2 * 0.6 / 0.973, never completes
    evaluating, _ = precharge.clock_edges(TYPE_B, {"A": 0, "B": 0, "C": 0, "D": 0})
    path = tmp_path / "point0.txt"
    _write(path, "CLK", TIMES, _ramp(TIMES, 0.02, 0.12, 0.0, VDD), _ramp(TIMES, 0.1, 0.3, VDD, 0.227))
    result = precharge.measure_edge(evaluating, CORNER, path, CONTENTION)
    assert result["crossing"] and result["complete"] is None
    assert result["delay"] == pytest.approx(0.1 + 0.2 * 0.6 / 0.973 - 0.07, abs=1e-6)


GARBLED = [("missing", "ngspice wrote no output"), ("nan", "is nan"), ("word", "is not a number"),
           ("short", "2 values for 3 names"), ("empty", "no data")]


@pytest.mark.parametrize("kind, message", GARBLED)
def test_garbled_point_refused(tmp_path, kind, message):
    edge = precharge.data_edges(TYPE_A, "A")[0]
    path = tmp_path / "point0.txt"
    text = {"nan": "time v(A) v(y)\n0 1.2 0.22\n1e-9 0 nan\n", "word": "time v(A) v(y)\n0 1.2 0.22x\n1e-9 0 1\n",
            "short": "time v(A) v(y)\n0 1.2\n", "empty": "", "missing": None}[kind]
    if text is not None:
        path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        precharge.measure_edge(edge, CORNER, path, CONTENTION)


def test_state_without_contention_level_refused(tmp_path):
    edge = precharge.data_edges(TYPE_A, "A")[0]
    path = tmp_path / "point0.txt"
    _write(path, "A", TIMES, _ramp(TIMES, 0.02, 0.12, VDD, 0.0), _ramp(TIMES, 0.1, 0.3, 0.22, VDD))
    with pytest.raises(measure.MeasureError, match="no contention level"):
        precharge.measure_edge(edge, CORNER, path, {})


# --------------------------------------------------------------------------
# Pickers
# --------------------------------------------------------------------------

EDGES = precharge.data_edges(cells.cell("tumol_aoi21a_1"), "B1")


def _probe(delays, completes):
    return {edge: {"crossing": delay is not None, "delay": delay, "complete": complete}
            for edge, delay, complete in zip(EDGES, delays, completes)}


@pytest.mark.parametrize("delays", [(0.3, 0.1, 0.2), (0.1, 0.2, 0.3)])
def test_slowest_side_state_by_delay(delays):
    probe = _probe(delays, (1.0, 1.0, 1.0))
    assert precharge.slowest_edge(EDGES, probe) == EDGES[delays.index(0.3)]


@pytest.mark.parametrize("completes", [(0.5, 0.9, 0.1), (0.9, 0.1, 0.5)])
def test_slowest_side_state_by_completion_without_crossing(completes):
    probe = _probe((None, None, None), completes)
    assert precharge.slowest_edge(EDGES, probe) == EDGES[completes.index(0.9)]


def test_crossing_side_state_taken_over_a_later_completion():
    probe = _probe((None, 0.2, None), (5.0, 1.0, 4.0))
    assert precharge.slowest_edge(EDGES, probe) == EDGES[1]


@pytest.mark.parametrize("levels", [[({"A": 1}, 0.03), ({"A": 0}, 0.2)], [({"A": 1}, 0.2), ({"A": 0}, 0.03)]])
def test_farthest_state_type_a(levels):
    # Type A precharges to VDD, so the lower level is farther
    assert precharge.farthest(levels, TYPE_A, VDD)[1] == 0.03


@pytest.mark.parametrize("levels", [[({"A": 1}, 0.9), ({"A": 0}, 1.1)], [({"A": 1}, 1.1), ({"A": 0}, 0.9)]])
def test_farthest_state_type_b(levels):
    assert precharge.farthest(levels, TYPE_B, VDD)[1] == 1.1


def _arc(crossing, delay, transition):
    rows = [[delay, delay], [delay, delay]] if crossing else [[None, None], [None, None]]
    slews = [[transition, transition], [transition, transition]] if crossing else [[None, None], [None, None]]
    return {"crossing": crossing, "delay": rows, "transition": slews}


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_clock_table_takes_the_later_arc(first, second):
    evaluating, released = _arc(True, first, 0.01), _arc(True, second, 0.02)
    evaluating["delay"][1][0] = 9.0
    table = precharge.clock_table(evaluating, released)
    later = 0.01 if first > second else 0.02
    assert table["delay"][0] == [max(first, second)] * 2
    assert table["transition"][0] == [later] * 2
    assert table["delay"][1][0] == 9.0 and table["transition"][1][0] == 0.01


def test_clock_table_without_evaluating_crossing_is_the_released_arc():
    table = precharge.clock_table(_arc(False, None, None), _arc(True, 0.2, 0.05))
    assert table == {"delay": [[0.2, 0.2], [0.2, 0.2]], "transition": [[0.05, 0.05], [0.05, 0.05]]}


def test_clock_table_without_any_crossing_is_none():
    assert precharge.clock_table(_arc(False, None, None), _arc(False, None, None)) is None


# --------------------------------------------------------------------------
# Tables and grid limits
# --------------------------------------------------------------------------

def _points(crossings):
    return [{"crossing": crossing, "delay": 0.1 if crossing else None, "transition": 0.1 if crossing else None,
             "complete": 0.2} for crossing in crossings]


def test_table_crossing_at_some_points_only_refused():
    size = len(grid.PRECHARGE_SLEWS) * len(grid.PRECHARGE_LOADS)
    with pytest.raises(precharge.PrechargeError, match="some grid points and not at others"):
        precharge.table(_points([True] * (size - 1) + [False]), grid.PRECHARGE_SLEWS, grid.PRECHARGE_LOADS, "A")


def test_table_short_of_points_refused():
    size = len(grid.PRECHARGE_SLEWS) * len(grid.PRECHARGE_LOADS)
    with pytest.raises(precharge.PrechargeError, match=f"{size - 1} points"):
        precharge.table(_points([True] * (size - 1)), grid.PRECHARGE_SLEWS, grid.PRECHARGE_LOADS, "A")


def test_table_rows_are_slew_by_load():
    count = len(grid.PRECHARGE_LOADS)
    points = _points([True] * (len(grid.CLOCK_SLEWS) * count))
    for index, point in enumerate(points):
        point["delay"] = index
    found = precharge.table(points, grid.CLOCK_SLEWS, grid.PRECHARGE_LOADS, "CLK")
    assert found["delay"][1] == list(range(count, 2 * count))


def test_grid_is_the_first_corner_of_the_static_tables():
    assert grid.PRECHARGE_SLEWS == grid.SLEWS[:6]
    assert grid.PRECHARGE_LOADS == tuple(load for load in grid.LOADS if load <= 0.108)
    assert grid.CLOCK_SLEWS[-1] == 0.3294


DATA_EDGE = precharge.data_edges(TYPE_A, "A")[0]
CLOCK_EDGE = precharge.clock_edges(TYPE_A, {"A": 1, "B": 1, "C": 1, "D": 1})[0]
PAST = [
    (DATA_EDGE, grid.PRECHARGE_SLEWS[-1] * (1 + 1e-6), grid.PRECHARGE_LOADS[2]),
    (DATA_EDGE, grid.PRECHARGE_SLEWS[0] * (1 - 1e-6), grid.PRECHARGE_LOADS[2]),
    (DATA_EDGE, grid.PRECHARGE_SLEWS[2], grid.PRECHARGE_LOADS[-1] * (1 + 1e-6)),
    (DATA_EDGE, grid.PRECHARGE_SLEWS[2], grid.PRECHARGE_LOADS[0] * (1 - 1e-6)),
    (CLOCK_EDGE, grid.CLOCK_SLEWS[-1] * (1 + 1e-6), grid.PRECHARGE_LOADS[2]),
    (CLOCK_EDGE, grid.CLOCK_SLEWS[0] * (1 - 1e-6), grid.PRECHARGE_LOADS[2]),
    (CLOCK_EDGE, grid.CLOCK_SLEWS[2], grid.PRECHARGE_LOADS[-1] * (1 + 1e-6)),
    (CLOCK_EDGE, grid.CLOCK_SLEWS[2], grid.PRECHARGE_LOADS[0] * (1 - 1e-6)),
]
EDGE_POINTS = [(DATA_EDGE, grid.PRECHARGE_SLEWS[-1], grid.PRECHARGE_LOADS[-1]),
               (DATA_EDGE, grid.PRECHARGE_SLEWS[0], grid.PRECHARGE_LOADS[0]),
               (CLOCK_EDGE, grid.CLOCK_SLEWS[-1], grid.PRECHARGE_LOADS[-1]),
               (CLOCK_EDGE, grid.CLOCK_SLEWS[0], grid.PRECHARGE_LOADS[0])]
NETLIST = REPO / "build" / "extracted" / "tumol_nand4a_1.spice"


@pytest.mark.parametrize("edge, slew, load", PAST)
def test_point_past_grid_refused(kit, edge, slew, load):
    with pytest.raises(grid.GridError):
        precharge.edge_deck(TYPE_A, CORNER, NETLIST, [(edge, slew, load, 5.0)])


@pytest.mark.parametrize("edge, slew, load", EDGE_POINTS)
def test_point_at_grid_edge_accepted(kit, edge, slew, load):
    deck = precharge.edge_deck(TYPE_A, CORNER, NETLIST, [(edge, slew, load, 5.0)])
    assert f"alter cload {load * 1e-12:.6g}" in deck
    assert f"wrdata point0.txt v({edge.source}) v(y)" in deck


def test_released_deck_moves_clock_and_every_evaluating_input(kit):
    _, released = precharge.clock_edges(TYPE_A, {"A": 1, "B": 1, "C": 1, "D": 1})
    deck = precharge.edge_deck(TYPE_A, CORNER, NETLIST, [(released, grid.CLOCK_SLEWS[1], 0.01, 5.0)])
    end = (grid.START_NS + grid.ramp(grid.CLOCK_SLEWS[1])) * NANO
    for pin, first, last in (("A", 1.2, 0), ("D", 1.2, 0), ("CLK", 1.2, 0)):
        assert f"alter @v_{pin}[pwl] = [ 0 {first:g} 2e-11 {first:g} {end:.6g} {last:g} ]" in deck


# --------------------------------------------------------------------------
# Record and Liberty
# --------------------------------------------------------------------------

def _table(value):
    return [[value] * len(grid.PRECHARGE_LOADS) for _ in grid.PRECHARGE_SLEWS]


def _clock(value):
    return [[value] * len(grid.PRECHARGE_LOADS) for _ in grid.CLOCK_SLEWS]


def _results(cell, corner, data_crossing=True, clock_crossing=(False, True)):
    """Made-up results of one cell, in the shape characterise() returns."""
    state = {pin: 1 - precharge.released_level(cell) for pin in cell.inputs}
    arcs = {}
    for pin in cell.inputs:
        edge = precharge.data_edges(cell, pin)[0]
        arcs[pin] = (edge, {"crossing": data_crossing, "delay": _table(0.1 if data_crossing else None),
                            "transition": _table(0.05 if data_crossing else None), "complete": _table(0.2)})
    for edge, crossing, delay in zip(precharge.clock_edges(cell, state), clock_crossing, (0.4, 0.3)):
        arcs[edge.name] = (edge, {"crossing": crossing, "delay": _clock(delay if crossing else None),
                                  "transition": _clock(0.07 if crossing else None), "complete": _clock(None)})
    return {(corner.name, cell.name): {"worst": (state, 0.2), "arcs": arcs}}


@pytest.fixture(scope="module")
def views():
    return precharge.static_views(REPO, [CORNER], [TYPE_A.name, TYPE_B.name])


def test_record_marks_arcs_without_crossing(views):
    results = _results(TYPE_B, CORNER, data_crossing=False, clock_crossing=(True, True))
    record = precharge.figures(CORNER, [TYPE_B.name], results, views)
    arcs = record["cells"][TYPE_B.name]["arcs"]
    assert [key for key, arc in arcs.items() if not arc["crossing"]] == ["A", "B", "C", "D"]
    assert arcs["A"]["delay"][0][0] is None and arcs["A"]["complete"][0][0] == 0.2
    assert arcs["CLK_evaluating"]["bound"] is None
    static = reader.Table(reader.arc(views[CORNER.name][TYPE_B.name], "A").one("cell_fall"))
    assert arcs["A"]["bound"][4][4] == pytest.approx(static.at(grid.SLEWS[4], grid.LOADS[4]))
    assert (record["slews"], record["clock_slews"]) == (list(grid.PRECHARGE_SLEWS), list(grid.CLOCK_SLEWS))
    assert "no crossing: A B C D" in precharge.summary(record)[0]


def test_cell_without_any_precharge_arc_refused(views):
    results = _results(TYPE_B, CORNER, data_crossing=False, clock_crossing=(False, False))
    with pytest.raises(precharge.PrechargeError, match="no precharge arc"):
        precharge.figures(CORNER, [TYPE_B.name], results, views)


def test_liberty_in_the_precharge_direction_only(views):
    results = _results(TYPE_A, CORNER, clock_crossing=(True, True))
    record = precharge.figures(CORNER, [TYPE_A.name], results, views)
    text = precharge.library_text(CORNER, record, views)
    assert text.startswith("/* Generated by tumol.characterise.precharge ")
    group = reader.cells(reader.parse(text))[TYPE_A.name]
    static = views[CORNER.name][TYPE_A.name]
    assert group.attributes["area"] == static.attributes["area"]
    assert group.one("pin", "CLK").attributes["capacitance"] == static.one("pin", "CLK").attributes["capacitance"]
    assert group.one("pin", "Y").attributes["function"] == static.one("pin", "Y").attributes["function"]
    for pin in TYPE_A.inputs + ("CLK",):
        timing = reader.arc(group, pin)
        assert timing.attributes["timing_sense"] == "negative_unate"
        assert [table.kind for table in timing.groups] == ["cell_rise", "rise_transition"]
    clock = reader.Table(reader.arc(group, "CLK").one("cell_rise"))
    assert clock.slews == list(grid.CLOCK_SLEWS) and clock.values[0][0] == 0.4


def test_liberty_leaves_out_data_pins_without_crossing(views):
    results = _results(TYPE_B, CORNER, data_crossing=False, clock_crossing=(True, True))
    record = precharge.figures(CORNER, [TYPE_B.name], results, views)
    group = reader.cells(reader.parse(precharge.library_text(CORNER, record, views)))[TYPE_B.name]
    assert [timing.attributes["related_pin"] for timing in group.one("pin", "Y").find("timing")] == ["CLK"]
    assert [table.kind for table in reader.arc(group, "CLK").groups] == ["cell_fall", "fall_transition"]


# --------------------------------------------------------------------------
# Command failures leave no output
# --------------------------------------------------------------------------

CELL = "tumol_nand4a_1"


@pytest.fixture
def root(tmp_path):
    """Run root with the limits, the committed static Liberty and a stand-in netlist."""
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(REPO / "signoff" / "tumol.limits.toml", root / "signoff")
    shutil.copytree(REPO / "lib", root / "lib")
    netlist = root / "build" / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(f".subckt {CELL} A B C D CLK Y VDD VSS\n.ends {CELL}\n")
    out = root / "build" / "dynamic"
    out.mkdir()
    for name in OUTPUTS:
        (out / name).write_text("earlier run\n")
    return root


def _no_outputs(root):
    return not any((root / "build" / "dynamic" / name).exists() for name in OUTPUTS)


def test_missing_netlist_fails(root, kit, capsys):
    (root / "build" / "extracted" / f"{CELL}.spice").unlink()
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert _no_outputs(root)


def test_missing_static_liberty_fails(root, kit, capsys):
    (root / "lib" / "tumol_slow_1p08V_125C.lib").unlink()
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert "no such Liberty file" in capsys.readouterr().err
    assert _no_outputs(root)


def test_unknown_corner_fails(root, kit, capsys):
    assert precharge.main([CELL, "--root", str(root), "--corner", "fast"]) == 1
    assert "no corner fast" in capsys.readouterr().err


def _fake_run(kind):
    """Stand-in for spice.run that writes every wrdata file of the deck spoilt."""
    def fake(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        for name, vectors in re.findall(r"^wrdata (\S+) (.+)$", deck, re.M):
            names = ["time"] + vectors.split()
            rows = {"nan": [["0"] * len(names), ["nan"] * len(names)], "word": [["0"] * (len(names) - 1) + ["x"]],
                    "short": [["0"] * (len(names) - 1)]}[kind]
            (folder / name).write_text("\n".join(" ".join(row) for row in [names] + rows) + "\n")
        return folder
    return fake


@pytest.mark.parametrize("kind, message", [("nan", "is nan"), ("word", "'x' is not a number"),
                                           ("short", "values for")])
def test_garbled_run_writes_nothing(root, kit, monkeypatch, capsys, kind, message):
    monkeypatch.setattr(spice, "run", _fake_run(kind))
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert message in capsys.readouterr().err
    assert list(root.rglob("deck.sp"))
    assert _no_outputs(root)


def test_worker_crash_writes_nothing(root, kit, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda folder, deck: os._exit(3))
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert _no_outputs(root)


def test_garbled_static_liberty_fails(root, kit, capsys):
    path = root / "lib" / "tumol_typ_1p20V_25C.lib"
    path.write_text(path.read_text()[:5000])
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert "tumol_typ_1p20V_25C.lib: cannot read Liberty" in capsys.readouterr().err
    assert _no_outputs(root)


def test_static_liberty_without_the_cell_fails(root, kit, capsys):
    path = root / "lib" / "tumol_typ_1p20V_25C.lib"
    path.write_text(path.read_text().replace(f"cell ({CELL})", "cell (tumol_other_1)"))
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert f"no cell {CELL}" in capsys.readouterr().err
    assert _no_outputs(root)


def _fake_jobs(monkeypatch, crossing):
    """ngspice left out: every state at 0.2 V, and made-up points with crossing(index)."""
    def run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        for name in re.findall(r"^wrdata (state\d+\.txt) ", deck, re.M):
            (folder / name).write_text("vdd v(y)\n1.2 0.2\n")
        return folder

    def point(edge, corner, path, contention):
        index = int(re.fullmatch(r"point(\d+)\.txt", path.name).group(1))
        return {"crossing": crossing(index), "delay": 0.1 if crossing(index) else None,
                "transition": 0.05 if crossing(index) else None, "complete": 0.2, "end": 0.3}
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(precharge, "measure_edge", point)


def test_crossing_at_some_points_only_writes_nothing(root, kit, monkeypatch, capsys):
    _fake_jobs(monkeypatch, lambda index: index != 7)
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert "some grid points and not at others" in capsys.readouterr().err
    assert _no_outputs(root)


def test_no_precharge_arc_writes_nothing(root, kit, monkeypatch, capsys):
    _fake_jobs(monkeypatch, lambda index: False)
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2"]) == 1
    assert "no precharge arc" in capsys.readouterr().err
    assert _no_outputs(root)


def test_made_up_run_writes_both_views(root, kit, monkeypatch, capsys):
    _fake_jobs(monkeypatch, lambda index: True)
    assert precharge.main([CELL, "--root", str(root), "--jobs", "2", "--corner", "typ_1p20V_25C"]) == 0
    record = json.loads((root / "build" / "dynamic" / "precharge_typ_1p20V_25C.json").read_text())
    assert set(record["cells"][CELL]["arcs"]) == {"A", "B", "C", "D", "CLK_evaluating", "CLK_released"}
    assert "typ_1p20V_25C in" in capsys.readouterr().out


# --------------------------------------------------------------------------
# Check against a kit-driven stage
# --------------------------------------------------------------------------

@pytest.mark.parametrize("measured, table", [(2.0, 1.0), (1.0, 2.0), (1.3 * 1.0001, 1.0), (1.0, 1.3 * 1.0001),
                                             (0.0, 1.0), (float("nan"), 1.0)])
def test_check_disagreement_refused(measured, table):
    assert not precharge_check.agrees(measured, table)


@pytest.mark.parametrize("measured, table", [(1.3 * 0.9999, 1.0), (1.0, 1.3 * 0.9999)])
def test_check_agreement_accepted(measured, table):
    assert precharge_check.agrees(measured, table)


def _record_arcs(delays):
    """Arcs keyed as in the record, with a probe-point delay each (None: no crossing)."""
    arcs = {}
    for key, delay in delays.items():
        rows = [[delay] * len(grid.PRECHARGE_LOADS) for _ in grid.PRECHARGE_SLEWS]
        arcs[key] = {"pin": "CLK" if key.startswith("CLK") else key, "crossing": delay is not None, "delay": rows}
    return {"arcs": arcs}


@pytest.mark.parametrize("delays, key", [({"A": 0.3, "B": 0.5, "CLK_released": 0.9}, "B"),
                                         ({"A": 0.5, "B": 0.3, "CLK_released": 0.9}, "A"),
                                         ({"A": None, "CLK_evaluating": 0.9, "CLK_released": 0.2}, "CLK_evaluating"),
                                         ({"A": None, "CLK_evaluating": 0.2, "CLK_released": 0.9}, "CLK_released")])
def test_check_takes_the_slowest_crossing_arc(delays, key):
    assert precharge_check.chosen_arc(_record_arcs(delays)) == key


# One real cell at one corner: characterised, checked, then spoilt two ways
@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    root = tmp_path_factory.mktemp("precharge")
    (root / "signoff").mkdir()
    shutil.copy(REPO / "signoff" / "tumol.limits.toml", root / "signoff")
    shutil.copytree(REPO / "lib", root / "lib")
    (root / "build" / "extracted").mkdir(parents=True)
    for name in (CELL, precharge_check.DRIVER, precharge_check.LOAD):
        shutil.copy(REPO / "build" / "extracted" / f"{name}.spice", root / "build" / "extracted")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", PDK_ROOT))
        assert precharge.main([CELL, "--root", str(root), "--jobs", "2", "--corner", CORNER.name]) == 0
        yield root


def test_real_cell_agrees_with_its_table(characterised):
    lines = []
    assert precharge_check.check_corner(characterised, CORNER, [CELL], log=lines.append) == []
    assert re.search(r"tumol_nand4a_1 [ABCD] \(A&B&C&D\) .* pass$", lines[0])


def test_real_cell_against_a_doubled_table_fails(characterised, tmp_path):
    root = tmp_path / "doubled"
    shutil.copytree(characterised, root)
    record = json.loads((root / "build" / "dynamic" / f"precharge_{CORNER.name}.json").read_text())
    for arc in record["cells"][CELL]["arcs"].values():
        if arc["crossing"]:
            arc["delay"] = [[2 * value for value in row] for row in arc["delay"]]
    views = precharge.static_views(root, [CORNER], [CELL])
    path = root / "build" / "dynamic" / f"tumol_precharge_{CORNER.name}.lib"
    path.write_text(precharge.library_text(CORNER, record, views))
    lines = []
    assert precharge_check.check_corner(root, CORNER, [CELL], log=lines.append) == [f"{CORNER.name} {CELL}"]
    assert lines[0].endswith("FAIL")


def test_real_cell_against_a_swapped_edge_fails(characterised, tmp_path):
    root = tmp_path / "swapped"
    shutil.copytree(characterised, root)
    path = root / "build" / "dynamic" / f"tumol_precharge_{CORNER.name}.lib"
    path.write_text(path.read_text().replace("cell_rise", "cell_fall").replace("rise_transition", "fall_transition"))
    with pytest.raises(reader.LibertyError, match="0 groups cell_rise"):
        precharge_check.check_corner(root, CORNER, [CELL])


def test_real_evaluate_edge_refused_by_the_check(characterised, tmp_path):
    # The stage driven the other way, A rising into A&B&C&D with CLK static, pulls Y low
    edge = precharge.Edge(TYPE_A, "A", (("A", 0), ("B", 1), ("C", 1), ("D", 1), ("CLK", 1)), ("A",))
    netlists = {name: characterised / "build" / "extracted" / f"{name}.spice"
                for name in (CELL, precharge_check.DRIVER, precharge_check.LOAD)}
    folder = spice.run(tmp_path / "evaluate", precharge_check.check_deck(edge, CORNER, netlists, 3.0))
    with pytest.raises(measure.MeasureError, match="does not cross 50 % towards its precharge level"):
        precharge_check.measure_check(edge, CORNER, folder / "check.txt")


def test_check_without_record_fails(tmp_path, capsys):
    shutil.copytree(REPO / "signoff", tmp_path / "signoff")
    assert precharge_check.main(["--root", str(tmp_path)]) == 1
    assert "no precharge record" in capsys.readouterr().err


def test_check_with_garbled_record_fails(characterised, tmp_path, capsys):
    root = tmp_path / "garbled"
    shutil.copytree(characterised, root)
    (root / "build" / "dynamic" / f"precharge_{CORNER.name}.json").write_text("{\"corner\": ")
    with pytest.raises(precharge_check.CheckError):
        precharge_check.check_corner(root, CORNER, [CELL])


def test_check_without_precharge_liberty_fails(characterised, tmp_path):
    root = tmp_path / "no_liberty"
    shutil.copytree(characterised, root)
    (root / "build" / "dynamic" / f"tumol_precharge_{CORNER.name}.lib").unlink()
    with pytest.raises(reader.LibertyError, match="no such Liberty file"):
        precharge_check.check_corner(root, CORNER, [CELL])


def test_check_without_driver_netlist_fails(characterised, tmp_path):
    root = tmp_path / "no_driver"
    shutil.copytree(characterised, root)
    (root / "build" / "extracted" / f"{precharge_check.DRIVER}.spice").unlink()
    with pytest.raises(FileNotFoundError, match="sg13g2_buf_1.spice: no extracted netlist"):
        precharge_check.check_corner(root, CORNER, [CELL])


def test_check_of_an_unknown_state_fails():
    arc = {"pin": "CLK", "state": "A&B&C&!D"}
    with pytest.raises(precharge_check.CheckError, match="is no evaluating state"):
        precharge_check.edge_of(TYPE_A, "CLK_evaluating", arc)


# --------------------------------------------------------------------------
# Makefile
# --------------------------------------------------------------------------

def _precharge_calls(tree):
    return [call for call in tree.calls() if call.startswith("python -m tumol.characterise.precharge")]


def test_make_precharge_runs_each_corner_once(tree):  # noqa: F811
    tree.make()
    assert sorted(_precharge_calls(tree)) == [
        "python -m tumol.characterise.precharge --corner slow_1p08V_125C --jobs 0",
        "python -m tumol.characterise.precharge --corner typ_1p20V_25C --jobs 0"]
    tree.make("precharge")
    assert tree.calls() == []


def test_committed_liberty_reruns_its_corner_only(tree):  # noqa: F811
    built(tree).make("precharge")
    tree.touch("lib/tumol_slow_1p08V_125C.lib")
    tree.make("precharge")
    assert _precharge_calls(tree) == ["python -m tumol.characterise.precharge --corner slow_1p08V_125C --jobs 0"]


def test_precharge_source_reruns_only_the_precharge_arcs(tree):  # noqa: F811
    built(tree)
    assert (tree.root / "build" / "dynamic").is_dir()
    tree.touch("tumol/characterise/precharge.py")
    tree.make()
    assert sorted(tree.calls()) == sorted(_precharge_calls(tree)) and len(tree.calls()) == 2
