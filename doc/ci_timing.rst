CI timing
=========

CI runs `.ci/run` on a clean clone: it makes the venv, installs the package, then calls `make test`, which runs the unit tests, builds the views, checks the guard-ring rule and runs `signoff run signoff/ifamp.toml` whole. Every step prints its time and the script prints `nproc` first.

Measured runs
-------------

Both runs are of commit e226f0c on a clean clone with an empty HOME. The 2-core run was held to two cores with `taskset -c 0,1`, so `nproc` printed 2.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
   * - venv and package install
     - 55
     - 58
   * - make unit (247 tests)
     - 56
     - 52
   * - make views (sizing rebuilt, schematics, GDS, own extraction)
     - 28
     - 26
   * - make rings
     - 1
     - 1
   * - make xcheck
     - 5
     - 4
   * - make signoff
     - 46
     - 79
   * - whole CI
     - 191
     - 220

A later run of commit a26ee0b, with the stage 1 input bench, the budget search and its confirmation deck, the drain spiral cell and the MIM and rppd primitives, was held to two cores with `taskset -c 6,7` on a clean clone with an empty HOME while another job used the other cores.

.. list-table::
   :header-rows: 1

   * - Step
     - 2 cores (s)
   * - venv and package install
     - 89
   * - make unit (741 tests)
     - 253
   * - make views (sizing with the budget search, schematics, GDS, own extraction)
     - 60
   * - make rings
     - 2
   * - make xcheck
     - 13
   * - make signoff
     - 212
   * - whole CI
     - 629

Inside that sign-off, drc took 47 s, lvs 60 s, pex 33 s, spec 102 s (the core, transformer, drain spiral and stage 1 input benches at three corners) and faults 108 s. The unit tests spend most of their time in the kit's DRC and LVS runs on the passive primitives and spirals, the confirmation deck at three corners, and one run of the sizer with its budget search.

The unit tests then outgrew their budget, so they now run on one worker per core (pytest-xdist, each test module on one worker, with the device tables built before the workers start). The run of commit f780c7f, which adds the stage 1 cell, was again held to two cores with `taskset -c 0,1` on a clean clone with an empty HOME, with another job on the other cores: venv 64 s, make unit 139 s (764 tests), make views 69 s, make rings 3 s, make xcheck 24 s and make signoff 266 s (drc 75 s, lvs 73 s, pex 56 s, spec 109 s, faults 156 s), 565 s in all. The run of commit 4a000be, with the stage 1 bench on the stage1 cell, took 618 s the same way: venv 149 s, make unit 165 s (781 tests), make views 71 s, make rings 4 s, make xcheck 22 s and make signoff 206 s (drc 79 s, lvs 77 s, pex 47 s, spec 91 s, faults 113 s). A stray earlier run shared its two cores during the venv and unit steps.

The run of commit 4efa329, with the drain spiral's leads out to the drain pads, the stage1 cell drawn and extracted inside the sizer and the pair steps of the budget search, was held to two cores with `taskset -c 0,1` on a clean clone with an empty HOME, with other runs sharing the same cores for part of it: venv 44 s, make unit 171 s (845 tests passed and 3 listed misses), make views 94 s, make rings 4 s (stage1_core and stage1), make xcheck 16 s and make signoff 135 s (drc 45 s, lvs 45 s, pex 32 s, spec 60 s, faults 74 s), 464 s in all. The sizer now takes about 100 s on one core, because it draws and extracts the stage1 cell twice and its search ran 868 evaluations. It runs once in make views and once in the unit tests.

The run of commit 2bf362d, with the device tables from one drawn finger, the cascode gate network and the search that now stops after 504 evaluations, was held to two cores with `taskset -c 0,1` on a clean clone with an empty HOME while other runs shared the machine: venv 39 s, make unit 226 s (852 tests passed and 3 listed misses), make views 219 s, make rings 3 s, make xcheck 17 s and make signoff 147 s (drc 27 s, lvs 43 s, pex 23 s, spec 60 s, faults 86 s), 652 s in all. The sizer, run once in make views and once in the unit tests, now takes the largest share: two drawings and extractions of the stage1 cell and the budget search on one core.

The run of commit 33ae530, with the damped cascode gate MIMs, the design the search chose with them after 330 evaluations and the route and layout-allowance probes in the unit tests, was held to two cores with `taskset -c 0,1` on a clean clone with an empty HOME: venv 51 s, make unit 370 s (863 tests passed and 2 listed misses), make views 227 s, make rings 3 s, make xcheck 16 s and make signoff 152 s (drc 51 s, lvs 59 s, pex 21 s, spec 71 s, faults 80 s), 819 s in all. The unit tests had grown past their 4 minutes again. The sizer, which now searches twice because the chosen design's cell moves the wiring, took 220 s of one core inside them, while make views runs it again for signoff's rebuilt check. The unit tests now read the committed sizing output instead, which that check holds to the fresh run. The run of commit b933e7d, held to two cores the same way, then took 574 s: venv 49 s, make unit 105 s (864 tests passed and 2 listed misses), make views 246 s, make rings 4 s, make xcheck 17 s and make signoff 153 s (drc 26 s, lvs 40 s, pex 43 s, spec 59 s, faults 93 s). make views is now the longest step, because the sizer in it draws and extracts the stage1 cell three times and searches twice on one core.

The run of commit a9b29e4, with stage 1 drawn again around its return paths, the route extraction, the common-mode bench, the coupled netlist's bench and the fault long_tap_return, was held to two cores with `taskset -c 0,1` on a clean clone with an empty HOME: venv 57 s, make unit 199 s (947 tests passed and 4 listed misses), make views 418 s, make rings 4 s, make xcheck 25 s and make signoff 250 s (drc 68 s, lvs 68 s, pex 26 s, spec 110 s, faults 139 s), 953 s in all. make views is over its budget. The sizer in it searched once, and the search spent its whole count of 2000 evaluations, about 6 minutes of one core. A trace of the same search met every margin only after 1485 evaluations and still gained 0.085 of scaled margin after that, so a shorter count would leave the design short. Not fixed yet: the candidates' six evaluations could run on both cores.

In the first runs, drc took 21 s, lvs 11 s, pex 13 s, spec 50 s (the core and transformer benches at three corners) and faults 28 s. The unit tests spend most of their time in three runs of the kit's LVS deck on spirals and in the transformer search, which also takes about 20 s of make views.

Two stalls were found on the way and fixed at their cause.

- ngspice waits in OpenMP by spinning, even with OMP_NUM_THREADS=1. Two table runs on two cores took 105 s instead of 0.4 s. Every ngspice run of ours, the Makefile and `.ci/run` now set OMP_WAIT_POLICY=PASSIVE, which signoff's own runs inherit.
- The pmos table sweep stalled in gmin stepping for nine minutes with abstol=1e-15. It now runs at abstol=1e-13 in under a second.

Budget
------

The whole CI must finish within 60 minutes on a 2-core machine. Each check has a budget on two cores, set with room for the later build steps. The column Now is the run of commit a9b29e4. The unit tests outgrew their 4 minutes once (253 s), and running them on one worker per core brought them back to 139 s. A check that outgrows its budget is a defect to fix, not a budget to raise.

.. list-table::
   :header-rows: 1

   * - Check
     - Now on 2 cores (s)
     - Budget on 2 cores (min)
   * - venv and package install
     - 57
     - 4
   * - unit tests
     - 199
     - 4
   * - views, guard-ring rule and extraction check
     - 447, over its budget
     - 4
   * - signoff drc
     - 68
     - 5
   * - signoff lvs and pex
     - 94
     - 5
   * - signoff spec (every bench, corners and mismatch)
     - 110
     - 25
   * - signoff faults
     - 139
     - 10
   * - whole CI
     - 953
     - 56

The spec budget carries the two-tone ip3 bench on one 20 ns window at a 2 to 3 ps step, and mismatch samples on the DC benches only.
