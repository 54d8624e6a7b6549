# ==========================================================================
# test_signoff_config.py    Cell keys of the sign-off configuration
# ==========================================================================

import tomllib

import pytest

from conftest import REPO
from tumol import cells
from tumol.characterise import logic


def configured(text=None):
    text = text if text is not None else (REPO / "signoff" / "tumol.toml").read_text()
    return {entry["name"]: entry for entry in tomllib.loads(text).get("cell", [])}


def same_function(cell, first, second):
    pins = cell.inputs + ("CLK",)
    return all(logic.evaluate(first, state) == logic.evaluate(second, state) for state in logic.states(pins))


def test_every_cell_has_its_keys():
    entries = configured()
    assert sorted(entries) == sorted(cells.ORDER_ONE)


@pytest.mark.parametrize("name", cells.ORDER_ONE)
def test_legal_follows_the_cell(name):
    cell = cells.cell(name)
    entry = configured()[name]
    assert same_function(cell, entry["legal"], cell.legal)


# The Liberty is the static view, in which every data input moves both ways.
@pytest.mark.parametrize("name", cells.ORDER_ONE)
def test_static_view_declares_no_monotonic_inputs(name):
    assert "precharge" not in configured()[name]
    assert "precharge" not in tomllib.loads((REPO / "signoff" / "tumol.toml").read_text()).get("library", {})


def test_a_wrong_legal_is_told_apart():
    cell = cells.cell("tumol_nor4a_1")
    assert not same_function(cell, "!CLK | !(A|B|C|D)", cell.legal)
    assert not same_function(cell, "CLK | (A|B|C|D)", cell.legal)


def test_types_swapped_are_told_apart():
    kind_a = cells.cell("tumol_nand4a_1")
    kind_b = cells.cell("tumol_nand4b_1")
    assert not same_function(kind_a, kind_b.legal, kind_a.legal)


def test_a_garbled_key_fails():
    cell = cells.cell("tumol_nor4a_1")
    with pytest.raises(logic.LogicError):
        same_function(cell, "CLK | !(A|B|C|E)", cell.legal)
    with pytest.raises(logic.LogicError):
        same_function(cell, "CLK | !(A|B|C|D", cell.legal)
