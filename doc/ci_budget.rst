==========
CI Budget
==========

1. Stages
=========

CI runs ``.ci/run``, which installs the system packages and then calls
``make test``. ``make test`` first builds what ``make`` builds, each view only
where it is missing or older than its sources, and then tests. In CI every
view is missing, so the whole library and the block are built once. The
following table gives the time of each stage in the run of ``.ci/run`` on a
fresh clone of commit 8c124e9 on 2026-12-23, with an empty HOME and held to
two cores with ``taskset -c 6,7``. Times are read from a time stamp on each
output line.

=====================  ==========  ==========================================
stage                  time (s)    contents
=====================  ==========  ==========================================
set-up                 10          apt packages already present, venv, pip
layout                 80          placement, routing, GDS and LEF, 8 cells
extraction             18          ``signoff extract`` of 8 cells and of the
                                   6 kit cells of the benches
characterisation       94          8 cells at 2 corners, two ngspice processes
precharge arcs         42          8 cells, 22 s at typ and 20 s at slow
block netlist          1           netlist of wakeup_match
place and route        72          OpenROAD-flow-scripts, wakeup_match
routed checks          1           antenna check, DML structure and proof of
                                   the routed netlist
unit tests             114         664 tests, with the drawn cells copied
block tests            5           equivalence proof, testbench, and the
                                   static and dynamic-mode timing at both
                                   corners (six OpenSTA runs)
precharge checks       11          ``make precharge-checks``, 16 stages
sign-off               512         ``signoff run``; its spec check, which
                                   runs the two benches at both corners beside
                                   logic and arcs, ended 272 s in, and the 12
                                   planted faults took 239 s after it
hand checks            14          ``make hand-checks``, 18 checks
total                  974
=====================  ==========  ==========================================

The run of ``.ci/run`` on a fresh clone of commit 0a82864 on 2026-12-23, held
to two cores in the same way, took 1,248 s for ``make test`` and 20.8 minutes
in all. It adds the kit-only block (``make kit-block``, flow and two OpenSTA
runs), block power (``make power``), the critical-path decks, which the spec
check runs as the bench ``critical`` at both corners, and a thirteenth planted
fault, which times the block again and runs that bench once more. The spec
check ended 335 s into the sign-off run and the faults check 463 s in.

The run of ``.ci/run`` on a fresh clone of commit 7fd6bf3 on 2026-12-23 was
held to two cores while ``make study`` ran on the other six. It took 2,978 s
for ``make test`` and 49.6 minutes in all. It adds the sizing study's unit
tests (1,161 tests took 558 s, of which one ngspice run of the NOR4/NAND4
chain took about 230 s) and two planted faults. The spec check ended 728 s
into the sign-off run and the faults check 874 s in, about twice the times of
the run of commit 0a82864, which had the machine to itself.

The run of ``.ci/run`` on a fresh clone of commit d135de7 on 2026-12-24,
held to two cores with ``taskset -c 6,7`` and an empty HOME while the other
six cores were mostly idle, took 2,051 s for ``make test`` and 34.2 minutes in
all. It adds the ten tie cells of the block, the three load points of the
grid rule, the network paths of the phase timing, the side-input drivers and
warm-up cycle of the critical decks (303 cells in 14 circuits, against 211)
and four planted faults (block_tied_inputs, grid_drops_a_point,
phases_latest_input and critical_gate_sides_held). The 1,345 unit tests took
237 s, the spec check 536 s and the faults check 886 s. The grid rule's points
make ``make lib`` and ``make precharge`` 74 s longer on two cores (below). The
commands of the four new faults take 0.6 s (``make netlist``), 0.5 s, 5.9 s
and 1.8 s (their test files) on two cores, besides the copy of the project that
the faults check makes for each. Those parts, timed apart, add about 1.5
minutes. The longer critical decks, with 2 more clock cycles and 92 more
cells, and the copies of the project for the four new faults were not timed
apart, and the runs of commits 7fd6bf3 and 2896efb shared the machine with
``make study``, so they give no fair baseline for the whole run.

The run of ``.ci/run`` on a fresh clone of commit 3c3d2bc, which adds the
drivers of side inputs to the hand check of the precharge deck, was held to
the same two cores and took 2,957 s for ``make test``. For its first 33
minutes a second sign-off run, left over from a stopped run of an earlier
commit, shared those cores, so that time is no measure of the change. The
1,349 unit tests took 270 s and the faults check 901 s.

The run of ``.ci/run`` on a fresh clone of commit 5d223b7 on 2026-12-24, held
to the same two cores with an empty HOME while the other six were idle, took
2,472 s for ``make test`` and 41.2 minutes in all. It measures every side
state of each table at every point, so the static characterisation runs 72
table processes a corner in place of 56 and took 190 s. ``make side-states``
adds 33 s. The 1,382 unit tests took 315 s, the spec check 617 s and the
faults check 949 s, against 237 s, 536 s and 886 s in the run of commit
d135de7. The faults check runs the longer characterisation once more for the
fault characterise_fastest_side_state. The unit tests and the spec check
gained no simulation in this change, and the rest of the 421 s between the
two runs was not measured apart.

The run of commit 0edead3 earlier on the same day, with a delay cell at the
root of the DML clock trees in place of the hold delays, took 851 s in all.

The benches add about 220 s to the sign-off of the run of commit 3431313
(184 s). Each of the four bench runs is one ngspice transient. The chain
bench is the longest, about 140 s a corner on one core, because its 25 ns
half period must cover the slow static edge of the whole chain at the slow
corner.

The precharge arcs run 60 ngspice processes at each corner: one DC run of
the contention levels and one probe for each cell, and one for each of the 44
tables of delay, transition and completion (28 data arcs on six slews by
eight loads, and 16 CLK arcs on four slews by eight loads), 1,856 transients
in all. The grids are the first corner of the static tables. The data slews stop
at 1.263 ns, the largest that a precharging input reaches in the block (from
the contended CLK edge of tumol_nor4b_1), the CLK slews at 0.3294 ns, which
caps every CLK slew of the block, and the loads at 0.108 pF. Their Liberty
holds 64 tables a corner, because the four data arcs of tumol_nor4b_1 have no
crossing and each CLK pin gets one table pair. Against the 7 by 10 grids of
the static view the precharge arcs take about half the characterisation's
time.

The three loads that the grid rule adds (characterisation tables, section 1)
lengthen every table of the static view from 49 to 70 points and every table
of the precharge arcs from 30 or 20 to 48 or 32 points. On the shared build
machine with ``JOBS=2``, outside CI, ``make lib`` took 83 s before the change
and 126 s after it, and ``make precharge`` 36 s and 66 s, so the change adds
73 s, about 1.2 minutes on two cores.

The limit for the whole run is 60 minutes on two cores, and the plan keeps 45.
Characterisation must stay within 4 minutes on two cores. It runs 96 ngspice
processes at each corner, 72 of them one for each side state of each table and
the rest one probe, one CLK run and one leakage run for each cell. Each
process is single-threaded, and they are spread over the cores. The set-up
time depends on the network, because pip fetches klayout, z3-solver and pytest
into a fresh virtual environment on every CI run. The unit tests copy the
drawn cells for the pin, row, antenna and characteriser tests when ``make -q
layout`` finds them current, as it does in CI, and draw them in a temporary
folder otherwise.

With every view current, ``make test`` only tests. In the run of commit
3431313, before the benches, ``make`` took 228 s on a fresh clone held to two
cores and ``make test`` after it 248 s, of which 58 s were unit tests and the
rest the block tests and sign-off.

The place-and-route flow of the block takes under 2 minutes on two cores. In
an earlier run, with the clock defined at the port, the tree builder also
buffered the DML clocks and the logic that they gate, and the detailed router
took 3 minutes and 50 seconds on four threads.
