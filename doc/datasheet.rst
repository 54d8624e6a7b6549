=======================
TUMOL Library Datasheet
=======================

1. Cells
========

Every cell is a static CMOS gate with one precharge device on CLK. Type A
cells precharge Y high through a PMOS while CLK is low, and Type B cells
precharge Y low through an NMOS while CLK is high. In static mode CLK is held
high for Type A and low for Type B, and the cell is an ordinary static gate.

The network in parallel with the precharge device (pull-up in Type A,
pull-down in Type B) and the precharge device itself are 0.15 um wide. The
other network takes the kit's _1 sizes, 0.74 um for NMOS and 1.12 um for
PMOS. Every device is 0.13 um long.

Pins are listed in the following table.

========  =========  ==============================================
pin       direction  function
========  =========  ==============================================
inputs    input      A1, A2, B1 (AOI21, OAI21) or A to D (NAND4, NOR4)
CLK       input      precharge clock, held static in static mode
Y         output     the gate's function of its inputs
VDD       supply     1.2 V rail, Metal1 at the top of the cell
VSS       ground     0 V rail, Metal1 at the bottom of the cell
========  =========  ==============================================

2. Area
=======

All cells are one CoreSite row high (3.78 um) and a whole number of 0.48 um
sites wide. The following table compares each cell with the kit cell of the
same function. Widths and areas are the ``area_um2`` figures of
``signoff run signoff/tumol.toml`` in the CI run of commit 14ca2e5 on
2026-12-22, and the kit's widths are read from its LEF. Transistor counts are taken from the cells' schematics and
from the kit's SPICE netlist.

================  =====  ========  ===========  ================  =====  ========  ===========
cell              width  area      transistors  kit cell          width  area      transistors
                  (um)   (um2)                                    (um)   (um2)
================  =====  ========  ===========  ================  =====  ========  ===========
tumol_aoi21a_1    2.88   10.886    7            sg13g2_a21oi_1    2.40   9.072     6
tumol_aoi21b_1    2.88   10.886    7            sg13g2_a21oi_1    2.40   9.072     6
tumol_oai21a_1    2.88   10.886    7            sg13g2_o21ai_1    2.40   9.072     6
tumol_oai21b_1    2.88   10.886    7            sg13g2_o21ai_1    2.40   9.072     6
tumol_nand4a_1    3.36   12.701    9            sg13g2_nand4_1    2.88   10.886    8
tumol_nand4b_1    3.36   12.701    9            sg13g2_nand4_1    2.88   10.886    8
tumol_nor4a_1     3.36   12.701    9            sg13g2_nor4_1     2.88   10.886    8
tumol_nor4b_1     3.36   12.701    9            sg13g2_nor4_1     2.88   10.886    8
================  =====  ========  ===========  ================  =====  ========  ===========

Every cell is one site wider than its kit cell. The precharge device adds a
gate column, and each diffusion contact of the 0.15 um network sits on Activ
widened to 0.30 um, which keeps 0.14 um rather than 0.11 um between that
contact and the next gate.

3. Wiring capacitance
=====================

The following table gives the capacitance of each cell's own wiring, the
``wiring_fF`` figure of the same sign-off run, from Magic's extraction
without wire resistance.

================  ==========
cell              wiring (fF)
================  ==========
tumol_aoi21a_1    2.33
tumol_aoi21b_1    2.57
tumol_oai21a_1    2.58
tumol_oai21b_1    2.45
tumol_nand4a_1    2.78
tumol_nand4b_1    2.64
tumol_nor4a_1     2.69
tumol_nor4b_1     2.63
================  ==========

4. Pin access
=============

Each input pin and Y carries a Via1 landing on a vertical Metal2 track at a
site centre (0.24 um plus a multiple of 0.48 um), for the router. Where the
first placement leaves a pin without a landing, the generator tries up to
three further placements and keeps the first in which every pin has one.

Timing, power and leakage are not characterised yet.
