# ==========================================================================
# __init__.py    Proof benches against the kit's cells
# ==========================================================================

from tumol.cells import FUNCTIONS

# Kit cells of the benches: each compared cell, the driver and the load
KIT_CELLS = sorted({kit for _, _, kit in FUNCTIONS.values()} | {"sg13g2_buf_1", "sg13g2_inv_1"})
