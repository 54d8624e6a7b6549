==========
CI Budget
==========

1. Stages
=========

CI runs ``.ci/run``, which installs the system packages and then calls
``make test``. ``make`` creates the virtual environment in build/venv from
requirements.txt before its first Python step. The following table gives the
time of each stage in a run of commit 54a37d2 on 2026-12-22, from a fresh
clone with an empty HOME, held to two cores with ``taskset -c 0,1``. Times are
read from a time stamp on each output line.

=====================  ==========  ==========================================
stage                  time (s)    contents
=====================  ==========  ==========================================
set-up                 15          apt packages already present, venv, pip
unit tests             183         153 tests, with every cell drawn once
layout                 98          placement, routing, GDS and LEF, 8 cells
sign-off               72          ``signoff run`` with four planted faults
total                  368
=====================  ==========  ==========================================

The limit for the whole run is 60 minutes on two cores. The set-up time
depends on the network, because pip fetches klayout, z3-solver and pytest
into a fresh virtual environment on every CI run. The unit tests draw the
whole library once more in a temporary folder, for the pin, row and antenna
tests.
