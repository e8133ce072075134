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
