==========
CI Budget
==========

1. Stages
=========

CI runs ``.ci/run``, which installs the system and Python packages and then
calls ``make test``. The following table gives the time of each stage in a
run of commit 14ca2e5 on 2026-12-22, from a fresh clone with an empty HOME,
held to two cores with ``taskset -c 0,1``. Times are read from the start of
each stage's first output line.

=====================  ==========  ==========================================
stage                  time (s)    contents
=====================  ==========  ==========================================
set-up                 9           apt packages already present, venv, pip
unit tests             44          99 tests of the generator
layout                 76          placement, routing, GDS and LEF, 8 cells
sign-off               46          ``signoff run`` with both planted faults
total                  175
=====================  ==========  ==========================================

The limit for the whole run is 60 minutes on two cores. The set-up time
depends on the network, because pip fetches klayout, z3-solver and pytest
into a fresh virtual environment on every run.
