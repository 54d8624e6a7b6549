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
fresh clone of commit 6b01269 on 2026-12-23, with an empty HOME and held to
two cores with ``taskset -c 6,7``. Times are read from a time stamp on each
output line.

=====================  ==========  ==========================================
stage                  time (s)    contents
=====================  ==========  ==========================================
set-up                 10          apt packages already present, venv, pip
layout                 79          placement, routing, GDS and LEF, 8 cells
extraction             15          ``signoff extract`` of 8 cells and of the
                                   6 kit cells of the benches
characterisation       86          8 cells at 2 corners, two ngspice processes
block netlist          1           netlist of wakeup_match
place and route        71          OpenROAD-flow-scripts, wakeup_match
routed checks          1           antenna check, DML structure and proof of
                                   the routed netlist
unit tests             92          508 tests, with the drawn cells copied
block tests            1           equivalence proof, testbench, static
                                   timing at both corners
sign-off               407         ``signoff run``; its spec check, which
                                   runs the two benches at both corners beside
                                   logic and arcs, ended 237 s in, and the
                                   eight planted faults took 169 s after it
hand checks            14          ``make hand-checks``, 18 checks
total                  776
=====================  ==========  ==========================================

The benches add about 220 s to the sign-off of the run of commit 3431313
(184 s). Each of the four bench runs is one ngspice transient. The chain
bench is the longest, about 140 s a corner on one core, because its 25 ns
half period must cover the slow static edge of the whole chain at the slow
corner.

The limit for the whole run is 60 minutes on two cores, and the plan keeps
45. Characterisation must stay within 4 minutes on two cores. It runs 80
ngspice processes at each corner, 56 of them one for each table and the rest
one probe, one CLK run and one leakage run for each cell. Each process is
single-threaded, and they are spread over the cores. The set-up time depends
on the network, because pip fetches klayout, z3-solver and pytest into a
fresh virtual environment on every CI run. The unit tests copy the drawn
cells for the pin, row, antenna and characteriser tests when ``make -q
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
