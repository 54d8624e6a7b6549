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

5. Antenna areas
================

Every LEF abstract gives each input pin an ``ANTENNAGATEAREA`` (model OXIDE1)
and Y an ``ANTENNADIFFAREA``, both on Metal1, in the form of the kit's LEF.
The generator measures them on the drawn GDS, as GatPoly over Activ on the
pin's net and as Activ outside GatPoly on the net of Y. The following table
gives the figures of lef/ as last written by ``make views`` for commit
af13222, beside those of the kit cell compared, read from the kit's LEF.

================  ==========  ========  ========  ================  ==========  ========
cell              data gate   CLK gate  Y diff.   kit cell          data gate   Y diff.
                  (um2)       (um2)     (um2)                       (um2)       (um2)
================  ==========  ========  ========  ================  ==========  ========
tumol_aoi21a_1    0.1157      0.0195    0.4366    sg13g2_a21oi_1    0.2418      0.662
tumol_aoi21b_1    0.1651      0.0195    0.5923    sg13g2_a21oi_1    0.2418      0.662
tumol_oai21a_1    0.1157      0.0195    0.4631    sg13g2_o21ai_1    0.279       0.6772
tumol_oai21b_1    0.1651      0.0195    0.6038    sg13g2_o21ai_1    0.279       0.6772
tumol_nand4a_1    0.1157      0.0195    0.5741    sg13g2_nand4_1    0.2418      1.1028
tumol_nand4b_1    0.1651      0.0195    0.9622    sg13g2_nand4_1    0.2418      1.1028
tumol_nor4a_1     0.1157      0.0195    0.6734    sg13g2_nor4_1     0.2418      0.9992
tumol_nor4b_1     0.1651      0.0195    0.7033    sg13g2_nor4_1     0.2418      0.9992
================  ==========  ========  ========  ================  ==========  ========

Each data input drives one 0.15 um device and one device of the kit's _1
width, so its gate area is 0.13 um times 0.89 um (Type A) or 1.27 um
(Type B). The unit tests compare the figure of A1 on tumol_aoi21a_1 with that
product to 1e-9 um2, and the figure of Y with the sum of ad and as on Y in
the netlist that ``signoff extract`` writes to 1 %. Both tests passed in the
run of ``pytest tests/test_antenna.py`` on commit 0cae2f5 outside CI.

6. Timing and power views
=========================

The Liberty files lib/tumol_typ_1p20V_25C.lib and
lib/tumol_slow_1p08V_125C.lib are written by ``make lib`` from the netlists
that ``signoff extract`` draws out of each cell's layout, simulated in ngspice
with the kit's PSP models (cornerMOSlv.lib, sections mos_tt and mos_ss). They
follow the kit's conventions, which are listed in the following table.

=========================  ===================================================
item                       value
=========================  ===================================================
units                      ns, pF, pJ for internal energy, pW for leakage
delay thresholds           50 % of VDD at input and output
slew thresholds            20 % to 80 %, input driven by a straight ramp
table indices              input slew 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF
table size                 7 by 10, the kit's indices and three loads of the
                           grid rule (characterisation tables, section 1)
largest load and slew      0.3 pF on Y, 2.5074 ns on every input
=========================  ===================================================

Each cell's function is its CMOS function F, and every data arc is measured
with CLK at its static level (high for Type A, low for Type B). Where more than
one state of the other inputs lets a pin move Y (B1 of the AOI21 and OAI21
cells), every such state is simulated at every table point, and each table
takes the slowest. The energy tables and the pin capacitance take the
greatest value of those states in the same way. The arcs carry no ``when``
condition, so each table covers every state it allows. CLK has a capacitance
and an internal energy, measured with the data inputs holding Y at its
precharge level, and no timing arc. Leakage is given for every legal state of
the data inputs and CLK (17 to 31 states a cell) and the cell's leakage is
their mean.

These tables describe static mode, in which every data input moves both
ways. The sign-off configuration therefore declares no input monotonic, and
``signoff`` arcs simulates both edges of every data arc and the energy of Y
again.

``make side-states`` simulates every side state of every data arc again at 1
and 2.2 fF and at 0.6408 and 1.263 ns, the grid slews around the block's
slowest DML input slew of 1.15 ns, with five times the characteriser's time
steps. It holds each delay and transition table to the slowest state of its
own figure within 5 % or 2 ps. In the CI run of commit 5d223b7 all 896 points
were within the bar, and the largest error was 0.66 %.

The Verilog models in verilog/tumol.v state each cell's function F and one
specify delay for each edge of each data input, read from the typical
Liberty file at 0.0966 ns input slew and 0.0234 pF load.

The delay, capacitance and energy of each cell beside those of its kit cell
are given in the generated tables of doc/characterisation.rst, which also
state the load grid and its rule. They were written by ``python -m
tumol.datasheet`` from lib/ as committed in 5d223b7 on 2026-12-24, which the
CI run of that commit characterised again and found equal within the 1 % that
``signoff`` rebuilt allows. The
Type A cells rise 2.6 to 3.0 times slower than their kit cells at the typical
corner and the Type B cells fall 1.8 to 2.1 times slower, because the network
in parallel with the precharge device is of minimum width. The other edge is
13 to 27 % faster than the kit cell's, and the internal energy is 0.56 to 0.82
times the kit cell's.

The following plot, written by ``make grid-plot`` on commit 835d4b4 outside
CI, gives the delay of tumol_aoi21b_1 from B1 rising at an input slew of
0.6408 ns at slow_1p08V_125C against load. It sets the table points and the
interpolated line of the kit's grid and of the grid rule's against ngspice
between the points. At 9.3 fF the kit's grid read 0.393 ns, the rule's grid
reads 0.437 ns and ngspice gives 0.439 ns.

.. image:: grid/aoi21b_b1_rise_slow.png

7. Block wakeup_match
=====================

The block wakeup_match is the 16-bit address-match and priority path of the
sensor-node wake-up unit, built from kit cells and the eight order-1 cells.
Its function, structure and rules for dynamic mode are described in
doc/block.rst. Every input and output is registered on the falling edge of
clk, so an input vector appears at grant and wake two falling edges later.
fast may change only while clk is low and the block is in reset or idle. The
ports are listed in the following table.

===========  =========  =====  ==============================================
port         direction  width  meaning
===========  =========  =====  ==============================================
clk          input      1      register clock
rst_n        input      1      asynchronous reset, active low
fast         input      1      1 selects dynamic mode, 0 static mode
rx_addr      input      16     received destination address
rx_valid     input      1      rx_addr is valid
node_addr    input      16     own address, static while rx_valid is high
req          input      7      other wake requests, req[0] highest
grant        output     8      one-hot winner, registered
wake         output     1      any grant, registered
===========  =========  =====  ==============================================

7.1 Physical data
-----------------

The block is placed and routed by OpenROAD-flow-scripts on the platform
ihp-sg13g2 (block/config.mk), with routing tracks at 0.48 um in x and
0.42 um in y on Metal1 to Metal5, fill cells only and OR_SEED 17. The
following table gives the cells of the routed netlist in the CI run of commit
d135de7 on 2026-12-24, which include the port buffers, register clock tree and
dummy clock loads added by the flow, and the two DML clock trees, five hold
delays and ten tie cells of the generator (doc/block.rst, section 2).

====================  =====  ================  =====
cell                  count  cell              count
====================  =====  ================  =====
sg13g2_dfrbp_1        49     tumol_nand4b_1    8
sg13g2_or2_1          45     tumol_aoi21b_1    4
sg13g2_xnor2_1        16     tumol_nor4a_1     2
sg13g2_and2_1         7      tumol_nor4b_1     2
sg13g2_nor2_1         2      tumol_oai21a_1    2
sg13g2_nor3_1         1      tumol_oai21b_1    2
sg13g2_nand2b_1       1      tumol_aoi21a_1    1
sg13g2_inv_1          10     tumol_nand4a_1    1
sg13g2_buf_1          59     sg13g2_tiehi      6
sg13g2_buf_2          20     sg13g2_tielo      4
sg13g2_buf_4          9
sg13g2_dlygate4sd1_1  5
====================  =====  ================  =====

The die is 150 um by 150 um and the core 10,680 um2. The 256 cells of the
routed netlist take 4,517.9 um2 by the sum of their Liberty areas, a
utilisation of 42 %, of which the 22 DML cells take 263 um2, the DML clock
trees (20 sg13g2_buf_2) 181 um2, the hold delays 73 um2 and the tie cells of
the spare inputs 73 um2. Before the tie cells, in the CI run of commit 0a82864,
the block had 246 cells and 4,445.3 um2.

7.2 Static-mode timing
----------------------

OpenSTA times the routed block at each corner (block/sta.tcl) with the
parasitics that OpenRCX extracts with the platform's rules, fast held at 0 by
case analysis and a clock uncertainty of 0.1 ns. The platform has one set of
extraction rules, so both corners use the same wiring parasitics. The period
that closes is the SDC period less the worst register-to-register setup
slack, and the script confirms it by timing the block again at that period.
The following table gives the result of ``make timing`` in the CI run of
commit d135de7 on 2026-12-24.

================  ==================  ================  ================
corner            period that closes  setup slack at    worst hold slack
                                      10 ns
================  ==================  ================  ================
typ_1p20V_25C     3.43 ns             6.57 ns           0.115 ns
slow_1p08V_125C   6.12 ns             3.88 ns           0.242 ns
================  ==================  ================  ================

The critical path at both corners runs from an rx_addr register through its
XNOR2 and evaluation gate, the own-address tree (tumol_nand4b_1,
tumol_nor4a_1), the no-match cell and the priority chain to the grant 5
register, through its hold delay. As a second calculation, block/timing.py
sums the Liberty delays of the cells on the worst typical setup and hold paths
at the slews and loads that OpenSTA reports. On the reports of that run the
sums are 0.02 % above (setup) and 0.01 % above (hold) OpenSTA's data path
delays. In the CI run of commit 0a82864 the period that closed was 3.57 ns
(typ) and 6.41 ns (slow). The priority cells then had A1 and A2 on one net,
so both inputs switched together on a slower edge than the one-input arc that
OpenSTA reads (doc/block.rst, section 2), and the tables had no load point
between 1 fF and 23.4 fF (characterisation tables, section 1).

7.3 Dynamic-mode timing
-----------------------

OpenSTA times the two phases of dynamic mode at each corner (block/dynamic.tcl
and block/phases.py, doc/block.rst, section 4.2) on the same parasitics, with
the clock on the port clk, fast held at 1 and the same uncertainty. The high
half must cover evaluation from clk rising to the capture registers' setup.
The low half must cover precharge, from clk falling to every DML output within
10 % of VDD of its precharge rail before the next evaluate edge at its CLK
pin, and the settling of launched data at the evaluation gates. A DML output
starts to precharge once its evaluation network is off, which the phase
timing takes from the cell's network paths (doc/block.rst, section 4.2). The
following table gives the result of ``make timing`` in the CI run of commit
d135de7 on 2026-12-24. The static-edge bound is the precharge need timed once
more with the static Liberty's slow edges in place of the precharge arcs.

================  =========  =========  =========  ==========  =========  ==========
figure (ns)       high half  low half,  low half,  static-edge period at  sum of the
                             precharge  launch     bound       50 %       halves
================  =========  =========  =========  ==========  =========  ==========
typ_1p20V_25C     0.954      0.489      0.513      2.853       1.908      1.467
slow_1p08V_125C   1.472      0.750      0.754      5.191       2.945      2.226
================  =========  =========  =========  ==========  =========  ==========

At 50 % duty the block runs at 0.56 of its static period at typ (1.91 ns
against 3.43 ns) and at 0.48 at slow (2.94 ns against 6.12 ns). The high half
sets the period at both corners. Its worst path starts at the Type B clock and
runs through an own-address nibble's evaluation gate, tumol_nand4b_1,
tumol_nor4a_1, the no-match cell and the priority chain to the grant 5
register, through its hold delay. The worst precharge node is the output of
the second any cell (u_oai21a_1_1, tumol_oai21a_1), which completes 0.751 ns
(typ) and 1.227 ns (slow) after clk falls, set by the release of its gated B1.
Its A1 releases later, so the latest-input rule of the CI run of commit
0a82864 gave 1.072 and 1.808 ns for the same node. The launched data at the
evaluation gates now needs slightly more of the low half than precharge. The
worst register-to-register path needs 0.63 ns (typ) and 0.96 ns (slow) of the
whole period.

The DML clocks and the register clock reach their pins with the latencies in
the following table, counted from the clk edge that starts each phase, in the
same run. The skew between the two DML clocks is 36 ps at the evaluate edge
and 37 ps at the precharge edge at typ, and 52 ps and 59 ps at slow.

================  ======================  ======================  ======================
corner            DML evaluate edge       DML precharge edge      register clock
================  ======================  ======================  ======================
typ_1p20V_25C     0.361 to 0.397 ns       0.397 to 0.434 ns       0.428 to 0.453 ns
slow_1p08V_125C   0.577 to 0.629 ns       0.630 to 0.689 ns       0.680 to 0.716 ns
================  ======================  ======================  ======================

The earliest DML precharge edge comes 56 ps (typ) and 87 ps (slow) before the
latest capture register clock. The worst hold slack in the precharge phase is
0.048 ns (typ) and 0.138 ns (slow), at grant_reg_5 behind its hold delay.
Launched data reaches every evaluation gate at least 0.066 ns (typ) and
0.168 ns (slow) after the gate has closed, counted with the uncertainty, the
least at eval_b_35. Every CLK slew is at most 0.049 ns (typ) and 0.074 ns
(slow), within the 0.3294 ns of the precharge arcs' CLK tables. As a second
calculation, block/phases.py sums the Liberty delays of the worst evaluate
path (static Liberty) and of the path into the worst precharge node
(precharge arcs) at the slews and loads that OpenSTA reports. On that run the
sums are 0.31 % and 0.37 % above OpenSTA's at typ, and 0.19 % and 0.23 % at
slow.

The precharge arcs (doc/block.rst, section 4.4) start from the level at which
the contention holds Y with CLK at its precharge level. The following table
gives that level, for the evaluating state farthest from the precharge rail,
in the CI run of commit 8c124e9.

================  ========  =============  ===============
cell              rail      typ_1p20V_25C  slow_1p08V_125C
================  ========  =============  ===============
tumol_aoi21a_1    VDD       0.031 V        0.024 V
tumol_aoi21b_1    VSS       0.953 V        0.881 V
tumol_oai21a_1    VDD       0.073 V        0.056 V
tumol_oai21b_1    VSS       1.101 V        1.000 V
tumol_nand4a_1    VDD       0.220 V        0.167 V
tumol_nand4b_1    VSS       1.164 V        1.051 V
tumol_nor4a_1     VDD       0.012 V        0.009 V
tumol_nor4b_1     VSS       0.227 V        0.222 V
================  ========  =============  ===============

Only in tumol_nor4b_1 does the precharge device win, so its data arcs have no
50 % crossing at either corner and are left out of its precharge Liberty, and
its CLK arc with the inputs held evaluating crosses. In the other seven cells
the CLK arc with the inputs held evaluating has no crossing, and their CLK
table is the arc with the inputs released. In ``make precharge-checks`` of
that run the kit-driven stage of each cell gave 0.87 to 0.91 of its table's
delay, and 1.15 (typ) and 1.17 (slow) for the CLK arc of tumol_nor4b_1, within
the factor of 1.3 that the check allows.

7.4 Critical-path decks
-----------------------

The bench ``critical`` simulates the worst paths of both modes and the
shortest path into each capture register in ngspice, on the extracted cells
and the routed wires (doc/block.rst, section 4.5). Every side input moves as
the block moves it, through its own evaluation gate or DML cell, and every
circuit runs a warm-up cycle first. The following table gives its figures in
the CI run of commit d135de7 (fresh clone, two cores). Each is set beside
OpenSTA's figure for the same path and corner.

================================  =================  =================  ==========
figure                            typ_1p20V_25C      slow_1p08V_125C    bound
================================  =================  =================  ==========
worst static path                 3.381 / 3.466 ns   6.173 / 6.235 ns   0.9 to 1.1
worst evaluate path               1.179 / 1.181 ns   1.902 / 1.880 ns   0.9 to 1.1
latest launched data              0.703 / 0.781 ns   1.124 / 1.237 ns   0.9 to 1.1
worst precharge node, complete    0.694 / 0.751 ns   1.151 / 1.227 ns   0.9 to 1
the same, static-edge bound       0.694 / 2.916 ns   1.151 / 5.262 ns   at most 1
least hold margin (grant_reg_0)   0.137 ns           0.297 ns           at least 0
least margin over STA's slack     0.069 ns           0.113 ns           at least 0
wrong captures                    0                  0                  0
================================  =================  =================  ==========

The static path in ngspice is 2.4 % (typ) and 1.0 % (slow) faster than
OpenSTA's arrival, and evaluation within 0.2 % and 1.2 % of the evaluate
phase's figure. Every capture register holds its evaluated value at the
capture edge in every circuit at both corners, at the static period that
closes and at the dynamic period at 50 %. The worst precharge node,
u_oai21a_1_1/Y, completes at 0.925 (typ) and 0.938 (slow) of the phase
timing's completion, which it takes from B1, the input that opens the
evaluation network first. Launched data settles 10 % earlier than OpenSTA
gives at typ, just past the bound, on a path of kit cells alone (the register
clock tree, sg13g2_dfrbp_1, sg13g2_xnor2_1 and the evaluation gate). This
miss stands on the sign-off pending list. The least hold margin is 2.3 (typ)
and 1.7 (slow) times OpenSTA's slack on the same register. In the cycle that
holds after evaluating (a mismatch of the address bit, then a match) the
first DML node of the evaluate path moves 0.7 % (typ) and 0.6 % (slow) of
VDD.

The bench probes every pin of the worst static path. The following table
gives OpenSTA's arrival, the ngspice crossing at 50 % and their difference at
each cell output of that path at slow_1p08V_125C in the same run, counted from
the launching clk edge.

====================  ====  =============  =============  ==========
pin                   edge  OpenSTA (ns)   ngspice (ns)   difference
====================  ====  =============  =============  ==========
rx_addr_q_reg_15/CLK  rise  0.391          0.370          -0.021
rx_addr_q_reg_15/Q    rise  0.753          0.690          -0.063
g_xnor2_1_15/Y        rise  0.914          0.846          -0.068
eval_b_15/X           rise  1.054          0.955          -0.099
u_nand4b_1_3/Y        fall  1.665          1.545          -0.120
u_nor4a_1_0/Y         rise  2.537          2.438          -0.099
u_oai21b_1_0/Y        fall  3.259          3.198          -0.061
u_oai21a_1_0/Y        rise  4.009          3.959          -0.050
u_aoi21b_1_0/Y        fall  4.385          4.345          -0.040
u_oai21a_1_1/Y        rise  5.493          5.420          -0.074
u_aoi21b_1_3/Y        fall  5.900          5.830          -0.069
hold_grant_reg_5/X    fall  6.235          6.173          -0.062
grant_reg_5/D         fall  6.235          6.173          -0.062
====================  ====  =============  =============  ==========

The kit cells up to the evaluation gate gain 0.10 ns on OpenSTA, and the DML
cells then give back no more than 0.08 ns of it. On the build of commit
2896efb, before the tie cells and the added load points, the same table (the
new deck, run outside CI) put grant_reg_4/D 0.160 ns after OpenSTA, the four
priority cells from u_oai21a_1_0 on adding 0.19 ns, and grant_reg_4 captured
a wrong value at slow.

7.5 Against the kit-only block
------------------------------

``make kit-block`` builds the RTL of the block (block/rtl/wakeup_match.v)
from kit cells only, as the yardstick of the DML block. OpenROAD-flow-scripts
synthesises it with Yosys and places and routes it with the DML block's die,
core, placement density, tracks, fill cells, clock tree settings and OR_SEED
(block/kit/config.mk), and block/sta.tcl times it at both corners with the
same period, uncertainty, port delays, driving cell and load
(block/kit/constraint.sdc). Yosys maps the 49 falling-edge registers to
sg13g2_dfrbpq_1 behind one sg13g2_inv_1 on clk, and the flow's
repair_clock_inverters puts a clone of that inverter beside every register.
The clock is defined on the port clk, and the clones are left in place and
counted in cells and area, as the DML block's own clock inverter and root
buffer are. Without them the kit block would have 186 cells and 3,674 um2.
Its critical path at typ runs from a register through sg13g2_xor2_1,
sg13g2_nor4_1, sg13g2_and4_1 and sg13g2_o21ai_1 into a grant register.

Block power comes from the activity of the block's testbench (block/tb), run
on each routed netlist with a VCD of the netlist's own cells, and is computed
by OpenSTA at typ_1p20V_25C with each block's parasitics and the testbench's
10 ns clock (block/power.tcl, block/power.py). In static mode the DML clock
nets are constant. In dynamic mode the testbench asserts fast, every DML
output that the static run holds at its evaluated level toggles twice in that
cycle, and each DML cell adds its contention charge, its DC supply current in
the evaluating state farthest from its rail times the wait from the
precharge edge at its CLK pin until its evaluation network is off, by the
path rule of the phase timing (doc/block.rst, section 4.2). Every figure
covers the whole run of 512 cycles, reset included, and ``make hand-checks``
compares the contention with the supply charge of the precharge deck (section
8). The following table gives the figures of the CI run of commit d135de7,
with each ratio of the DML block to the kit block, and the ratios of the CI
run of commit 0a82864 before the tie cells, the added load points and the
path rule.

=================================  ==============  ==============  ======  ============
figure                             DML block       kit block       ratio   ratio before
=================================  ==============  ==============  ======  ============
cells, fill left out               256             234             1.094   1.051
cell area                          4,517.9 um2     3,935.4 um2     1.148   1.130
static period, typ_1p20V_25C       3.430 ns        1.235 ns        2.777   2.893
static period, slow_1p08V_125C     6.122 ns        1.908 ns        3.208   3.358
dynamic period, typ_1p20V_25C      1.908 ns        1.235 ns        1.545   1.632
dynamic period, slow_1p08V_125C    2.945 ns        1.908 ns        1.543   1.638
power, static mode, typ            0.430 mW        0.474 mW        0.906   0.905
power, dynamic mode, typ           0.552 mW        0.474 mW        1.164   1.175
detailed route, CPU, two cores     19.6 s          14.4 s          1.36    2.28
=================================  ==============  ==============  ======  ============

The DML block loses on speed and area, and wins only on static-mode power,
where its DML clock trees are constant while the kit block's clock tree
toggles (0.080 against 0.123 mW in OpenSTA's clock group). In dynamic mode
the toggling DML clock trees and evaluation gates and the precharge toggles
of the DML outputs add 0.114 mW, and contention 0.008 mW, 1.44 % of the
total. The ten tie cells add 73 um2 and 1.8 % to the area ratio. The spare
inputs that they hold no longer switch with the used ones, and the static
period falls by 4.0 % (typ) and 4.4 % (slow) and the dynamic one by 5.3 % and
5.8 %. The tie cells alone, in a ``make timing`` run outside CI on the old
tables, gave 3.485 and 6.218 ns (static) and 1.942 and 3.015 ns (dynamic).
The rest came with the added load points, which the flow placed and routed
afresh. Those points make the tables read higher, not lower, between 1 and
23.4 fF, so the fall is likely to come from the new placement, but no run
has separated the two. Every ratio above 1 is a miss
and stands on the sign-off pending list under wakeup_match:versus_kit_*.
The CI run of commit 5d223b7, in which each table takes the slowest side
state at every point, gave every figure of the table but the CPU time to the
digits shown, and the same ratios of the critical-path decks (section 7.4).
``make power`` prints the ratios with the notes of what each figure leaves
out, among them glitches, which a zero-delay simulation does not show, and
the precharge toggles of the kit gates behind DML outputs. As a second
calculation it sums C V^2 / 2 over every transition of the static-mode DML
block with OpenSTA's loads, 0.0639 mW against OpenSTA's switching power of
0.0640 mW.

7.6 Verification
----------------

Equivalence of the generated netlist and of the routed netlist with the RTL
in static mode is proved by block/equiv.tcl (Yosys, temporal induction with
fast held at 0). The testbench block/tb/tb_wakeup_match.v runs the RTL and the
generated netlist side by side for 512 cycles of fixed-seed vectors. The
routed block passes DRC and LVS in ``signoff`` routed, and OpenROAD's antenna
check on the routed wires, with the antenna areas of the LEF views, finds no
violation.

8. Proof benches
================

Two benches of benches/ compare the cells with the kit's own, and
``signoff run`` simulates both at every corner on the netlists that
``signoff extract`` draws out of the layouts of the DML cells and of the kit
cells alike. ``versus_kit`` drives each DML cell and its kit cell in static
mode from the same buffer into the same fanout-3 load, and ``chain20`` runs
the 20-stage chain of the reference "Subthreshold Dual Mode Logic",
section 3.1, in static and dynamic mode beside the same chain of kit cells.
Both decks are generated by ``make benches`` and committed. Each half period
of the chain bench is 25 ns, because the slowest static edge through the chain
(the falling input at slow_1p08V_125C, which each stage passes through four
0.15 um devices in series) settles within 2 % of its rail 20.8 ns after its
input edge. Every measure starts at the edge that triggers it, and a run
whose nodes have not settled by the end of a phase gives no figure.

In static mode the DML cells spend about as much energy per transition as
their kit cells. The minimum-width network's slow edge lets the three load
inverters conduct, and every miss spends most over its kit cell in those
loads. The 20-stage chain is 2.1 to 2.4 times slower than the kit chain in
static mode and uses 0.65 times its energy. In dynamic mode it evaluates 3.3
times faster than the kit chain's static delay, but its precharge ripples
from stage to stage and takes longer than evaluation, so precharge sets the
dynamic period, and 0.92 of the cycle's energy is drawn while it ripples.

.. include:: benches.rst

9. Sizing study
===============

The precharge device and the stacked network of every cell are kept at the
kit's least device, W = 0.15 um. The width of the evaluation network (NMOS in
Type A, PMOS in Type B) is the library's choice, and ``make study`` sweeps it
in seven equal steps from 0.15 um to the kit's _1 widths of 0.74 um (NMOS)
and 1.12 um (PMOS). Every point is drawn by the generator and extracted by
``signoff extract`` at both corners, and each cell's figures depend on its own
width only, so the study takes the two networks apart and judges every pair
of an NMOS width and a PMOS width.

The _1 width and the load limit are chosen by one objective: the larger, over
typ_1p20V_25C and slow_1p08V_125C, of the routed block's dynamic period at
50 % duty over today's period, with every DML instance at the _2 drive (the
kit's widths) where its routed load exceeds the limit and at the _1 width
otherwise. The period is estimated from the block's dynamic-mode timing. Each
evaluate path and each precharge chain moves by the change of its DML stages'
delays, taken from one stage of each cell simulated into loads that span those
of the block. A pair stands only if at least 5 of the 8 cells use less static
energy than their kit cell at both corners (the specification's
static_energy_wins) and no evaluating state of any cell holds Y from 35 % to
65 % of VDD at either corner with CLK precharging. At the kit's widths the
estimate gives back the timed period exactly, and the chains are reported
beside the choice without weight.

The study picks an evaluation NMOS of 0.35 um for the _1 drive of the Type A
cells, with the _2 drive above a routed load of 3.853 fF (12 of the 22 DML
instances of the block). No PMOS width below 1.12 um stands, because at every
narrower width some evaluating state of a Type B cell holds Y inside the band,
so the Type B cells keep one drive. Only the pairs with 0.35 um and 0.54 um
NMOS and 1.12 um PMOS stand. With the chosen pair the estimated period is
2.007 ns at typ_1p20V_25C and 3.112 ns at slow_1p08V_125C, against 2.015 and
3.126 ns today (objective 0.9957), and 6 of the 8 cells (typ) and 7 (slow) use
less static energy than their kit cell. The block gains little because its
high half, set by evaluation, is the longer one and a narrower network slows
evaluation into the wires, kit cells and registers. With every instance at
_1, every pair is slower than today's block (objective 1.017 to 2.080). The
chains, which load only their own cells, favour narrow networks: the NOR4/NAND4
chain at 0.15 um takes 3.36 ns static delay and 0.22 ns precharge at typ
against 5.61 and 1.24 ns at the kit widths, but evaluates in 1.60 ns against
0.81 ns.

.. include:: study.rst
