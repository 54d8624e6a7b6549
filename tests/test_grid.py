# ==========================================================================
# test_grid.py    Load grid rule and the sweeps behind it
# ==========================================================================

import math

import pytest

from conftest import REPO
from tumol.characterise import __main__ as command, grid, gridplot, precharge, sweep

# Block range and rule of the small made-up grids below
BLOCK = (1.0, 10.0)
RATIO = 2.0
BELOW = 1.5


def _check(loads, block=BLOCK, ratio=RATIO, below=BELOW, kit=()):
    return grid.check_rule(loads, block, ratio, below, kit)


# --------------------------------------------------------------------------
# The grid in use
# --------------------------------------------------------------------------

def test_the_grid_keeps_the_rule():
    first, second = grid.check_rule()
    assert second / first <= grid.RULE_RATIO
    assert grid.RULE_RATIO < grid.MEASURED_RATIO and grid.BELOW_RATIO < grid.MEASURED_BELOW


def test_the_kit_points_are_a_subset():
    assert set(grid.KIT_LOADS) <= set(grid.LOADS)
    assert grid.KIT_LOADS == (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
    assert list(grid.LOADS) == sorted(set(grid.LOADS))


def test_the_precharge_loads_keep_the_rule():
    kit = [load for load in grid.KIT_LOADS if load <= 0.108]
    assert grid.check_rule(grid.PRECHARGE_LOADS, kit=kit)
    assert set(kit) <= set(grid.PRECHARGE_LOADS)


def test_indices_point_at_the_same_loads():
    assert [grid.LOADS[index] for index in grid.PROBE_LOADS] == [0.001, 0.0648, 0.3]
    assert grid.LOADS[grid.PICK_LOAD] == 0.0648
    assert grid.LOADS[grid.CAPACITANCE_LOAD] == 0.0234
    assert [grid.LOADS[index] for index in grid.PRECHARGE_PROBE_LOADS] == [0.001, 0.0648, 0.108]
    assert grid.PRECHARGE_LOADS[-1] == 0.108


def test_every_added_point_is_needed():
    for point in grid.ADDED_LOADS:
        with pytest.raises(grid.GridError, match="ratio"):
            grid.check_rule([load for load in grid.LOADS if load != point])


def test_the_rule_adds_no_spare_point():
    # Points added between the kit's first two, geometric at the rule's ratio
    needed = math.ceil(math.log(grid.KIT_LOADS[1] / grid.KIT_LOADS[0]) / math.log(grid.RULE_RATIO)) - 1
    assert len(grid.ADDED_LOADS) == needed
    assert all(grid.KIT_LOADS[0] < load < grid.KIT_LOADS[1] for load in grid.ADDED_LOADS)


def test_the_kit_grid_fails():
    with pytest.raises(grid.GridError, match="0.001 and 0.0234"):
        grid.check_rule(grid.KIT_LOADS)


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

@pytest.mark.parametrize("share, passes", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_an_interval_at_the_ratio(share, passes):
    loads = (1.0, 1.9, 1.9 * RATIO * share, 7.5, 10.0)
    if passes:
        assert _check(loads) == (1.9, 1.9 * RATIO * share)
    else:
        with pytest.raises(grid.GridError, match="more than the rule's 2"):
            _check(loads)


def test_an_interval_outside_the_block_range_is_free():
    assert _check((1.0, 2.0, 4.0, 8.0, 10.0, 100.0)) == (1.0, 2.0)
    assert _check((0.01, 1.0, 2.0, 4.0, 8.0, 10.0), block=(1.0, 10.0)) == (1.0, 2.0)


@pytest.mark.parametrize("share, passes", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_the_first_point_above_the_least_load(share, passes):
    first = BLOCK[0] * BELOW * share
    loads = (first, 2.5, 5.0, 10.0)
    if passes:
        _check(loads)
    else:
        with pytest.raises(grid.GridError, match="least load"):
            _check(loads)


def test_the_greatest_load_above_the_last_point_fails():
    with pytest.raises(grid.GridError, match="greatest load"):
        _check((1.0, 2.0, 4.0, 8.0, 9.9))


@pytest.mark.parametrize("loads", [(1.0, 2.2, 5.5, 8.25), (1.0, 2.5, 5.5, 8.25)])
def test_the_widest_interval_is_named_in_either_order(loads):
    # Ratios 2.2 then 2.5, or 2.5 then 2.2, both past the rule
    with pytest.raises(grid.GridError, match="ratio of 2.5 "):
        _check(loads, block=(1.0, 8.0))
    first, second = _check(loads, block=(1.0, 8.0), ratio=3.0)
    assert second / first == pytest.approx(2.5)


def test_a_dropped_kit_point_fails():
    loads = [load for load in grid.LOADS if load != 0.039]
    with pytest.raises(grid.GridError, match="kit"):
        grid.check_rule(loads)


@pytest.mark.parametrize("loads", [
    (), (1.0,), (1.0, 1.0, 2.0), (2.0, 1.0, 4.0), (1.0, "2", 4.0), (1.0, math.nan, 4.0),
    (1.0, math.inf), (-1.0, 1.0, 2.0), (0.0, 1.0, 2.0), (1.0, True, 4.0), (1.0, None, 4.0),
])
def test_a_garbled_grid_fails(loads):
    with pytest.raises(grid.GridError):
        _check(loads)


@pytest.mark.parametrize("block", [(), (1.0,), (10.0, 1.0), (1.0, "10"), (1.0, math.nan), (1.0, 5.0, 10.0)])
def test_a_garbled_block_range_fails(block):
    with pytest.raises(grid.GridError):
        _check((1.0, 2.0, 4.0, 8.0, 16.0), block=block)


@pytest.mark.parametrize("ratio, below", [(0.0, BELOW), (math.nan, BELOW), (RATIO, -1.0), (RATIO, "1.5")])
def test_a_garbled_rule_fails(ratio, below):
    with pytest.raises(grid.GridError):
        grid.check_rule((1.0, 2.0, 4.0, 8.0, 16.0), BLOCK, ratio, below, ())


# --------------------------------------------------------------------------
# Callers refuse a bad grid
# --------------------------------------------------------------------------

def test_the_characteriser_checks_before_it_runs(monkeypatch):
    monkeypatch.setattr(grid, "LOADS", grid.KIT_LOADS)
    with pytest.raises(grid.GridError, match="0.001 and 0.0234"):
        command.characterise(REPO, [], [], 1)


def test_the_precharge_arcs_check_before_they_run(monkeypatch):
    monkeypatch.setattr(grid, "PRECHARGE_LOADS", grid.KIT_LOADS[:5])
    with pytest.raises(grid.GridError, match="0.001 and 0.0234"):
        precharge.characterise(REPO, [], [], 1)


# --------------------------------------------------------------------------
# Sweeps
# --------------------------------------------------------------------------

LOADS = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]


def test_sweep_loads_hold_both_ends_and_the_extra_points():
    loads = sweep.sweep_loads(0.0005, 0.03, 1.05, (0.001, 0.0234, 0.3))
    assert loads[0] == 0.0005 and loads[-1] == 0.03
    assert 0.001 in loads and 0.0234 in loads and 0.3 not in loads
    assert loads == sorted(set(loads))
    with pytest.raises(sweep.SweepError):
        sweep.sweep_loads(0.03, 0.0005)
    with pytest.raises(sweep.SweepError):
        sweep.sweep_loads(0.0005, 0.03, 1.0)


@pytest.mark.parametrize("share, holds", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_interpolation_at_the_share(share, holds):
    # 1.0 ns simulated midway, the line reads 1.0 ns times (1 - 5 % share)
    estimate = 1.0 * (1 - sweep.SHARE * share)
    values = [2 * estimate - 3.0, 1.0, 3.0]
    assert sweep.holds([1.0, 2.0, 3.0], values, 0, 2) is holds


@pytest.mark.parametrize("share, holds", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_interpolation_at_the_floor(share, holds):
    # 10 ps simulated midway, where 2 ps is the larger bar
    miss = sweep.FLOOR_NS * share
    values = [0.0, 0.01, 2 * (0.01 + miss)]
    assert sweep.holds([1.0, 2.0, 3.0], values, 0, 2) is holds


def test_reach_stops_at_the_first_miss():
    # Straight to 4, a bend at 5 that the line from 1 misses
    values = [1.0, 2.0, 3.0, 4.0, 10.0, 11.0]
    assert sweep.reach(LOADS, values, 0) == 3
    assert sweep.reach(LOADS, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], 0) == 5


def test_spans_mark_the_open_ones():
    found = sweep.spans(LOADS, [1.0, 2.0, 3.0, 4.0, 10.0, 11.0], 1.0, 5.0)
    assert [(item["from"], item["to"], item["open"]) for item in found] == [
        (1.0, 4.0, False), (2.0, 4.0, False), (3.0, 4.0, False), (4.0, 5.0, False), (5.0, 6.0, True)]


@pytest.mark.parametrize("order", [0, 1])
def test_narrowest_in_either_order(order):
    items = [{"ratio": 3.0, "width": 1.0}, {"ratio": 2.0, "width": 4.0}]
    if order:
        items.reverse()
    assert sweep.narrowest(items, "ratio")["ratio"] == 2.0
    assert sweep.narrowest(items, "width")["width"] == 1.0
    with pytest.raises(sweep.SweepError):
        sweep.narrowest([], "ratio")


def test_summary_leaves_out_open_spans():
    records = [{"corner": "typ", "cell": "c", "pin": "A", "direction": "rise", "slew": 0.1,
                "delay": [1.0, 2.0, 3.0, 4.0, 10.0, 11.0], "transition": [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]}]
    rows = {row["figure"]: row for row in sweep.summary(records, LOADS, 1.0, 5.0)}
    assert rows["delay"]["ratio"] == pytest.approx(1.25) and rows["delay"]["ratio_from"] == 4.0
    assert rows["delay"]["width"] == 1.0 and rows["delay"]["width_from"] == 3.0
    assert rows["transition"]["ratio"] is None


def _missed(values, load, share):
    """values with the one at load raised so that a straight line through it misses by share of the bar."""
    index = LOADS.index(load)
    values[index] /= 1 - share * sweep.SHARE


@pytest.mark.parametrize("misses", [(2.0, 5.0), (5.0, 2.0)])
def test_grid_errors_take_the_worst_in_either_order(misses):
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    _missed(values, misses[0], 0.5)
    _missed(values, misses[1], 1.5)
    worst = sweep.grid_errors([1.0, 3.0, 4.0, 6.0], LOADS, values, 1.0, 6.0)
    assert worst["load"] == misses[1] and worst["excess"] == pytest.approx(1.5)


def test_grid_errors_extrapolate_below_the_first_point():
    values = [0.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    worst = sweep.grid_errors([2.0, 3.0, 6.0], LOADS, values, 1.0, 6.0)
    assert worst["load"] == 1.0 and worst["estimate"] == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, 2.0, None, 4.0, 5.0, 6.0],
                                    [1.0, 2.0, math.nan, 4.0, 5.0, 6.0]])
def test_garbled_sweep_values_fail(values):
    with pytest.raises(sweep.SweepError):
        sweep.spans(LOADS, values, 1.0, 5.0)
    with pytest.raises(sweep.SweepError):
        sweep.grid_errors([1.0, 6.0], LOADS, values, 1.0, 6.0)


def test_grid_points_off_the_sweep_fail():
    with pytest.raises(sweep.SweepError):
        sweep.grid_errors([1.0, 2.5, 6.0], LOADS, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], 1.0, 6.0)


@pytest.mark.parametrize("text", ["tumol_aoi21b_1:B1", "tumol_aoi21b_1:Z:rise", "tumol_aoi21b_1:B1:up",
                                  "nokit_inv_1:A:rise"])
def test_a_garbled_arc_fails(text):
    with pytest.raises((sweep.SweepError, KeyError)):
        sweep.parse_arc(text)


# --------------------------------------------------------------------------
# Grid plot
# --------------------------------------------------------------------------

def test_the_line_interpolates_and_extrapolates():
    loads, values = [1.0, 2.0, 4.0], [10.0, 20.0, 30.0]
    assert gridplot.line(loads, values, 3.0) == pytest.approx(25.0)
    assert gridplot.line(loads, values, 0.5) == pytest.approx(5.0)
    assert gridplot.line(loads, values, 6.0) == pytest.approx(40.0)
    assert gridplot.line(loads, values, 2.0) == pytest.approx(20.0)


@pytest.mark.parametrize("misses", [(2.0, 5.0), (5.0, 2.0)])
def test_the_plot_takes_the_worst_miss_in_either_order(misses):
    values = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    _missed(values, misses[0], 0.5)
    _missed(values, misses[1], 1.5)
    table = ([1.0, 3.0, 4.0, 6.0], [1.0, 3.0, 4.0, 6.0])
    found = gridplot.worst(list(zip(LOADS, values)), table, 1.0, 6.0)
    assert found["load"] == misses[1] and found["excess"] == pytest.approx(1.5)
    with pytest.raises(gridplot.PlotError):
        gridplot.worst(list(zip(LOADS, values)), table, 7.0, 8.0)


def _record(**changes):
    record = {"corner": "typ_1p20V_25C", "cell": "tumol_aoi21b_1", "pin": "B1", "direction": "rise",
              "output": "fall", "slew": 0.6408}
    record.update(changes)
    return record


def test_the_plot_reads_a_row_of_the_committed_liberty():
    loads, values = gridplot.row(REPO / "lib" / "tumol_typ_1p20V_25C.lib", _record(), "delay")
    assert tuple(loads) == grid.LOADS and len(values) == len(grid.LOADS)


@pytest.mark.parametrize("changes", [{"slew": 0.5}, {"cell": "tumol_nokit_1"}, {"pin": "Z"}])
def test_the_plot_refuses_a_row_it_cannot_read(changes):
    with pytest.raises(gridplot.PlotError):
        gridplot.row(REPO / "lib" / "tumol_typ_1p20V_25C.lib", _record(**changes), "delay")


def test_the_plot_refuses_a_missing_liberty(tmp_path):
    with pytest.raises(gridplot.PlotError):
        gridplot.row(tmp_path / "none.lib", _record(), "delay")


@pytest.mark.parametrize("text", [None, "{", "{}", '{"loads": [], "records": [], "range": [1]}'])
def test_the_plot_refuses_a_missing_or_garbled_sweep(tmp_path, capsys, text):
    path = tmp_path / "sweep.json"
    if text is not None:
        path.write_text(text)
    libraries = [str(REPO / "lib" / f"tumol_{corner}.lib") for corner in ("typ_1p20V_25C", "slow_1p08V_125C")]
    assert gridplot.main(["--sweep", str(path), "--old", *libraries, "--new", *libraries,
                          "--out", str(tmp_path / "out")]) == 1
    assert "gridplot:" in capsys.readouterr().err
    assert not (tmp_path / "out" / "figures.rst").exists()
