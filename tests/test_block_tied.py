# ==========================================================================
# test_block_tied.py    Tied DML inputs in the phase timing
# ==========================================================================

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "block"))

import generate  # noqa: E402

TYP = "typ_1p20V_25C"
RESULTS = REPO / "block" / "build" / "flow" / "results" / "ihp-sg13g2" / "wakeup_match" / "base"
ODB = RESULTS / "6_final.odb"
ROUTED = RESULTS / "6_final.v"
SPEF = REPO / "block" / "build" / f"wakeup_match_{TYP}.spef"


def run_dynamic(tmp_path, **settings):
    for path in (ODB, ROUTED, SPEF):
        assert path.is_file(), f"{path} is missing, the routed block is not timed"
    environment = dict(os.environ, CORNER=TYP, PHASE="precharge", ODB=str(ODB), SPEF=str(SPEF),
                       LIB=str(REPO / "build" / "dynamic" / f"tumol_precharge_{TYP}.lib"),
                       OUT=str(tmp_path / "out.rpt"))
    environment.update(settings)
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not installed"
    return subprocess.run([openroad, "-exit", "-no_splash", str(REPO / "block" / "dynamic.tcl")], cwd=REPO,
                          env=environment, capture_output=True, text=True, timeout=300)


def tied_pins():
    """DML data pins of the routed block driven by a kit tie cell."""
    netlist = generate.read_verilog(ROUTED.read_text())
    drivers = netlist.drivers()
    found = set()
    for instance in netlist.instances:
        if instance.dml:
            for pin, net in instance.pins.items():
                if net in drivers and drivers[net][0].cell in ("sg13g2_tiehi", "sg13g2_tielo"):
                    found.add(f"{instance.name}/{pin}")
    return found


def input_rows(report):
    return {line.split()[1] for line in report.splitlines() if re.match(r"input\s", line)}


def tied_rows(report):
    return {line.split()[1]: line.split()[3] for line in report.splitlines() if re.match(r"tied\s", line)}


def test_tied_pins_are_listed_as_tied_and_the_others_kept(tmp_path):
    done = run_dynamic(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    report = (tmp_path / "out.rpt").read_text()
    rows = input_rows(report)
    tied = tied_pins()
    assert len(tied) == 10
    assert not rows & tied
    assert set(tied_rows(report)) == tied
    for pin in tied:
        instance = pin.split("/")[0]
        assert any(row.startswith(f"{instance}/") for row in rows), instance


def test_constant_data_pin_not_from_a_tie_fails(tmp_path):
    sdc = (REPO / "block" / "dynamic.sdc").read_text() + "set_case_analysis 0 [get_pins u_oai21a_1_0/B1]\n"
    path = tmp_path / "constant.sdc"
    path.write_text(sdc)
    done = run_dynamic(tmp_path, SDC=str(path))
    assert done.returncode != 0
    # The held pin and the outputs behind it have no arrival
    assert re.search(r"dynamic: pin \S+ has no max (rise|fall) arrival \(-INF\)", done.stdout + done.stderr)
    assert not (tmp_path / "out.rpt").exists()
