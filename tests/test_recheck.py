# ==========================================================================
# test_recheck.py    Static-mode recheck: bars, picks and refusals
# ==========================================================================

import shutil

import pytest

from conftest import REPO
from tumol import cells
from tumol.characterise import recheck, spice

CELL = "tumol_aoi21a_1"
SLEWS = (0.0186, 0.0966, 0.174, 0.3294)
LOADS = (0.001, 0.0234, 0.039, 0.0648)
CORNERS = {"typ_1p20V_25C": (1.2, 25), "slow_1p08V_125C": (1.08, 125)}


# --------------------------------------------------------------------------
# Synthetic Liberty
# --------------------------------------------------------------------------

def table(kind, base, omit):
    if kind in omit:
        return []
    rows = [", ".join(f"{base + 0.1 * slew + 0.01 * load:g}" for load in range(len(LOADS)))
            for slew in range(len(SLEWS))]
    return [f"{kind} (grid) {{",
            f"  index_1 (\"{', '.join(map(str, SLEWS))}\");",
            f"  index_2 (\"{', '.join(map(str, LOADS))}\");",
            "  values (" + ", ".join(f"\"{row}\"" for row in rows) + ");",
            "}"]


def cell_text(name, omit=()):
    cell = cells.cell(CELL)
    lines = [f"cell ({name}) {{"]
    lines += [f"pin ({pin}) {{ direction : input; }}" for pin in cell.inputs + ("CLK",)]
    lines += ["pin (Y) {", "direction : output;", f"function : \"{cell.function}\";"]
    for pin in cell.inputs:
        hidden = omit if pin == "A2" else ()
        lines += ["timing () {", f"related_pin : \"{pin}\";"]
        lines += table("cell_rise", 1.0, hidden) + table("rise_transition", 2.0, hidden)
        lines += table("cell_fall", 3.0, hidden) + table("fall_transition", 4.0, hidden)
        lines += ["}", "internal_power () {", f"related_pin : \"{pin}\";"]
        lines += table("rise_power", 0.005, hidden) + table("fall_power", 0.001, hidden)
        lines += ["}"]
    lines += ["}", "}"]
    return lines


def library_text(corner, names, omit=()):
    vdd, temp = CORNERS[corner]
    lines = [f"library (tumol_{corner}) {{", f"nom_voltage : {vdd:g};", f"nom_temperature : {temp:g};"]
    for name in names:
        lines += cell_text(name, omit)
    lines.append("}")
    return "\n".join(lines) + "\n"


def make_root(tmp_path, per_corner):
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(REPO / spice.LIMITS, root / spice.LIMITS)
    (root / "lib").mkdir()
    for corner, text in per_corner.items():
        (root / "lib" / f"tumol_{corner}.lib").write_text(text)
    return root


# --------------------------------------------------------------------------
# Bars
# --------------------------------------------------------------------------

@pytest.mark.parametrize("table, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_delay_share(table, passes):
    assert recheck.delay_passes(table, 1.0) is passes


@pytest.mark.parametrize("table, passes", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_delay_floor(table, passes):
    assert recheck.delay_passes(table, 0.02) is passes


@pytest.mark.parametrize("table, passes", [(0.0134, True), (0.0136, False),
                                           (0.01 / 1.34, True), (0.01 / 1.36, False)])
def test_energy_factor(table, passes):
    assert recheck.energy_passes(table, 0.01) is passes


def test_energy_floor():
    assert recheck.energy_passes(0.0002, -0.0003)
    assert not recheck.energy_passes(0.002, 0.0002)


# --------------------------------------------------------------------------
# Slowest side state
# --------------------------------------------------------------------------

def test_slowest_either_order():
    quick = ({"A2": 1, "B1": 0}, {"delay": 0.30})
    slow = ({"A2": 0, "B1": 0}, {"delay": 0.35})
    assert recheck.slowest([quick, slow]) is slow
    assert recheck.slowest([slow, quick]) is slow


def test_slowest_by_fall_delay_either_order():
    quick = ({"A2": 1, "B1": 0}, {"delay": 0.35, "delay_fall": 0.10})
    slow = ({"A2": 0, "B1": 0}, {"delay": 0.30, "delay_fall": 0.12})
    assert recheck.slowest([quick, slow], "delay_fall") is slow
    assert recheck.slowest([slow, quick], "delay_fall") is slow
    assert recheck.slowest([quick, slow]) is quick


def test_slowest_refuses_nothing():
    with pytest.raises(recheck.RecheckError):
        recheck.slowest([])


# --------------------------------------------------------------------------
# Liberty
# --------------------------------------------------------------------------

def test_points_at_check_point(tmp_path):
    root = make_root(tmp_path, {"typ_1p20V_25C": library_text("typ_1p20V_25C", [CELL])})
    corner = spice.corners(root)[0]
    found = recheck.read_library(root / "lib" / "tumol_typ_1p20V_25C.lib", corner)
    points = recheck.points(found[CELL], cells.cell(CELL), CELL)
    assert [point.pin for point in points] == ["A1", "A2", "B1"]
    assert points[0].slew == SLEWS[2] and points[0].load == LOADS[2]
    assert points[0].rise == pytest.approx(1.22)
    assert points[0].transition == pytest.approx(2.22)
    assert points[0].fall == pytest.approx(3.22)
    assert points[0].fall_transition == pytest.approx(4.22)
    assert points[0].energy == pytest.approx(0.006 + 0.44)


@pytest.mark.parametrize("kind", ["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                  "rise_power", "fall_power"])
def test_missing_table_fails(tmp_path, capsys, kind):
    root = make_root(tmp_path, {corner: library_text(corner, [CELL], omit=(kind,)) for corner in CORNERS})
    assert recheck.main(["--root", str(root), "--lib-dir", "lib", "--jobs", "1"]) == 1
    assert kind in capsys.readouterr().err
    assert not (root / "build" / "recheck").exists()


def test_cell_missing_at_one_corner_fails(tmp_path, capsys):
    root = make_root(tmp_path, {"typ_1p20V_25C": library_text("typ_1p20V_25C", [CELL]),
                                "slow_1p08V_125C": library_text("slow_1p08V_125C", ["tumol_aoi21b_1"])})
    assert recheck.main(["--root", str(root), "--lib-dir", "lib", "--jobs", "1"]) == 1
    assert "no cell" in capsys.readouterr().err


def test_named_cell_missing_fails(tmp_path, capsys):
    root = make_root(tmp_path, {corner: library_text(corner, [CELL]) for corner in CORNERS})
    assert recheck.main(["tumol_nor4a_1", "--root", str(root), "--lib-dir", "lib", "--jobs", "1"]) == 1
    assert "no cell tumol_nor4a_1" in capsys.readouterr().err


def test_missing_liberty_file_fails(tmp_path, capsys):
    root = make_root(tmp_path, {"typ_1p20V_25C": library_text("typ_1p20V_25C", [CELL])})
    assert recheck.main(["--root", str(root), "--lib-dir", "lib", "--jobs", "1"]) == 1
    assert "tumol_slow_1p08V_125C.lib" in capsys.readouterr().err


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def test_deck_has_title_and_one_run_per_side_state(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "kit_root", lambda: tmp_path)
    netlist = tmp_path / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} A1 A2 B1 CLK Y VDD VSS\n.ends {CELL}\n")
    cell = cells.cell(CELL)
    corner = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
    points = [recheck.Point(pin, 0.174, 0.039, 1.0, 1.0, 0.5, 0.5, 0.01) for pin in cell.inputs]
    planned = recheck.runs(cell, points)
    assert len(planned) == 5
    text = recheck.deck(cell, corner, netlist, planned)
    assert text.startswith("* ")
    assert text.count("\ntran ") == 5
    assert "vclk CLK 0 1.2" in text


# --------------------------------------------------------------------------
# ngspice output
# --------------------------------------------------------------------------

GOOD = {"delay": "3.1e-10", "transition": "3.3e-10", "delay_fall": "1.1e-10", "transition_fall": "1.3e-10",
        "charge_fall": "-5.1e-14", "charge_rise": "-1e-15",
        "y_start": "1e-6", "y_middle": "1.2", "y_end": "1e-6", "leakage_high": "-3e-12",
        "leakage_low": "-6e-11"}


def output(values):
    lines = ["Circuit: * tumol_aoi21a_1 static recheck"]
    lines += [f"recheck 0 {name} {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_output_read():
    values = recheck.results(output(GOOD), 1)
    assert values[0]["delay"] == pytest.approx(3.1e-10)


@pytest.mark.parametrize("change", ["empty", "word", "nan", "missing", "error", "twice", "beyond"])
def test_garbled_output_fails(change):
    values = dict(GOOD)
    text = None
    if change == "empty":
        values["delay"] = ""
    elif change == "word":
        values["delay"] = "3.1e-10x"
    elif change == "nan":
        values["transition"] = "nan"
    elif change == "missing":
        del values["charge_rise"]
    elif change == "error":
        text = output(values) + "Error: measure  delay_0  trig(TRIG) : out of interval\n"
    elif change == "twice":
        text = output(values) + "recheck 0 delay 3.2e-10\n"
    elif change == "beyond":
        text = output(values) + "recheck 1 delay 3.2e-10\n"
    with pytest.raises(recheck.RecheckError):
        recheck.results(text or output(values), 1)


def test_missing_log_fails(tmp_path):
    with pytest.raises(recheck.RecheckError):
        recheck.read_log(tmp_path / "ngspice.log")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", lambda: "")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(recheck.RecheckError, match="ngspice"):
        recheck.simulate(tmp_path / "run", "* empty\n.end\n")


# --------------------------------------------------------------------------
# Figures from measured values
# --------------------------------------------------------------------------

def test_energy_less_leakage_and_load():
    vdd, load = 1.2, 0.039
    run = recheck.Run("A1", (("A2", 1), ("B1", 0), ("CLK", 1)), 0.174, load)
    high, low = 1e-9, 2e-9
    fall_middle = run.fall_at + run.ramp / 2
    rise_middle = run.rise_at + run.ramp / 2
    fall_leakage = (high * fall_middle + low * (run.rise_at - fall_middle)) * 1e-9
    rise_leakage = (low * (rise_middle - run.rise_at) + high * (run.end - rise_middle)) * 1e-9
    measured = {"delay": 3e-10, "transition": 3e-10, "delay_fall": 1e-10, "transition_fall": 1e-10,
                "y_start": 0.0, "y_middle": vdd, "y_end": 0.0, "leakage_high": -high, "leakage_low": -low,
                "charge_fall": -(load * 1e-12 * vdd + 5e-15 / vdd + fall_leakage),
                "charge_rise": -(1e-15 / vdd + rise_leakage)}
    found = recheck.figures(run, measured, vdd)
    assert found["energy"] == pytest.approx(0.006)
    assert found["delay"] == pytest.approx(0.3)
    assert found["delay_fall"] == pytest.approx(0.1)


def test_unsettled_output_fails():
    run = recheck.Run("A1", (("A2", 1), ("B1", 0), ("CLK", 1)), 0.174, 0.039)
    measured = {"delay": 3e-10, "transition": 3e-10, "y_start": 0.0, "y_middle": 1.1, "y_end": 0.0,
                "leakage_high": 0.0, "leakage_low": 0.0, "charge_fall": 0.0, "charge_rise": 0.0}
    with pytest.raises(recheck.RecheckError, match="y_middle"):
        recheck.figures(run, measured, 1.2)


def test_each_edge_from_its_own_slowest_state():
    cell = cells.cell(CELL)
    point = recheck.Point("B1", 0.174, 0.039, 0.40, 0.30, 0.20, 0.10, 0.009)
    planned = [recheck.Run("B1", tuple(dict(state, CLK=1).items()), 0.174, 0.039)
               for state in ({"A1": 0, "A2": 0}, {"A1": 0, "A2": 1})]
    base = {"transition": 3e-10, "transition_fall": 1e-10, "y_start": 0.0, "y_middle": 1.2, "y_end": 0.0,
            "leakage_high": 0.0, "leakage_low": 0.0}

    # First state slowest for Y rise, second for Y fall, then the other way round
    rising_first = dict(base, delay=4e-10, delay_fall=1e-10, charge_fall=-(0.039e-12 * 1.2 + 5e-15 / 1.2),
                        charge_rise=-(9e-15 / 1.2))
    falling_first = dict(base, delay=3e-10, delay_fall=2e-10, charge_fall=-(0.039e-12 * 1.2 + 7e-15 / 1.2),
                         charge_rise=-(4e-15 / 1.2))
    for order in ((rising_first, falling_first), (falling_first, rising_first)):
        made = recheck.items(cell, spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0), [point], planned, order)
        found = {item.figure: item.simulated for item in made}
        assert found["cell_rise"] == pytest.approx(0.4)
        assert found["cell_fall"] == pytest.approx(0.2)
        # Y rise energy 5 fJ from the first state, Y fall energy 4 fJ from the second
        assert found["energy"] == pytest.approx(0.009)
