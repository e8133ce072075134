Routed block
============

The routed block is a small structural design that uses every row cell of the library, so
that OpenROAD places and routes our cells as they are drawn and the kit's DRC and LVS judge the
result. It is rebuilt from source by `make block` and judged by the sign-off check routed. The
flow has no Liberty, clock tree or resizing yet.

Netlist
-------

block/netlist.py writes build/block/rg_block.v from the recipes in cells/. Every recipe of
kind logic must be an inverter, a buffer, a tie cell or a window generator according to its [function] table, or
the generator stops, and every logic cell must appear in the block. Chains use the weakest
inverters and buffers in turn.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Group
     - Paths
     - Stages
     - Ports
   * - fast
     - 8
     - 2
     - fast_in_k to fast_out_k
   * - moderate
     - 8
     - 12
     - moderate_in_k to moderate_out_k
   * - critical
     - 4
     - 40
     - critical_in_k to critical_out_k
   * - fan-out
     - 16
     - 2
     - fan_in drives the strongest buffer, whose output net feeds 16 inverters to fan_out_k
   * - window
     - 8
     - 3
     - window_clk_0 drives rg_cwdly_1, whose CW net feeds the strongest buffer and then 8 inverters to window_out_0_k
   * - constants
     - 2
     - 4
     - two rg_tie_1 cells drive const_hi and const_lo directly and feed a chain each (const_chain, const_chain_lo)

rg_buf_4 drives the fan-out net, and the chains stay on the x1 cells. An inverter whose output is CW is a window generator, so rg_cwdly_1 drives a CW net of its own and never joins a chain.

Floorplan and supplies
----------------------

block/flow.tcl reads the kit's technology LEF where it lies under $PDK_ROOT, the committed
lef/raft_guard_sites.lef and the cell LEF in build/lef. block/run.py sizes a near-square core
for 55% logic utilisation and passes its width and height to the flow.

- The core must be a whole number of row pairs (7.56 um) high and a whole number of sites wide,
  or the flow stops (design review, row T3). Row 0 is N with VSS on the core's bottom edge, and
  rows alternate N and FS.
- Every routing layer gets tracks at a pitch of 0.48 um in x with an offset of 0.24 um from the
  cell grid, and 0.42 um in y on the cell grid (row T6).
- rg_tap_1 is placed by `tapcell -distance 14` (row T5).
- The die has a margin of 10.08 um at the sides and 7.56 um at the top and bottom, which holds
  the pins and the VDDV spine.

The supplies are drawn in two parts, because pdngen with Metal1 followpins draws VDDV via
stacks onto the Metal3 VDD line (row T1).

- pdngen draws VDD only: Metal3 followpins on every VDDV edge, which lie exactly on the cells'
  own VDD rail, and Metal4 straps 0.20 um wide at a pitch of 30.72 um, the first 7.92 um from
  the core edge. Via3 lands each strap on the Metal3 line. The straps are the VDD block pin.
- block/power.tcl draws Metal4 VSS straps halfway between the VDD straps and joins each VSS rail
  to them with a Via1, Via2 and Via3 stack and 0.72 um Metal2 and Metal3 pads. A stack is left
  out where cell Metal2 or Metal3 of another net lies within 0.21 um of its pads, and the flow
  stops if a VSS rail gets none. The straps are the VSS block pin.
- Until rg_hdr_1 exists, VDDV is fed from its own block pin. A Metal2 spine 1.20 um left of the
  core joins every row pair's VDDV rail through a Metal1 stub, so no VDDV shape lies above
  Metal1 inside the rows.
- The flow fills every gap with rg_fill_1 and rg_fill_2 before global routing (row 10) and
  connects the fillers' supply pins before routing.

Signals route on Metal2 to Metal5. The flow stops if detailed routing leaves a violation.
block/stream.py runs under $PYTHON_EXE, a Python with the klayout module. It reads the DEF
into KLayout with the kit's layer map, replaces each cell's abstract with its GDS from
build/gds, puts every block pin on its metal's drawing and pin layers with a label on the text
layer (datatype 25) at its centre, and fails if a port is left without a label.

Checks of our own
-----------------

flow.tcl refuses a floorplan that breaks the first rule below. block/run.py runs the other
three on the DEF after every flow run and fails when one fails. They read the DEF, the LEF and
the cell GDS with our own readers (block/design.py). tests/test_block.py holds a case just
past each limit and a missing or garbled input for each, with inputs in tests/cases/block.

.. list-table::
   :header-rows: 1
   :widths: 16 52 32

   * - Check
     - Rule
     - Cases
   * - floorplan
     - core height a whole number of 7.56 um row pairs, width of 0.48 um sites, straps on Metal4 tracks (in flow.tcl)
     - 15.125 um, 11.34 um and 0 refused, 15.12 um accepted, height missing or not a number
   * - tracks
     - Metal2 and Metal4 tracks at x = 0.24 + 0.48k um from every cell origin, pitch 0.48 um
     - the kit's origin (0), 5 nm either side, pitch 0.42 um, no Metal4 tracks
   * - supplies
     - no VDDV shape above Metal1 inside the rows, nothing of another net touching the Metal3 VDD line, VDD Metal3 on every line
     - a VDDV Metal4 strap with its stack (T1), the spine at the core edge and 5 nm inside it, a signal wire on the line's edge and 5 nm below it, a VSS pad on the line
   * - taps
     - largest distance from P+ in an NWell to an NWell tie of the same well, and from N+ to a substrate tie, at most 15 um
     - inverter 14.94 um and 15.42 um from the tap (hand calculation in the test), two inverters in either order, a tie in another row pair's NWell

The tap distance is measured from points every 0.12 um along the bottom and top edges of each
diffusion rectangle to the nearest tie rectangle.

Results
-------

The figures below come from `taskset -c 0,1 env BLOCK_THREADS=2 make block` on commit 91a8edc,
on two of the eight cores of the development machine. OpenROAD ran with two threads.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Die
     - 77.28 x 75.60 um
   * - Core
     - 57.12 x 60.48 um, 16 rows of 119 sites
   * - Utilisation
     - 58.6% with taps, 54.8% of logic alone
   * - Routed wire length
     - 2162 um (Metal2 1498 um, Metal3 663 um), no violation after the second router iteration
   * - Power wiring
     - 2 VDD and 2 VSS straps, 18 VSS stacks with none left out, 8 VDDV rails on the spine
   * - Largest tap distance
     - 14.10 um from P+ to an NWell tie, 14.05 um from N+ to a substrate tie

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Cell
     - Instances
   * - rg_inv_1
     - 156
   * - rg_buf_1
     - 140
   * - rg_buf_4
     - 1
   * - rg_tie_1
     - 2
   * - rg_tap_1
     - 36
   * - rg_fill_1
     - 107
   * - rg_fill_2
     - 341
   * - all
     - 783

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Step
     - Time
   * - netlist and core size
     - 0.0 s
   * - floorplan, pins and taps
     - 0.0 s
   * - pdngen
     - 0.0 s
   * - global and detailed placement
     - 0.2 s
   * - fill
     - 0.0 s
   * - VSS grid and VDDV spine
     - 0.3 s
   * - global and detailed routing
     - 6.4 s
   * - OpenROAD in all, with start-up and writing
     - 7.3 s
   * - stream
     - 0.5 s
   * - own checks
     - 2.4 s
   * - `make block` in all
     - 11.4 s

The plan gives the block's place, route and stream 6 minutes on two cores, and they took
8 s here. A whole `signoff run signoff/raft_guard.toml` on that build took 32 s on the eight
cores and ended SIGNOFF OPEN, with only the spec and goals items of the pending list open. Its
routed check passed: the block's GDS holds every row cell as now drawn, the kit's KLayout deck
found no violation and LVS matched 880 devices.

Not covered yet
---------------

- The flops, rg_cwdly_1 and rg_hdr_1 are not in the block, nor are rows of rg_site_dh.
- The flow reads no Liberty, so it does no timing, clock tree, hold repair or resizing.
- Antenna and density rules are not run on the block, by the sign-off check or by us.
- With no header, VDDV comes from a block pin through the spine, so the header column check
  (design review, row T2) has nothing to judge yet.
