==========
CI Budget
==========

1. Stages
=========

CI runs ``.ci/run``, which installs the system packages and then calls
``make test``. ``make`` creates the virtual environment in build/venv from
requirements.txt before its first Python step. The following table gives the
time of each stage in the CI run of commit b069164 on 2026-12-22, from a fresh
clone with an empty HOME, held to two cores with ``taskset -c 0,1``. Times are
read from a time stamp on each output line.

=====================  ==========  ==========================================
stage                  time (s)    contents
=====================  ==========  ==========================================
set-up                 11          apt packages already present, venv, pip
unit tests             203         351 tests, with every cell drawn once
block netlist          1           netlist, equivalence proof, testbench
layout                 135         placement, routing, GDS and LEF, 8 cells
place and route        87          OpenROAD-flow-scripts, wakeup_match
routed checks          2           antenna check, proof of the routed netlist,
                                   static timing at both corners
extraction             6           ``signoff extract`` of 8 cells
characterisation       157         8 cells at 2 corners, two ngspice processes
second simulation      16          ``make recheck``, 280 items
sign-off               303         ``signoff run``, 235 of them for the
                                   seven planted faults
total                  922
=====================  ==========  ==========================================

The limit for the whole run is 60 minutes on two cores, and the plan keeps
45. Characterisation must stay within 4 minutes on two cores. It runs 80
ngspice processes at each corner, 56 of them one for each table and the rest
one probe, one CLK run and one leakage run for each cell. Each process is
single-threaded, and they are spread over the cores. The set-up time depends
on the network, because pip fetches klayout, z3-solver and pytest into a
fresh virtual environment on every CI run. The unit tests draw the whole
library once more in a temporary folder, for the pin, row, antenna and
characteriser tests.

The place-and-route flow of the block takes under 2 minutes on two cores, of
which the detailed router took 29 seconds in that run. In an earlier run, with the
clock defined at the port, the tree builder also buffered the DML clocks and
the logic that they gate, and the detailed router took 3 minutes and 50
seconds on four threads.

An eighth planted fault, in the netlist generator, came after this run. It
runs only the generator, so it adds a few seconds to sign-off.
