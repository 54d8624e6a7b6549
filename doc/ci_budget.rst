==========
CI Budget
==========

1. Stages
=========

CI runs ``.ci/run``, which installs the system packages and then calls
``make test``. ``make`` creates the virtual environment in build/venv from
requirements.txt before its first Python step. The following table gives the
time of each stage in a run of commit 081ac8c on 2026-12-22, from a fresh
clone with an empty HOME, held to two cores with ``taskset -c 0,1``. Times are
read from a time stamp on each output line.

=====================  ==========  ==========================================
stage                  time (s)    contents
=====================  ==========  ==========================================
set-up                 11          apt packages already present, venv, pip
unit tests             164         294 tests, with every cell drawn once
layout                 113         placement, routing, GDS and LEF, 8 cells
extraction             6           ``signoff extract`` of 8 cells
characterisation       119         8 cells at 2 corners, two ngspice processes
second simulation      14          ``make recheck``, 280 items
sign-off               90          ``signoff run`` with four planted faults
total                  517
=====================  ==========  ==========================================

The limit for the whole run is 60 minutes on two cores, and the plan keeps
45. Characterisation must stay within 4 minutes on two cores. It runs 80
ngspice processes at each corner, 56 of them one for each table and the rest
one probe, one CLK run and one leakage run for each cell. Each process is
single-threaded, and they are spread over the cores. The set-up time depends on the network, because pip fetches
klayout, z3-solver and pytest into a fresh virtual environment on every CI
run. The unit tests draw the whole library once more in a temporary folder,
for the pin, row, antenna and characteriser tests.

A fifth planted fault, in the characteriser, came after this run. Its build
characterises the whole library again in the copy that ``signoff`` makes, so
it adds about two minutes to sign-off on two cores.
