Run times
=========

The times below come from one CI run: `.ci/run` in a fresh clone of commit 03fad18, with an
empty HOME and CI=true, on the 8-core development machine on 2026-12-19. Every step prints
its time in whole seconds, so a step shown as 0 s took less than one second. A two-core
machine has not been timed yet.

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
     - 16 s
     - a new virtual environment with gdstk and pytest
   * - Layouts and LEF
     - 0 s
     - six cells
   * - Unit tests
     - 1 s
     - 63 tests
   * - `signoff run signoff/raft_guard.toml`
     - 16 s
     - drc and abutment took 15 s each and ran side by side
   * - `make check` in all
     - 33 s
     - ended SIGNOFF OPEN

All of it sits well inside the plan's budget (raft-guard architecture, section Build, test and
CI), which gives the Python packages and generator 2 minutes and the sign-off run 30 minutes.
Extraction, characterisation and the block are not part of this release, so their budgets are
not yet exercised.
