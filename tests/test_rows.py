# ==========================================================================
# test_rows.py    Wells and implants against the kit's cells
# ==========================================================================

import os
import pathlib

import klayout.db as db
import pytest

from tumol import cells, tech

LAYERS = ("NWell", "pSD")


def _extents(layout, cell):
    """Vertical extents of each merged well and implant piece."""
    result = {}
    for key in LAYERS:
        index = layout.find_layer(*tech.LAYERS[key])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        result[key] = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in region.each())
    return result


@pytest.fixture(scope="module")
def kit():
    path = (pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
            / "gds" / "sg13g2_stdcell.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.mark.parametrize("name", cells.ORDER_ONE)
def test_rows_as_the_kit_cell(library, kit, name):
    kit_name = cells.cell(name).kit_cell
    assert kit.cell(kit_name) is not None, f"no {kit_name} in the kit's GDS"
    expected = _extents(kit, kit.cell(kit_name))
    assert expected["NWell"] and expected["pSD"]

    layout = db.Layout()
    layout.read(str(library / "build" / "gds" / f"{name}.gds"))
    assert _extents(layout, layout.cell(name)) == expected
