# ==========================================================================
# test_chain20.py    Unit tests of the 20-stage chain bench
# ==========================================================================

import dataclasses
import math
import subprocess
import sys

import pytest

from conftest import REPO
from tumol.bench import chain20
from tumol.bench.common import BenchError, Phase
from tumol.characterise.measure import MeasureError

NANO = 1e-9
MICRO = 1e-6
VDD = 1.2
STEP_NS = 0.01
RAMP_NS = 0.1
RISE_NS = chain20.REST_NS
FALL_NS = chain20.REST_NS + chain20.HALF_PERIOD_NS

# --------------------------------------------------------------------------
# Synthetic run
# --------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Run:
    """Times in ns, edges after each phase's start and delays after their trigger, currents in uA."""
    input_ns: float = 0.2           # 50 % of every chain input
    clock_ns: float = 0.3           # 50 % of both CLK nets
    static_rise_ns: float = 3.0     # chain input to stage 20
    static_fall_ns: float = 9.0
    kit_rise_ns: float = 2.0
    kit_fall_ns: float = 4.0
    evaluate_ns: float = 1.0        # CLK to stage 20 at 50 %
    precharge_ns: float = 1.5       # CLK to stage 20 at 10 %
    static_pulses: tuple = (100.0, 200.0)
    kit_pulses: tuple = (300.0, 300.0)
    evaluate_pulse: float = 100.0
    contention_pulse: float = 500.0
    late_pulse: float = 100.0
    clock_pulses: tuple = (50.0, 100.0)


def _grid():
    count = int(round(chain20.stop_ns() / STEP_NS))
    return [round(index * STEP_NS, 6) for index in range(count + 1)]


def _pwl(points, times):
    """Piecewise-linear wave through (ns, value) points, flat outside them."""
    values = []
    for time in times:
        if time <= points[0][0]:
            values.append(points[0][1])
            continue
        for (left, first), (right, last) in zip(points, points[1:]):
            if left <= time <= right:
                values.append(first + (last - first) * (time - left) / (right - left))
                break
        else:
            values.append(points[-1][1])
    return values


def _node(first_move, second_move, evaluated_level):
    """Node at its precharge level, moving at 50 % to its evaluated level and back."""
    other = VDD - evaluated_level
    half = RAMP_NS / 2
    return [(0.0, other), (first_move - half, other), (first_move + half, evaluated_level),
            (second_move - half, evaluated_level), (second_move + half, other)]


def _pulses(pulses, leakage):
    """Supply current from (start ns, length ns, uA) pulses and (from ns, uA) leakage steps.

    Each pulse ramps over one step at each end, so its charge is uA x length.
    """
    def at(time):
        leak = [amps for begin, amps in leakage if begin <= time][-1]
        total = leak
        for start, length, amps in pulses:
            if start + STEP_NS <= time <= start + length:
                total += amps
            elif start < time < start + STEP_NS:
                total += amps * (time - start) / STEP_NS
            elif start + length < time < start + length + STEP_NS:
                total += amps * (start + length + STEP_NS - time) / STEP_NS
        return total
    return at


def write_run(folder, run=Run(), change=None):
    """wrdata file of a run with the given edges; change(columns) may spoil it."""
    times = _grid()
    columns = {}
    for circuit in chain20.CIRCUITS:
        # A falling ramp of 0.1 ns crosses 10 % 0.04 ns after its 50 %
        if circuit == "dynamic":
            first_total, second_total = run.evaluate_ns, run.precharge_ns - 0.04
            first_start, second_start = RISE_NS + run.clock_ns, FALL_NS + run.clock_ns
        else:
            prefix = "static" if circuit == "static" else "kit"
            first_total = getattr(run, f"{prefix}_rise_ns")
            second_total = getattr(run, f"{prefix}_fall_ns")
            first_start, second_start = RISE_NS + run.input_ns, FALL_NS + run.input_ns
        columns[f"v({circuit}_0)"] = _pwl(_node(RISE_NS + run.input_ns, FALL_NS + run.input_ns, VDD), times)
        for stage in range(1, chain20.STAGES + 1):
            share = stage / chain20.STAGES
            first = round(first_start + share * first_total, 2)
            second = round(second_start + share * second_total, 2)
            columns[f"v({circuit}_{stage})"] = _pwl(_node(first, second,
                                                          chain20.level(stage, True, VDD)), times)
    clock_a = _node(RISE_NS + run.clock_ns, FALL_NS + run.clock_ns, VDD)
    columns["v(clk_a)"] = _pwl(clock_a, times)
    columns["v(clk_b)"] = [VDD - value for value in columns["v(clk_a)"]]

    # Supplies deliver charge, so their currents read negative
    input_rise, input_fall = RISE_NS + run.input_ns, FALL_NS + run.input_ns
    clock_rise, clock_fall = RISE_NS + run.clock_ns, FALL_NS + run.clock_ns
    supplies = {
        "vstatic": _pulses([(input_rise, 1.0, run.static_pulses[0]), (input_fall, 1.0, run.static_pulses[1])],
                           [(0.0, 1.0), (input_rise, 3.0), (input_fall, 1.0)]),
        "vkit": _pulses([(input_rise, 1.0, run.kit_pulses[0]), (input_fall, 1.0, run.kit_pulses[1])],
                        [(0.0, 2.0), (input_rise, 4.0), (input_fall, 2.0)]),
        # The contention pulse ends exactly when precharge_ns has passed
        "vdynamic": _pulses([(clock_rise, 1.0, run.evaluate_pulse),
                             (clock_fall, run.precharge_ns - STEP_NS, run.contention_pulse),
                             (clock_fall + run.precharge_ns + 1.0, 1.0, run.late_pulse)],
                            [(0.0, 1.0), (clock_rise, 3.0), (clock_fall, 1.0)]),
        "vclock": _pulses([(clock_rise, 1.0, run.clock_pulses[0]), (clock_fall, 0.5, run.clock_pulses[1])],
                          [(0.0, 0.5)]),
    }
    for source, current in supplies.items():
        columns[f"i({source})"] = [-current(time) * MICRO for time in times]
    if change:
        change(columns)

    names = ["time"] + list(columns)
    lines = [" ".join(names)]
    for index, time in enumerate(times):
        lines.append(" ".join([f"{time * NANO:.9e}"] + [f"{columns[name][index]:.9e}" for name in columns]))
    path = folder / chain20.WAVES
    path.write_text("\n".join(lines) + "\n")
    return folder


def expected(run=Run()):
    """Figures of a synthetic run, from its edges and pulses."""
    # uA x ns x V is fJ
    static = sum(run.static_pulses) / 2 * VDD
    kit = sum(run.kit_pulses) / 2 * VDD
    window = (run.contention_pulse * (run.precharge_ns - STEP_NS) + run.clock_pulses[1] * 0.5) * VDD
    late = run.late_pulse * VDD
    cycle = (run.evaluate_pulse + run.clock_pulses[0]) * VDD + window + late
    return {
        "static_delay_ns": (run.static_rise_ns + run.static_fall_ns) / 2,
        "evaluate_delay_ns": run.evaluate_ns,
        "precharge_ns": run.precharge_ns,
        "dynamic_period_ns": 2 * max(run.evaluate_ns, run.precharge_ns),
        "static_energy_fj": static,
        "dynamic_energy_fj": cycle,
        "contention_share": window / cycle,
        "contention_energy_fj": run.contention_pulse * (run.precharge_ns - STEP_NS) * VDD + late
        - run.static_pulses[1] * VDD,
        "evaluate_energy_fj": run.evaluate_pulse * VDD,
        "kit_static_delay_ns": (run.kit_rise_ns + run.kit_fall_ns) / 2,
        "kit_static_energy_fj": kit,
        "static_energy_ratio": static / kit,
        "evaluate_speedup": (run.kit_rise_ns + run.kit_fall_ns) / 2 / run.evaluate_ns,
    }


def post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", f"{VDD}")
    code = chain20.main(["post"])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return code, printed, captured


# --------------------------------------------------------------------------
# Post on a synthetic run
# --------------------------------------------------------------------------

def test_post_gives_the_figures_of_a_synthetic_run(tmp_path, monkeypatch, capsys):
    code, printed, _ = post(write_run(tmp_path), monkeypatch, capsys)
    assert code == 0
    wanted = expected()
    assert list(printed) == list(wanted)
    for name, value in wanted.items():
        assert printed[name] == pytest.approx(value, rel=1e-3), name


def test_synthetic_figures_by_hand():
    wanted = expected()
    assert wanted["static_delay_ns"] == 6.0
    assert wanted["static_energy_fj"] == pytest.approx(180.0)
    assert wanted["kit_static_energy_fj"] == pytest.approx(360.0)
    assert wanted["dynamic_energy_fj"] == pytest.approx(120 + 60 + 894 + 60 + 120)


@pytest.mark.parametrize("evaluate, precharge", [(1.0, 1.5), (2.0, 1.5)])
def test_dynamic_period_takes_the_longer_in_a_run(tmp_path, monkeypatch, capsys, evaluate, precharge):
    run = Run(evaluate_ns=evaluate, precharge_ns=precharge)
    code, printed, _ = post(write_run(tmp_path, run), monkeypatch, capsys)
    assert code == 0
    assert printed["dynamic_period_ns"] == pytest.approx(2 * max(evaluate, precharge), rel=1e-3)


def test_dynamic_period_in_both_orders():
    assert chain20.dynamic_period(1.0, 1.5) == 3.0
    assert chain20.dynamic_period(1.5, 1.0) == 3.0


@pytest.mark.parametrize("static, kit, ratio", [((100.0, 200.0), (300.0, 300.0), 0.5),
                                                ((300.0, 300.0), (100.0, 200.0), 2.0)])
def test_energy_ratio_is_dml_over_kit(tmp_path, monkeypatch, capsys, static, kit, ratio):
    code, printed, _ = post(write_run(tmp_path, Run(static_pulses=static, kit_pulses=kit)), monkeypatch, capsys)
    assert code == 0
    assert printed["static_energy_ratio"] == pytest.approx(ratio, rel=1e-3)


@pytest.mark.parametrize("kit_rise, kit_fall, evaluate, speedup", [(2.0, 4.0, 1.0, 3.0), (1.0, 1.0, 2.0, 0.5)])
def test_speedup_is_kit_delay_over_evaluation(tmp_path, monkeypatch, capsys, kit_rise, kit_fall, evaluate,
                                              speedup):
    run = Run(kit_rise_ns=kit_rise, kit_fall_ns=kit_fall, evaluate_ns=evaluate)
    code, printed, _ = post(write_run(tmp_path, run), monkeypatch, capsys)
    assert code == 0
    assert printed["evaluate_speedup"] == pytest.approx(speedup, rel=1e-3)


# --------------------------------------------------------------------------
# Failed runs print no figure
# --------------------------------------------------------------------------

def _drop(name):
    return lambda columns: columns.pop(name)


def _spoil(name, index, value):
    def change(columns):
        columns[name][index] = value
    return change


def test_missing_vector_fails_the_post(tmp_path, monkeypatch, capsys):
    code, printed, captured = post(write_run(tmp_path, change=_drop("v(dynamic_20)")), monkeypatch, capsys)
    assert code == 1 and printed == {} and captured.out == ""
    assert "no column v(dynamic_20)" in captured.err


def test_missing_file_fails_the_post(tmp_path, monkeypatch, capsys):
    code, printed, captured = post(tmp_path, monkeypatch, capsys)
    assert code == 1 and captured.out == ""


def test_nan_fails_the_post(tmp_path, monkeypatch, capsys):
    code, printed, captured = post(write_run(tmp_path, change=_spoil("i(vclock)", 500, math.nan)), monkeypatch,
                                   capsys)
    assert code == 1 and captured.out == ""
    assert "nan" in captured.err


def test_failed_measure_fails_the_post(tmp_path, monkeypatch, capsys):
    # Stage 20 of the kit chain rises ahead of its input, so no rise follows the trigger
    early = Run(kit_rise_ns=-0.15)
    code, printed, captured = post(write_run(tmp_path, early), monkeypatch, capsys)
    assert code == 1 and captured.out == ""
    assert "no rise" in captured.err


def test_node_short_of_its_rail_fails_the_post(tmp_path, monkeypatch, capsys):
    def hang(columns):
        values = columns["v(static_20)"]
        columns["v(static_20)"] = values[:-1] + [0.03 * VDD]
    code, printed, captured = post(write_run(tmp_path, change=hang), monkeypatch, capsys)
    assert code == 1 and captured.out == ""
    assert "not within 2%" in captured.err


def test_node_just_inside_its_rail_passes(tmp_path, monkeypatch, capsys):
    def hang(columns):
        values = columns["v(static_20)"]
        columns["v(static_20)"] = values[:-1] + [0.019 * VDD]
    code, printed, captured = post(write_run(tmp_path, change=hang), monkeypatch, capsys)
    assert code == 0, captured.err


# --------------------------------------------------------------------------
# Measure windows
# --------------------------------------------------------------------------

def test_input_edge_from_the_earlier_phase_is_refused(tmp_path):
    # The static input falls 0.2 ns before the fall phase, and a search from
    # that edge would take stage 20 of the fall phase as its answer.
    def early(columns):
        columns["v(static_0)"] = _pwl(_node(RISE_NS + 0.2, FALL_NS - 0.2, VDD), _grid())
    waves = chain20.load_waves(write_run(tmp_path, change=early))
    _, rise, fall = chain20.run_phases()
    with pytest.raises((BenchError, MeasureError), match="no fall"):
        chain20.delay(waves, VDD, fall, "static_0", "static_20", "fall")


def test_glitch_in_the_rest_phase_is_not_taken(tmp_path, monkeypatch, capsys):
    def glitch(columns):
        points = [(0.0, 0.0), (0.3, 0.0), (0.4, VDD), (0.5, VDD), (0.6, 0.0)]
        rest = _pwl(points, _grid())
        columns["v(dynamic_20)"] = [max(a, b) for a, b in zip(columns["v(dynamic_20)"], rest)]
    code, printed, captured = post(write_run(tmp_path, change=glitch), monkeypatch, capsys)
    assert code == 0, captured.err
    assert printed["evaluate_delay_ns"] == pytest.approx(1.0, rel=1e-3)


def test_target_past_the_phase_end_is_refused(tmp_path):
    waves = chain20.load_waves(write_run(tmp_path))
    short = Phase("rise", RISE_NS * NANO, (RISE_NS + 2.0) * NANO)
    with pytest.raises(BenchError, match="no rise"):
        chain20.delay(waves, VDD, short, "static_0", "static_20", "rise")


# --------------------------------------------------------------------------
# Fanout levels and waiting times
# --------------------------------------------------------------------------

def test_level_cell_counts():
    assert [chain20.level_cells(level) for level in range(1, 22)] == [1] + [3] * 20
    with pytest.raises(BenchError):
        chain20.level_cells(22)


def test_waiting_times_of_a_synthetic_run(tmp_path):
    run = Run()
    waves = chain20.load_waves(write_run(tmp_path, run))
    found = chain20.waiting(waves, VDD)
    assert [level for level, _, _ in found] == list(range(1, 22))
    assert found[0][1] == 1 and all(cells == 3 for _, cells, _ in found[1:])
    # Level 1 input falls 0.1 ns ahead of CLK
    assert found[0][2] == pytest.approx((run.input_ns - run.clock_ns) * NANO, abs=1e-13)
    clock = FALL_NS + run.clock_ns
    for level, _, wait in found[1:]:
        share = (level - 1) / chain20.STAGES
        moved = round(clock + share * (run.precharge_ns - 0.04), 2)
        assert wait == pytest.approx((moved - clock) * NANO, abs=1e-13), level


def test_stage_nodes():
    assert chain20.stage_nodes("dynamic")[0] == "dynamic_1"
    assert chain20.stage_nodes("kit")[-1] == "kit_20"
    assert len(chain20.stage_nodes("static")) == 20
    with pytest.raises(BenchError):
        chain20.stage_nodes("fast")


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def test_committed_deck_is_the_generated_one():
    committed = (REPO / "benches" / "chain20.sp").read_text()
    assert committed == chain20.deck()


def test_deck_command_prints_the_deck():
    result = subprocess.run([sys.executable, "-m", "tumol.bench.chain20", "deck"], cwd=REPO,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "* chain20.sp    generated by python -m tumol.bench.chain20 deck"


def _instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_each_stage_output_drives_three_cells():
    instances = _instances(chain20.deck())
    for circuit in chain20.CIRCUITS:
        pin = 1 if circuit == "kit" else 0
        for stage in range(chain20.STAGES + 1):
            node = chain20.stage_node(circuit, stage)
            driven = [words for words in instances if words[pin + 1] == node and not words[0].startswith("xdrive")]
            assert len(driven) == chain20.level_cells(stage + 1), (circuit, stage)
            cells = {words[-1] for words in driven}
            assert len(cells) == 1


def test_no_multiplier_and_own_supplies():
    text = chain20.deck()
    assert " m=" not in text
    for words in _instances(text):
        if words[-1].startswith("tumol_"):
            circuit = words[0][1:].split("_")[0]
            assert words[-2] == "0" and words[-3] == chain20.SUPPLIES[circuit].net


def test_static_mode_clocks_are_tied():
    for words in _instances(chain20.deck()):
        if words[0].startswith("xstatic"):
            clock = words[5]
            assert clock == ("vdd_static" if words[-1] == "tumol_nor4a_1" else "0")
        if words[0].startswith("xdynamic"):
            assert words[5] == ("clk_a" if words[-1] == "tumol_nor4a_1" else "clk_b")


# --------------------------------------------------------------------------
# Precharge is the latest stage over the chain
# --------------------------------------------------------------------------

def _late_stage(stage, extra_ns):
    """Delay one dynamic stage's precharge move by extra_ns."""
    def change(columns):
        name = f"v(dynamic_{stage})"
        shift = int(round(extra_ns / STEP_NS))
        values = columns[name]
        begin = int(round(FALL_NS / STEP_NS))
        columns[name] = values[:begin] + [values[begin]] * shift + values[begin:len(values) - shift]
    return change


@pytest.mark.parametrize("stage, extra", [(7, 1.2), (20, 0.5), (8, 0.3)])
def test_precharge_is_the_latest_stage(tmp_path, monkeypatch, capsys, stage, extra):
    run = Run()
    code, printed, captured = post(write_run(tmp_path, run, _late_stage(stage, extra)), monkeypatch, capsys)
    assert code == 0

    # Each ramp passes its 10 % or 90 % point 0.04 ns after its 50 % point
    moved = stage / chain20.STAGES * (run.precharge_ns - 0.04) + extra + 0.04
    wanted = max(run.precharge_ns, moved)
    assert printed["precharge_ns"] == pytest.approx(wanted, abs=0.011)
    assert f"precharge: stage {stage if moved > run.precharge_ns else 20} is the last" in captured.out


def test_latest_takes_the_greater_in_both_orders():
    assert chain20.latest([(1, 2.0), (2, 1.0)]) == (1, 2.0)
    assert chain20.latest([(1, 1.0), (2, 2.0)]) == (2, 2.0)
    assert chain20.latest([(3, 1.0), (4, 1.0)]) == (3, 1.0)


def test_latest_of_nothing_fails():
    with pytest.raises(BenchError):
        chain20.latest([])


def test_a_stage_that_never_precharges_fails_the_post(tmp_path, monkeypatch, capsys):
    def stuck(columns):
        name = "v(dynamic_9)"
        begin = int(round(FALL_NS / STEP_NS))
        columns[name] = columns[name][:begin] + [columns[name][begin]] * (len(columns[name]) - begin)
    code, printed, captured = post(write_run(tmp_path, change=stuck), monkeypatch, capsys)
    assert code == 1 and printed == {}
