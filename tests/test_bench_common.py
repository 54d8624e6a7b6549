# ==========================================================================
# test_bench_common.py    Unit tests of the benches' shared measures
# ==========================================================================

import math

import pytest

from tumol.bench import common
from tumol.bench.common import BenchError, Phase

NANO = 1e-9
VDD = 1.2


def _ramp(times, begin, end, first, last):
    return [first if time <= begin else last if time >= end
            else first + (last - first) * (time - begin) / (end - begin) for time in times]


TIMES = [index * 0.01 * NANO for index in range(0, 3001)]
# Output falls in the first phase and rises in the second
FIRST = Phase("rise", 1 * NANO, 11 * NANO)
SECOND = Phase("fall", 11 * NANO, 21 * NANO)
OUTPUT = [a + b for a, b in zip(_ramp(TIMES, 2 * NANO, 2.2 * NANO, VDD, 0.0),
                                      _ramp(TIMES, 12 * NANO, 12.4 * NANO, 0.0, VDD))]


# --------------------------------------------------------------------------
# Phases and windows
# --------------------------------------------------------------------------

def test_crossing_found_inside_its_phase():
    moment = common.crossing(TIMES, OUTPUT, 0.5 * VDD, "rise", SECOND, 11 * NANO)
    assert moment == pytest.approx(12.2 * NANO, rel=1e-6)


def test_window_that_starts_in_an_earlier_phase_is_refused():
    # From 1 ns the search would catch the first phase's fall
    with pytest.raises(BenchError, match="another phase"):
        common.crossing(TIMES, OUTPUT, 0.5 * VDD, "fall", SECOND, 1 * NANO)


def test_trigger_at_the_phase_end_is_refused():
    with pytest.raises(BenchError, match="another phase"):
        common.crossing(TIMES, OUTPUT, 0.5 * VDD, "rise", FIRST, 11 * NANO)


def test_crossing_after_the_phase_end_is_refused():
    # The rise happens in the second phase only
    with pytest.raises(BenchError, match="no rise"):
        common.crossing(TIMES, OUTPUT, 0.5 * VDD, "rise", FIRST, 1 * NANO)


def test_phases_follow_their_edges():
    found = common.phases([("a", 1.0), ("b", 2.0)], 3.0)
    assert [(phase.name, phase.begin, phase.end) for phase in found] == [("a", 1.0, 2.0), ("b", 2.0, 3.0)]


def test_phase_out_of_order_is_refused():
    with pytest.raises(BenchError):
        common.phases([("a", 2.0), ("b", 1.0)], 3.0)


def test_node_short_of_its_level_is_refused():
    with pytest.raises(BenchError, match="not within"):
        common.settled(TIMES, OUTPUT, 0.0, VDD, SECOND)
    assert common.settled(TIMES, OUTPUT, VDD, VDD, SECOND) == pytest.approx(VDD)


def test_energy_of_a_charge_pulse_less_leakage():
    # 10 fC drawn over 0.1 ns on a leakage of 1 uA
    current = [-1e-6 - (1e-4 if 3 * NANO <= time < 3.1 * NANO else 0.0) for time in TIMES]
    found = common.energy(TIMES, current, VDD, FIRST, 2 * NANO)
    assert found == pytest.approx(1e-14 * VDD, rel=0.02)


def test_energy_counts_a_tail_against_leakage_from_operating_points():
    # A 10 nA tail from 4 ns to the phase end, over a leakage of 1 nA
    current = [-1e-9 - (1e-4 if 3 * NANO <= time < 3.1 * NANO else 0.0)
               - (1e-8 if 4 * NANO <= time else 0.0) for time in TIMES]
    found = common.energy(TIMES, current, VDD, FIRST, 2 * NANO, before=-1e-9, after=-1e-9)
    assert found == pytest.approx((1e-14 + 7e-17) * VDD, rel=0.002)
    # The tail at the phase end is taken for leakage without them
    assert common.energy(TIMES, current, VDD, FIRST, 2 * NANO) < 1e-14 * VDD


def _leaking_pulse(time):
    # 2 uA before 2 ns, 1 uA after, and 100 uA from 3 to 3.1 ns
    leakage = 2e-6 if time < 2 * NANO else 1e-6
    return -leakage - (1e-4 if 3 * NANO <= time < 3.1 * NANO else 0.0)


def test_energy_of_a_window_after_the_trigger():
    current = [_leaking_pulse(time) for time in TIMES]
    found = common.energy_between(TIMES, current, VDD, FIRST, 2 * NANO, 2.5 * NANO, 4 * NANO)
    assert found == pytest.approx(1e-14 * VDD, rel=0.02)


def test_energy_of_a_window_across_the_trigger():
    # Each side of the trigger loses its own leakage, so only the pulse is left
    current = [_leaking_pulse(time) for time in TIMES]
    found = common.energy_between(TIMES, current, VDD, FIRST, 2 * NANO, 1.5 * NANO, 4 * NANO)
    assert found == pytest.approx(1e-14 * VDD, rel=0.02)


def test_windows_add_up_to_the_phase():
    current = [_leaking_pulse(time) for time in TIMES]
    whole = common.energy(TIMES, current, VDD, FIRST, 2 * NANO)
    parts = (common.energy_between(TIMES, current, VDD, FIRST, 2 * NANO, FIRST.begin, 3.05 * NANO)
             + common.energy_between(TIMES, current, VDD, FIRST, 2 * NANO, 3.05 * NANO, FIRST.end))
    assert parts == pytest.approx(whole, rel=1e-9)


@pytest.mark.parametrize("begin, end", [(0.99, 4.0), (10.0, 11.01), (4.0, 4.0)])
def test_window_outside_its_phase_is_refused(begin, end):
    current = [_leaking_pulse(time) for time in TIMES]
    with pytest.raises(BenchError, match="window"):
        common.energy_between(TIMES, current, VDD, FIRST, 2 * NANO, begin * NANO, end * NANO)


# --------------------------------------------------------------------------
# Ratios, wins and pickers
# --------------------------------------------------------------------------

def test_ratio_is_first_over_second():
    assert common.ratio(2.0, 4.0) == 0.5
    assert common.ratio(4.0, 2.0) == 2.0


@pytest.mark.parametrize("pair", [(0.0, 1.0), (1.0, 0.0), (-1.0, 2.0), (math.nan, 1.0), (1.0, math.inf)])
def test_ratio_of_no_positive_pair_is_refused(pair):
    with pytest.raises(BenchError):
        common.ratio(*pair)


def test_exactly_one_is_no_win():
    assert common.wins([1.000]) == 0
    assert common.wins([0.999]) == 1
    assert common.wins([0.999, 1.0, 1.001, 0.5]) == 2


def test_greatest_in_both_orders():
    assert common.greatest({"A": 1.0, "B": 2.0}) == "B"
    assert common.greatest({"B": 2.0, "A": 1.0}) == "B"


def test_greatest_refuses_nan_and_nothing():
    with pytest.raises(BenchError):
        common.greatest({"A": 1.0, "B": math.nan})
    with pytest.raises(BenchError):
        common.greatest({})


# --------------------------------------------------------------------------
# Printing
# --------------------------------------------------------------------------

@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.0", True])
def test_figure_without_a_number_is_refused(value):
    with pytest.raises(BenchError):
        common.figure_lines([("good", 1.0), ("bad", value)])


def test_failed_post_prints_no_figure(capsys):
    def compute():
        return [("good", 1.0), ("bad", math.nan)], ["a note"]
    assert common.post(compute) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bad is nan" in captured.err


def test_missing_measure_prints_no_figure(capsys):
    def compute():
        raise common.MeasureError("no rise through 0.6 after 1e-09 s")
    assert common.post(compute) == 1
    assert capsys.readouterr().out == ""


def test_good_post_prints_notes_then_figures(capsys):
    def compute():
        return [("energy_fj", 1.5)], ["miss: none"]
    assert common.post(compute) == 0
    assert capsys.readouterr().out == "miss: none\nenergy_fj = 1.5\n"


def test_supply_voltage_must_be_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(BenchError):
        common.supply_voltage()
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(BenchError):
        common.supply_voltage()
