Run times
=========

The times below come from one CI run: `.ci/run` in a fresh clone of commit 5f03aaf, with an
empty HOME and CI=true, held to two cores of the 8-core development machine by
`taskset -c 0,1` on 2026-12-19. Every step prints its time in whole seconds, so a step shown
as 0 s took less than one second.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Step
     - Time
     - Note
   * - System packages
     - 0 s
     - make and python3-venv were already installed
   * - Python packages
     - 17 s
     - a new virtual environment with gdstk and pytest
   * - Layouts and LEF
     - 1 s
     - seven cells
   * - Extraction (`signoff extract`)
     - 3 s
     - seven cells
   * - Characterisation
     - 169 s
     - 154 decks per corner on 2 workers, 82 s (typ) and 86 s (slow)
   * - Verilog views
     - 0 s
     -
   * - Routed block
     - 9 s
     - OpenROAD 6.2 s on 2 threads, stream 0.5 s, block checks 2.0 s
   * - Unit tests
     - 8 s
     - 216 passed, 2 listed misses (xfail)
   * - `signoff run signoff/raft_guard.toml`
     - 69 s
     - ended SIGNOFF OPEN with spec and goals open; lock is not applicable in a clone with no shared lock beside it
   * - `make check` in all
     - 276 s
     -

Against the plan's budget on two cores (raft-guard architecture, section Build, test and CI):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Step
     - Budget
     - This run
   * - Python packages and generator
     - 2 min
     - 18 s
   * - Extraction of every cell
     - 2 min
     - 3 s
   * - Characterisation of every cell at two corners
     - 15 min
     - 169 s
   * - Block place and route and stream
     - 6 min
     - 9 s
   * - Unit tests
     - 3 min
     - 8 s
   * - signoff run
     - 30 min
     - 69 s

The flops are not characterised yet, and they will need about 600 decks per flop and corner
(design review, row 8), so the characterisation budget is not yet exercised where it matters.
This run took 1.07 s per deck on one core (154 decks in 82 s on each of two workers), about
twice the plan's 0.5 s, because the decks of the larger loads run for tens of nanoseconds at a
10 ps step. At that rate 3,600 flop decks would take about 32 minutes on two cores, against the
15 minutes the plan allows, so the deck length must come down before the flops are
characterised. That stays in the pending list.

With rg_cwdly_1
---------------

rg_cwdly_1 added its characterisation decks, three spec benches and four fault entries. The times below come from `make check` in the development worktree on commit e2f2296, held to three cores by `taskset -c 0-2`, so they are not the two-core figures of the table above.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Step
     - Time
     - Note
   * - Layouts and LEF
     - 11 s
     - nine cells
   * - Characterisation
     - 174 s
     - 205 decks per corner on 3 workers. The 51 decks of rg_cwdly_1 at each corner take about 2.3 s each on one core, because every window is 1.0 ns longer
   * - Unit tests
     - 142 s
     - 299 passed, 8 listed misses (xfail)
   * - `signoff run signoff/raft_guard.toml`
     - 347 s
     - spec 141 s and faults 204 s, which overlap the other checks. Ended SIGNOFF OPEN, with every item that failed in the pending list
   * - generator cases and their sign-off
     - 86 s
     - twelve cells, drc, lvs, lef and abutment passed

One run of each new deck on one core took 37 s (xedff, slow corner, seven flops under test and one held flop on CW), 32 s (cwdly, eight flops) and 4 s (cwdly_light, one flop). xedff and cwdly run once to measure tau and once more with the D edges placed against it, and the first run stops at 4 ns of the 6.9 to 7.6 ns of the second. The spec rows take six such runs. Each fault entry remakes rg_xedff_1 and its extraction and runs xedff at both corners, so the faults add four remakes and eight xedff runs, which took 204 s on three cores.

With the Liberty of rg_xedff_1 and the window study
---------------------------------------------------

The times below come from `.ci/run` in a fresh clone of commit 4e996f9, with an empty HOME and CI=true, held to two cores of the 8-core development machine by `taskset -c 0,1`. The whole run took 30.5 minutes.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Step
     - Time
     - Note
   * - Python packages
     - 30 s
     - a new virtual environment
   * - Layouts and LEF
     - 8 s
     - nine cells
   * - Extraction (`signoff extract`)
     - 6 s
     - nine cells and sg13g2_dfrbp_1
   * - Characterisation
     - 790 s
     - 650 decks (typ) and 652 (slow) on 2 workers, 372 s and 417 s. rg_xedff_1 takes 445 and 447 of them
   * - Routed block
     - 10 s
     - OpenROAD 6.7 s on 2 threads
   * - Unit tests
     - 214 s
     - 405 passed, 18 listed misses (xfail). The listed misses of the detection window simulate the extracted cells
   * - `signoff run signoff/raft_guard.toml`
     - 697 s
     - ended SIGNOFF OPEN with routed, arcs, spec and goals open, every failed item in the pending list; lock is not applicable in a clone with no shared lock beside it
   * - generator cases and their sign-off
     - 73 s
     - twelve cells, drc, lvs, lef and abutment passed
   * - `make check` in all
     - 1828 s
     -

Against the plan's budget on two cores, characterisation takes 13.2 of its 15 minutes, and the unit tests 3.6 minutes against 2. The signoff run takes 11.6 of its 20 minutes. The whole run stays within the 60 minutes that CI allows, with 29.5 to spare, but rg_pedff_1 and rg_rdff_1 cannot add what rg_xedff_1 does to the characterisation without its tables being cut or the line raised at a review.

With the floorplan search and the 23-site rg_xedff_1
----------------------------------------------------

The times below come from `.ci/run` in a fresh clone of commit bb637d5, with an empty HOME and CI=true, held to two cores of the 8-core development machine by `taskset -c 0,1`. The whole run took 32.2 minutes.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Step
     - Time
     - Note
   * - Python packages
     - 33 s
     - a new virtual environment
   * - Layouts and LEF
     - 10 s
     - nine cells
   * - Extraction (`signoff extract`)
     - 6 s
     - nine cells and sg13g2_dfrbp_1
   * - Characterisation
     - 765 s
     - 650 decks (typ) and 652 (slow) on 2 workers, 365 s and 399 s
   * - Routed block
     - 10 s
     - OpenROAD 6.3 s on 2 threads
   * - Floorplan search, run again and compared
     - 24 s
     - rg_xedff_1: 10,000 moves and 8 floorplans drawn, two at a time
   * - Unit tests
     - 217 s
     - 470 passed, 19 listed misses (xfail)
   * - `signoff run signoff/raft_guard.toml`
     - 787 s
     - ended SIGNOFF OPEN with routed, arcs, spec and goals open, every failed item in the pending list; faults took 277 s; lock is not applicable in a clone with no shared lock beside it
   * - generator cases and their sign-off
     - 81 s
     - twelve cells, drc, lvs, lef and abutment passed

Against the plan's budget on two cores, the floorplan search takes 24 s of its 3 minutes, characterisation 12.8 of its 15 minutes, the unit tests 3.6 minutes against 2, and the signoff run 13.1 of its 20 minutes. The whole run stays within the 60 minutes that CI allows, with 27.8 to spare.

With the driven-D bench
-----------------------

The times below come from `.ci/run` in a fresh clone of commit 3119e62, with an empty HOME and CI=true, held to two cores of the 8-core development machine by `taskset -c 0,1` while a second clone ran on the other six. `make check` took 35.4 minutes.

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Step
     - Time
     - Note
   * - Layouts and LEF
     - 10 s
     - nine cells
   * - Extraction (`signoff extract`)
     - 7 s
     - nine cells and sg13g2_dfrbp_1
   * - Characterisation
     - 793 s
     - 650 decks (typ) and 652 (slow) on 2 workers, 390 s and 403 s
   * - Routed block
     - 8 s
     - OpenROAD 4.5 s on 2 threads
   * - Floorplan search, run again and compared
     - 22 s
     - rg_xedff_1: 10,000 moves and 8 floorplans drawn, two at a time
   * - Unit tests
     - 249 s
     - 496 passed, 18 listed misses (xfail)
   * - `signoff run signoff/raft_guard.toml`
     - 960 s
     - ended SIGNOFF OPEN with routed, arcs, spec and goals open, every failed item in the pending list; spec took 693 s with the xedff_driven bench, faults 265 s
   * - generator cases and their sign-off
     - 71 s
     - twelve cells, drc, lvs, lef and abutment passed

Against the plan's budget on two cores, characterisation takes 13.2 of its 15 minutes, the unit tests 4.2 minutes against 2, and the signoff run 16.0 of its 20 minutes. The whole run stays within the 60 minutes that CI allows, with 24.6 to spare. The same commit in a fresh clone on six cores (`taskset -c 2-7`) passed in 18.6 minutes.
