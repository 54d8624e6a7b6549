# ==========================================================================
# test_block_antenna.py    Antenna check of the routed block
# ==========================================================================

import os
import pathlib
import shutil
import subprocess

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent


def run(tmp_path, found, odb=True):
    """block/antenna.tcl in openroad with check_antennas giving `found`."""
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not installed"
    database = tmp_path / "block.odb"
    if odb:
        database.write_text("stand-in for a routed database\n")
    wrapper = tmp_path / "wrapper.tcl"
    wrapper.write_text(
        "rename read_db {}\n"
        "proc read_db {path} {}\n"
        "rename check_antennas {}\n"
        f"proc check_antennas {{args}} {{ return {{{found}}} }}\n"
        f"source {REPO / 'block' / 'antenna.tcl'}\n")
    environment = dict(os.environ, ODB=str(database))
    return subprocess.run([openroad, "-exit", "-no_splash", str(wrapper)], cwd=REPO, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_no_violation_passes(tmp_path):
    result = run(tmp_path, "0")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "antenna: no violation" in result.stdout


def test_one_violation_fails(tmp_path):
    result = run(tmp_path, "1")
    assert result.returncode != 0
    assert "antenna: 1 violations" in result.stdout + result.stderr


def test_garbled_count_fails(tmp_path):
    result = run(tmp_path, "none found")
    assert result.returncode != 0
    assert "check_antennas gave 'none found'" in result.stdout + result.stderr


def test_missing_database_fails(tmp_path):
    result = run(tmp_path, "0", odb=False)
    assert result.returncode != 0
    assert "is missing" in result.stdout + result.stderr
