Cells
=====

The first release has six single-height cells on rg_site: an inverter, a buffer, a tie cell, a tap and two fillers. Logic runs between VDDV and VSS, and every PMOS body is the NWell on VDD. Only rg_tap_1 ties the wells. The row template and the tap policy are given in the note Row template.

Ports
-----

VSS and VDDV are the Metal1 rails and VDD is the Metal3 rail, each marked SHAPE ABUTMENT in the LEF. Signal pins are Metal1 with at least two Via1 access points each. The areas are the figures CELL.area_um2 of the sign-off run `signoff run signoff/raft_guard.toml` on commit a83f4b4.

.. list-table::
   :header-rows: 1
   :widths: 14 30 32 8 16

   * - Cell
     - Ports
     - Function
     - Sites
     - Area (um2)
   * - rg_inv_1
     - A (input), Y (output), VDD, VDDV, VSS
     - Y = !A
     - 3
     - 5.4432
   * - rg_buf_1
     - A (input), X (output), VDD, VDDV, VSS
     - X = A, two inverting stages
     - 4
     - 7.2576
   * - rg_tie_1
     - HI (output), LO (output), VDD, VDDV, VSS
     - HI = 1 (pulled up to VDDV), LO = 0
     - 4
     - 7.2576
   * - rg_tap_1
     - VDD, VDDV, VSS
     - NWell tie to VDD, substrate tie to VSS
     - 2
     - 3.6288
   * - rg_fill_1
     - VDD, VDDV, VSS
     - Filler with rails, wells and implants
     - 1
     - 1.8144
   * - rg_fill_2
     - VDD, VDDV, VSS
     - Filler with rails, wells and implants
     - 2
     - 3.6288

Transistors
-----------

All devices of this release are single-finger sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um. NMOS sources and bodies are on VSS. PMOS sources are on VDDV and bodies on VDD.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Cell
     - NMOS (W in um)
     - PMOS (W in um)
   * - rg_inv_1
     - XN0, 0.74
     - XP0, 1.12
   * - rg_buf_1
     - XN0 (input stage), 0.55. XN1 (output), 0.74
     - XP0 (input stage), 0.84. XP1 (output), 1.12
   * - rg_tie_1
     - XN0, 0.74, drain LO, gate HI
     - XP0, 1.12, drain HI, gate LO

In rg_tie_1 each output is held by the device whose gate is the other output.

Area beside the kit
-------------------

The kit's sizes are the SIZE lines of its standard-cell LEF, all 3.78 um tall like ours.

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 30 10 14

   * - Cell
     - Sites
     - Area (um2)
     - Nearest kit cell
     - Sites
     - Area (um2)
   * - rg_inv_1
     - 3
     - 5.4432
     - sg13g2_inv_1
     - 3
     - 5.4432
   * - rg_buf_1
     - 4
     - 7.2576
     - sg13g2_buf_1
     - 4
     - 7.2576
   * - rg_tie_1
     - 4
     - 7.2576
     - sg13g2_tiehi plus sg13g2_tielo
     - 4 + 4
     - 14.5152
   * - rg_tap_1
     - 2
     - 3.6288
     - none
     - 
     - 
   * - rg_fill_1
     - 1
     - 1.8144
     - sg13g2_fill_1
     - 1
     - 1.8144
   * - rg_fill_2
     - 2
     - 3.6288
     - sg13g2_fill_2
     - 2
     - 3.6288

The inverter, buffer and fillers match the kit. rg_tie_1 gives both constants in the space of one kit tie cell. rg_tap_1 has no kit counterpart because the kit's cells carry their own ties.

Width of rg_inv_1
-----------------

The hand calculation below uses the spacings the generator applies. From left to right, rg_inv_1 has a contact column for the VSS and VDDV sources, the gate column for A, and a contact column for Y.

- The first contact column centre lies Act.b/2 + Cnt.c + Cnt.a/2 = 0.105 + 0.07 + 0.08 = 0.255 um from the edge.
- The source column carries only rails, so the gate lies Cnt.a/2 + Cnt.f + L/2 = 0.08 + 0.11 + 0.065 = 0.255 um from it.
- The Y column lies 0.405 um from the gate. A router trunk ends V1.a/2 + V1.c1 = 0.145 um past the gate column and must keep M1.b from the strap of a column that carries a signal (half-width Cnt.a/2 = 0.08 um), which needs 0.145 + 0.18 + 0.08 = 0.405 um. The gate contact's own Metal1 (half-width Cnt.a/2 + M1.c1 = 0.13 um) needs only 0.39 um.
- The edge lies 0.255 um past the last column centre.

The sum is 0.255 + 0.255 + 0.405 + 0.255 = 1.17 um. 1.17 / 0.48 = 2.44 rounds up to 3 sites, or 1.44 um, and 1.44 x 3.78 = 5.4432 um2, the figure rg_inv_1.area_um2 of the sign-off run. The generator centres the columns in the cell, so they are drawn at x = 0.39, 0.645 and 1.05 um. The same steps give 0.255 + 0.405 + 0.255 + 0.255 + 0.405 + 0.255 = 1.83 um and four sites for rg_buf_1 and rg_tie_1.

Metal2
------

Every Metal2 shape in a cell blocks Metal2 tracks of the block router. `make layouts` prints each cell's Metal2 area (the union of its shapes).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Metal2 (um2)
     - Note
   * - rg_inv_1, rg_buf_1, rg_tie_1
     - 0
     - Routed on poly and Metal1 only.
   * - rg_tap_1
     - 0.254
     - The VDD stack from the N+ tie to the Metal3 rail.
   * - rg_fill_1, rg_fill_2
     - 0
     - 

The VDD stack of rg_tap_1 is 0.20 um wide and runs from y = 2.655 to 3.925 um on the vertical track at x = 0.72 um, so it blocks that one track over that height. It is part of the VDD pin in the LEF. A hand calculation gives 0.20 x (3.925 - 2.655) = 0.254 um2, the figure that `make layouts` prints, and the unit tests hold the two together.

Rules for the cells to come
---------------------------

A second reading of the plan found four cases against cells that are not drawn yet. Each
is recorded in the design review note with its failing case, and each stands in
signoff/pending until its part is built. The rules they set are:

- RET and SLEEP must stay valid while VDDV is off, so no cell powered from VDDV may drive
  them. rg_buf_1 and rg_buf_4 must never buffer RET or SLEEP. The block flow marks both nets
  as not to be buffered, and a check of the routed netlist confirms that only ports or
  outputs powered from VDD drive them. An always-on buffer is added if the RET fan-out needs
  one.
- The retention rows of rg_rdff_1 drive D opposite to the stored value and pulse CLK at the
  flop while RET is high, once with VDDV up and once during its ramp. A fault patch that
  disconnects RET from the slave clock gating must fail both rows.
- cwdly_tau and the clean rows of both error-detecting flops hold at the lightest allowed
  CW load as well as at the rated one, because tau is shortest there. The routed block is
  checked at each flop for CW rising later than CLK falls by the settle time plus margin.
- rg_xedff_1 and rg_pedff_1 carry a removal check of ER against CW falling that includes
  the precharge time of the dynamic node, and the block is timed against it at both
  corners.
