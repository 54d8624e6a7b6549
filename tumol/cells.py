# ==========================================================================
# cells.py    Cell set of the TUMOL library
# ==========================================================================

from dataclasses import dataclass

# --------------------------------------------------------------------------
# Device sizes, in nm
# --------------------------------------------------------------------------

LENGTH = 130
MIN_WIDTH = 150
EVAL_NMOS = 740
EVAL_PMOS = 1120
PRECHARGE_WIDTH = 150


@dataclass(frozen=True)
class Cell:
    name: str
    function: str       # Y = function, in Liberty syntax
    kind: str           # "A" or "B"
    inputs: tuple
    kit_cell: str

    @property
    def ports(self):
        return self.inputs + ("CLK", "Y", "VDD", "VSS")

    @property
    def legal(self):
        if self.kind == "A":
            return f"CLK | ({self.function})"
        return f"!CLK | !({self.function})"

    @property
    def precharge_model(self):
        return "sg13_lv_pmos" if self.kind == "A" else "sg13_lv_nmos"


FUNCTIONS = {
    "aoi21": ("!((A1&A2)|B1)", ("A1", "A2", "B1"), "sg13g2_a21oi_1"),
    "oai21": ("!((A1|A2)&B1)", ("A1", "A2", "B1"), "sg13g2_o21ai_1"),
    "nand4": ("!(A&B&C&D)", ("A", "B", "C", "D"), "sg13g2_nand4_1"),
    "nor4":  ("!(A|B|C|D)", ("A", "B", "C", "D"), "sg13g2_nor4_1"),
}

CELLS = {}
for _function, (_expression, _inputs, _kit) in FUNCTIONS.items():
    for _kind in "AB":
        _name = f"tumol_{_function}{_kind.lower()}_1"
        CELLS[_name] = Cell(_name, _expression, _kind, _inputs, _kit)

ORDER_ONE = list(CELLS)


def cell(name):
    if name not in CELLS:
        raise KeyError(f"{name}: not a cell of the library")
    return CELLS[name]
