# ==========================================================================
# conftest.py    Shared fixtures for the generator's unit tests
# ==========================================================================

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parent.parent
CELLS = REPO / "cells"
CASES = pathlib.Path(__file__).resolve().parent / "cases"

if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the extracted netlists of make")
    config.addinivalue_line("markers", "block: reads the routed block's reports of make timing")


def make_environment():
    """Environment for a make of its own, free of the calling make's flags."""
    return {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "CELLS")}


def layout_current(root=REPO, variables=()):
    """True when make holds a tree's drawn cells current."""
    try:
        result = subprocess.run(["make", "-q", "layout", *variables], cwd=root, env=make_environment(),
                                capture_output=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired):
        return False
    return result.returncode == 0


@pytest.fixture(scope="session")
def library(tmp_path_factory):
    """Build root with every cell of the library drawn, or copied when make holds them current."""
    from tumol import build, cells
    root = tmp_path_factory.mktemp("library")
    for folder in ("cells", "signoff"):
        shutil.copytree(REPO / folder, root / folder)
    if layout_current():
        for view in ("gds", "lef"):
            shutil.copytree(REPO / "build" / view, root / "build" / view)
    else:
        for name in cells.ORDER_ONE:
            build.build(name, root)
    return root


@pytest.fixture
def make_root(tmp_path):
    """Build root holding a copy of cells/, with one schematic replaced or removed."""
    def make(label="root", cell=None, schematic=None, remove=False):
        root = tmp_path / label
        shutil.copytree(CELLS, root / "cells")
        if cell and remove:
            (root / "cells" / f"{cell}.spice").unlink()
        elif cell and schematic is not None:
            (root / "cells" / f"{cell}.spice").write_text(schematic)
        return root
    return make


def written(root, cell):
    """Views of one cell found under a build root."""
    views = [root / "build" / "gds" / f"{cell}.gds", root / "build" / "lef" / f"{cell}.lef"]
    return [view for view in views if view.exists()]
