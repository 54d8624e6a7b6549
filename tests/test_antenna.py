# ==========================================================================
# test_antenna.py    Antenna areas in the LEF of a built cell
# ==========================================================================

import re
import shutil
import subprocess

import pytest

from conftest import REPO
from tumol import netlist

CELL = "tumol_aoi21a_1"

# Suffixes of Magic's SI areas, as factors to um2
SCALE = {"": 1e12, "n": 1e3, "u": 1e6, "p": 1.0, "f": 1e-3, "a": 1e-6}


def _antenna(root, pin, keyword):
    text = (root / "build" / "lef" / f"{CELL}.lef").read_text()
    block = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.M | re.S)
    assert block, f"no PIN {pin} in the LEF"
    found = re.findall(rf"^ +{keyword} ([0-9.]+) LAYER Metal1 ;$", block.group(1), re.M)
    assert len(found) == 1, f"PIN {pin} holds {len(found)} {keyword} lines"
    return float(found[0])


def _si_area(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([a-z]?)", text)
    if not match or match.group(2) not in SCALE:
        raise ValueError(f"cannot read area '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def _extracted_diffusion(path, net):
    total = 0.0
    devices = 0
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        drain, source = words[1], words[3]
        values = dict(word.split("=", 1) for word in words[6:])
        if drain == net:
            total += _si_area(values["ad"])
        if source == net:
            total += _si_area(values["as"])
        devices += 1
    assert devices, f"no devices in {path}"
    return total


def test_gate_area_is_w_times_l(library):
    schematic = netlist.read(REPO / "cells" / f"{CELL}.spice", CELL)
    hand = sum(device.width * device.length for device in schematic.devices if device.gate == "A1") / 1e6
    assert hand == pytest.approx(0.1157, abs=1e-9)
    assert _antenna(library, "A1", "ANTENNAGATEAREA") == pytest.approx(hand, abs=1e-9)


def test_diffusion_area_matches_extraction(library):
    command = shutil.which("signoff")
    if command is None:
        pytest.fail("signoff is not on PATH")
    result = subprocess.run([command, "extract", "signoff/tumol.toml", CELL],
                            cwd=library, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    extracted = _extracted_diffusion(library / "build" / "extracted" / f"{CELL}.spice", "Y")
    assert extracted > 0
    assert _antenna(library, "Y", "ANTENNADIFFAREA") == pytest.approx(extracted, rel=0.01)
