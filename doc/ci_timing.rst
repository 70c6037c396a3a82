CI timing
=========

CI runs `.ci/run` on a clean clone: it makes the venv, installs the package, then calls `make test`, which runs the unit tests, builds the views, checks the guard-ring rule and runs `signoff run signoff/ifamp.toml` whole. Every step prints its time and the script prints `nproc` first.

Measured runs
-------------

Both runs are of commit 942ebdf on a clean clone with an empty HOME. The 2-core run was held to two cores with `taskset -c 0,1`, so `nproc` printed 2.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - venv and package install
     - 54
     - 50
   * - make unit (144 tests)
     - 12
     - 9
   * - make views
     - 2
     - 2
   * - make rings
     - 1
     - 0
   * - make signoff
     - 40
     - 68
   * - whole CI
     - 109
     - 129

Inside the 2-core sign-off, drc took 14 s, lvs 2 s, pex 11 s, spec 44 s (the core bench at three corners) and faults 23 s.

Two stalls were found on the way and fixed at their cause.

- ngspice waits in OpenMP by spinning, even with OMP_NUM_THREADS=1. Two table runs on two cores took 105 s instead of 0.4 s. Every ngspice run of ours, the Makefile and `.ci/run` now set OMP_WAIT_POLICY=PASSIVE, which signoff's own runs inherit.
- The pmos table sweep stalled in gmin stepping for nine minutes with abstol=1e-15. It now runs at abstol=1e-13 in under a second.

Budget
------

The whole CI must finish within 60 minutes on a 2-core machine. Each check has a budget on two cores, set with room for the later build steps. A check that outgrows its budget is a defect to fix, not a budget to raise.

.. list-table::
   :header-rows: 1

   * - Check
     - Now on 2 cores (s)
     - Budget on 2 cores (min)
   * - venv and package install
     - 50
     - 4
   * - unit tests
     - 9
     - 4
   * - views and guard-ring rule
     - 2
     - 3
   * - signoff drc
     - 14
     - 5
   * - signoff lvs and pex
     - 13
     - 5
   * - signoff spec (every bench, corners and mismatch)
     - 44
     - 25
   * - signoff faults
     - 23
     - 10
   * - whole CI
     - 129
     - 56

The spec budget carries the two-tone ip3 bench on one 20 ns window at a 2 to 3 ps step, and mismatch samples on the DC benches only.
