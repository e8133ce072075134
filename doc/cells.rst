Cells
=====

The first release has nine cells so far: eight single-height cells on rg_site (an inverter, a buffer, a strong buffer, the window generator rg_cwdly_1, a tie cell, a tap and two fillers) and the double-height cross-edge flop rg_xedff_1 on rg_site_dh. Logic runs between VDDV and VSS, and every PMOS body is the NWell on VDD. Only rg_tap_1 ties the wells. The row template and the tap policy are given in the note Row template.

Ports
-----

VSS and VDDV are the Metal1 rails and VDD is the Metal3 rail, each marked SHAPE ABUTMENT in the LEF. Signal pins are Metal1 with at least two Via1 access points each. The areas are the figures CELL.area_um2 of the sign-off run `signoff run signoff/raft_guard.toml` on commit a83f4b4, for rg_buf_4 of the same run, called by `make check`, on commit 1d36332, for rg_xedff_1 of the run on commit 2c72641, and for rg_cwdly_1 of `signoff run signoff/raft_guard.toml --only drc,abutment,lvs,pex,lef,original,routed,liberty,arcs,logic,rebuilt` on commit 695954c.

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
   * - rg_cwdly_1
     - CLK (input), CW (output), VDD, VDDV, VSS
     - CW = !CLK delayed by tau, three inverting stages
     - 9
     - 16.3296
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
   * - rg_xedff_1
     - CLK, D, CW, ER (inputs), Q, ERR (outputs), VDD, VDDV, VSS
     - Q takes D on the rising CLK edge. ERR is set by a D edge inside the CW window and cleared while ER is high
     - 23, double height
     - 83.4624

Transistors
-----------

All devices are sg13_lv_nmos and sg13_lv_pmos with L = 0.13 um, and all are single-finger but the output stages of rg_buf_4 and rg_cwdly_1. NMOS sources and bodies are on VSS. PMOS sources are on VDDV and bodies on VDD.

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
   * - rg_cwdly_1
     - XN0 to XN2 (first stage, in series), 0.42. XN3 to XN5 (second stage, in series), 1.17. XN6 (output), 2.34 in two fingers of 1.17
     - XP0 to XP2 (first stage, in series), 0.60. XP3 to XP5 (second stage, in series), 1.12. XP6 (output), 2.90 in two fingers of 1.45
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
   * - rg_cwdly_1
     - 9
     - 16.3296
     - sg13g2_dlygate4sd3_1, a non-inverting delay gate
     - 9
     - 16.3296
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

The inverter, buffer and fillers match the kit, and rg_buf_4 is one site narrower than sg13g2_buf_4 with the same output devices. rg_tie_1 gives both constants in the space of one kit tie cell. rg_tap_1 has no kit counterpart because the kit's cells carry their own ties. The kit has no inverting delay cell. Its delay gate of the same size reaches its delay with 0.5 um gates, which our generator does not draw.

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
   * - rg_cwdly_1
     - 0.394
     - The CW drain branch on the vertical track at x = 2.16 um, because the D1 trunk crosses the CW drain column.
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
  CW load as well as at the rated one, because tau is shortest there. For rg_xedff_1 these
  are the rows cwdly_tau_light, xedff_clean_light and xedff_clean_q_light (section Window
  generator rg_cwdly_1). The routed block is still to be checked at each flop for CW rising
  later than CLK falls by the settle time plus margin.
- rg_xedff_1 and rg_pedff_1 carry a removal check of ER against CW falling that includes
  the precharge time of the dynamic node, and the block is timed against it at both
  corners.

Window generator rg_cwdly_1
---------------------------

rg_cwdly_1 makes the checking window CW of a group of error-detecting flops. CW is CLK inverted and delayed by tau. We call the delay from CLK falling to CW rising tau_open and the delay from CLK rising to CW falling tau_close, both at 50 % of VDD. tau_open sets how long after CLK falls the window opens, so it must outlast the settle time of the master. tau_close is the post-edge part of the window, so it must be long enough for the detector to catch an edge at tau/2, and it is the hold constraint on every path into the flop.

The cell has three inverting stages. The first two are stacks of three devices in series on each side, and the output stage has two fingers as wide as the diffusion bands. tau_close runs through the first-stage NMOS stack, the second-stage PMOS stack and the output NMOS, and tau_open through the other three.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Stage
     - NMOS (W in um)
     - PMOS (W in um)
     - Drives
   * - First (CLK to D1)
     - XN0 to XN2 in series, 0.42 each
     - XP0 to XP2 in series, 0.60 each
     - 6.9 um of second-stage gate
   * - Second (D1 to D2)
     - XN3 to XN5 in series, 1.17 each
     - XP3 to XP5 in series, 1.12 each
     - 5.2 um of output gate
   * - Output (D2 to CW)
     - XN6, two fingers of 1.17
     - XP6, two fingers of 1.45
     - the CW net

The narrow first-stage NMOS stack pulls D1 down slowly into the wide second stage, which gives most of tau_close. The first-stage PMOS width trims tau_open. A stronger output stage would need a third finger, which does not fit in 9 sites.

The rated CW load is eight rg_xedff_1 CW pins and 20 fF of wire. The lightest allowed load is one rg_xedff_1 and no wire, where tau is shortest. A scratch deck that drove the CW pin of one extracted rg_xedff_1 with a 100 ps edge measured 3.0 fF (slow) and 3.2 fF (typ), so the rated load is about 44 fF.

Layout of rg_cwdly_1
--------------------

rg_cwdly_1 is drawn by the automatic placer in 9 sites (4.32 x 3.78 um), with the recipe key tight_stacks, so that the gates of each stack stand at the stack pitch of 0.31 um (the note Row template, section Stacks). From left to right it has the D1 drain column, the first-stage stack, a rail column, the two output fingers around the CW drain column, a rail column, the second-stage stack and the D2 drain column. The columns need 0.255 um at each of the nine contacted steps and edges, 0.31 um at each of the four stack steps and 0.405 um beside the CW column, where the contacted output gate stands. That is 9 x 0.255 + 4 x 0.31 + 0.405 = 3.94 um, and the generator draws the gates at x = 0.70, 1.01, 1.32, 1.83, 2.49, 3.00, 3.31 and 3.62 um. At the contacted pitch the four stack steps would take 0.80 um more, 4.74 um or 10 sites.

D1 runs on track 5 from the left edge to the second stage and D2 on track 4 from the right edge to the output gates. The D1 trunk crosses the CW drain column, so the CW branch is on Metal2 on the vertical track at x = 2.16 um, reached by a Metal1 jog from the column at x = 2.085 um. It runs between its Via1 at y = 0.84 and 2.52 um and ends 0.145 um past each, so its area is 0.20 x (2.52 - 0.84 + 2 x 0.145) = 0.394 um2, the figure that `make layouts` prints. The area is 16.3296 um2, the goal of 9 sites. drc, abutment, lvs, pex, lef, original, routed, liberty, arcs, logic and rebuilt passed on rg_cwdly_1 in `signoff run signoff/raft_guard.toml --only drc,abutment,lvs,pex,lef,original,routed,liberty,arcs,logic,rebuilt` on commit 695954c.

The characteriser adds settle_ns = 1.0 from the recipe to each arc window of the cell, because tau alone outlasts the base window at small loads (the note Characterisation).

tau of rg_cwdly_1
-----------------

Three floors bound tau, and the third one sets tau_open.

- Settle floor. tau_open less the slowest settle time of the flops on CW must be at least 50 ps (cwdly_tau), and the clean cycles must raise no flag with the flop's CLK 50 ps late, the skew budget (xedff_clean).
- Detector floor. A post-edge D edge at tau/2 after the rising CLK edge is caught only if it comes at least the detector latency before CW falls, so tau_close must be at least twice that latency (xedff_post_rise and xedff_post_fall).
- Load floor. tau may move by less than 15 % between the lightest allowed and the rated load. The output stage moves tau by 57 to 59 ps (typ) and 87 to 93 ps (slow) over that range, so tau must be at least about 390 ps (typ) and 620 ps (slow) at the rated load.

We design for 50 ps of tau over the floor of the tightest row at each corner. For cwdly_tau that is a figure of at least 100 ps. For the post-edge rows it means that tau_close is 50 ps above the shortest tau_close that still catches an edge at tau/2, which is the same as catching the edge 25 ps after tau/2. tau_open is held by the load floor, not by the settle floor, and lands well above its design margin. It moves no hold constraint.

The figures below were printed by `signoff sim signoff/raft_guard.toml xedff cwdly cwdly_light --corner typ,slow` on commit c18155b. The rated load is that of benches/cwdly.sp and the lightest that of benches/cwdly_light.sp. The settle times are those of the clean cycles of benches/xedff.sp, measured in benches/cwdly.sp beside tau. Only rg_xedff_1 is counted, because rg_pedff_1 is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (ps)
     - typ, rated
     - typ, lightest
     - slow, rated
     - slow, lightest
   * - tau_open
     - 432.6
     - 375.6
     - 668.3
     - 581.0
   * - tau_close
     - 425.5
     - 366.7
     - 673.2
     - 580.2
   * - settle time, rising and falling D
     - 214.5, 277.3
     - 214.6, 277.4
     - 357.1, 440.4
     - 344.0, 441.9
   * - tau_margin_ps (limit at least 50)
     - 155.3
     - 98.2
     - 227.9
     - 139.2

tau_open moves by 13.2 % (typ) and 13.1 % (slow) between the two loads, and tau_close by 13.8 % at both corners, all under the 15 % that the output stage must hold. tau_margin_ps keeps the 50 ps we design for over its limit everywhere but at the lightest load and the typical corner, where it keeps 48 ps. The clean cycles raised at most 0.0059 of VDD on ERR at both loads and both corners, and Q reached at least 0.996 of its level.

The post-edge rows were run with the D edge later than tau/2 by `signoff sim signoff/raft_guard.toml xedff --corner typ,slow --at late=35p,40p,45p,50p,55p,60p` on commit a1aa218, the 23-site layout, at the rated load. The falling case is the tighter one. It was flagged at 40 ps and missed at 45 ps at the typical corner, and flagged at 55 ps and missed at 60 ps at the slow corner, while the rising case was flagged at every delay we ran. tau_close therefore lies 80 to 90 ps (typ) and 110 to 120 ps (slow) above its floor, against the 50 ps we design for. A scratch configuration that adds rows of xedff_post_rise and xedff_post_fall with samples = 20 at the slow corner flagged both cases at tau/2 in every sample on the same commit, with tau_close from 651.9 to 702.2 ps across the samples. At ss, 1.08 V, -40 C, outside the two corners, the detector is slower and tau_close is not: the falling case was flagged at 30 ps and missed at 32 ps after tau/2 (`--corner slow --at temp=-40`), so tau_close lies 60 to 64 ps above its floor there, and the same scratch rows with 20 mismatch samples flagged both cases at tau/2 there (the note Characterisation, the table of corners).

At the lightest load the window closes earlier, but the detector latency stays the same. A scratch copy of benches/xedff.sp with one flop and no wire on CW, on commit c18155b (the 24-site layout, not run again since), missed the falling post-edge case with the D edge at tau/2 at the slow corner and flagged it 10 ps earlier, and at the typical corner it flagged it at tau/2 and missed it 10 ps later. The rising case was flagged at both corners. No row holds the post-edge cases at the lightest load, and the miss stands in signoff/pending.

rg_xedff_1 schematic
--------------------

rg_xedff_1 is a rising-edge transmission-gate master-slave flop with a footed dynamic detector and an error latch. The detector compares the four copies D, ND, NM and M in two pull-down branches (D with NM, ND with M), so DYN falls when D moves inside the window CW, and ER clears the latch while it is high. Every device is a single finger with L = 0.13 um. Its layout is described in section Floorplan of rg_xedff_1.

Each branch has a footer of its own, XN14 under D with NM and XN24 under ND with M, both gated by CW. With one footer shared by both branches, FOOT would have to be contacted at both ends of the detector's diffusion. With two, the diffusion runs from one DYN drain through the branches and footers to the other DYN drain with VSS in its middle, and only DYN needs a wire. The testbench on the schematic gave the same results with one footer and with two.

The widths follow the row template of the generator. Every device is at least 0.42 um wide, so that a signal contact fits clear of the rail (section Floorplan of rg_xedff_1). NMOS devices are at most 0.74 um and PMOS devices at most 0.72 um, except XP2, XP13 (the Q output) and XP15 at 1.12 um.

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
     - XP2: 1.12
   * - Delay (NDB, NDD)
     - XN3: 0.74. XN4: 0.42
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
     - footers XN14 and XN24, branches XN15 to XN18: 0.74. DYNB inverter XN19: 0.42
     - precharge XP14: 0.42. DYNB inverter XP15: 1.12. keeper XP16, XP21 in series: 0.42 each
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

The input inverter is skewed the same way (XP2 at 1.12 um against XN2 at 0.42 um), and XN3 at 0.74 um adds load on ND. A real driver's edge comes up more slowly in its upper part than a straight ramp of the same 20 to 80 % slew, so on a slow rising D the D-with-NM branch would otherwise see its gate low while NM is still high. With the high trip point and the slower ND, NM starts to fall only once D is well up (section Late D edges from a driver). The cost is setup time of a rising D, which the Liberty carries.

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

The settle time is taken from the flop's CLK falling edge to the branch gate that was left high (NM after a rising D, M after a falling D) at 10 % of VDD, in the clean cycles of the testbench. On the extracted netlist, with CW from rg_cwdly_1 at its rated load, it is 214.5 ps (rising D) and 277.3 ps (falling D) at the typical corner and 357.0 ps and 440.4 ps at the slow corner (section Testbench). The clean D edge sits in the middle of the part of the CLK high phase where CW is low, so it comes later as tau_close grows, and the rising settle time at the slow corner is 21 ps longer than with the ideal window of tau = 360 ps. rg_cwdly_1 opens the window 155 ps (typ) and 228 ps (slow) after the slowest settle time (section tau of rg_cwdly_1).

On the schematic, before the layout, the settle time was 203 ps (rising D) and 246 ps (falling D) at the slow corner, and 132 ps and 159 ps at the typical corner.

Testbench
---------

benches/xedff.sp drives seven instances from ideal sources, each with 4 fF on Q and ERR. CW comes from an extracted rg_cwdly_1, driven by the CLK of the window and loaded by the rated load: the seven flops under test, one held flop and 20 fF. A first run measures tau_open and tau_close, and the control block of the deck runs it again with every event placed against them. ER is released in the middle of the first CW low phase. The pre-edge D edges sit in the middle of the pre-edge part of the second window (CW rising to CLK rising), the post-edge edges tau_close/2 after the rising CLK edge, and the clean D edges in the middle of the part of the CLK high phase where CW is low. The clean flop sees CLK 50 ps late. Every case is checked in the second window or, for the clean cycles, in the second and third. Besides the sharp edge, each pre-edge case runs D at its max_transition of 0.6 ns from 20 to 80 %, a straight ramp of 1.0 ns from rail to rail whose middle is the edge's time (section Margins).

The figures below were printed by `signoff run signoff/raft_guard.toml` on commit 5c15288, the 23-site layout with the widths of section rg_xedff_1 schematic. Every row is met at both corners. The 24-site layout's figures (commit c18155b) are given where they differ.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted, CW from rg_cwdly_1
     - Limit
     - typ
     - slow
   * - tau_open and tau_close of the window (ps)
     - none
     - 432.9, 425.3
     - 668.7, 672.9
   * - xedff.clean_err (fraction of VDD)
     - at most 0.1
     - 0.0043
     - 0.0055
   * - xedff.clean_q, worst (fraction of VDD)
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.pre_rise_err and pre_fall_err, sharp and at max_transition
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.post_rise_err and post_fall_err
     - at least 0.9
     - 1.000
     - 1.000
   * - settle time, rising and falling D (ps)
     - none
     - 185.5, 243.9 (24 sites: 214.5, 277.3)
     - 303.0, 388.7 (24 sites: 357.0, 440.4)
   * - ND to NDD, rising and falling D (ps)
     - none
     - 125.5, 83.1 (24 sites: 160.8, 129.6)
     - 206.1, 133.8 (24 sites: 269.3, 195.1)

Late D edges from a driver
--------------------------

benches/xedff_driven.sp drives D as a block does. Each of the eight flops on one window takes D from rg_buf_1 into a capacitor, and the flops and rg_cwdly_1 take CLK from one rg_buf_4 with 20 fF of wire on its output, as the clock tree of the plan places them. CW carries the rated load. A first run measures the window and, for each sense, the 20 to 80 % slew and the delay of rg_buf_1 into loads of 60, 110, 160 and 210 fF. The control block then sets the load for a slew of 0.997 times the max_transition of D, linear between the two loads around it, and places every edge by its 50 % crossing on D.

- The pre-edge cases put a rising and a falling edge 10 and 20 % into the pre-edge part (CW rising to CLK rising).
- A search across the master's setup boundary places rising edges from 900 ps before the CLK edge up to it, five and then eight to a run, and keeps the span between the last edge that Q takes and the first that it loses, down to 0.25 ps. A last run places edges 0 to 3 ps past that span and checks that an edge 1 ps before it is taken and one 1.5 ps after it is lost (search_found).
- Every searched edge counts in setup_sweep, Q towards the new D or ERR, whichever is higher, and every one that arrives inside the pre-edge part also counts in pre_rise_err.

The rising edge of rg_buf_1 reaches the aimed slew with 138.5 fF at typ, inside its max_capacitance of 0.15 pF with the D pin. Its falling edge is faster and needs 193.2 fF, beyond that max_capacitance, so the falling cases at typ stand for a weaker driver. The figures below were printed by the same run on commit 5c15288.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted, D from rg_buf_1
     - Limit
     - typ
     - slow
   * - Window opens before the CLK edge at the flop (ps)
     - none
     - 539.6
     - 285.9
   * - Load on D, rising and falling edge (fF)
     - none
     - 138.5, 193.2
     - 86.4, 112.2
   * - xedff_driven.d_slew_ps, every edge
     - 585 to 600
     - 596.3 to 598.6
     - 590.3 to 599.3
   * - xedff_driven.pre_rise_err, worst of 36 (typ) and 3 (slow) edges
     - at least 0.9
     - 1.000
     - 0.997
   * - Lowest DYN, rising edge 10 and 20 % in (fraction of VDD)
     - none
     - 0.26
     - 0.00
   * - xedff_driven.pre_fall_err, worst
     - at least 0.9
     - 1.000
     - 1.005
   * - Setup boundary, before the CLK edge (ps)
     - none
     - 405.5
     - 619.2
   * - xedff_driven.setup_sweep, worst of 36 edges
     - at least 0.9
     - 1.000
     - 0.0002 (pending)
   * - xedff_driven.search_found
     - at least 0.9
     - 1
     - 1

At the slow corner the window opens only 285.9 ps before the CLK edge, and rising edges from 619.5 to 602.4 ps before it are lost by the master with no flag. This is the band of section Open items, seen here with a real driver and a buffered CLK, and the row stands in signoff/pending. The same bench with a sharp D from rg_buf_1 (`--at slew=0.06n` with loads of 2 to 24 fF) loses a narrower band of rising edges with no flag at slow, where the window study with its ideal CLK finds none, and none at typ (the note Results, section Detection window of rg_xedff_1). At typ the setup boundary lies inside the pre-edge part, every searched edge inside that part is flagged, whether Q takes it or not, and the two searched edges before the window opens are taken.

Earlier runs
------------

Before rg_cwdly_1 existed, CW was an ideal copy of !CLK delayed by tau = 360 ps at both corners, and the slow D edge was 300 ps from 20 to 80 %. The figures below were printed by `signoff sim signoff/raft_guard.toml xedff --schematic --corner typ` and `--corner slow` on commit f63f30b, the resized schematic with one footer, at a time when rg_xedff_1 was among the cells of [library] for these runs only. The schematic with two footers, as committed in a236b59 and run the same way from a scratch configuration, gave clean_err 0.00033 (typ) and 0.00032 (slow), the same figures as the table for every other row, and the same miss of the falling post-edge case at the slow corner (0.0000018). The limits are the specification's.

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

Every row is met on the schematic at both corners except the falling post-edge case at the slow corner, which the resized schematic misses (section Margins). Before the resize every row was met.

On the extracted netlist with that ideal window, the clean and pre-edge rows were met at both corners and both post-edge rows were missed at the slow corner. The figures below were printed by `signoff sim signoff/raft_guard.toml xedff --corner typ` and `--corner slow` on commit 2c72641, with tau = 360 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted
     - Limit
     - typ
     - slow
   * - xedff.clean_err (fraction of VDD)
     - at most 0.1
     - 0.0059
     - 0.0057
   * - xedff.clean_q, worst (fraction of VDD)
     - at least 0.9
     - 1.000
     - 0.996
   * - xedff.pre_rise_err and pre_fall_err
     - at least 0.9
     - 1.000
     - 1.000
   * - xedff.post_rise_err
     - at least 0.9
     - 1.000
     - 0.000 (missed)
   * - xedff.post_fall_err
     - at least 0.9
     - 1.000
     - 0.000 (missed)
   * - settle time, rising and falling D (ps)
     - none
     - 215, 277
     - 336, 450
   * - ND to NDD, rising and falling D (ps)
     - none
     - 161, 130
     - 266, 213

The wiring of the drawn cell almost doubles the settle time and the delay from ND to NDD against the schematic (132 and 159 ps settle, 74 and 62 ps delay at typ). The largest wire loads in the extracted netlist are M (6.2 fF), NM (5.1 fF), NDB (5.1 fF), CLKB and CLKI (3.7 and 3.4 fF), DYNB (3.6 fF) and DYN (3.1 fF), where a 0.42 um gate is about 0.6 fF. Runs with `--at tau=...` at the slow corner on the same commit met the rising post-edge row at tau = 440 ps and above and the falling one from 600 ps (missed at 560 ps). In a run of the falling case at tau = 360 ps on the 25-site layout of commit dcde790, with the inner nodes printed, ND rose 80 ps after D fell and DYN had reached only 0.5 V when CW fell, so DYNB never switched. These runs set the floors of tau that rg_cwdly_1 was designed to.

Margins
-------

With CW from rg_cwdly_1 we ran benches/xedff.sp with one parameter changed, by `signoff sim signoff/raft_guard.toml xedff --corner typ,slow --at ...` on commit c18155b.

- The falling post-edge case is the tightest. It was flagged with the D edge 28 ps after tau/2 and missed at 31 ps at the typical corner, and flagged at 30 ps and missed at 33 ps at the slow corner. With the widths of section rg_xedff_1 schematic, the detection window study (the note Results) puts the last flagged falling edge 44 ps (typ) and 54 ps (slow) after tau/2. The rising case was flagged at every delay we ran, up to 70 ps.
- The D edge at max_transition. The pre-edge cases were flagged at every 20 to 80 % slew from 300 ps to 1.4 ns at both corners. At 1.5 ns the rising case was flagged at the typical corner and missed at the slow corner, and from 1.6 ns it was missed at both. The falling case was flagged up to 3 ns and missed at 4 ns at the slow corner. A D ramp this slow spans the rising CLK edge, so part of what flags it is the post-edge mismatch.
- The pre-edge overlap alone. With CLK held low and CW high throughout, so that only the overlap of D with NM or of ND with M can discharge DYN, a rising D edge was flagged at a slew of 820 ps and missed from 850 ps at the typical corner, and both senses were flagged up to 1.0 ns at the slow corner and the falling one up to 1.0 ns at the typical corner (scratch decks on the extracted netlist of commit efe9fb3's layout, 6 fF on ERR). This is the tighter limit, and the characteriser's pre-edge side state of D to ERR meets it at every slew of its table. We set the max_transition of D to 0.6 ns. With D from rg_buf_1 (section Late D edges from a driver) every pre-edge edge of that bench was flagged at an aimed slew of 0.82 ns at both corners, and the rising edge 10 % into the pre-edge part was missed at 0.85 ns at typ and flagged at slow (`signoff sim signoff/raft_guard.toml xedff_driven --corner typ,slow --at slew=0.82n,0.85n` on commit 5c15288). The max_transition therefore leaves 36 % of slew to the last flagged driven edge, and the pre-edge rows of both benches run D at 0.6 ns.

- The skew budget in the post-edge part. benches/xedff_skew.sp runs the post-edge cases with the flop's CLK 50 ps late and the D edge tau/2 after that CLK, as the clean cycles allow the skew. The rising case is flagged at both corners, and the falling one is missed at typ and flagged at slow (rows xedff_post_rise_skew and xedff_post_fall_skew, `signoff run signoff/raft_guard.toml` on commit 5c15288).
- The post-edge cases at max_transition. A post-edge edge at 0.6 ns placed at tau/2 is missed at both corners, because a slow edge is flagged only up to 62 to 213 ps after the CLK edge (the note Results, section Detection window of rg_xedff_1). No row holds it, and it stands in signoff/pending.

The runs below were made with the ideal window, by `signoff sim` with `--at` on commit f63f30b, at the slow corner for post (3.17 to 3.2 ns) and tau (260 to 380 ps), and at the typical corner for slew (350 to 500 ps).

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

rg_xedff_1 has 47 transistors: 24 in the flop, 11 in the detector, 8 in the error latch and 4 in the delay. Without the delay, the second keeper device and the second footer the topology has 41. The cross-edge flop of In Situ Error Detection Enabling Diverse Path Coverage is claimed at 31 transistors in its Table II, on another node.

Open items
----------

- signoff cannot simulate the recovery of ER against CW rising, so a second simulation in the unit tests stands in for it (the note Characterisation, section Figures of rg_xedff_1 from a second simulation).
- At the lightest allowed CW load the falling post-edge case at tau/2 is missed at the slow corner (section tau of rg_cwdly_1).
- With the flop's CLK 50 ps late the falling post-edge case at tau/2 is missed at typ, and with D at its max_transition both post-edge cases are missed at both corners (section Margins).
- At the slow corner with a 2 ns clock and D at its max_transition, a band of rising D edges before the window opens is lost by the master with no flag (the note Results, section Detection window of rg_xedff_1, and section Late D edges from a driver).
- The area is 83.46 um2 against the goal of 65.78 um2 (section Floorplan of rg_xedff_1).
- The routed block does not place the flop yet.

Floorplan of rg_xedff_1
-----------------------

rg_xedff_1 is drawn by the generator from cells/rg_xedff_1.toml, which the floorplan search writes (section Floorplan search), 23 double-height sites wide (11.04 x 7.56 um). The detector, the ERR gate of the error latch and the slave with the output inverter are in the lower half. The input inverter, the DYNB inverter, the first delay stage, the Y gate of the error latch, the master with the second delay stage and the clock inverters are in the upper half. Each half has 13 gate columns. Each transmission gate shares its clock columns with the feedback of the same latch, so every clock column has the same net on its NMOS and PMOS gate, and the slave's two clock columns stand under the master's. The PMOS gates of each pair are one poly through the VDDV rail, so neither clock crosses the rail on Metal2.

.. list-table::
   :header-rows: 1
   :widths: 12 52 36

   * - Half
     - Chains, left to right
     - Shared diffusions
   * - Lower
     - the detector (XN17, XN18, footer XN24, footer XN14, XN16, XN15) with the precharge XP14 and the keeper (XP21, XP16) over its last three columns, the ERR gate (XN23, XN22 and XP20, XP19), then the slave (transmission gate, feedback and SB inverter) and the output inverter
     - the ERR gate shares VSS with the output NMOS XN13, and its PMOS chain runs on through VDDV into the slave's feedback
   * - Upper
     - the input inverter with the DYNB inverter, the first delay stage with the Y gate, the second delay stage's NMOS XN4, the master (inverter, feedback and transmission gate) and the clock inverters
     - XN4 ends the Y gate's island on its VSS, left of the master, so NDD runs on Metal1 to the master's transmission gate

No diffusion carries a net from one gate to another. The generator places each island at its own pitches, and where a linked column or a Metal2 branch must move right, the island takes up the move in its own gaps, each opened to the wired contact pitch (0.405 um) at most, and otherwise slides right as a whole (test_moved_gate_slides_its_island_instead_of_stretching in tests/test_generator.py). The extracted netlist has no drain or source above 0.49 um of area per um of width, where a region that Magic halved between two unequal widths is taken over both (section Floorplan search). One diffusion is longer than it need be: the slide opens the gaps beside the uncontacted X1 and KP diffusion of the detector to the wired pitch, so its two gates stand 0.645 um apart where 0.51 um would do (design review row R15-1). Taking that room away leaves the floorplan unroutable, and the best floorplan that routes without it, in a sample of 520 across eight seeds, is 25 sites wide.

doc/rg_xedff_1_channels.txt lists every trunk by track and every Metal2 branch with its track, as `make channels-update` generates it. Eight nets cross the rail on Metal2, on nine vertical tracks: D, ND, DYN, DYNB, ERR, NM, Y and M (twice, once for each group of its upper-half columns). The lower half uses tracks 2 to 7 and the upper half tracks 3 to 7.

The width is set as follows. The upper half at its own pitches is 9.75 um (21 sites): 18 gaps at the contacted pitch (0.255 um), 4 gaps of 0.375 um beside a sideways contact pad, 4 of 0.405 um, 3 island gaps of 0.51 um and 0.51 um of edge margin. The island gaps cost 1.53 um and the wider pitches 1.08 um over the contacted pitch. The lower half is 9.24 um. Lining the slave's clock columns up under the master's makes the upper half 9.90 um, and moving the diffusion columns whose branches go to Metal2 near or onto vertical tracks, with their islands, brings the cell to 11.04 um and 23 sites.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Area
     - 83.46 um2
     - rg_xedff_1.area_um2 of `signoff run signoff/raft_guard.toml` on the working tree of this change
   * - Against sg13g2_dfrbp_1 (52.62 um2)
     - 1.59
     - rg_xedff_1_stretch_ratio of the same run; the binding goal is 1.25 (18 sites)
   * - Transistors per single-height site width
     - 1.02 (47 in 46)
     - sg13g2_dfrbp_1 reaches 1.17 (34 in 29), sg13g2_sdfrbp_1 1.21 (46 in 38) and sg13g2_sdfbbp_1 1.37 (48 in 35); the 24-site layout had 0.98
   * - Gate columns per half
     - 13 and 13
     - cells/rg_xedff_1.toml; the 24-site layout had 14 and 11
   * - Metal2
     - 12.72 um2 on 19 of 23 vertical tracks
     - `python3 -m raft_guard.build rg_xedff_1` on commit 5c15288
   * - Generator time
     - 2.0 to 3.9 s
     - the same command (process time), in three runs on this change; rg_cwdly_1 takes 4.0 s, rg_buf_4 0.5 s and each other cell under 0.05 s
   * - Transistors
     - 47
     - cells/rg_xedff_1.spice; the cross-edge flop of In Situ Error Detection Enabling Diverse Path Coverage is claimed at 31 in its Table II, on another node

On each of the 19 tracks the Metal2 covers between 1.43 and 5.08 um of the 7.56 um height, 63.6 um of track in all (57.5 um on 17 tracks in the 24-site layout). At the 0.20 um Metal2 width that is 12.72 um2, the area that the build prints for the union of the shapes. The area of the cell is 23 x 0.48 x 7.56 = 83.46 um2. The routed block does not place the flop yet, so what the Metal2 costs the block router is not known.

Floorplan search
----------------

The recipe of rg_xedff_1 is written by the floorplan search, ``python3 -m raft_guard.floorplan rg_xedff_1``, from the brief cells/floorplans/rg_xedff_1.toml. The brief cuts the schematic into blocks, each a few gate columns with their NMOS and PMOS rows as a recipe gives them (the clock inverters, the master with the second delay stage, the slave with the output inverter, the detector and so on), and some blocks have more than one form. It also names the link candidates (the slave's clock PMOS over the master's), the start arrangement, and the nets of the settle and CLK to Q paths: ND, NDB, NDD, NM, M, CLKB, CLKI, S, SB, DYN and DYNB.

A state of the search places every block in a half, in an order, in one of its forms and mirrored or not, and uses each link or not. Neighbouring blocks share a diffusion wherever their facing devices can be turned to share a net, and break there otherwise. The search anneals the states with a fixed seed over a fixed count of moves (move, swap, mirror, next form, toggle a link) on an estimate made without routing. The estimate places both halves at their own pitches with the linked columns lined up and the rail crossings chosen. It then counts, for each channel, the tracks it lacks at its most crowded point with one track kept spare, where every gate net takes a trunk and tracks 2 and 7 count only clear of another net's diffusion contact, and it adds the wider half, the nets in vertical constraint cycles, the depth of the constraint graph beyond 4 tracks, the density beyond 4 trunks, and the trunk length of the timing nets with 3.78 um for each crossing of the VDDV rail. The best estimates are then drawn by the generator, two at a time, up to the brief's count of routes, with the start drawn last, and the narrowest that builds is written with a first line naming the command. The search iterates in a fixed order, so the same brief gives the same recipe in any process (test_same_seed_same_recipe_in_two_processes), and `make check` runs it again and compares.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - Seed, moves, floorplans scored
     - 1, 10,000, 897
     - ``python3 -m raft_guard.floorplan rg_xedff_1 --jobs 2`` on the working tree of this change
   * - Search time
     - 21.4 s
     - the same run, on eight cores with two jobs
   * - Best estimates drawn
     - 7, none builds
     - the same run; each is 9.75 um (21 sites) wide at its own pitches, and each fails on CW or D in the lower channel
   * - Floorplan written
     - the start, 23 sites
     - the same run

The search does not yet find the floorplan it writes. The 23-site floorplan was found by drawing a sample of the ranked estimates of other seeds with the generator, and it is the brief's start. The estimate's count of missing tracks was checked against the router on samples drawn in this change with scratch scripts, which are not committed: on 134 floorplans of seeds 10 to 15 it told 257 of 268 halves right (179 before the count was added), and the only floorplan of 229 from seeds 1 to 9 that builds was among those it predicts to route. It cannot see what the router does after its first attempt, where it gives up contact-pitch constraints and moves columns onto tracks, and that is where the seven best estimates of seed 1 fail (plan:floorplan:estimate in the pending list).

The extracted netlist (``python3 -m raft_guard.extracted build/extracted/rg_xedff_1.spice`` on commit 5c15288) has no drain or source above 0.50 um of area per um of width, against the limit of 0.68 um (a contacted column between two gates at the 0.405 um pitch). Magic splits a shared diffusion equally between the devices on it, so a contacted column between two gates at the wired pitch reads 0.34 um per width on each, and an end column at the wired pitch 0.49 um. The one terminal at 0.50 um is the VSS source of XN20 (0.42 um), whose column it shares with the 0.74 um XN3. Each reads 0.21 um2, and over both widths the column is 0.36 um. The next, at 0.49 um each, are end columns at the wired pitch: the drains of XN15 and XP16 (DYN), XP15 and XN19 (DYNB), XN4 (NDD), XN1 and XP1 (CLKI), and the sources of XP8 (NM), XP20 (ERR) and XN23 (VSS). The next is the source of XP10 on VDDV, at 0.41 um. test_flop_uses_no_diffusion_as_a_wire holds the flop to 0.49 um, tighter than the 0.68 um of the specification, and takes a region that Magic halved between two devices of unequal width over both widths (raft_guard.extracted.shared_length). A contacted end column of 0.42 um width reads 0.1428 um2, which is 0.34 um (Cnt.f, the contact and Cnt.c) times the width (test_contacted_end_column). In the 24-site layout NDD read 0.8655 um2 on XN4 and XN5 (2.06 um per um of XN4's width) and MFP 0.7035 um2 on XP7 and XP8 (1.68 um).

The wire load of each timing net is the sum of every capacitor on it in the extracted netlist, supplies included. The gate and junction capacitance is in the device models.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Net
     - 24 sites (fF)
     - 23 sites (fF)
     - Where it runs now
   * - ND
     - 2.18
     - 2.42
     - upper half to the detector, across the rail
   * - NDB
     - 5.08
     - 3.11
     - within the upper half
   * - NDD
     - 2.39
     - 2.44
     - on Metal1, XN4 to the master
   * - NM
     - 5.14
     - 4.23
     - upper half to the detector, across the rail
   * - M
     - 6.21
     - 6.03
     - lower half, two crossings to the master
   * - CLKB
     - 3.71
     - 2.45
     - upper half, poly to the slave
   * - CLKI
     - 3.37
     - 2.17
     - upper half, poly to the slave
   * - S
     - 1.99
     - 2.04
     - within the slave
   * - SB
     - 2.82
     - 2.30
     - within the slave
   * - DYN
     - 3.13
     - 3.60
     - detector and keeper, across the rail to the DYNB inverter
   * - DYNB
     - 3.63
     - 3.43
     - upper half to the keeper, across the rail

The 24-site figures come from the extracted netlist of the build on commit a0f07a6, the 23-site figures from the build on commit 1d2ea11, before XP2, XN3 and XP15 were widened, both by ``python3 -m raft_guard.extracted``. The sum of every capacitor of the 24-site netlist, 32.557 fF, equals the figure rg_xedff_1.wiring_fF that signoff reported for that layout.

The settle times of the master, NM after a rising D edge and M after a falling one, fell by 12 to 16%. They were measured on the extracted flop with CW from rg_cwdly_1 at its rated load, by ``signoff sim signoff/raft_guard.toml cwdly --corner typ,slow``, on a clone of commit a0f07a6 for the 24-site layout and on commit 1d2ea11 for the 23-site one. The figures of the current widths are in section Testbench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Settle time (ps)
     - 24 sites, typ
     - 23 sites, typ
     - 24 sites, slow
     - 23 sites, slow
   * - NM, rising D
     - 214.5
     - 185.7
     - 357.1
     - 299.5
   * - M, falling D
     - 277.3
     - 244.3
     - 440.4
     - 388.9
   * - tau less the slower settle (cwdly_tau)
     - 155.3
     - 188.6
     - 227.9
     - 279.9

Earlier floorplans
------------------

The first floorplan, tests/cases/generator/floorplan/rg_xedff_1.toml on the 46-transistor schematic of that time, split the flop by clock phase and needs 7 tracks against 4 in its lower half (8 against 6 with tracks 2 and 7). The generator test test_cross_edge_flop_floorplan_routes keeps it as a listed miss. Annealing searches of several hundred thousand recipes over four-track channels, including the linked clock columns above, found none that routes: the best were one track short in one half. The 24-site floorplan that followed came from annealing searches over the order, half and orientation of nine groups of devices and the home half of each shared net, scored by the generator itself with tracks 2 and 7 and, in the last runs, with Metal1 jogs. They went from 27 to 25 and then 24 sites. Those searches were scratch scripts. The 24-site floorplan routed only because the generator of that time lined the master's clock columns up with the slave's by stretching the NDD diffusion over 2.1 um and the MFP diffusion over 1.7 um, which left 3.5 um of the upper half with no gate and its channel free. With the islands sliding instead, it needs 7 tracks in its upper half where it has 6.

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
