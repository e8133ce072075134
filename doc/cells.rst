Cells
=====

The first release has seven single-height cells on rg_site so far: an inverter, a buffer, a strong buffer, a tie cell, a tap and two fillers. Logic runs between VDDV and VSS, and every PMOS body is the NWell on VDD. Only rg_tap_1 ties the wells. The row template and the tap policy are given in the note Row template.

Ports
-----

VSS and VDDV are the Metal1 rails and VDD is the Metal3 rail, each marked SHAPE ABUTMENT in the LEF. Signal pins are Metal1 with at least two Via1 access points each. The areas are the figures CELL.area_um2 of the sign-off run `signoff run signoff/raft_guard.toml` on commit a83f4b4, and for rg_buf_4 of the same run, called by `make check`, on commit 1d36332.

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
   * - rg_buf_4
     - A (input), X (output), VDD, VDDV, VSS
     - X = A, two inverting stages, four times the drive of rg_buf_1
     - 7
     - 12.7008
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

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um, and all are single-finger but the output stage of rg_buf_4. NMOS sources and bodies are on VSS. PMOS sources are on VDDV and bodies on VDD.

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
   * - rg_buf_4
     - XN0 (input stage), 0.74. XN1 (output), 2.96 in four fingers of 0.74
     - XP0 (input stage), 1.12. XP1 (output), 4.48 in four fingers of 1.12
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
   * - rg_buf_4
     - 7
     - 12.7008
     - sg13g2_buf_4
     - 8
     - 14.5152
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

The inverter, buffer and fillers match the kit, and rg_buf_4 is one site narrower than sg13g2_buf_4 with the same output devices. rg_tie_1 gives both constants in the space of one kit tie cell. rg_tap_1 has no kit counterpart because the kit's cells carry their own ties.

Width of rg_inv_1
-----------------

The hand calculation below uses the spacings the generator applies. From left to right, rg_inv_1 has a contact column for the VSS and VDDV sources, the gate column for A, and a contact column for Y.

- The first contact column centre lies Act.b/2 + Cnt.c + Cnt.a/2 = 0.105 + 0.07 + 0.08 = 0.255 um from the edge.
- The source column carries only rails, so the gate lies Cnt.a/2 + Cnt.f + L/2 = 0.08 + 0.11 + 0.065 = 0.255 um from it.
- The Y column lies 0.405 um from the gate. A router trunk ends V1.a/2 + V1.c1 = 0.145 um past the gate column and must keep M1.b from the strap of a column that carries a signal (half-width Cnt.a/2 = 0.08 um), which needs 0.145 + 0.18 + 0.08 = 0.405 um. The gate contact's own Metal1 (half-width Cnt.a/2 + M1.c1 = 0.13 um) needs only 0.39 um.
- The edge lies 0.255 um past the last column centre.

The sum is 0.255 + 0.255 + 0.405 + 0.255 = 1.17 um. 1.17 / 0.48 = 2.44 rounds up to 3 sites, or 1.44 um, and 1.44 x 3.78 = 5.4432 um2, the figure rg_inv_1.area_um2 of the sign-off run. The generator centres the columns in the cell, so they are drawn at x = 0.39, 0.645 and 1.05 um. The same steps give 0.255 + 0.405 + 0.255 + 0.255 + 0.405 + 0.255 = 1.83 um and four sites for rg_buf_1 and rg_tie_1.

Sizing of rg_buf_4
------------------

rg_buf_4 buffers clock and CW nets and drives tree branches, so it is sized for the load such a net is usually built for: four times the gate of its own output stage.

- The output stage is four rg_buf_1 output stages in parallel, four fingers of 0.74 um NMOS and 1.12 um PMOS (2.96 and 4.48 um). Its drive and its PMOS-to-NMOS ratio are those of four rg_buf_1 outputs, and its devices are those of sg13g2_buf_4.
- The output stage presents 2.96 + 4.48 = 7.44 um of gate to the input stage. With a load of four times that, the output stage has an electrical effort of 4.
- The input stage is an inverter of rg_inv_1 size (0.74 and 1.12 um, 1.86 um of gate). Its effort is 7.44 / 1.86 = 4.0, equal to that of the output stage, so the path effort of 16 is split evenly over the two stages.

The input capacitance of rg_buf_4 is therefore that of rg_inv_1. sg13g2_buf_4 uses a larger input stage (0.74 um NMOS and 1.68 um PMOS in two fingers, an internal fanout of 3.1), which speeds up the internal node at the cost of 30% more input capacitance.

The two X drain columns each serve two fingers. Each carries one contact on the NMOS and three on the PMOS. A second NMOS contact at y = 0.50 um would bring the drain strap within M1.b of the VSS rail, so the NMOS drains have half the contacts of the drain columns of sg13g2_buf_4, which has two. For a load of 100 fF switched at 500 MHz the average current into the NMOS drains is 100 fF x 1.2 V x 500 MHz = 60 uA, or 30 uA per drain column and per NMOS contact. The kit's technology LEF allows Metal1 an average current of 1 mA per um of width, 160 uA for a 0.16 um drain strap, so the strap has more than five times that margin. That LEF gives no current limit for Cont, and no contact current limit has been checked. The source columns keep one NMOS and two PMOS contacts, as in every cell of the release and in the shared source column of sg13g2_buf_4.

Width of rg_buf_4
-----------------

From left to right, rg_buf_4 has the net1 drain column of the input stage, the gate A, a rail column shared by both stages, and the four output gates on net1 with X and rail columns between them, ending on a rail column. The four output gates are joined by a poly strap across the channel at y = 1.68 um (the note Row template, section Poly straps), so only the first carries a contact.

- The edge lies 0.255 um from the first and the last column centre, as in rg_inv_1.
- A lies 0.405 um from the net1 column, the pitch of a gate contact beside a signal column.
- The shared rail column lies 0.255 um from A and from the first output gate.
- The first output gate carries the contact of net1, whose trunk ends on it, so the X column beside it lies 0.405 um away.
- The other three output gates carry no Metal1, so every column beside them needs only Cnt.f, and the last six steps are 0.255 um each.

The sum is 0.255 + 0.405 + 0.255 + 0.255 + 0.405 + 6 x 0.255 + 0.255 = 3.36 um, exactly 7 sites, and 3.36 x 3.78 = 12.7008 um2, the figure rg_buf_4.area_um2 of the sign-off run. The columns fill the cell, so the gates are drawn at x = 0.66, 1.17, 1.83, 2.34 and 2.85 um, and the unit tests hold the drawing to this calculation. Without the strap every output gate would carry a contact, three more steps would be 0.405 um, and the cell would need 3.81 um, or 8 sites. The generator of commit a8089cf drew it so, with 0.460 um2 of Metal2 for the X branches that crossed the net1 trunk.

Two variants are not drawn in 7 sites, and both stay in the unit tests as listed misses.

- With the input PMOS of sg13g2_buf_4 (two fingers), the first contact choice of the strap placement leaves A with a single pin access point. The generator tries the other contact choices of each run (32 at most) and keeps the narrowest that builds, 9 sites with no Metal2 for this case.
- With three output fingers as wide as the diffusion bands allow, the output gates can be contacted only on track 4, the net1 trunk takes that track over A, and A finds no other contact track, so no layout is drawn.

Metal2
------

Every Metal2 shape in a cell blocks Metal2 tracks of the block router. `make layouts` prints each cell's Metal2 area (the union of its shapes).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Metal2 (um2)
     - Note
   * - rg_inv_1, rg_buf_1, rg_buf_4, rg_tie_1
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

rg_xedff_1 schematic
--------------------

rg_xedff_1 is a rising-edge transmission-gate master-slave flop with a footed dynamic detector and an error latch. The detector compares the four copies D, ND, NM and M in two pull-down branches (D with NM, ND with M), so DYN falls when D moves inside the window CW, and ER clears the latch while it is high. Every device is a single finger with L = 0.13 um. It has no layout yet (section Floorplan of rg_xedff_1).

The widths follow the row template of the generator. Every device is at least 0.42 um wide, so that a signal contact fits clear of the rail (section Floorplan of rg_xedff_1). NMOS devices are at most 0.74 um and PMOS devices at most 0.72 um, except the Q output PMOS XP13 at 1.12 um.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Group
     - NMOS (W in um)
     - PMOS (W in um)
   * - Clock inverters (CLKB, CLKI)
     - XN0: 0.52. XN1: 0.74
     - XP0: 0.72. XP1: 0.52
   * - Input inverter (ND)
     - XN2: 0.42
     - XP2: 0.72
   * - Delay (NDB, NDD)
     - XN3, XN4: 0.42
     - XP3: 0.42. XP4: 0.72
   * - Master transmission gate
     - XN5: 0.52
     - XP5: 0.72
   * - Master inverter (M)
     - XN6: 0.74
     - XP6: 0.42
   * - Master feedback
     - XN7, XN8: 0.42
     - XP7, XP8: 0.42
   * - Slave transmission gate and inverter (SB)
     - XN9, XN10: 0.42
     - XP9: 0.42. XP10: 0.62
   * - Slave feedback
     - XN11, XN12: 0.42
     - XP11, XP12: 0.42
   * - Output inverter (Q)
     - XN13: 0.74
     - XP13: 1.12
   * - Detector
     - footer XN14, branches XN15 to XN18: 0.74. DYNB inverter XN19: 0.42
     - precharge XP14: 0.42. DYNB inverter XP15: 0.72. keeper XP16, XP21 in series: 0.42 each
   * - Error latch
     - XN20 to XN23: 0.42
     - XP17, XP18: 0.42. XP19, XP20: 0.72

The keeper is two PMOS devices in series (VDDV, XP21, KP, XP16, DYN), both gated by DYNB. A single keeper cannot be made weak enough at 0.42 um. A DC run at the slow corner with DYNB at 0 and DYN held at 0.27, 0.54 and 0.81 V gave the currents below, against a branch of three 0.74 um devices with their gates at VDD.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device (uA at the slow corner)
     - DYN 0.27 V
     - DYN 0.54 V
     - DYN 0.81 V
   * - Single keeper, 0.30 um (earlier sizing)
     - 33.6
     - 30.3
     - 22.2
   * - Single keeper, 0.42 um
     - 47.4
     - 42.4
     - 30.7
   * - Series keeper, 0.42 um each
     - 22.6
     - 21.1
     - 15.7
   * - Branch
     - 41.8
     - 52.4
     - 55.0

A scratch copy of the schematic with one 0.42 um keeper in place of the pair, and the other widths of the table above, was run through the testbench below. It missed both slow pre-edge cases at both corners, and at the slow corner also the sharp falling pre-edge case and both post-edge cases. The DYNB inverter is skewed towards a high trip point, with XP15 at the largest and XN19 at the smallest width allowed. The Y half of the latch is at the smallest width so that DYNB sees little load.

The master widths keep the settle time short now that the master feedback is wider. XP5 is at the largest PMOS width to pass a rising NDD to NM quickly, and the narrow XP6 lowers the trip point of the master inverter, so M starts to fall earlier after CLK falls. XP1 is narrow and XN1 wide to take load off CLKB and pull CLKI down sooner.

Delay between ND and the master
-------------------------------

The master transmission gate takes ND through two inverters (NDB, NDD) and not directly. Without them, the overlap of a late D edge in its branch is one inverter and one transmission gate long, and a run of an earlier version of the testbench below (tau = 400 ps) on the first 41-transistor sizing left DYN at 0.55 V at the slow corner with no flag on either sharp pre-edge case. The delay lengthens the overlap by its own delay, which is also what it adds to the setup time of D.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - ND to NDD at 50 % (setup cost)
     - typ (ps)
     - slow (ps)
   * - D rising (nd_delay_rise_ps)
     - 73.7
     - 119.5
   * - D falling (nd_delay_fall_ps)
     - 61.6
     - 97.7

Widening XN2, XP3 and XN4 to 0.42 um takes 11 ps (typ) and 20 ps (slow) off the rising delay, against 84.6 and 139.6 ps before the resize. The falling delay is 1.4 ps longer at both corners than the 60.2 and 96.3 ps before, mostly because the wider XP5 loads NDD. The wide PMOS of the second inverter (XP4) drives the transmission gate, so the master settles quickly after CLK falls.

Window floor
------------

The settle time is taken from the flop's CLK falling edge to the branch gate that was left high (NM after a rising D, M after a falling D) at 10 % of VDD, in the clean cycles of the testbench. It is 203 ps (rising D) and 246 ps (falling D) at the slow corner, and 132 ps and 159 ps at the typical corner, against 241, 255, 155 and 164 ps before the resize. The floor of tau is the slowest settle time plus 50 ps of detector margin plus the 50 ps skew budget, which is 346 ps. The testbench keeps tau = 360 ps at both corners.

Testbench
---------

benches/xedff.sp drives seven instances from ideal sources, each with 4 fF on Q and ERR. CW is an ideal copy of !CLK delayed by tau until rg_cwdly_1 exists. ER is released in the middle of the first CW low phase, and every case is checked in the second window or, for the clean cycles, in the second and third. The slow D edge is 300 ps from 20 to 80 %, a 500 ps linear ramp. The figures below were printed by `signoff sim signoff/raft_guard.toml xedff --schematic --corner typ` and `--corner slow` on commit f63f30b, the resized schematic. `signoff sim` needs rg_xedff_1 among the cells of [library], so it was added there for these runs only. The committed configuration leaves it out until the cell has a layout, because every drawn check would otherwise fail on the missing files. The limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 28 14 14 14

   * - Figure (fraction of VDD)
     - Case
     - Limit
     - typ
     - slow
   * - xedff.clean_err
     - clean cycles, peak ERR
     - at most 0.1
     - 0.00037
     - 0.00035
   * - xedff.clean_q
     - Q after capturing 1
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.clean_q
     - Q after capturing 0
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.pre_rise_err
     - sharp edge
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.pre_rise_err
     - slow edge
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.pre_fall_err
     - sharp edge
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.pre_fall_err
     - slow edge
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.post_rise_err
     - D edge at tau/2 after CLK
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.post_fall_err
     - D edge at tau/2 after CLK
     - at least 0.9
     - 1.000
     - 0.0000018 (missed)

Every row is met on the schematic at both corners except the falling post-edge case at the slow corner, which the resized schematic misses (section Margins). Before the resize every row was met. The rows still stand in signoff/pending, because they must hold on the extracted netlist and rg_xedff_1 has no layout yet.

Margins
-------

We ran the same deck with one parameter changed to see how far each case is from failing. The runs used `signoff sim` with `--at` on commit f63f30b, at the slow corner for post (3.17 to 3.2 ns) and tau (260 to 380 ps), and at the typical corner for slew (350 to 500 ps).

- The falling post-edge case is the tightest, and it now fails. At the slow corner it is missed with the D edge 10 and 20 ps after tau/2, as well as at tau/2 and 5 ps before it, and flagged only 10 ps before tau/2. The detector needs between 185 and 190 ps of open window after a falling D edge, against 160 to 170 ps before the resize. With the D edge at tau/2 the case is missed at tau = 370 ps and flagged at tau = 380 ps.
- The slow rising pre-edge case is the tightest slew. At the typical corner it is flagged at a slew of 400 ps and missed at 450 ps, against 350 and 400 ps before the resize.
- The clean cycles raised no flag at the slow corner even with tau at 260 ps, so the floor is not set by the clean case alone.

The falling post-edge case lost its margin to widths that the template fixes. Runs of a copy of the deck that holds only that instance, searching the D edge to about 1 ps, put the last flagged edge about 5 ps before tau/2. Setting single groups to 0.30 um, below the template, moves it later as follows:

- XP14, by about 9 ps, because a narrower precharge device loads DYN less and restores it more slowly after CW falls.
- XN2, XN3 and XP3, by about 8 ps, because ND rises sooner with less load.
- XN19, by about 6 ps, because the DYNB inverter trips at a higher DYN.
- XP16 and XP21, by about 22 ps.

No single width inside the template limits that we tried helps by more than about 4 ps. That one is XN15 at 0.42 um, and with it the slow rising pre-edge case is missed at the typical corner at the 300 ps slew, so XN15 stays at 0.74 um. The testbench keeps tau = 360 ps and the falling post-edge row stays failing at the slow corner.

Transistor count
----------------

rg_xedff_1 has 46 transistors: 24 in the flop, 10 in the detector, 8 in the error latch and 4 in the delay. Without the delay and the second keeper device the topology has 41. The cross-edge flop of In Situ Error Detection Enabling Diverse Path Coverage is claimed at 31 transistors in its Table II, on another node.

Open items
----------

- cells/rg_xedff_1.toml carries only kind = "flop" and height = 2. The layout generator does not know the kind yet, so `python3 -m raft_guard.build` stops on this recipe and the LEF unit test for rg_xedff_1 fails until it does.
- The recipe has no [function] table, because the characteriser reads that table as the combinational function of a logic cell and a flop has none.
- cells/rg_xedff_1.v carries no specify block. Its delays will come from the Liberty file.
- The falling post-edge case fails at the slow corner (section Margins).
- The floorplan recipe does not place XP21 yet.

Floorplan of rg_xedff_1
-----------------------

The floorplan splits the flop by clock phase, so that every split-poly column of a half has its NMOS and PMOS gates on the same two clock nets in the same order. A half whose split columns alternate (a transmission gate on CLKB and CLKI beside a clocked inverter on CLKI and CLKB) needs five tracks for its constraints alone, because the two gate contacts of a split column must stand two tracks apart. The recipe is tests/cases/generator/floorplan/rg_xedff_1.toml.

.. list-table::
   :header-rows: 1
   :widths: 14 46 12 14 14

   * - Half
     - Chains
     - Gate columns
     - Split poly
     - Width (um)
   * - Lower
     - clock inverters, slave output and SB inverter, slave feedback with the master inverter, input inverter with the first delay stage, second delay stage with the master transmission gate (CLKB on NMOS, CLKI on PMOS)
     - 11
     - 2
     - 9.81
   * - Upper
     - slave transmission gate, master feedback with the footer, precharge, keeper and both detector branches, DYNB inverter with the error latch (CLKI on NMOS, CLKB on PMOS)
     - 13
     - 3
     - 9.27

Each half has four channel tracks. Seven nets cross the VDDV rail on Metal2 (CLKB, CLKI, D, ND, NM, M and S), each on its own vertical track. At the placement pitches the lower half sets the width at 9.81 um, which is 21 double-height sites (76.2 um2, 1.45 x sg13g2_dfrbp_1) against the 18 of the binding goal. Its gaps are 11 at the contacted pitch (0.255 um), 11 at 0.405 um beside a diffusion column whose net runs across the channel, and 4 island gaps (0.51 um). The 0.405 um pitch costs 1.65 um, about 4 sites. A sideways gate contact on a poly pad, which the plan allows and the generator does not draw yet, would bring the lower half to 8.16 um (17 sites).

The recipe does not build. The first schematic's 0.30 um devices on signal nets had no room for a diffusion contact, which must sit at y >= 0.53 um (NMOS) or <= 3.25 um (PMOS) and so needs 0.41 um of diffusion. The resized schematic has every device at 0.42 um or more and a second keeper device (XP21), which the recipe places beside XP16. With it the lower half needs 7 tracks against 4 with its wired columns moved out, first short for CLKB, and the generator test test_cross_edge_flop_floorplan_routes keeps this as a listed miss.

Three further kinds of floorplan were tried, none of them committed:

- Annealing searches over the order of device groups, the half of each group, the home half of each net of both halves and the grouping gap of the rail crossings, scored by a density estimate and, where that came close, by the exact track assignment. Several hundred thousand recipes were scored by the estimate. The best placed at 21 to 23 double-height sites with one half routed and the other short by one track (5 against 4).
- The master and slave with their clock transistors paired by clock net (the NMOS of one transmission gate with the PMOS of the other latch's feedback), which removes split poly from the clock columns but leaves the data nets of each latch on wired trunks. The best needed 5 tracks in one half.
- The master in the lower half and the slave in the upper half with their clock PMOS linked under the rail (CLKI and CLKB each one poly through both halves). The clocks then took one short trunk or none in a half, but the detector's four inputs (D, ND, NM and M) crossed the channel of whichever half held it. With the contact pitches that the exact assignment gives up widened, the lower half of the best of these routed, and the upper half stayed one track short (5 against 4) for every choice of home half tried net by net.

A fresh reviewer's own annealing search of about 3,000 recipes found none that routes either. The area goal and every drawn check of rg_xedff_1 stay pending.

Output drain against the kit
----------------------------

The output drain of rg_inv_1 and rg_buf_1 was compared with that of sg13g2_inv_1 and sg13g2_buf_1 in the netlists that `signoff extract signoff/raft_guard.toml` wrote (the kit cells extracted by the same command), for our cells as drawn on commit 487db54 and again with the sideways gate contact of row G1 of the note Design review, drawn from the commit that follows this note's last change.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Drain (ad, um2)
     - NMOS ours
     - NMOS kit
     - PMOS ours
     - PMOS kit
   * - rg_inv_1 Y, at 0.405 um (487db54)
     - 0.3626
     - 0.2516
     - 0.5488
     - 0.3808
   * - rg_inv_1 Y, sideways contact
     - 0.2516
     - 0.2516
     - 0.3808
     - 0.3808
   * - rg_buf_1 X (either commit)
     - 0.3626
     - 0.2886
     - 0.5488
     - 0.4200
   * - rg_buf_1 net1, sideways contact
     - 0.187
     - 0.187
     - 0.2856
     - 0.2856

A drain runs from the gate edge (0.065 um from the gate centre) to the end of its contact column's diffusion (0.15 um past the contact centre). At the 0.405 um pitch that is 0.49 um, so the NMOS drain of width 0.74 um is 0.49 x 0.74 = 0.3626 um2 and the PMOS drain of 1.12 um is 0.5488 um2, as extracted. At the contacted pitch of 0.255 um it is 0.34 um long, which gives the kit inverter's 0.2516 and 0.3808 um2 exactly.

The gate of rg_inv_1 now stands at the contacted pitch beside Y, because its contact moves 0.15 um sideways on its poly pad towards the rail column on its other side. In rg_buf_1 both gates face the one rail column between them, and only one pad fits there, so A takes it (net1's drain is now the kit's) and the gate of net1 stays at 0.405 um beside X. Both cells keep their widths (3 and 4 sites).
