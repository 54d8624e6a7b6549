========================
TUMOL wakeup_match Block
========================

The block wakeup_match is the 16-bit address-match and priority path of a
sensor-node wake-up unit. It is built from the TUMOL order-1 cells and kit
cells of sg13g2_stdcell, and runs in static mode or, with fast asserted, in
dynamic mode. Static mode is built, proved and timed, and dynamic mode is
timed phase by phase and held to rules (a) to (c) of section 5. The critical
paths of the routed block are simulated in ngspice in both modes (section
4.5). Figures of the routed block, and of the same RTL built from kit cells
only, are given in the datasheet, section 7.

1. Function
===========

The block compares a received address with the node's own address and with
the broadcast address, and grants the highest-priority active wake source. Its
ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 48

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk
     - input
     - 1
     - register clock
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - fast
     - input
     - 1
     - 1 selects dynamic mode, 0 static mode
   * - rx_addr
     - input
     - 16
     - received destination address
   * - rx_valid
     - input
     - 1
     - rx_addr is valid
   * - node_addr
     - input
     - 16
     - own address, static while rx_valid is high
   * - req
     - input
     - 7
     - other wake requests, req[0] highest
   * - grant
     - output
     - 8
     - one-hot winner, registered
   * - wake
     - output
     - 1
     - any grant, registered

The address match is ``rx_valid & (rx_addr == node_addr | rx_addr == 16'hffff)``.
The wake sources and their grant bits are listed below, highest priority
first.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30

   * - Source
     - Signal
     - Grant bit
   * - 0
     - address match
     - grant[0]
   * - 1 to 7
     - req[0] to req[6]
     - grant[1] to grant[7]

At most one grant bit is set, and wake is set when any grant bit is. Inputs
and outputs are registered in sg13g2_dfrbp_1 flip-flops reset by rst_n.

2. Structure
============

A behavioural RTL model (block/rtl/wakeup_match.v) is the reference. The
generator block/generate.py writes the DML netlist into block/build, which is
not committed. Each address bit is compared by a kit XNOR2 on the outputs of
its two flip-flops, a place that AOI22 and OAI22 take once they are drawn.
NAND4 in Type B and NOR4 in Type A form the 16-bit trees, and AOI21 and OAI21
in alternating types form the priority chain. Every order-1 cell appears at
least once, and Type A and Type B alternate between DML cells. The DML cells
and their roles are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 8 62

   * - Cell
     - Count
     - Role
   * - tumol_nand4b_1
     - 8
     - one nibble of each 16-bit tree (equality, all ones)
   * - tumol_nor4a_1
     - 2
     - the four nibbles of each tree
   * - tumol_oai21b_1
     - 2
     - no match (source 0), and any of sources 4 to 6
   * - tumol_oai21a_1
     - 2
     - priority chain, any of sources 0 to 1 and any of sources 0 to 3
   * - tumol_aoi21b_1
     - 4
     - priority chain, none of sources 0 to 2, and grants 2, 4 and 5
   * - tumol_aoi21a_1
     - 1
     - none of sources 4 and 5
   * - tumol_nor4b_1
     - 2
     - none of sources 1 to 4, and none of sources 5 to 7
   * - tumol_nand4a_1
     - 1
     - wake

Every AOI21 and OAI21 except the no-match cell serves as a two-input NOR or
NAND with the precharge device of its type, and the NOR4 of sources 5 to 7 and
the wake NAND4 serve as three-input gates. No two inputs of a DML instance
share a net, because both would switch together and the shared stack node
would charge too, so the edge would be slower than the one-input arc of the
tables. Each spare input is held at its non-controlling level by a kit tie
cell of its own, as listed below. Grants 0, 1, 3, 6 and 7 are formed by kit
gates behind the DML cells, which feed only capture registers.

.. list-table::
   :header-rows: 1
   :widths: 20 20 10 20

   * - Output
     - Cell
     - Pin
     - Tie cell
   * - any_2, any_4
     - tumol_oai21a_1
     - A2
     - sg13g2_tielo
   * - any_456
     - tumol_oai21b_1
     - A2
     - sg13g2_tielo
   * - none_45
     - tumol_aoi21a_1
     - A2
     - sg13g2_tiehi
   * - none_3, grant_d_2, grant_d_4, grant_d_5
     - tumol_aoi21b_1
     - A2
     - sg13g2_tiehi
   * - quiet_5_7
     - tumol_nor4b_1
     - D
     - sg13g2_tielo
   * - wake_d
     - tumol_nand4a_1
     - D
     - sg13g2_tiehi

block/generate.py refuses a netlist in which a DML input is fed by a DML cell
of its own type, by a register or kit gate without the evaluation gate of its
type, or in which a cell or pin is missing from the Liberty files. It also
refuses two inputs of a DML instance on one net, also where buffers lie
between, and a tie cell at an input's controlling level, that is a level at
which another input of the cell no longer moves Y (A2 of an AOI21 tied low, or
an input of a NAND4 tied low). The levels follow from the cell's function, and
the tie level from the Liberty function of the driving pin, so the tie cells
that the flow's tie repair puts in place under new names are checked alike.
The equivalence of the netlist with the RTL in static mode (fast = 0) is
proved by block/equiv.tcl with Yosys's temporal induction from reset, for the
generated netlist and again for the routed one. The testbench
block/tb/tb_wakeup_match.v runs the RTL and the generated netlist side by side
in static mode on fixed-seed vectors, among them a mismatch-then-match pair,
broadcast and every priority level, and fails on the first difference.

The DML clocks are derived from clk and fast as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 22 18 18

   * - DML clock
     - Drives
     - Static mode (fast = 0)
     - Dynamic mode (fast = 1)
   * - Type A clock, ``clk | !fast``
     - CLK of Type A cells
     - 1
     - clk
   * - Type B clock, its complement
     - CLK of Type B cells
     - 0
     - !clk

In static mode every CLK pin is held at its static level and the cells act as
ordinary CMOS gates. In dynamic mode the cells evaluate while clk is high and
precharge while it is low.

Each DML clock reaches its CLK pins and evaluation gates through a tree of
sg13g2_buf_2 buffers that block/generate.py writes with the netlist. Every
buffer drives at most five pins, and both trees have the same three levels so
that the two clocks switch together. The loads are taken in the order the
netlist is built, so each Type B leaf drives one address nibble (four
evaluation gates and its NAND4) and each Type B branch one 16-bit tree or the
priority and wake logic. The buffers of each level are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 46

   * - Level
     - Type A
     - Type B
     - Drives
   * - 0
     - 1
     - 1
     - the level 1 buffers, as the only load of the root net
   * - 1
     - 1
     - 3
     - the leaves
   * - 2
     - 2
     - 12
     - five CLK or evaluation gate pins each

The root gates (sg13g2_or2_1 for Type A, sg13g2_nor2_1 for Type B) drive
only the level 0 buffer. The capture registers grant_reg_2 to grant_reg_5 and
wake_reg take D through a delay cell (sg13g2_dlygate4sd1_1, instance
hold_REGISTER), for hold in dynamic mode (section 4.3). block/generate.py
refuses a netlist, generated or routed, in which a DML clock drives anything
but one buffer, a buffer behind it drives more than five pins, or one of those
registers is not behind its delay cell. The router's antenna diodes are not
counted, and buffers that the flow puts after a delay cell are passed over.

Launch and capture registers both fire on the falling edge of clk, so launched
data and the kit gates behind it settle during precharge. Every DML input fed
from a register or a kit gate passes through an evaluation gate, which holds
it at the level that keeps the cell's evaluation network off until clk rises.
The evaluation gate is an AND with the Type A clock in front of a Type A input
and an OR with the Type B clock in front of a Type B input. DML inputs then
move only towards evaluation.

In dynamic mode the low half period must cover both the settling of launched
data at the evaluation gates and the precharge ripple of the deepest DML path,
and the high half period must cover evaluation. In static mode the
register-to-register path has the whole period.

fast may change only while clk is low and the block is in reset or idle. The
block's testbench must keep to this rule.

3. Place and route
==================

The block is placed and routed by OpenROAD-flow-scripts on the platform
ihp-sg13g2. The flow settings that depart from the platform's defaults are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 50

   * - Setting
     - Value
   * - ADDITIONAL_LEFS, ADDITIONAL_LIBS, ADDITIONAL_GDS
     - TUMOL LEF, Liberty and GDS
   * - DONT_USE_CELLS
     - every TUMOL cell
   * - MAKE_TRACKS
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y
   * - FILL_CELLS
     - fill cells only, no decap cells
   * - OR_SEED
     - 17
   * - clock of the SDC
     - the output of the buffer behind the inverter on clk
   * - PRE_GLOBAL_PLACE_TCL
     - block/keep_buffers.tcl, the DML clock buffers and hold delays set
       dont-touch
   * - ADDITIONAL_SITES
     - TumolDoubleSite, once double-height cells exist

The generated netlist is placed as written (SYNTH_NETLIST_FILES), and the
TUMOL cells are listed as do-not-use so that the resizer puts no new DML cell
in. The registers' clock is defined behind the inverter on clk. Defined at the
port, it leads the tree builder through the DML clock gates into the DML
cells, which then get clock buffers in their data paths. Global placement
removes buffers before its timing-driven passes, and the DML clocks are
constant in static mode, so nothing would rebuild their trees. Every buffer
behind a DML clock and every hold delay is therefore set dont-touch before
global placement. This
must follow the power grid step, whose global connections skip dont-touch
instances and would leave their supply pins unconnected. The platform's own tracks
put Metal2 at 0.42 um, off the cells' 0.48 um pin grid, so the flow supplies
its own. Double-height cells are placed only on rows whose bottom rail is VSS.

The routed odb and GDS are the ``[routed]`` entry of the sign-off
configuration, and ``signoff`` routed must pass DRC and LVS of the block.

4. Timing and critical path
===========================

OpenSTA times the routed block with its extracted parasitics at
typ_1p20V_25C and slow_1p08V_125C in two modes, by ``make timing``. The
parasitics are those that OpenRCX extracts with the platform's rules
(block/sta.tcl writes them, and every later run reads the same file).

4.1 Static mode
---------------

block/sta.tcl times register to register with case analysis fast = 0 and the
clock of block/constraint.sdc. The period that closes is the SDC period less
the worst setup slack, and the block is timed again at that period to confirm
it. As a second calculation, block/timing.py sums the Liberty delays of the
cells on the worst typical setup and hold paths at the slews and loads that
OpenSTA reports, and fails if a sum is more than 10 % from OpenSTA's data path
delay.

4.2 Dynamic mode
----------------

block/dynamic.tcl times each phase of dynamic mode with block/dynamic.sdc,
which puts the clock on the port clk (rise at 0, fall at half the period),
holds fast = 1 and keeps the static SDC's 0.1 ns uncertainty, so that the
register clock and both DML clocks are propagated from one source. Every DML
CLK pin must toggle, and the run fails if case analysis holds one. Past the
evaluation gates' outputs and the DML outputs the clock is timed as data
(set_sense -stop_propagation). The arc from each evaluation gate's data pin is
cut, because launched data passes the gate only at its clock's evaluate edge,
and that pin's arrival is checked on its own. Each phase moves every DML
output one way only, so the other edge of every Y pin is a false path. The
three runs of each corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Run
     - TUMOL Liberty
     - Timed
   * - evaluate
     - lib/ (static view)
     - clk rising through the DML clocks and evaluation gates, along
       evaluate edges, to every capture register's setup at clk falling;
       and register to register over the whole period
   * - precharge
     - build/dynamic precharge arcs
     - clk falling through the DML clocks along precharge edges to every DML
       output; launched data at the evaluation gates; hold at every capture
       register
   * - bound
     - lib/ (static view)
     - the precharge run again with the static slow edges, printed beside it

block/phases.py reads the three reports of both corners and works out the
needs of the two halves of the period. All times are counted from the clk
edge that starts the phase.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Need
     - Definition
   * - high half
     - the greatest of (capture edge less setup slack) over the capture
       registers, so latency, setup and uncertainty are counted by OpenSTA
   * - low half, precharge
     - the greatest over the DML outputs of completion less the earliest
       evaluate edge at the cell's own CLK pin, plus the uncertainty
   * - low half, launch
     - the greatest over the evaluation gates' data pins of the latest
       launched arrival less the earliest evaluate edge at the gate's clock
       pin, plus the uncertainty
   * - register
     - the whole-period need of the worst register-to-register path
   * - period at 50 %
     - twice the longer half, and at least the register need

A DML output is complete when it is within 10 % of VDD of its precharge rail.
Each pin's release is its arrival plus the completion time of its precharge
arc at the pin's slew and the output's load (section 4.4). The CLK pin takes
its arc with the inputs released. The evaluation network (the NMOS pull-down
of Type A, the PMOS pull-up of Type B, without the precharge device) is off
at the latest, over its paths from Y to the rail, of the earliest release
within each path. The paths are read from the cell's schematic, so that an
OAI21 Type A output is off as soon as B1 releases, or once both A1 and A2
have. The completion is the later of the CLK release and the network's, and
the pin that sets it is printed. OpenSTA itself propagates the 50 % arrivals,
taking the later of each cell's CLK and input arrivals, so its arrival at Y
can come after the completion. Paths are ranked by these needs, not by static
delay.

A data pin on a kit tie cell, directly or through buffers, has no arrival.
The precharge report lists it as tied with its level. Its device counts as
released from the start when the level holds it off, and as never released
when the level holds it on. The run fails on a cell whose schematic gives no
network, on a network path that can never turn off or a network that can
never conduct, on a data pin with neither an arrival nor a tied line, and on
a DML output whose load lies outside the 0.79 to 20.1 fF that the grid rule of
the tables covers (characterisation tables, section 1).

``make timing`` prints the five worst evaluate paths, precharge nodes and
launched data pins of each corner, the five worst hold paths, the latency and
slew of each DML clock and of the register clock, and the skew between the
two DML clocks. Every CLK slew must lie within the 0.3294 ns of the precharge
arcs' CLK tables, and every lookup within the tables. As a second calculation, the
worst evaluate path is summed from the static Liberty and the worst precharge
node's path from the precharge arcs, at the slews and loads that OpenSTA
reports, and the run fails if a sum is more than 10 % from OpenSTA.

Launched data must also reach each evaluation gate's data pin only after the
gate's precharge edge has closed it, so that no DML input moves after the
capture edge. The margin is the earliest launched arrival less the latest
closing edge and the uncertainty, and ``make timing`` prints the five
smallest.

A need of either half that makes the period at 50 % longer than the static
period, a negative hold slack or a negative margin at an evaluation gate is
printed as a miss and must stand on the sign-off pending list as
wakeup_match:dynamic_period, wakeup_match:dynamic_hold or
wakeup_match:dynamic_gate_hold with its value. block/phases.py fails when a
miss has no such row, or a row stands for a figure that is met, and when a
path of a phase moves a DML output against that phase.

4.3 Hold in dynamic mode
------------------------

The capture edge also starts precharge, so a DML output that feeds a capture
register may move before that register's hold window closes on the same
falling clk edge. With the buffer trees alone, both DML clocks switched
before the registers' clock. The precharge reports of ``make timing`` on
commit 770f734, run outside CI, give the hold slacks listed below.

==============  =============  ===============
endpoint        typ_1p20V_25C  slow_1p08V_125C
==============  =============  ===============
grant_reg_5/D   -0.106 ns      -0.108 ns
grant_reg_4/D   -0.101 ns      -0.098 ns
grant_reg_2/D   -0.095 ns      -0.088 ns
wake_reg/D      -0.065 ns      -0.033 ns
grant_reg_3/D   -0.014 ns      0.040 ns
==============  =============  ===============

A delay cell (sg13g2_dlygate4sd2_1) at the root of both DML trees instead met
hold but added its delay to the high half. ``make timing`` on commit 6437f16,
run outside CI on that design, put grant_reg_5 at 0.069 ns (typ) and found
launched data at eval_a_1/A with a margin of -0.110 ns (typ) and -0.104 ns
(slow) against the gate's closing edge. All but 10 ps (typ) and 4 ps (slow) of
that margin is the 0.1 ns clock uncertainty. The design therefore holds D of
those five registers with a delay cell each and keeps the DML clocks ahead of
the register clock. The cells lengthen only the evaluate paths into those
registers. In ``make timing`` on commit 0cae2f5, run outside CI, grant_reg_4
leads the high half by 13 ps (typ) over grant_reg_6, the worst register
without a delay cell. In static mode the cells lie on the grant_reg_4 path,
which is the static critical path.

4.4 Precharge arcs
------------------

The precharge arcs are characterised by ``make precharge``
(tumol/characterise/precharge.py) in ngspice on the extracted netlist of each
cell, into build/dynamic/tumol_precharge_CORNER.lib and a JSON record beside
it. Only the dynamic-mode timing reads them, and they are not a library view.
Each data pin has an arc from its release, as the last pin holding the
evaluation network on, with CLK already at its precharge level and Y starting
from the level at which the contention holds it. CLK has two arcs, indexed by
CLK slew, from Y's evaluated level: with the inputs held evaluating, and with
every input released together with CLK. The Liberty gives each data pin's arc
where Y crosses 50 % and, for CLK, the later of the two arcs at each point.
Where Y never crosses 50 % the arc is left out of the Liberty and its
completion time is kept in the record. Transitions are ramp equivalents,
three times the time from 40 % to 60 % of VDD, because a contended Y can start
past its 20 % point. The grids are the kit's first six slews (0.0186 to
1.263 ns) by the eight loads of the static tables up to 0.108 pF, the kit's
five and the three of the grid rule (characterisation tables, section 1), for
the data pins, and the first four slews by the same eight loads for CLK.

``make precharge-checks`` (tumol/characterise/precharge_check.py) is the
second simulation. For each cell and corner it drives the slowest crossing
arc (the CLK arc of tumol_nor4b_1, whose data arcs do not cross) from
sg13g2_buf_1 into twelve sg13g2_inv_1 inputs, all extracted, and requires the
measured delay to lie within a factor of 1.3 of the table at the measured slew
and load. It prints the static Liberty's slow edge beside it.

4.5 Critical-path decks
-----------------------

``make critical`` (block/critical.py) writes the block's critical paths as
one ngspice deck, block/build/critical/critical.sp, which ``signoff`` runs at
both corners as the bench ``critical`` on its own extracted netlists of every
TUMOL and kit cell. The paths are chosen from the typ_1p20V_25C reports of
``make timing`` and listed below. Each is one circuit, simulated beside the
others with its own supplies.

.. list-table::
   :header-rows: 1
   :widths: 18 12 60

   * - Circuit
     - Mode
     - Path
   * - static
     - static
     - the worst register-to-register setup path of block/sta.tcl
   * - evaluate
     - dynamic
     - the path of the greatest high-half need, from clk to its capture
       register, with the launch register and XNOR2 of its evaluation gate
   * - precharge
     - dynamic
     - the latest path into the DML output of the greatest low-half need
   * - launch_1, launch_2
     - dynamic
     - each of the two registers behind the evaluation gate of the greatest
       launch need, through its XNOR2
   * - hold_REGISTER
     - dynamic
     - the shortest hold path into each of the nine capture registers

A circuit holds every cell of its path, and every cell of the fan-in cone of
each clock pin back to the port clk. The port is driven by sg13g2_buf_4 from
an ideal edge, as the SDC's driving cell, and fast and rst_n are held at their
levels. Each net driven inside the circuit carries its resistors and
capacitances from the block's SPEF, with coupling capacitances grounded, and
a sink outside the circuit is its Liberty pin capacitance.

Each side input is first given the level that lets the path through, found
from its cell's Liberty function. Where a cell can pass the path both ways (an
XNOR2), the level that gives the edge of OpenSTA's path is taken. Pins on one
net take one level. A DML cell that the path enters by CLK (the hold circuits)
or that drives a side input takes the levels that make it evaluate with the
fewest input pins off their precharge level, because that state precharges
soonest. Each side input is then driven as the block drives
it in that mode, as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Side input fed by
     - Stimulus in the deck
   * - a constant port or a tie cell (sg13g2_tiehi, sg13g2_tielo)
     - a source at the port's level or the tie cell's (VDD or 0)
   * - an evaluation gate, where the level differs from the gate's output
       in precharge
     - the gate itself, with its data pin held at the level that gives the
       side level while the gate evaluates, and its CLK pin on its own leaf
       of the DML clock tree, which joins the circuit with its wires
   * - a DML cell, where the level differs from the cell's precharge level
     - the DML cell itself, evaluating, with its own side inputs driven by
       the rules of this table and its CLK pin on its own leaf, so that it
       releases the side input when its evaluation network is off
   * - a DML cell, into a kit gate of a hold circuit
     - a source at the side level, because a side input that precharges can
       only block the path, and a hold circuit looks for D's earliest move
   * - an evaluation gate or a DML cell whose precharge level is the side
       level, a register, or any other cell
     - a source at the side level
   * - any source, in static mode
     - a source at the side level

In the CI run of commit d135de7 the precharge circuit runs along OpenSTA's
latest path into u_oai21a_1_1/Y, which enters by A1, and drives the side
inputs that move as listed below. Every other side input of that circuit is a
constant: the tied A2 pins, and inputs whose side level is their precharge
level (B, C and D of u_nand4b_1_7, A, B and C of u_nor4a_1_1, B1 of
u_oai21b_1_0).

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - Side input
     - Level evaluating
     - Stimulus
   * - u_oai21a_1_1/B1
     - 1
     - its AND gate eval_a_1 on the Type A tree, data held at 1
   * - u_oai21a_1_0/B1
     - 1
     - its AND gate eval_a_0, data held at 1
   * - u_aoi21b_1_0/A1
     - 0
     - its OR gate eval_b_33 on the Type B tree, data held at 0
   * - u_oai21b_1_0/A1
     - 0
     - the own-address tree's u_nor4a_1_0, evaluating through its D from
       u_nand4b_1_3, which evaluates through its A from the OR gate
       eval_b_12, data held at 0

Buffers that the flow put between a source and the side input join the
circuit. The deck is refused when an input of any cell in a circuit is
neither wired nor driven by a source.

The launch register's D carries a vector. Every circuit first runs two clock
cycles of warm-up, in which the vector makes the same evaluating and holding
pair as the measured cycles, so that the registers and the path start from a
settled state. After the warm-up, in the evaluate circuit the gate holds its
DML input at the precharge level in cycle 2, lets it evaluate in cycle 3 and
holds it again in cycle 4, so that cycle 3 is a clean evaluate edge and cycle
4 a mismatch-then-match pair of the address bit (design review finding 1).
The static circuit launches one rising and one falling edge. It probes every
pin of its path, and the bench writes OpenSTA's arrival, the ngspice 50 %
crossing and their difference at each pin into
block/build/critical/stages_CORNER.json. The clocks run at each corner's
period at 50 % and at the static period that closes. The bench prints the figures below, each against OpenSTA on the same
path at the same corner, with times counted from the clk edge that starts the
phase.

.. list-table::
   :header-rows: 1
   :widths: 30 56 14

   * - Figure
     - Definition
     - Bound
   * - critical.static_ratio
     - ngspice arrival at D over OpenSTA's, on STA's edge
     - 0.9 to 1.1
   * - critical.evaluate_ratio
     - ngspice arrival at the capture register's D in cycle 3 over the
       evaluate phase's
     - 0.9 to 1.1
   * - critical.launch_ratio
     - the later ngspice arrival of the two launch circuits over the latest
       launched arrival of the precharge phase
     - 0.9 to 1.1
   * - critical.precharge_ratio
     - time to within 10 % of VDD of the precharge rail over the completion
       of the phase timing (section 4.2)
     - 0.9 to 1
   * - critical.precharge_bound_ratio
     - the same time over the static-edge bound
     - at most 1
   * - critical.hold_margin_ns
     - least over the capture registers of D's precharge move less the
       register's clock edge less OpenSTA's hold requirement (hold time and
       uncertainty less pessimism removal)
     - at least 0
   * - critical.hold_sta_lead_ns
     - least over the capture registers of the ngspice margin less
       OpenSTA's hold slack
     - at least 0
   * - critical.capture_errors
     - values captured wrongly at every capture edge of every circuit
     - 0

OpenSTA's hold slack must not exceed the simulated margin, because the hold
check of section 4.2 reads the later CLK arc. The lead is independent of the
requirement, so it tests the arrivals alone.

5. Rules for dynamic mode
=========================

The rules below hold for the block in dynamic mode, in addition to sections 2
and 4. Each comes from a case of the second design review of the plan.

(a) Hold on the shortest DML path into each capture register is timed by the
    precharge run of section 4.2 at both corners, with the register clock
    propagated and the SDC's uncertainty, and ``make timing`` fails on a
    negative slack that has no pending row. The hold circuits of section 4.5
    simulate it with the routed clock trees.

(b) Paths from the evaluation gates to the capture registers are ranked by
    evaluating edge and, separately, by precharge need, and the dynamic period
    is taken from those needs (section 4.2). Static delay is set by the
    minimum-width network and evaluation by the other one, so the two rankings
    differ from the static one. The worst path of each ranking is simulated
    by the decks of section 4.5.

(c) A structural check of the final netlist requires every non-constant DML
    input to come, without net inversion, from a DML cell of the opposite
    type or from the evaluation gate and clock that its own type needs. The
    static equivalence proof cannot see a wrong evaluation gate or two cells
    of one type in series, because both evaluation gates are transparent with
    fast = 0 and the models give Y = F whatever CLK does. The check follows
    a net back through the buffers that the flow inserts, and takes an AND
    (Type A) or OR (Type B) of any drive, with the DML clock on either input,
    as the evaluation gate.

6. Status
=========

Sections 1 to 4 and rules (a) to (c) of section 5 are built and run by ``make
test``, and the decks of section 4.5 by its sign-off run. In the CI run of
commit d135de7 the decks meet every bound but that of the launched data at
typ_1p20V_25C (0.8995 against 0.9), which stands on the sign-off pending list
as tumol:spec:critical_launch with its value.
