# ==========================================================================
# test_cli.py    Command line refusals
# ==========================================================================

import os
import subprocess
import sys

from conftest import REPO
from tumol import build

CELL = "tumol_aoi21a_1"


def test_unknown_kit_refused(make_root):
    root = make_root()
    before = sorted(path.relative_to(root) for path in root.rglob("*"))
    environment = dict(os.environ, PYTHONPATH=str(REPO))
    result = subprocess.run([sys.executable, "-m", "tumol.build", "--kit", "nokit", CELL],
                            cwd=root, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert sorted(path.relative_to(root) for path in root.rglob("*")) == before


def test_unknown_cell_refused(make_root, capsys):
    root = make_root()
    assert build.main(["tumol_nocell_1", "--root", str(root)]) == 1
    assert "tumol_nocell_1" in capsys.readouterr().err
    assert not (root / "build").exists() and not (root / "lef").exists()
