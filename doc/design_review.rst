==========================
TUMOL Design Review Status
==========================

1. Library state
================

The library holds the eight order-1 cells tumol_aoi21a_1, tumol_aoi21b_1,
tumol_oai21a_1, tumol_oai21b_1, tumol_nand4a_1, tumol_nand4b_1, tumol_nor4a_1
and tumol_nor4b_1. Their schematics use the sizes of TUMOL Architecture,
section 1.3, and their layout and LEF are drawn by the tumol generator.
The characteriser writes their Liberty files at typ_1p20V_25C and
slow_1p08V_125C, and the Verilog models are generated from the typical one.
``signoff run signoff/tumol.toml`` passes drc, lvs, lef, abutment, original,
pex, liberty, logic, arcs and rebuilt on all eight cells. Its faults check
catches the four planted layout faults by lvs and a planted characteriser
fault (each table measured in its fastest side state) by arcs. Two planted
bench faults, an inverse versus_kit ratio and the chain's static energy
counted per cycle, are caught by the benches' own tests. The unit tests are in
tests/.
The block wakeup_match of TUMOL Architecture, section 6, is generated from the
order-1 cells, proved equal to its RTL in static mode, placed and routed, and
passes ``signoff`` routed (DRC and LVS of the block). Its static-mode timing
at both corners is in the datasheet, section 7. The two proof benches of
TUMOL Architecture, sections 5.1 and 5.2, run in ``signoff run`` at both
corners, and ``make hand-checks`` compares each kind of their figures with a
hand sum or a second simulation (datasheet, section 8).

Its dynamic-mode timing at both corners, with precharge arcs of the project's
own, is in the datasheet, section 7.3. The work still open is held in
issue-sized steps. The post-route critical-path decks of the block run in
``signoff run`` as the bench ``critical``, and the same RTL built from kit
cells only stands beside the block (datasheet, sections 7.4 and 7.5). The fast
corner, Monte Carlo hold analysis, the footed variants, the second drive
and the cells AOI22, OAI22, NAND8 and NOR6 are later steps of the plan. The
specification row static_energy_wins is met at the slow corner only and
stands on the pending list. ``make study`` has chosen the evaluation width of
the _1 drive that the next step applies (datasheet, section 9).

2. Findings of the design review
================================

The nine findings of TUMOL Design Review, section 2, are listed below with the
run or test that covers each today and, for what is not built, the step that
will cover it. Pending rows are those of the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 9 24 34

   * - No.
     - Finding
     - Severity
     - Fix in TUMOL Architecture
     - Covered today
     - Not built yet, and the step that covers it
   * - 1
     - Launch registers fired on the edge that starts evaluation. After a
       mismatch-then-match on bit 0 the match settles no faster than in
       static mode, so a capture at the dynamic period takes the wrong grant.
     - high
     - Sections 6.2 and 6.4
     - In structure only. block/generate.py puts launch and capture
       registers on the falling edge of clk and an evaluation gate in front
       of every DML input fed by a register or kit gate, and refuses a
       netlist without them (tests/test_block.py). ``make timing`` times
       both phases of dynamic mode. The bench ``critical`` in ``signoff run``
       simulates the worst evaluate path of the routed block at both corners
       with a clean evaluate edge and a mismatch-then-match pair of its
       address bit (doc/block.rst, section 4.5). In the CI run of commit
       0a82864 every capture register of dynamic mode took the right value,
       and in the matching cycle the path's first DML node moved 0.6 % of VDD.
     - Nothing.
   * - 2
     - CLK to Y arcs cannot be measured inside the legal space. No legal
       move of CLK alone changes Y, and outside that space the evaluation
       network holds Y (tumol_nor4a_1 stays at 37 to 57 mV with A high and
       CLK falling).
     - high
     - Sections 1.2 and 4
     - ``signoff`` liberty, logic and arcs. The first characterised cell,
       tumol_nor4a_1, was signed off alone with
       ``signoff run --only liberty,logic,arcs`` on a scratch copy of the
       project on 2026-12-22, with its function F, its legal and precharge
       keys and CLK without an arc. All three checks passed, and the other
       seven cells were characterised after it. In the run of all eight cells
       (see the closing of issue 3) the three checks pass at both corners.
       The configuration sets no precharge key (finding 10), so arcs
       simulates both edges of every data input and the energy of Y.
     - Nothing for the DML form. The precharge timing is a bench figure of
       the chain step (plan:bench:chain20).
   * - 3
     - Stages of the 20-stage chain do not precharge together. Each stage
       fights its predecessor until that one has precharged, so precharge
       takes longer than evaluation and draws most of the cycle's charge.
     - high
     - Sections 5.2, 5.3 and 6.2, footed variants in section 10
     - The chain bench ``chain20`` in ``signoff run`` at both corners. In
       the CI run of commit 6b01269 on 2026-12-23 precharge took 1.21 ns (typ)
       and 2.08 ns (slow) against 0.81 and 1.30 ns for evaluation, and
       ``contention_share`` was 0.92 at both corners. ``make hand-checks``
       compares the precharge time with a ripple sum from each cell's
       precharge current and the contention energy with that current times
       each level's measured waiting time (datasheet, section 8.3).
     - The block's worst precharge node completes 4.3 % (typ) and 5.2 %
       (slow) later in the bench ``critical`` than the precharge arcs give
       (tumol:spec:critical_precharge, datasheet, section 7.4). Footed
       variants belong to a later release (plan:cells:footed_variants).
   * - 4
     - The energy comparison left out the loads' supply. The slow edge of a
       minimum-width network makes the three sg13g2_inv_1 loads conduct, so
       tumol_nor4a_1 against sg13g2_nor4_1 moves from 0.78 to 1.13.
     - medium
     - Section 5.1
     - The bench ``versus_kit`` in ``signoff run`` at both corners, with
       driver, cell and loads on supplies of their own and the load share
       printed beside each ratio. In the CI run of commit 6b01269
       on 2026-12-23 tumol_nor4a_1 spent 1.18 times the energy of
       sg13g2_nor4_1 at typ, with a load share of 0.44 against 0.22, and
       every miss at both corners spent most over its kit cell in the load.
     - The row static_energy_wins (4 wins at typ, 5 at slow, at least 5
       needed) stays on the pending list with its misses.
   * - 5
     - The platform's tracks put Metal2 at 0.42 um while pins sit on the
       0.48 um site grid, so a pin's Metal2 crossing lands on a track for
       only one placement in seven.
     - medium
     - Section 6.3
     - Done. The generator gives every input pin and Y Metal1 that holds a
       Via1 landing on a Metal2 track at a site centre of the 0.48 um grid.
       The block flow (block/config.mk) supplies MAKE_TRACKS at 0.48 um in x
       and 0.42 um in y on Metal1 to Metal5, x offset 0. The block, with
       every order-1 cell, routed with no violation left by the detailed
       router and passed ``signoff`` routed (DRC and LVS) in the CI run of
       commit b069164 on 2026-12-22.
     - ``signoff`` routed on every CI run.
   * - 6
     - A fault patch on the schematic redraws a matching layout, so LVS
       passes and the characteriser then stops, which counts as no catch.
       "lvs (or logic)" is not one check.
     - medium
     - Section 7
     - ``signoff`` faults. The two faults of TUMOL Architecture, section 7,
       are planted once in a cell of each type, as four [[fault]] entries
       with a patch each: the A1 and B1 swap (tumol/build.py) on
       tumol_aoi21a_1 and tumol_aoi21b_1, and the cut precharge drain
       (tumol/route.py) on tumol_nand4a_1 and tumol_nor4b_1. Each build is
       ``make layout`` on its one cell, which redraws GDS and LEF and nothing
       else, and each names lvs on that cell. All four were caught by lvs in
       ``signoff run`` on 2026-12-22.
     - Nothing for the finding. ``make layout`` stays layout-only, and
       characterisation is the separate target ``make lib``.
   * - 7
     - The CI split did not close. Single-arc ngspice runs and 30 chain runs
       came to about 55 of the 60 minutes.
     - medium
     - Sections 4, 5.2 and 8
     - In part. The characteriser runs one ngspice process for each side
       state of each table, and each table point takes the slowest state.
       One state picked at one grid point had left a B1 transition of
       tumol_oai21a_1 5.5 % fast at 1 fF, which ``make side-states`` found.
       In the CI run of commit 5d223b7 (fresh clone, two cores) the
       characteriser took 190 s for eight cells at two corners and the whole
       of ``make test`` 2,472 s. The CI budget records each stage. Only the
       reference's chain runs in CI, one transient for each corner.
     - The AOI21 and OAI21 chains of ``make study`` (plan:study:chains).
       Each later step adds its own measured stage to the CI budget.
   * - 8
     - Only six Metal1 track centres between the rails are legal next to
       0.44 um rails (0.52 to 3.26 um), not eight.
     - low
     - Section 3.3
     - The router keeps signal Metal1 between limits taken from the rail
       width and the rule M1.e (0.44 um from each rail centre), and
       ``signoff`` drc and abutment pass on all eight cells.
     - Nothing.
   * - 9
     - The kit chain's loads are larger than the DML chain's (3 x 3.6 fF
       against 3 x 2.1 fF at tt).
     - low
     - None needed. Sections 5.1 and 5.2 state how each bench loads its
       cells.
     - ``versus_kit`` loads both cells with the same three sg13g2_inv_1,
       and ``chain20`` loads each family with its own cells, both in
       ``signoff run`` at both corners. In the CI run of commit 6b01269
       on 2026-12-23 the switched capacitance of the extracted netlists was
       309 fF for the DML chain and 481 fF for the kit chain at typ.
     - Nothing.

3. Later findings
=================

Findings 10 to 20 of TUMOL Design Review, section 3, came from measurement
after the order-1 cells were characterised, and findings 21, 23 and 27 of its
section 4 from runs on the routed block's critical paths. They are listed
below in the same form. The other findings of section 4 are open work of later
steps.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 9 24 34

   * - No.
     - Finding
     - Severity
     - Fix in TUMOL Architecture
     - Covered today
     - Not built yet, and the step that covers it
   * - 10
     - The precharge key declared the data inputs monotonic while a cell
       evaluates, which holds in dynamic mode only. With it ``signoff``
       left out the precharge-direction edge and the energy of Y of every
       cell in the static-mode Liberty.
     - high
     - Section 1.2
     - ``signoff`` arcs. signoff/tumol.toml sets no precharge key, and
       tests/test_signoff_config.py holds it so. In the run of ``make test``
       on a fresh clone of commit 3431313 on 2026-12-23, arcs simulated
       408 items on the committed lib/, all within its bars, and logic
       passed 33 of 33 items with no note of a sample. The planted
       characteriser fault is caught by arcs, now on the B1 rise of
       tumol_aoi21a_1, an edge that the precharge key had left out.
     - Nothing.
   * - 11
     - The precharge phase was timed with the static slow edges as its
       bound, which gave a low half 3.4 times the high half, and one
       sg13g2_nor2_1 drove the 60 pins of the Type B clock.
     - high
     - Section 6.4
     - ``make timing`` times both phases of dynamic mode at both corners
       with the project's precharge arcs (``make precharge``), and prints
       the static-edge bound beside each precharge figure. Both DML clocks
       run through buffer trees of at most five pins a buffer, and every CLK
       slew is held within the arcs' CLK tables. ``make precharge-checks``
       compares one arc of each cell and corner with a kit-driven stage.
     - Nothing. The bench ``critical`` simulates the worst path of each
       phase at both corners. Its misses stand on the pending list.
   * - 12
     - Faster DML clocks break hold at the capture registers, whose clock
       arrives 0.43 ns after clk falls (typ).
     - high
     - Section 6.4
     - The precharge run of ``make timing`` checks hold at every capture
       register, and launched data against the closing edge of every
       evaluation gate. With the buffer trees alone, on commit 770f734
       outside CI, it found -0.106 ns (typ) at grant_reg_5. Delay cells in front of five capture registers mend
       it (doc/block.rst, section 4.3).
     - Nothing. The hold circuits of the bench ``critical`` simulate the
       shortest path into each of the nine capture registers at both
       corners, with the routed clock trees. In the CI run of commit
       0a82864 the least margin was 0.094 ns (typ) and 0.211 ns (slow), and
       OpenSTA's slack stayed below the simulated margin on every register.
   * - 13
     - Precharge arcs from the data pins alone miss CLK, because in some
       cells the precharge device wins the contention (tumol_nor4b_1 sits
       at 0.23 V with every input evaluating).
     - high
     - Sections 1.2 and 6.4
     - ``make precharge`` characterises two CLK arcs of each cell, indexed
       by CLK slew, and reports each cell's contention level. The data arcs
       of tumol_nor4b_1 have no 50 % crossing and are left out, and its CLK
       arc is the one that ``make precharge-checks`` simulates.
     - Nothing.
   * - 14
     - OpenSTA's default activities count the constant DML clocks of static
       mode as toggling and see no contention, so block power from them
       would compare an artefact with the kit-only block.
     - high
     - Section 6.4
     - ``make power`` computes block power per mode from the testbench's
       activity on the routed netlists of the DML block and of the kit-only
       block, with the DML clocks constant in static mode, two toggles a
       cycle for each evaluated DML output and each cell's contention in
       dynamic mode (datasheet, section 7.5). In the CI run of commit
       0a82864 the DML block drew 0.429 mW in static mode and 0.557 mW in
       dynamic mode against the kit block's 0.474 mW at typ, and
       ``make hand-checks`` held the contention to the precharge deck's
       supply charge.
     - Nothing. The dynamic-mode miss stands on the pending list
       (wakeup_match:versus_kit_power_dynamic).
   * - 15
     - The precharge phase was to be timed at 50 % crossings while
       evaluation needs completed nodes.
     - medium
     - Section 6.4
     - ``make timing`` counts each DML output's completion, within 10 % of
       VDD of its rail, from each arc's measured completion time rather
       than from its slew.
     - Nothing. The bench ``critical`` measures precharge to the same
       level.
   * - 16
     - The evaluation network at the kit's _1 widths loads every
       minimum-width stack with wide gates, which slows the static edge and
       lengthens the precharge ripple.
     - high
     - Sections 1.3 and 5.4
     - ``make study`` draws and extracts every cell at seven widths of its
       evaluation network and runs the bench versus_kit, the contention
       levels, three 20-stage chains and one stage into the block's loads at
       both corners (datasheet, section 9). In the run of ``make study`` at
       commit 7fd6bf3 the NOR4/NAND4 chain at typ went from 5.61 to 3.36 ns
       static delay and from 1.24 to 0.22 ns precharge between the kit
       widths and 0.15 um, and its evaluation from 0.81 to 1.60 ns.
     - The chosen widths are applied to the library and the block in the
       next issue (plan:cells:drive_2, tumol:spec:static_energy_wins).
   * - 17
     - Narrowing every evaluation device slows the block, though it speeds
       the chain.
     - high
     - Sections 1.3, 5.4 and 6.2
     - The study estimates the routed block's dynamic period at both
       corners for every pair of widths and load limit, and takes the worst
       corner's ratio to today's period as its one objective. In the run of
       ``make study`` at commit 7fd6bf3 every pair with all instances at _1
       was slower than today's block (objective 1.017 to 2.080), and the
       chosen pair gave 0.9957.
     - Two drives in the library and the generator's choice of drive by
       load, in the next issue. The estimate is checked against a re-timed
       block only once that block exists.
   * - 18
     - A later precharge edge on the DML clocks cannot take the hold
       delays' place, because the evaluation gates share those clock nets.
     - high
     - Section 6.4
     - ``make timing`` checks hold at every capture register and the
       gates' closing margin at both corners (datasheet, section 7.3).
     - Nothing.
   * - 19
     - Once the precharge device wins, the precharge tables give optimistic
       hold and undefined slews.
     - high
     - Sections 5.4 and 6.4
     - The study rejects every width at which an evaluating state of any
       cell holds Y from 35 % to 65 % of VDD at either corner. In the run of
       ``make study`` at commit 7fd6bf3 every PMOS width below 1.12 um was rejected this way, so the Type B
       cells keep one drive.
     - The precharge arcs carry one set of tables, which setup and hold
       both read. Separate minimum tables for hold are not characterised
       yet (plan:views:precharge_min_tables).
   * - 20
     - precharge_ns read only the chain's last stage, while inner stages can
       finish later.
     - low
     - Sections 5.2 and 5.4
     - ``chain20`` and the study's chains report the latest stage over the
       chain, and the bench prints which stage it is. In the run of ``make study`` at
       commit 7fd6bf3 stage 19 was the latest of the NOR4/NAND4 chain at the kit widths (1.243 ns
       against 1.212 ns for stage 20 at typ).
     - Nothing.
   * - 21
     - The tables were right at their points and wrong where the block uses
       them. A1 tied to A2 on the priority cells switched both inputs
       together, and interpolation in the first load interval of 1 to
       23.4 fF read low, so grant_reg_4 captured a wrong value at slow.
     - high
     - Sections 4 and 6.2
     - ``block/generate.py --check`` refuses two inputs of a DML instance on
       one net and a tie cell at a controlling level, on the generated and
       the routed netlist (tests/test_block.py, fault block_tied_inputs).
       The load grid takes 2.2, 4.8 and 10.6 fF by the rule of the
       characterisation tables, section 1, which tumol/characterise/grid.py
       checks (tests/test_grid.py, fault grid_drops_a_point), and the
       Liberty passes liberty, logic and arcs at both corners. In the CI run
       of commit d135de7 critical_static is 0.976 (typ) and 0.990 (slow)
       and critical_capture 0 at both corners, and the stage table of the
       static path at slow (datasheet, section 7.4) ends 0.062 ns before
       OpenSTA's arrival.
     - Nothing.
   * - 23
     - The precharge deck held side inputs at their evaluating level all
       cycle, a stimulus that the block never applies.
     - high
     - Section 6.4
     - block/critical.py puts the evaluation gate or DML cell that drives a
       side input in the circuit, on its own clock leaf, and runs a warm-up
       cycle first (tests/test_block_critical.py, fault
       critical_gate_sides_held). doc/block.rst, section 4.5, lists the
       stimulus of each kind of side input and those of the precharge
       circuit. In the CI run of commit d135de7 the worst precharge node
       completes in 0.694 ns (typ) and 1.151 ns (slow).
     - Nothing.
   * - 27
     - Precharge completion was taken at the latest input, and
       critical_precharge had no lower bound.
     - high
     - Section 6.4
     - block/phases.py takes completion as the latest, over the evaluation
       network's paths read from the schematic, of the earliest release in
       each (tests/test_block_phases.py, fault phases_latest_input), and
       block power times contention by the same rule. critical_precharge is
       bounded to 0.9 to 1. In the CI run of commit d135de7 the worst node,
       u_oai21a_1_1/Y, completes at 0.751 ns (typ) and 1.227 ns (slow) by
       its B1 in the phase timing, against 1.072 and 1.808 ns by the
       latest input before, and critical_precharge is 0.925 and 0.938.
     - Nothing.

4. Cases of the second review
=============================

Issue 6 (Cases from a second review of the plan) holds three cases that were
found by reading the plan, without simulation. All three concern the block.
Each rule is a requirement in TUMOL wakeup_match Block, section 5. Cases 1
and 2 need dynamic-mode runs and stand on the sign-off pending list. Case 3 is
a structural check that runs on the routed netlist. The cases are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 8 14 28

   * - Case
     - Where in TUMOL Architecture
     - Case in brief
     - Status
     - Rule in TUMOL wakeup_match Block
     - Pending row
   * - 1
     - Section 6.4, with 1.2 and 4
     - The capture registers sample on the falling edge that also starts
       precharge. On the shortest path (req[6] through one evaluation gate and
       one DML cell to grant[7]) a register clocked late by more than that
       path's delay captures the precharged value, at any period. Hold is
       simulated only on the five longest static paths, and Liberty cannot
       show the race because CLK has no arc to Y.
     - built: hold at every capture register in the precharge run of
       ``make timing``, and the hold circuits of the bench ``critical``
     - Section 5, rule (a)
     - none
   * - 2
     - Section 6.4, with 1.3
     - Static delay is set by the minimum-width network and evaluation by the
       other one. NOR4A and NAND4B paths therefore lead the static ranking
       while NAND4A and NOR4B paths evaluate slowest, and a period taken
       from the five static paths can be too short for them.
     - built: the phase needs of ``make timing``, and the evaluate and
       precharge circuits of the bench ``critical``
     - Section 5, rule (b)
     - none
   * - 3
     - Section 6.2, with 1.2
     - A wrong evaluation gate (an AND with the Type A clock in front of a
       NAND4B input) or two cells of one type in series pass the static
       equivalence proof and a dynamic-mode logic simulation, because both
       gates are transparent with fast = 0 and the models give Y = F
       whatever CLK does. In silicon the next stage is not precharged and
       the wake-up is missed.
     - built: ``block/generate.py --check`` on the routed netlist in
       ``make block``, with unit tests in tests/test_block.py and the fault
       block_valid_through_type_a_gate
     - Section 5, rule (c)
     - none

5. Survivors of a random draw
=============================

Twenty random single-token changes of tumol/ (seed 20261222) were run through
``make layout``, the unit tests and the drawn checks of ``signoff``, and nine
of them went unnoticed. Each of the nine was applied again to a scratch clone
of commit f17be61, never to the product, and run through ``make layout``,
``make unit`` and ``signoff run signoff/tumol.toml --only drawn,rebuilt`` on
2026-12-22. The results are listed below. Changes 3, 4, 5, 7 and 9 leave all
eight GDS files byte-equal, so only a unit test can see them.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Change
     - Caught by
   * - 1
     - tumol/tech.py: ``EDGE_ACTIV = 105`` to ``115``
     - ``signoff`` rebuilt on all eight LEF files, lef on six cells and
       abutment. tumol_nand4a_1 and tumol_nor4b_1 grow by one site and the
       shapes of the others move, so the committed LEF no longer fits the
       GDS.
   * - 2
     - tumol/draw.py: the VDD pin box ``rail_top + tech.RAIL_HALF`` to
       ``rail_top - tech.RAIL_HALF``
     - tests/test_pins.py on all eight cells (the VDD pin shape has no area).
   * - 3
     - tumol/geometry.py: ``tech.EDGE_METAL1 + tech.STRAP_WIDTH // 2`` to
       ``-`` in the left need of a contacted island end
     - tests/test_geometry.py, ``test_left_end_strap_governs``.
   * - 4
     - tumol/geometry.py: the middle ``+`` of
       ``+ R["Cnt.a"] // 2 + _offset(region, "right") + tech.GATE_HALF)`` to
       ``-``
     - tests/test_geometry.py, ``test_left_end_strap_governs``.
   * - 5
     - tumol/geometry.py: the same line with ``R["Cnt.a"] // 2`` to ``// 3``
     - tests/test_geometry.py, ``test_left_end_strap_governs``.
   * - 6
     - tumol/place.py: ``(index, slot.left != slot.device.source)`` to ``==``
     - ``signoff`` rebuilt and lef on tumol_aoi21b_1, whose second placement
       is then tried in place of the first.
   * - 7
     - tumol/netlist.py: ``len(words) < 3`` to ``< 4`` on the .subckt line
     - tests/test_netlist.py, ``test_one_port_read_and_refused``.
   * - 8
     - tumol/route.py: ``-4 * half_w`` to ``-5 * half_w`` in the gate pad cost
     - ``signoff`` rebuilt on all eight LEF files and lef on six cells.
   * - 9
     - tumol/tech.py: ``NWELL_BOTTOM = 1750`` to ``1740``
     - tests/test_rows.py on all eight cells (NWell no longer lines up with
       the kit cell compared).

In changes 3, 4 and 5 the clearance of the first Metal1 strap from the cell's
left side is always smaller than that of the Activ end, by 85 nm with the
present rules, so the altered term never sets a gate position. The test
relaxes the Activ edge distance to zero, so that the strap term governs, and
requires the strap to end exactly 0.09 um from the side.

A second draw of twenty changes of tumol/ and block/ (seed 20261223) was run
through ``make layout lib verilog netlist``, ``make equiv bench-block`` for
changes of block/, the unit tests and the drawn and model checks of
``signoff``. Seventeen were caught and the three below went unnoticed. Each
was applied again to a scratch clone of commit a33fb31, never to the
product, with the results listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Change
     - Caught by
   * - 10
     - tumol/tech.py: ``"Metal1.pin": (8, 2)`` to ``(9, 2)``
     - tests/test_tech.py, which holds every layer of tumol/tech.py by name
       to the kit's KLayout layer table (sg13g2.lyp). The layer keys are now
       the kit's names, so the outline is ``prBoundary.boundary``.
   * - 11
     - tumol/draw.py: the gate stripe drawn with zero width
     - Nothing, because the line was dead code. The router's line for each
       gate already covers the stripe, and all eight GDS files were
       byte-equal with the stripe, without it and at zero width. The line
       was removed. tests/test_route.py now holds the router's lines to
       cover every gate over its devices, and fails when they are drawn
       with zero width.
   * - 12
     - tumol/route.py: ``model_completion=True`` to ``False`` where a
       shape's presence is read
     - Nothing, because the change is equivalent. Every presence variable
       is in the solver's model on all eight cells, and a Bool left out of
       the model reads false with or without completion, so the GDS files
       were byte-equal. The model is now read through ``route.value`` and
       ``route.holds``, whose tests on a model that leaves variables out
       fail when completion is switched off.
