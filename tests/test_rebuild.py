# ==========================================================================
# test_rebuild.py    Byte-identical GDS and LEF on a rebuild
# ==========================================================================

import os
import subprocess
import sys

from conftest import REPO
from tumol import build

CELL = "tumol_aoi21a_1"
OTHER = "tumol_oai21b_1"


def _views(root, cell):
    return [(root / "build" / "gds" / f"{cell}.gds").read_bytes(),
            (root / "build" / "lef" / f"{cell}.lef").read_bytes()]


def test_rebuild_in_one_process(make_root):
    first, second = make_root("first"), make_root("second")
    build.build(CELL, first)
    build.build(CELL, second)
    views = _views(first, CELL)
    assert all(views)
    assert views == _views(second, CELL)


def _cli(root, cells, seed):
    environment = dict(os.environ, PYTHONPATH=str(REPO), PYTHONHASHSEED=str(seed))
    result = subprocess.run([sys.executable, "-m", "tumol.build", *cells, "--root", str(root)],
                            cwd=root, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr


def test_rebuild_in_new_process_after_another_cell(make_root):
    alone, after = make_root("alone"), make_root("after")
    _cli(alone, [CELL], seed=1)
    _cli(after, [OTHER, CELL], seed=2)
    assert _views(alone, CELL) == _views(after, CELL)
