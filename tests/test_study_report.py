# ==========================================================================
# test_study_report.py    Unit tests of the sizing study's tables
# ==========================================================================

import json

import pytest

from tumol.study import StudyError, report


def test_missing_record_fails(tmp_path):
    with pytest.raises(StudyError, match="no study record"):
        report.load(tmp_path / "study.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "study.json"
    path.write_text("{\"points\": [")
    with pytest.raises(StudyError, match="not a study record"):
        report.load(path)


def test_record_without_a_part_fails(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(json.dumps({"points": []}))
    with pytest.raises(StudyError, match="no 'widths'"):
        report.load(path)


@pytest.mark.parametrize("levels, state", [({"A": 0.5, "B": 0.7}, "A"), ({"A": 0.7, "B": 0.5}, "B"),
                                           ({"A": 0.1, "B": 1.1}, "A")])
def test_middle_level_is_nearest_half_of_vdd(levels, state):
    found, share = report.middle_level(levels, 1.2)
    assert found == state and share == pytest.approx(levels[state] / 1.2)


def test_middle_level_of_nothing_fails():
    with pytest.raises(StudyError):
        report.middle_level({}, 1.2)


@pytest.mark.parametrize("value, text", [(3189.5, "3190"), (99.94, "99.9"), (0.8125, "0.812"), (100.0, "100")])
def test_numbers_keep_three_figures_without_exponent(value, text):
    assert report.number(value) == text


def test_stage_figure_is_interpolated_in_load():
    pin = {"load_ff": [1.0, 3.0, 9.0], "evaluate_ns": [0.1, 0.2, 0.5]}
    assert report.interpolated(pin, "evaluate_ns", 2.0) == pytest.approx(0.15)
    assert report.interpolated(pin, "evaluate_ns", 6.0) == pytest.approx(0.35)


def test_table_rules_fit_the_widest_value():
    lines = report.table(["a", "bb"], [["ccc", "d"]])
    assert lines[0] == "===  =="
    assert lines[3] == "ccc  d"
