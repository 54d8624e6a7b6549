# ==========================================================================
# test_study_choice.py    Choice of the _1 width and the load limit
# ==========================================================================

import copy
import json
import shutil
import statistics

import pytest

from conftest import REPO
from tumol import cells
from tumol.study import StudyError, choice, points

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
VDD = {TYP: 1.2, SLOW: 1.08}
KIT = points.KIT_POINT.name
WIDE = points.Point(440, 640)
NARROW = points.Point(250, 310)
AXIS = [1.0, 10.0, 30.0]

# Two DML stages into a register: u_a (5 fF) drives u_b (20 fF)
LOADS = [
    {"instance": "u_a", "cell": "tumol_nor4a_1", "net": "n_a", "wire_ff": 3.0,
     "sinks": [["u_b", "A", "tumol_nand4b_1", 2.0]], "load_ff": 5.0},
    {"instance": "u_b", "cell": "tumol_nand4b_1", "net": "n_b", "wire_ff": 18.5,
     "sinks": [["grant_reg_0", "D", "sg13g2_dfrbp_1", 1.5]], "load_ff": 20.0},
]


def stage(instance, cell, pin, load):
    return {"instance": instance, "cell": cell, "pin": pin, "load_ff": load}


STAGE_A = stage("u_a", "tumol_nor4a_1", "A", 5.0)
STAGE_B = stage("u_b", "tumol_nand4b_1", "A", 20.0)


def block(corner=TYP, evaluate=1.0, node_b=0.6, node_a=0.4, launch=0.3, register=0.5):
    """Paths of the two-stage block; today's period is 2 x 1.0 ns."""
    return {"corner": corner,
            "evaluate": [{"endpoint": "grant_reg_0/D", "need": evaluate, "stages": [STAGE_A, STAGE_B]}],
            "precharge": [{"pin": "u_b/Y", "instance": "u_b", "need": node_b, "chain": [STAGE_B, STAGE_A]},
                          {"pin": "u_a/Y", "instance": "u_a", "need": node_a, "chain": [STAGE_A]}],
            "launch_need": launch, "launch_pin": "eval_a_0/A", "register_need": register,
            "loads": copy.deepcopy(LOADS)}


def flat(value):
    return lambda load: value


def cell_table(evaluate=flat(0.1), release=flat(0.05), precharged=flat(0.1), cap=2.0, cell="tumol_nor4a_1"):
    pins = {pin: {"load_ff": list(AXIS), "evaluate_ns": [evaluate(load) for load in AXIS],
                  "evaluate_slew_ns": [0.05] * len(AXIS), "release_ns": [release(load) for load in AXIS],
                  "precharged_ns": [precharged(load) for load in AXIS]} for pin in cells.cell(cell).inputs}
    return {"slew_ns": 0.05, "pins": pins, "capacitance_ff": {pin: cap for pin in cells.cell(cell).inputs}}


def tables(points_given=None, corners=(TYP, SLOW)):
    """Stage tables: the kit point as cell_table's defaults, others as given by {point: {cell: keywords}}."""
    given = {KIT: {}, WIDE.name: {}, NARROW.name: {}}
    given.update(points_given or {})
    return {corner: {name: {cell: cell_table(cell=cell, **cells_given.get(cell, cells_given.get("*", {})))
                            for cell in cells.ORDER_ONE}
                     for name, cells_given in given.items()}
            for corner in corners}


def faster(value):
    return {"*": {"evaluate": flat(value)}}


def wins(count=5, **changes):
    found = {corner: {point.name: count for point in points.grid()} for corner in (TYP, SLOW)}
    for key, value in changes.items():
        corner, name = key.split("__")
        found[corner][name] = value
    return found


def contention(level=0.05):
    return {corner: {point.name: {cell: {"A": level, "B": level} for cell in cells.ORDER_ONE}
                     for point in points.grid()} for corner in (TYP, SLOW)}


def pick(stage_tables, grid=(WIDE, NARROW), found_wins=None, levels=None, paths=None):
    paths = paths or {TYP: block(TYP), SLOW: block(SLOW)}
    return choice.choose(paths, stage_tables, found_wins or wins(), levels or contention(), VDD, list(grid))


# --------------------------------------------------------------------------
# Interpolation
# --------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([1.0, 2.0, 4.0], 1.5), ([4.0, 2.0, 1.0], 3.0)])
def test_interpolation_in_rising_and_falling_tables(values, expected):
    assert choice.interpolate(AXIS, values, 5.5) == pytest.approx(expected)


@pytest.mark.parametrize("load", [0.9, 33.0])
def test_load_within_the_margin_is_extended(load):
    choice.interpolate(AXIS, [1.0, 2.0, 4.0], load)


@pytest.mark.parametrize("load", [0.899, 33.01])
def test_load_past_the_margin_fails(load):
    with pytest.raises(StudyError, match="beyond the table"):
        choice.interpolate(AXIS, [1.0, 2.0, 4.0], load)


@pytest.mark.parametrize("axis, values", [([1.0, 1.0, 2.0], [1, 2, 3]), ([1.0, 2.0], [1.0]), ([1.0], [1.0])])
def test_garbled_table_fails(axis, values):
    with pytest.raises(StudyError):
        choice.interpolate(axis, values, 1.0)


# --------------------------------------------------------------------------
# Estimate
# --------------------------------------------------------------------------

def test_kit_point_gives_todays_period_exactly():
    sloped = {KIT: {"*": {"evaluate": lambda load: 0.02 + 0.003 * load, "cap": 1.7}}}
    result = choice.estimate(TYP, points.KIT_POINT, 0.0, block(), tables(sloped))
    assert result["period_50"] == 2.0


@pytest.mark.parametrize("limit, wide", [(5.0, ["u_b"]), (4.999, ["u_a", "u_b"]), (20.0, []), (19.999, ["u_b"])])
def test_load_above_the_limit_takes_the_kit_drive(limit, wide):
    assert choice.estimate(TYP, WIDE, limit, block(), tables())["wide"] == wide


def test_load_follows_the_drive_of_its_dml_sinks():
    stage_tables = tables({WIDE.name: {"*": {"cap": 1.2}}})
    assert choice.estimate(TYP, WIDE, 20.0, block(), stage_tables)["loads_ff"]["u_a"] == pytest.approx(5.0 - 0.8)
    assert choice.estimate(TYP, WIDE, 5.0, block(), stage_tables)["loads_ff"]["u_a"] == pytest.approx(5.0)


def test_evaluate_need_moves_by_the_stage_differences():
    # u_a at _1 only: 0.06 ns less in its evaluate stage
    result = choice.estimate(TYP, WIDE, 5.0, block(), tables({WIDE.name: faster(0.04)}))
    assert result["high_need"] == pytest.approx(0.94)
    assert result["period_50"] == pytest.approx(1.88)


def test_precharge_chain_takes_release_inside_and_precharged_at_the_node():
    narrow = {"*": {"release": flat(0.03), "precharged": flat(0.45)}}
    result = choice.estimate(TYP, WIDE, 20.0, block(), tables({WIDE.name: narrow}))
    # u_b: 0.6 + (0.45 - 0.1) + (0.03 - 0.05); u_a: 0.4 + 0.35
    assert result["precharge_need"] == pytest.approx(0.93)
    assert result["worst_node"] == "u_b/Y"


@pytest.mark.parametrize("evaluate, node, half", [(1.0, 0.6, 1.0), (0.6, 1.0, 1.0), (0.2, 0.3, 0.3)])
def test_period_follows_the_longer_half(evaluate, node, half):
    paths = block(evaluate=evaluate, node_b=node, node_a=0.1, launch=0.2, register=0.55)
    result = choice.estimate(TYP, points.KIT_POINT, 0.0, paths, tables())
    assert result["period_50"] == pytest.approx(max(2 * half, 0.55))


def test_launch_need_bounds_the_low_half():
    result = choice.estimate(TYP, WIDE, 20.0, block(evaluate=0.2, node_b=0.3, launch=0.7),
                             tables({WIDE.name: faster(0.01)}))
    assert result["low_need"] == 0.7 and result["period_50"] == pytest.approx(1.4)


def test_narrow_table_and_kit_table_are_not_swapped():
    rising = {"*": {"evaluate": lambda load: 0.01 * load}}
    falling = {"*": {"evaluate": lambda load: 0.3 - 0.01 * load}}
    # u_a at _1 into 5 fF: 0.05 against the kit's 0.25, then the other way round
    down = choice.estimate(TYP, WIDE, 5.0, block(), tables({WIDE.name: rising, KIT: falling}))
    up = choice.estimate(TYP, WIDE, 5.0, block(), tables({WIDE.name: falling, KIT: rising}))
    assert down["high_need"] == pytest.approx(0.8) and up["high_need"] == pytest.approx(1.2)


def test_missing_stage_table_fails():
    stage_tables = tables()
    del stage_tables[TYP][WIDE.name]["tumol_nand4b_1"]
    with pytest.raises(StudyError, match="no stage table of tumol_nand4b_1 at n0440_p0640"):
        choice.estimate(TYP, WIDE, 20.0, block(), stage_tables)


def test_garbled_stage_table_fails():
    stage_tables = tables()
    stage_tables[TYP][KIT]["tumol_nor4a_1"]["pins"]["A"]["evaluate_ns"][1] = "fast"
    with pytest.raises(StudyError, match="'fast' is not a number"):
        choice.estimate(TYP, WIDE, 0.0, block(), stage_tables)


def test_load_beyond_the_stage_table_fails():
    paths = block()
    paths["loads"][1]["load_ff"] = 40.0
    with pytest.raises(StudyError, match="load 40.000 fF lies beyond the table"):
        choice.estimate(TYP, WIDE, 0.0, paths, tables())


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("sinks"), "has no 'sinks'"),
    (lambda record: record.update(load_ff="ten"), "'ten' is not a number"),
    (lambda record: record.update(load_ff=0.0), "has a load of 0.0 fF"),
    (lambda record: record["sinks"][0].pop(), "is not \\[instance, pin, cell, pin_ff\\]"),
])
def test_garbled_block_loads_fail(change, message):
    paths = block()
    change(paths["loads"][0])
    with pytest.raises(StudyError, match=message):
        choice.estimate(TYP, WIDE, 0.0, paths, tables())


def test_paths_of_another_corner_fail():
    with pytest.raises(StudyError, match="paths of slow_1p08V_125C given for typ_1p20V_25C"):
        choice.estimate(TYP, WIDE, 0.0, block(SLOW), tables())


# --------------------------------------------------------------------------
# Paths
# --------------------------------------------------------------------------

def row(pin, cell, cap=None):
    return {"pin": pin, "cell": cell, "cap": cap, "rising": True, "slew": 0.05, "delay": 0.1, "time": 0.5}


def test_evaluate_stages_are_the_dml_cells_of_the_path():
    pins = [row("eval_b_0/X", "sg13g2_or2_1", 0.003), row("u_a/A", "tumol_nor4a_1"),
            row("u_a/Y", "tumol_nor4a_1", 0.005), row("u_b/A", "tumol_nand4b_1"),
            row("u_b/Y", "tumol_nand4b_1", 0.02), row("grant_reg_0/D", "sg13g2_dfrbp_1")]
    found = choice.evaluate_stages(pins, choice.index_loads(LOADS))
    assert [(item["instance"], item["pin"], item["load_ff"]) for item in found] == [("u_a", "A", 5.0),
                                                                                   ("u_b", "A", 20.0)]


def test_dml_input_without_its_output_row_fails():
    pins = [row("u_a/A", "tumol_nor4a_1"), row("u_b/A", "tumol_nand4b_1"), row("u_b/Y", "tumol_nand4b_1", 0.02)]
    with pytest.raises(StudyError, match="u_a/A is not followed by its output u_a/Y"):
        choice.evaluate_stages(pins, choice.index_loads(LOADS))


def node(instance, cell, governing, need):
    return {"instance": instance, "cell": cell, "pin": f"{instance}/Y", "governing": governing, "need": need}


def test_chain_runs_back_through_the_dml_drivers():
    nodes = [node("u_b", "tumol_nand4b_1", "A", 0.6), node("u_a", "tumol_nor4a_1", "C", 0.4)]
    found = {item["pin"]: item for item in choice.precharge_chains(nodes, choice.index_loads(LOADS))}
    assert [(item["instance"], item["pin"]) for item in found["u_b/Y"]["chain"]] == [("u_b", "A"), ("u_a", "C")]
    assert [(item["instance"], item["pin"]) for item in found["u_a/Y"]["chain"]] == [("u_a", "C")]


def test_chain_stops_where_another_pin_governs():
    nodes = [node("u_b", "tumol_nand4b_1", "B", 0.6), node("u_a", "tumol_nor4a_1", "C", 0.4)]
    found = choice.precharge_chains(nodes, choice.index_loads(LOADS))
    assert [item["instance"] for item in found[0]["chain"]] == ["u_b"]


def test_chain_in_a_loop_fails():
    loads = copy.deepcopy(LOADS)
    loads[1]["sinks"].append(["u_a", "A", "tumol_nor4a_1", 2.0])
    nodes = [node("u_b", "tumol_nand4b_1", "A", 0.6), node("u_a", "tumol_nor4a_1", "A", 0.4)]
    with pytest.raises(StudyError, match="returns to"):
        choice.precharge_chains(nodes, choice.index_loads(loads))


def test_node_missing_from_the_loads_fails():
    nodes = [node("u_b", "tumol_nand4b_1", "A", 0.6), node("u_c", "tumol_nor4a_1", "A", 0.4)]
    with pytest.raises(StudyError, match="u_a', 'u_c"):
        choice.precharge_chains(nodes, choice.index_loads(LOADS))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(StudyError, match="dynamic_evaluate_typ_1p20V_25C.rpt"):
        choice.block_paths(TYP, tmp_path, loads=copy.deepcopy(LOADS))


# --------------------------------------------------------------------------
# Search
# --------------------------------------------------------------------------

@pytest.mark.parametrize("grid", [(WIDE, NARROW), (NARROW, WIDE)])
@pytest.mark.parametrize("wide, narrow, chosen", [(0.05, 0.08, WIDE), (0.08, 0.05, NARROW)])
def test_least_objective_wins(grid, wide, narrow, chosen):
    result = pick(tables({WIDE.name: faster(wide), NARROW.name: faster(narrow)}), grid)
    assert result["chosen"] and result["point"] == chosen.name
    assert result["limit_ff"] == 20.0 and result["objective"] == pytest.approx(0.9)
    assert result["wide"] == [] and result["narrow"] == ["u_a", "u_b"]
    assert result["periods"][TYP] == {"today": 2.0, "estimate": pytest.approx(1.8)}


@pytest.mark.parametrize("grid", [(WIDE, NARROW), (NARROW, WIDE)])
def test_tie_goes_to_the_wider_point(grid):
    result = pick(tables({WIDE.name: faster(0.05), NARROW.name: faster(0.05)}), grid)
    assert result["point"] == WIDE.name


def test_tie_goes_to_the_higher_limit():
    # u_b's cell is no faster at _1, so limits 5 and 20 fF tie
    same = {"tumol_nor4a_1": {"evaluate": flat(0.05)}}
    result = pick(tables({WIDE.name: same, NARROW.name: same}))
    assert result["point"] == WIDE.name and result["limit_ff"] == 20.0
    tied = [row for row in result["candidates"] if row["point"] == WIDE.name and row["limit_ff"] in (5.0, 20.0)]
    assert tied[0]["objective"] == pytest.approx(tied[1]["objective"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_better_is_independent_of_order(order):
    rows = [{"point": WIDE.name, "limit_ff": 5.0, "objective": 0.9},
            {"point": WIDE.name, "limit_ff": 20.0, "objective": 0.9}]
    first, second = rows[order[0]], rows[order[1]]
    best = second if choice.better(second, first) else first
    assert best["limit_ff"] == 20.0


@pytest.mark.parametrize("slow_factor, worst", [(1.2, TYP), (0.8, SLOW)])
def test_objective_is_the_worse_corner(slow_factor, worst):
    stage_tables = tables({WIDE.name: faster(0.05), NARROW.name: faster(0.2)})
    stage_tables[SLOW][WIDE.name] = tables({WIDE.name: faster(0.1 - 0.05 * slow_factor)})[SLOW][WIDE.name]
    result = pick(stage_tables)
    ratios = {corner: result["periods"][corner]["estimate"] / result["periods"][corner]["today"]
              for corner in (TYP, SLOW)}
    assert result["objective"] == pytest.approx(ratios[worst])
    assert result["objective"] == max(ratios.values())


@pytest.mark.parametrize("count, chosen", [(4, NARROW), (5, WIDE)])
def test_wins_below_five_reject_a_point(count, chosen):
    stage_tables = tables({WIDE.name: faster(0.05), NARROW.name: faster(0.08)})
    result = pick(stage_tables, found_wins=wins(**{f"{SLOW}__{WIDE.name}": count}))
    assert result["point"] == chosen.name
    assert (WIDE.name in result["rejected"]) == (count == 4)
    if count == 4:
        assert result["rejected"][WIDE.name] == [f"4 versus_kit wins at {SLOW}, 5 needed"]


@pytest.mark.parametrize("share, offset, rejected", [(0.35, 1e-4, True), (0.35, -1e-4, False),
                                                     (0.65, -1e-4, True), (0.65, 1e-4, False)])
@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_contention_in_the_band_rejects_a_point(share, offset, rejected, corner):
    levels = contention()
    levels[corner][WIDE.name]["tumol_aoi21b_1"]["B"] = share * VDD[corner] + offset
    result = pick(tables({WIDE.name: faster(0.05), NARROW.name: faster(0.08)}), levels=levels)
    assert result["point"] == (NARROW.name if rejected else WIDE.name)
    assert (WIDE.name in result["rejected"]) == rejected


def test_no_improvement_keeps_one_drive():
    result = pick(tables({WIDE.name: faster(0.2), NARROW.name: faster(0.3)}))
    assert not result["chosen"] and result["point"] is None
    assert "keeps one drive" in result["verdict"]
    assert result["best"]["objective"] == 1.0


def test_no_feasible_point_keeps_one_drive():
    result = pick(tables({WIDE.name: faster(0.05), NARROW.name: faster(0.08)}), found_wins=wins(4))
    assert not result["chosen"] and result["verdict"].startswith("no feasible _1 width")
    assert sorted(result["rejected"]) == sorted([WIDE.name, NARROW.name])


def test_candidate_table_holds_every_point_and_limit():
    result = pick(tables({WIDE.name: faster(0.05), NARROW.name: faster(0.08)}))
    assert result["limits_ff"] == [0.0, 5.0, 20.0]
    assert [(row["point"], row["limit_ff"]) for row in result["candidates"]] == [
        (WIDE.name, 0.0), (WIDE.name, 5.0), (WIDE.name, 20.0), (NARROW.name, 0.0), (NARROW.name, 5.0),
        (NARROW.name, 20.0)]
    assert result["candidates"][0]["objective"] == 1.0
    assert "_1 at n0440_p0640 (Type A NMOS 0.44 um, Type B PMOS 0.64 um), _2 above 20.000 fF" in \
        choice.summary(result)


def test_kit_point_is_no_candidate():
    with pytest.raises(StudyError, match="no point narrower"):
        pick(tables(), grid=(points.KIT_POINT,))


@pytest.mark.parametrize("found_wins, message", [
    ({TYP: {}, SLOW: {}}, "no versus_kit wins at n0440_p0640"),
    (wins(**{f"{TYP}__{WIDE.name}": "five"}), "'five' is not a count"),
])
def test_missing_or_garbled_wins_fail(found_wins, message):
    with pytest.raises(StudyError, match=message):
        pick(tables(), found_wins=found_wins)


def test_missing_contention_cell_fails():
    levels = contention()
    del levels[SLOW][NARROW.name]["tumol_nor4b_1"]
    with pytest.raises(StudyError, match="no contention levels of tumol_nor4b_1 at n0250_p0310"):
        pick(tables(), levels=levels)


def test_garbled_contention_level_fails():
    levels = contention()
    levels[TYP][WIDE.name]["tumol_nor4b_1"]["A"] = "high"
    with pytest.raises(StudyError, match="contention at n0440_p0640"):
        pick(tables(), levels=levels)


def test_corners_with_other_instances_fail():
    paths = {TYP: block(TYP), SLOW: block(SLOW)}
    paths[SLOW]["loads"][0]["instance"] = "u_c"
    with pytest.raises(StudyError, match="differ from the other corner's"):
        pick(tables(), paths=paths)


def test_record_without_its_loads_fails():
    with pytest.raises(StudyError, match="study record has no 'block_loads'"):
        choice.from_record({"corners": VDD, "points": [], "stages": {}, "versus_kit": {}, "contention": {}})


# --------------------------------------------------------------------------
# Routed block
# --------------------------------------------------------------------------

BUILD = REPO / "block" / "build"


def covering(paths):
    """Stage tables over the block's loads; their values do not matter at the kit point."""
    values = [record["load_ff"] for record in paths["loads"]]
    axis = [min(values) * 0.95, statistics.median(values), max(values) * 1.05]
    entry = {"load_ff": axis, "evaluate_ns": [0.02, 0.05, 0.11], "evaluate_slew_ns": [0.03, 0.06, 0.12],
             "release_ns": [0.0, 0.04, 0.09], "precharged_ns": [0.05, 0.12, 0.3]}
    return {paths["corner"]: {KIT: {cell: {"slew_ns": 0.05, "pins": {pin: entry for pin in cells.cell(cell).inputs},
                                           "capacitance_ff": {pin: 2.0 for pin in cells.cell(cell).inputs}}
                                    for cell in cells.ORDER_ONE}}}


@pytest.mark.block
@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_kit_point_reproduces_the_routed_block(corner):
    assert (BUILD / "dynamic.json").is_file(), f"{BUILD}/dynamic.json is missing, run make timing"
    sta = json.loads((BUILD / "dynamic.json").read_text())["corners"][corner]
    paths = choice.block_paths(corner, REPO)
    assert len(paths["loads"]) == 22 and len(paths["precharge"]) == 22
    assert paths["evaluate"] and all(path["stages"] for path in paths["evaluate"])
    for key in choice.CHECKED:
        assert paths["figures"][key] == sta[key]
    stage_tables = covering(paths)
    for limit in (0.0, statistics.median(record["load_ff"] for record in paths["loads"]), 1000.0):
        assert choice.estimate(corner, points.KIT_POINT, limit, paths, stage_tables)["period_50"] == sta["period_50"]


@pytest.mark.block
def test_garbled_block_report_fails(tmp_path):
    for name in (f"dynamic_evaluate_{TYP}.rpt", f"dynamic_precharge_{TYP}.rpt", f"dynamic_bound_{TYP}.rpt"):
        (tmp_path / "block" / "build").mkdir(parents=True, exist_ok=True)
        shutil.copy(BUILD / name, tmp_path / "block" / "build" / name)
    (tmp_path / "build" / "dynamic").mkdir(parents=True)
    shutil.copy(REPO / "build" / "dynamic" / f"precharge_{TYP}.json", tmp_path / "build" / "dynamic")
    loads = choice.block_paths(TYP, REPO)["loads"]
    choice.block_paths(TYP, tmp_path, loads)

    target = tmp_path / "block" / "build" / f"dynamic_precharge_{TYP}.rpt"
    text = target.read_text()
    target.write_text(text.replace("output    u_nor4a_1_0/Y", "output    u_nor4a_1_0/Y ?", 1))
    with pytest.raises(StudyError, match="pins: line not understood"):
        choice.block_paths(TYP, tmp_path, loads)


@pytest.mark.block
def test_study_record_gives_a_choice():
    paths = {corner: choice.block_paths(corner, REPO) for corner in (TYP, SLOW)}
    stage_tables = {}
    for corner in (TYP, SLOW):
        kit = covering(paths[corner])[corner][KIT]
        faster_by_tenth = copy.deepcopy(kit)
        for entry in faster_by_tenth.values():
            for pin, table in entry["pins"].items():
                entry["pins"][pin] = dict(table, evaluate_ns=[value * 0.9 for value in table["evaluate_ns"]])
        stage_tables[corner] = {point.name: kit if point == points.KIT_POINT else faster_by_tenth
                                for point in points.grid()}
    record = {"corners": VDD, "points": [point.name for point in points.grid()],
              "block_loads": {corner: paths[corner]["loads"] for corner in (TYP, SLOW)},
              "stages": stage_tables,
              "versus_kit": {corner: {point.name: {"wins": 8, "ratio": dict.fromkeys(cells.ORDER_ONE, 0.9)}
                                      for point in points.grid()}
                             for corner in (TYP, SLOW)},
              "contention": contention()}
    result = choice.from_record(record, REPO)
    assert result["chosen"] and result["point"] == "n0640_p0960"
    assert result["limit_ff"] == max(result["deciding_ff"].values()) and result["wide"] == []
    assert result["objective"] < 1.0


# --------------------------------------------------------------------------
# Pairs of an NMOS and a PMOS width
# --------------------------------------------------------------------------

def test_pairs_cover_every_nmos_and_pmos_width():
    grid = points.grid()
    combined = choice.pairs(grid)
    assert len(combined) == len(grid) ** 2
    assert points.Point(150, 1120) in combined and points.Point(740, 150) in combined


def test_each_cell_takes_the_point_of_its_own_width():
    grid = points.grid()
    pair = points.Point(440, 1120)
    assert choice.swept(grid, pair, "tumol_nand4a_1") == "n0440_p0640"
    assert choice.swept(grid, pair, "tumol_nand4b_1") == "n0740_p1120"


def _ratios(type_a, type_b):
    return {cell: type_a if cells.cell(cell).kind == "A" else type_b for cell in cells.ORDER_ONE}


@pytest.mark.parametrize("narrow, wide, count", [(0.9, 1.1, 4), (1.1, 0.9, 4), (0.9, 0.9, 8), (1.0, 1.0, 0)])
def test_pair_wins_take_each_cell_at_its_own_width(narrow, wide, count):
    grid = [points.Point(440, 640), points.KIT_POINT]
    versus_kit = {"n0440_p0640": {"ratio": _ratios(narrow, narrow)},
                  KIT: {"ratio": _ratios(wide, wide)}}
    found = choice.pair_wins(versus_kit, grid, [points.Point(440, 1120)])
    assert found == {"n0440_p1120": count}


def test_pair_without_its_swept_point_fails():
    grid = [points.Point(440, 640), points.KIT_POINT]
    with pytest.raises(StudyError, match="no swept point"):
        choice.swept(grid, points.Point(540, 1120), "tumol_nand4a_1")
    with pytest.raises(StudyError, match="no versus_kit ratio"):
        choice.pair_wins({KIT: {"ratio": {}}}, grid, [points.KIT_POINT])


@pytest.mark.parametrize("point, kept", [(points.Point(350, 1120), "Type B cells keep one drive"),
                                         (points.Point(740, 640), "Type A cells keep one drive"),
                                         (points.Point(350, 640), None)])
def test_verdict_names_a_network_left_at_the_kit_width(point, kept):
    text = choice.verdict(point, 3.85)
    assert "_2 above 3.850 fF" in text
    if kept:
        assert text.endswith(kept)
    else:
        assert "one drive" not in text
