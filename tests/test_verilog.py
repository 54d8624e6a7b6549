# ==========================================================================
# test_verilog.py    Specify delays of the committed Verilog models
# ==========================================================================

import re

import pytest

from conftest import REPO
from tumol import cells, liberty, verilog

LIB = REPO / "lib" / "tumol_typ_1p20V_25C.lib"
MODELS = REPO / "verilog" / "tumol.v"

PATH = re.compile(r"\((\w+) => Y\) = \(([\d.]+), ([\d.]+)\);")


def delays(text, name):
    body = text.split(f"module {name} ", 1)[1].split("endmodule", 1)[0]
    return {pin: (float(rise), float(fall)) for pin, rise, fall in PATH.findall(body)}


@pytest.mark.parametrize("name", cells.ORDER_ONE)
def test_specify_delays_are_the_stated_table_entry(name):
    group = liberty.cells(liberty.read(LIB))[name]
    found = delays(MODELS.read_text(), name)
    assert sorted(found) == sorted(cells.cell(name).inputs)
    for pin, (rise, fall) in found.items():
        timing = liberty.arc(group, pin)
        assert rise == pytest.approx(liberty.Table(timing.one("cell_rise")).at(verilog.SLEW_NS, verilog.LOAD_PF),
                                     abs=6e-5)
        assert fall == pytest.approx(liberty.Table(timing.one("cell_fall")).at(verilog.SLEW_NS, verilog.LOAD_PF),
                                     abs=6e-5)


def test_rise_and_fall_are_not_swapped():
    # The minimum-width pull-up of tumol_nor4a_1 makes its rise the slow edge
    rise, fall = delays(MODELS.read_text(), "tumol_nor4a_1")["A"]
    assert rise > 2 * fall
    rise, fall = delays(MODELS.read_text(), "tumol_nand4b_1")["A"]
    assert fall > 2 * rise


def test_models_are_written_anew_equal(tmp_path):
    out = verilog.write(LIB, cells.ORDER_ONE, tmp_path / "tumol.v")
    assert out.read_text() == MODELS.read_text()
