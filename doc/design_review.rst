Design review
=============

Every change to the architecture gets a fresh review before design work on it starts. The reviewers get only the requirements and the plan, work concrete cases through it at the worst corner, and report only faults that they can show. A fault enters this table with its failing case and stays with its fix and the test or run that covers it. Where that part is not built yet, its row in the pending list stands in for the test.

Rows 1 to 11 are the findings of the first review of the plan (Design review of the architecture). They were shown with pre-layout ngspice decks of stand-in circuits at tt, 1.20 V, 25 C and ss, 1.08 V, 125 C, and every fix is now in the plan (raft-guard architecture).

Rows S1 to S4 are the four cases of the second review (Cases from a second review of the plan). They were found by reading the plan. S3 is now held by rows of our own, S4 has been simulated by the removal check of rg_xedff_1, and nothing has been simulated for S1 and S2 yet.

Rows T1 to T6 are the findings of the review of the row template as drawn (the note Row template) and of the design decisions taken with the first six cells. The reviewer had only the requirements, the plan and that change. T1, T2, T3, T5 and T6 were shown with OpenROAD runs of a stand-in LEF that copies the template, T4 by reasoning on an assumed rg_xedff_1 netlist with the stacked-gate pitches measured in the kit's deck. The reviewer also worked the template's rule arithmetic, abutment in both flips, the tap, the start-up of rg_tie_1 as VDDV ramps (simulated at both corners, HI always reached VDDV) and power-down, and found no fault there.

Rows P1 to P4 are the findings of the review of the poly straps, which joined the generator with rg_buf_4 (the note Row template, section Poly straps). The straps were coded before that review, which is a departure from our rule. The reviewer had only the requirements, the plan and the change, and drew 55 cells of its own through the kit's DRC and LVS, all clean. It also found the strap's poly resistance (about 13 squares at up to 10.5 ohm each at 125 C) moved the delay of rg_buf_4 by less than 0.5 ps in ngspice, and that the strapped layout never had more pin or net capacitance than the one without straps in the eight cells it extracted both ways.

Rows G1 to G5 are the findings of the review of the rewritten section Layout generator of the plan (Design review of the architecture, second table). Their fixes are in the plan, and the rows below say how far the generator of this release follows them.

Rows F1 to F8 are the findings of a third fresh review, of the exact track assignment and the rail crossings by group (both coded before the review) and of a proposed five-track channel (not coded). The reviewer ran the kit's KLayout deck on rectangles of its own for the proposed geometry. The five-track channel was not adopted, so its rows stand as reasons against it.

Rows R1 to R6 are the findings of a fresh review of that generator as coded, which again came after the code and not before it. The reviewer had the requirements, the plan, a description of the change with its departures from the plan, and the code. It ran the generator on netlists of its own, the router on 20,000 random channels, the kit's KLayout DRC on about ten cells, and an annealing search of about 3,000 flop recipes.

Rows O1 to O5 are the findings of a fresh review of the outer tracks and of rail contacts at the rail end of the diffusion (the note Row template, section Channel tracks). The change was coded as a probe on the flop first, and the review ran while rg_xedff_1 was being drawn with it, so it too came after the code. The reviewer had only the requirements, the plan and a description of the change, and ran the kit's KLayout deck four times on rectangles of its own.

Rows W1 and W2 are findings of the detection window study of rg_xedff_1 (the note Results, section Detection window of rg_xedff_1), a sweep of the D edge across the window on the extracted cells, not of a review. Rows W3 and W4 are findings of runs of benches/xedff_driven.sp and benches/xedff.sp with parameters of the command line (`--at`) on commit a1aa218, also not of a review.

Rows K1 to K5 are the findings of a fresh review of the checking window as built: rg_cwdly_1 and its tight stacks, the Liberty and Verilog of rg_xedff_1, the benches with CW from rg_cwdly_1, the branch faults and the first detection window study. It came after the code. The reviewer had only the requirements, the plan and a description of the change, and ran `signoff sim` on copies of the benches, points of the window sweep and constraint searches of the characteriser on the extracted cells, and the unit tests of the tight stacks. It found no fault in the tau figures, the clean cycles at the lightest load, the removal table, the branch faults or the tight stacks.

Rows C3 and C5 are taken from the review that added the layout rules of issue 15 to the plan (raft-guard design review, rows C3 and C5). Their fixes came with the floorplan search.

Rows R15-1 to R15-3 are the findings of a fresh review of the generator change that drew rg_xedff_1 at 23 sites: islands that slide instead of stretching a diffusion, the floorplan search, and the two branch faults moved to cuts that still route. It came after the code. The reviewer had only the requirements, the plan and a description of the change, measured every contact gap of the nine library cells and eleven generator cells on the GDS, ran both faulted copies through the xedff testbench at typ (each fails only its own two rows), and ran the search twice in different processes (identical recipes, 22 s on two cores). The plan has a chain break where lining up a column would stretch a diffusion. The generator slides the island instead and breaks a chain only where a recipe writes ``||``. The reviewer found no layout that the slide loses.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - D moves while CLK is high, driven from a short path. The master reloads only 140 ps (tt) or 220 ps (ss) after CLK falls, and the end of the M1 to M3 chain of rg_pedff_1 settles after 260 ps and 420 ps. With tau at 100 ps (tt) DYN dipped to the latch trip point, and at ss with tau at 130 ps the flag was set. Skew between the CLK of rg_cwdly_1 and that of its flops makes it worse.
     - high
     - tau has a floor of the slowest settle time in the group plus detector margin plus a 50 ps skew budget, and rg_cwdly_1 takes CLK from its flops' leaf (raft-guard architecture, section Window generator).
     - xedff_clean, pedff_clean and their Q rows with the flop CLK 50 ps late, and cwdly_tau. xedff_clean and cwdly_tau pass with CW from rg_cwdly_1 (the note Cells, section tau of rg_cwdly_1). cwdly_tau counts rg_xedff_1 only, pending as plan:cwdly:pedff_settle, and pedff_clean is pending as raft_guard:spec:pedff_clean.
   * - 2
     - A Q-to-D path through zero to two inverters has a CLK-to-Q delay of 190 ps (tt) and 293 ps (ss), so D moves inside a post-edge window of 250 to 450 ps. STA sees only setup and hold against CLK, so a block that is clean in timing flags an error on every toggle.
     - high
     - Liberty has a hold check of D against CW falling and Verilog the matching $hold. CW is a clock pin, rg_cwdly_1 has a CLK-to-CW arc, and the block flow repairs hold with CW propagated (raft-guard architecture, section Error-detecting flip-flops).
     - signoff arcs on the hold of D against CW falling of rg_xedff_1 at both corners. Block check plan:block:cw_hold_slack.
   * - 3
     - With CLK stopped low after wake, CW stays high, so DYN is never precharged and comes up near 0 V. ER clears ERR only while it is high, so ERR is set again when ER falls. The last SLEEPOUT marks the end of the chain (about 1 ns for 20 headers), not a settled rail (about 20 ns).
     - high
     - ER is released only while CW is low, with a recovery check of ER against CW rising. RET falls only after the slow-corner wake time has passed since the last SLEEPOUT (raft-guard architecture, section Power gating and retention).
     - wake_clean and wake_clean_q, pending as raft_guard:spec:wake_clean and raft_guard:spec:wake_clean_q. The recovery check of ER against CW rising is in the Liberty of rg_xedff_1, but signoff's arcs check cannot simulate it (tool rows raft_guard:arcs:rg_xedff_1/typ/recovery/CW-ER/fall and its slow twin), so a second simulation in the unit tests stands in.
   * - 4
     - Played through the behaviour model of signoff, the first statetable set ERR on a clean capture with CW high, because it compared D with the old stored value. ER released with DYN low left ERR at 0 where the transistors give 1.
     - high
     - The statetable and the Verilog keep the dynamic node as a state of its own. It is precharged while CW is low and discharged by a D edge with CLK low, or by D differing from the master's held value with CLK high.
     - signoff logic on rg_xedff_1 at both corners, against its statetable and its Verilog. rg_pedff_1 pending as plan:cell:rg_pedff_1.
   * - 5
     - With the header off, the gated PMOS diffusions in the NWell at VDD leak into VDDV. 100 latch pairs behind an 8 um header parked VDDV at 0.70 V (0.65 of VDD) at ss, still there after 1 ms, so gated state survives and a retention test proves nothing.
     - high
     - rg_hdr_1 has a clamp NMOS from VDDV to VSS. It is driven from the VDD-side SLEEP buffer, is on while SLEEP is high and turns off before the switch turns on.
     - rdff_retain_1_off and rdff_retain_0_off (VDDV below 0.1 of VDD within 100 ns) and the fault hdr_no_clamp, pending as raft_guard:spec:rdff_retain_1_off, raft_guard:spec:rdff_retain_0_off and plan:fault:hdr_no_clamp.
   * - 6
     - One 8 um header feeding eight flops and their clock buffer at 200 MHz let VDDV fall to 0.82 (ss) and 0.81 (tt) of VDD, with an average drop of 33 mV. Four flops gave 0.89.
     - high
     - The switch is sized from hdr_droop at the rated load of one window group, about 32 um to start. The NWell may fill the NMOS bands of the header to keep it narrow. The template notes state the rated load and the strap pitch.
     - hdr_droop, hdr_drop and the recorded area of rg_hdr_1, pending as raft_guard:spec:hdr_droop, raft_guard:spec:hdr_drop and raft_guard:goals:rg_hdr_1.area_um2.
   * - 7
     - 52.62 um2 allows 14 double-height sites, but the topology of rg_xedff_1 needs about 41 transistors with 27 separately contacted gates against 28 gate-contact slots on the one free track between the diffusions. A gated diffusion starting at y = 0.11 um puts its 0.18 um end cap 0.04 um from the next row's diffusion, where Gat.d needs 0.07 um.
     - high
     - Binding goals of 1.25, 1.35 and 1.3 times sg13g2_dfrbp_1 for rg_xedff_1, rg_pedff_1 and rg_rdff_1, each set from a column-and-track floorplan. 52.62 um2 stays a stretch goal of rg_xedff_1. Gated diffusion is kept to y = 0.27 to 1.44 um and 2.06 to 3.51 um.
     - signoff drc and abutment on every cell. Area goals pending as raft_guard:goals:rg_xedff_1.area_um2, raft_guard:goals:rg_pedff_1.area_um2 and raft_guard:goals:rg_rdff_1.area_um2. The figure rg_xedff_1_stretch_ratio is recorded and gates nothing.
   * - 8
     - Parallel copies of a cell in one deck save only the 0.36 s model load, and 64 copies took 26 to 59 s against about 32 s as separate runs. About 600 decks per flop and corner, 3,600 for three flops at two corners, take about 15 minutes on two cores before the combinational cells.
     - medium
     - Each table point is its own deck, spread over every core. Constraint tables are three by three at most, with six bisection steps started from a neighbouring point. Characterisation gets 15 minutes, counted from the number of decks and the measured time of one deck (raft-guard architecture, section Build, test and CI).
     - Step times printed by every CI run, and the deck count and time of rg_xedff_1 in the note Characterisation.
   * - 9
     - pdngen draws straps before placement, so a cell placed under a VDDV Metal2 strap (tap and retention stacks, router jumpers, nets crossing the rail) shorts to VDDV. A VDDV strap group also stops pdngen from inserting any header.
     - high
     - pdngen draws no VDDV strap. rg_hdr_1 carries a full-height Metal2 VDDV strip, so headers stacked under each strap join the row pairs (raft-guard architecture, section Supplies).
     - signoff routed (DRC and LVS of the block). The block with headers waits for plan:cell:rg_hdr_1.
   * - 10
     - With fillers placed after routing, a gap of three sites or more lets the router use the Metal3 track over a VDDV rail, and the filler's VDD rail then shorts to that wire. Drawing the rails with pdngen instead leaves only one header per row pair, at the left end of the core.
     - medium
     - Fill before global routing. The VDD Metal4 straps are the lowest strap group, so the headers go under them.
     - signoff routed, and the block check plan:block:header_under_strap.
   * - 11
     - With the added delay between ND and the transfer gate, a D slew of 1.6 ns at tt left DYN at 0.55 V and the error was missed (from 2.5 ns at ss). The kit's tables run to 2.5 ns.
     - medium
     - D carries a max_transition at the largest slew detected with margin at both corners, and D-to-ERR is characterised only up to it.
     - xedff_pre_rise and xedff_pre_fall run D at its max_transition of 0.6 ns, which the Liberty of rg_xedff_1 carries too, and a unit test holds the two equal. With CLK held low, the pre-edge overlap alone flagged a rising edge up to 820 ps at tt and missed it from 850 ps (the note Cells, section Margins).
   * - S1
     - RET and SLEEP must stay valid while VDDV is off, but rg_buf_1 and rg_buf_4 run from VDDV and the library has no always-on buffer. An rg_buf_4 on RET lets RET fall as VDDV collapses, and the slaves are then open to clock glitches at wake. An rg_buf_4 on SLEEP loses its output with VDDV, so the headers turn back on and the domain cannot stay off. DRC, LVS, STA and logic simulation accept both netlists, and the cell benches drive these pins directly.
     - high
     - Not fixed yet, because rg_rdff_1, rg_hdr_1 and the block are not built. RET and SLEEP are to be marked as not to be buffered, with an always-on buffer added if the RET fan-out needs one.
     - plan:review:ret_sleep_drivers, a block check that only ports or VDD-powered outputs drive RET and SLEEP.
   * - S2
     - An rg_rdff_1 whose slave clock ignores RET passes rdff_retain_1, rdff_retain_0 and wake_clean, because the sequence holds CLK low while RET is high and a low CLK already closes the slave. In a block, CLK comes from a buffer on VDDV that can pulse high as VDDV ramps. That pulse opens the slave and loads the master's power-up value, and blocking it is the only purpose of RET.
     - high
     - Not fixed yet, because rg_rdff_1 is not built. Both retention rows are to drive D opposite to the stored value and pulse CLK at the flop while RET is high, once with VDDV up and once during its ramp.
     - plan:review:retain_clk_pulse and the fault plan:fault:rdff_ret_ignored, which disconnects RET.
   * - S3
     - cwdly_tau holds the margin only at the full CW load of eight flops, where tau is longest. At ss rg_pedff_1 settles in about 420 ps, so tau = 470 ps passes with 50 ps. A group of four may give a tau 15% shorter, about 400 ps, so CW opens 20 ps before the M1 to M3 chain has settled, or 70 ps before with the 50 ps skew budget, and a clean cycle can raise ERR. OpenSTA times only the upper bound of tau.
     - high
     - cwdly_tau and the clean rows of rg_xedff_1 run at the lightest allowed CW load (one flop, no wire) as well. The output stage of rg_cwdly_1 keeps tau within 14 % between the two loads. The block check that CW rises later than CLK falls by the settle time plus margin at each flop is not written yet.
     - cwdly_tau_light, xedff_clean_light and xedff_clean_q_light (benches/cwdly_light.sp). The block check is pending as plan:review:tau_light_load.
   * - S4
     - After wake CLK is low, CW is high and DYN may be low. A controller flop releases ER at the first rising CLK edge and ER falls about 250 ps later, while at ss CW falls at least 470 ps after that edge. DYN is still low, so ERR is set again. Liberty has only a recovery check of ER against CW rising, which OpenSTA times against the next CW rise more than half a cycle later, so the block passes timing and wakes with a false error.
     - high
     - The Liberty of rg_xedff_1 carries a removal check of ER against CW falling, taken with DYN discharged in the window, so it includes the precharge. The block is to be timed against it once it places the flop.
     - signoff arcs on the removal at both corners. Block timing pending as plan:review:er_removal.
   * - T1
     - pdngen with Metal1 followpins drew VDDV Metal4 straps in every configuration that finished, one even with Metal4 limited to VDD. Each strap lands on every VDDV rail through a Metal1 to Metal4 stack whose 1.52 x 0.20 um Metal3 pad lies exactly on the Metal3 VDD rail of the cells, so VDD is shorted to VDDV in every row pair. Configurations that named VSS on Metal4 crashed.
     - high
     - pdngen draws VDD only (Metal3 followpins on the cells' VDD line and Metal4 straps). block/power.tcl draws the VSS straps with their stacks and a VDDV Metal2 spine outside the rows, so no VDDV shape lies above Metal1 inside them (the note Routed block).
     - The block check supplies, with a VDDV strap and stack as a case that must fail (tests/test_block.py), and signoff routed.
   * - T2
     - With straps at a 30 um pitch, pdngen moved each row pair's header off that pair's own tap, so the bottom pair's header landed 0.48 um from the others under the same strap (x = 20.16 against 20.64). The 0.20 um Metal2 VDDV strips then miss each other and the bottom pair's VDDV is isolated.
     - medium
     - Not fixed yet, because rg_hdr_1 and the block are not built. The strap offset is to be chosen so that the header position clears the taps of every row, and the flow is to check that every header under one strap has the same x.
     - plan:review:header_columns, then signoff routed (LVS of VDDV).
   * - T3
     - An 11-row core gets five rg_site_dh row pairs. The top row's VDDV edge lies on the core boundary with no header, and its Metal3 VDD line gets no Via3, so a cell placed there is unpowered.
     - medium
     - block/flow.tcl refuses a core that is not a whole number of row pairs (7.56 um) high, and block/run.py sizes the core in row pairs.
     - The floorplan cases of tests/test_block.py (15.125 um refused, 15.12 um accepted).
   * - T4
     - On an assumed 41-transistor rg_xedff_1 netlist with 27 contacted gates, the 0.405 um gate-to-signal-column pitch is used in 24 gaps, which gives 19 double-height sites (68.95 um2, 1.31 x sg13g2_dfrbp_1) against the 18 that 1.25 x allows. At 0.255 um the same netlist fits 15 sites. rg_pedff_1 comes to 21 sites against 19.
     - medium
     - Partly fixed. Poly straps (the note Row template) join neighbouring gates of one net, so only one gate of the run carries a contact and the others keep the 0.255 um pitch beside signal columns. rg_buf_4 is drawn in 7 sites with them. Gates of different nets still need the 0.405 um pitch, which the flops are full of.
     - plan:review:gate_pitch, then the floorplan of rg_xedff_1 and its area goal.
   * - T5
     - With tapcell -distance 15, odd rows place their first tap 29.76 um in, and through the shared well a P+ diffusion at x = 4.905 um lies 15.08 um from the nearest tie. That is inside LU.a and LU.b (20 um) but over the 15 um we keep, and the template note had claimed 15 um within each row.
     - low
     - The template note states the distance through the shared well. The block uses tapcell -distance 14, and a check of our own measures the largest diffusion-to-tie distance in each well (14.10 um in the block of the note Routed block).
     - The block check taps and its cases at 14.94 and 15.42 um (tests/test_block.py), and signoff drc of the routed block.
   * - T6
     - The kit's technology LEF puts the Metal2 tracks at x = 0.48k with no offset, and with the core origin at 4.80 um every access point of our cells (x = 0.24 + 0.48k in the cell) falls midway between two tracks.
     - low
     - The flow makes the tracks of every routing layer with an x offset of 0.24 um from the cell grid.
     - The block check tracks and its cases (tests/test_block.py), and signoff routed.
   * - F1
     - In the proposed five-track channel (0.16 um trunks at a 0.34 um pitch), a Via1 pad at the trunk end of a Metal2 diffusion branch comes 0.155 um from the trunk on the next track whenever that trunk is the one that crosses the branch (M1.b, shown with the kit's deck). The via exists only because of the assignment.
     - high
     - Not adopted. The channel keeps four 0.21 um tracks on the 0.42 um grid.
     - The row template note, section Channel tracks.
   * - F2
     - A 0.24 um keep-off around such vias leaves two pads on neighbouring tracks 0.161 um apart.
     - high
     - Not adopted, as F1.
     - As F1.
   * - F3
     - The obstacle check of a 0.16 um trunk allows the outer five-track tracks over NMOS of 0.62 um and under PMOS of 0.74 um, where a via pad comes within 0.175 um of a strap.
     - medium
     - Not adopted, as F1.
     - As F1.
   * - F4
     - No 0.42 um grid line falls on the five-track trunks, so a pin between two other nets there got no access point.
     - medium
     - Not adopted, as F1.
     - As F1.
   * - F5
     - A far-half group of a net made of a strap gate without its own contact had no pin for the router, which raised a ValueError that stopped the whole build (rg_strapsplit).
     - medium
     - Groups are made only of the columns the router sees (contacted gates and wired diffusion columns). A generator fault on one cell is listed with the other failed cells.
     - test_upper_half_strap_stays_in_its_own_channel in tests/test_generator.py. rg_strapsplit in the generator cases' sign-off run (make generator-signoff).
   * - F6
     - TRUNK_LENGTH is derived from the 0.21 um trunk, too short for a 0.16 um trunk.
     - medium
     - Not adopted, as F1.
     - As F1.
   * - F7
     - Off-grid trunks depart from the plan's row template.
     - low
     - Not adopted, as F1.
     - As F1.
   * - F8
     - A cell can call the exact assignment many times (four layout attempts, six snap passes, two halves, and re-solves that only word an error), with no total budget.
     - low
     - The re-solves that count a shortage are capped at three. No budget per cell is kept yet. Each solve took 0.01 to 0.5 s in the runs made.
     - None yet.
   * - G1
     - A gate contact at the contacted pitch meets its neighbour's Metal1 (rg_inv_1, the Y branch across tracks 3 to 5).
     - high
     - The contact stays at 0.255 um beside a column with a signal on one side only, and the router keeps the contact above that column's NMOS net and below its PMOS net. Beside a column whose net runs across the channel the contact moves 0.15 um sideways on a poly pad towards a rail column, one pad to a column, and the next gate keeps Gat.b from the pad. Elsewhere the gate moves out to 0.405 um, which still costs the rg_xedff_1 floorplan sites, and the exact assignment may give up a 0.255 um constraint, whose gate the placement then moves out.
     - signoff drc, lvs and abutment of every cell (rg_inv_1, rg_buf_1 and rg_buf_4 use sideways contacts), the generator cases' sign-off run (make generator-signoff, the note Row template, section Double height), and the pitch tests of tests/test_build.py and tests/test_straps.py.
   * - G2
     - The channel capacity was overstated (tracks 2 and 7 beside signal straps, track 6 over wide PMOS).
     - high
     - A trunk is refused where it would come within M1.b of another net's strap, and tracks 2 and 7 are never used.
     - The capacity tests of tests/test_router.py and tests/test_generator.py. The XOR and mux in one row stay listed misses (5 to 8 tracks needed).
   * - G3
     - Crossed diffusion branches became off-grid Metal2.
     - high
     - A crossed branch goes to Metal2 and its column is snapped onto a vertical track, then the half is placed and routed again. Segments under 0.72 um are lengthened.
     - test_cell_routes_with_metal2_on_vertical_tracks and the crossed-branch tests of tests/test_generator.py.
   * - G4
     - One poly on a transmission-gate column shorts CLK to CLKB.
     - high
     - A column whose NMOS and PMOS gates differ is drawn as split poly, with its contacts two tracks apart.
     - test_transmission_gate_has_split_poly in tests/test_generator.py. signoff lvs of rg_xedff_1 waits for its layout.
   * - G5
     - An input gate between two wired columns has no pin access (the AOI21 probe).
     - high
     - Not fixed in the placer, which does not score pin access. A cell whose left-edge route leaves a pin without access is routed again with the exact assignment, and the AOI21 in a given device order builds that way. The placer now hands over its four best placements of a logic cell (no mirror images), and the generator draws the next where one does not build. The AOI21 placed by the placer builds in its second placement.
     - test_input_gate_between_wired_columns_keeps_pin_access and test_placed_aoi21_keeps_pin_access in tests/test_generator.py. rg_a21oi_row and rg_a21oi_auto in the generator cases' sign-off run (make generator-signoff).
   * - R1
     - A net in both rows of one diffusion column and nowhere else (the middle of two transmission gates in series) was taken as needing no branch, and the cell built with its NMOS and PMOS straps unjoined.
     - high
     - A net needs no branch only if it lies in one row of one column.
     - test_net_in_both_rows_of_one_column_is_joined (rg_tg2) in tests/test_generator.py.
   * - R2
     - Two nets could take a Metal2 dogleg on the same free vertical track with overlapping spans, which shorts them (55 of 20,000 random channels).
     - high
     - A free track takes one dogleg, and a route with two nets' Metal2 within M2.b on one x is refused, naming the nets and the column.
     - test_exact_assignment_keeps_one_dogleg_on_a_free_track in tests/test_router.py, for the exact assignment only.
   * - R3
     - When both branches of one diffusion column go to Metal2 and their trunks are on neighbouring tracks, the via pads face each other 0.13 um apart, under M2.b (154 of 20,000 random channels).
     - medium
     - The route is refused, as in R2, so the cell fails loudly and is placed again with wider pitches. The refusal first counted one via pad where the two branches each have one, and let such a pair through on neighbouring tracks; it now keeps 0.5 um between the ends of two nets' Metal2 on one x. A weight-2 constraint for such columns is not coded.
     - test_two_nets_metal2_on_one_column_keep_their_spacing in tests/test_router.py.
   * - R4
     - A NOR2 whose first PMOS is 1.14 um or wider crashed with an empty rectangle, because its contact sits on track 6 and its branch had zero length. The build stopped with a traceback.
     - medium
     - Branches shorter than one grid step are not drawn.
     - test_branch_of_no_length_is_not_drawn (rg_nor2_wide) in tests/test_generator.py.
   * - R5
     - The strap of a diffusion column whose net is in no other column (the middle of a stack) is under M1.d for narrow devices, because it only grows towards the rail.
     - medium
     - A stack's middle node (a net of one row of one diffusion column) now gets no contact and no strap.
     - rg_tg2 and the other generator cases in their sign-off run (make generator-signoff).
   * - R6
     - A trunk that carries only a gate contact and a rail crossing, or one end of a dogleg, is under M1.d.
     - medium
     - Such a trunk is lengthened along its track where it is free, and the cell fails with a message where it is not. A one-contact strap under a Metal2 branch gets a 0.21 um strip along it, clear of the rail and of the channel.
     - The generator cases that passed the kit's DRC (rg_tg2 needed the strip). rg_xor2_dh fails with the message and is a listed miss.
   * - P1
     - The contact of a strap run was placed by a fixed order, with ties broken by column index, and a failure sent the whole cell to the layout without straps. A buffer with the input PMOS of sg13g2_buf_4 failed with one access point on A and was drawn in 10 sites, where 7 of the 8 contact choices of the same placement built in 9.
     - medium
     - The generator tries the other contact choices of each run, fewest departures first and 32 at most, and keeps the narrowest that builds. The case is drawn in 9 sites with no Metal2.
     - The contact order tests in tests/test_straps.py. With the four-track channel the case builds with its first choice (test_split_input_buffer_builds_with_its_first_contact_choice), so no case of ours takes a later choice now.
   * - P2
     - The note Cells gave each X drain column of rg_buf_4 two NMOS contacts. The drawing has one, because a second at y = 0.50 um would bring the drain strap within M1.b of the VSS rail.
     - low
     - The note now states one NMOS contact per column, half the kit's count. No contact current limit has been checked.
     - The note Cells, section rg_buf_4.
   * - P3
     - Where both layouts failed, only the strapped attempt's error was raised, which hid the reason of the other (a two-finger NAND reported pin A, where the layout without straps failed on pin B).
     - low
     - The error names the reason with straps and the reason without them.
     - test_failure_names_both_attempts. The two-finger NAND, long a listed miss, builds in 6 sites since crossed diffusion branches reach their track on a Metal1 jog (test_two_finger_nand).
   * - P4
     - The strap band is computed for one row (y = 1.68 um, bands 0.27 to 3.51 um). In a synthetic drawing of double height, a run in the upper half got its strap in the lower half's channel, where it would short gates of other nets.
     - low
     - Each half of a double-height cell is drawn in its own coordinates and the upper half is mirrored into the cell, so the strap band is always that of its own half (the note Row template, section Double height).
     - test_upper_half_strap_stays_in_its_own_channel in tests/test_generator.py, and rg_strapsplit in the generator cases' sign-off run (make generator-signoff, the note Row template, section Double height).
   * - O1
     - The rail column of the 1.12 um PMOS keeps two contacts (3.36 and 3.02 um), so its strap reaches down to 2.89 um and covers track 7 (2.835 to 3.045 um). A trunk of another net there would short to VDDV, which DRC does not report.
     - medium
     - A trunk is allowed on a track only where it keeps M1.b from every Metal1 shape of another net drawn before routing, rail straps included, so track 7 is refused over that column. The note says that tracks 2 and 7 are free only over rail columns with one contact.
     - test_outer_track_routes_a_row_that_four_tracks_cannot in tests/test_generator.py (spacing of every outer trunk). signoff lvs and drc of rg_xedff_1, whose XP13 is 1.12 um wide.
   * - O2
     - A Via1 pad across the track (0.21 um wide, 0.29 um tall) on track 2 over an NMOS rail column comes 0.145 um from the strap, and 0.17 um from Metal1 on the next track. M1.b fired in the reviewer's runs.
     - medium
     - Every Via1 that the router draws on a trunk has its pad along the track. Pin access pads take either orientation only where the pad keeps M1.b from every other net's Metal1.
     - test_via_pads_on_outer_tracks_lie_along_the_track in tests/test_generator.py. signoff drc of rg_xedff_1 and of the generator cases.
   * - O3
     - The plan puts source diffusion under the rails with the contacts on the rail, and the change keeps the diffusion inside the band with the contacts at its rail end.
     - low
     - None. The template note already records that no cell of this release draws diffusion under the rails, and why (Gat.d to a narrower gate beside a contact column), and now says where the rail contacts sit.
     - test_rail_contacts_sit_at_the_rail_end in tests/test_generator.py.
   * - O4
     - Moving the rail contacts frees track 6 over the rail column of every PMOS with two rail contacts (the strap of rg_inv_1 now ends at 2.89 um, not 2.75 um), so cells that routed before do not route the same way. The description of the change claimed they would.
     - low
     - Every library cell was rebuilt, extracted, characterised and signed off again, and its views were committed again. The input contact of rg_inv_1 moved from track 4 to track 6, for example.
     - signoff rebuilt, lef, drc, lvs, logic, arcs and routed in `make check`.
   * - O5
     - The description's example, a 2-input NOR joining its Y drains on track 2, cannot happen, because a NOR2 routes on tracks 3 to 6 and the outer tracks are tried only after that.
     - low
     - The generator case of the outer tracks is rg_master_row, one row holding the master latch, the clock inverters and the error latch of rg_xedff_1, which does not route on tracks 3 to 6.
     - test_four_tracks_alone_do_not_route_the_outer_case and test_outer_track_routes_a_row_that_four_tracks_cannot in tests/test_generator.py. rg_master_row in the generator cases' sign-off run (make generator-signoff).
   * - W1
     - At the slow corner with a 2 ns clock, a rising D edge 466.4 to 440.6 ps before the rising CLK edge is lost by the master, and ERR stays low. The window opens 327 ps before the edge (tau_open 673 ps), and the overlap of D with NM that runs into it leaves DYN at 0.29 to 0.50 of VDD, above the trip point of DYNB.
     - high
     - For a sharp edge and the study's ideal CLK the widths of row D1 close it: at slow detection starts 415.2 ps before the CLK edge, about 3 ps before the master loses an edge (the note Results). The band stays for D at 0.6 ns (row K4) and opens again with a buffered CLK (row W3).
     - The flagged case slow-rise--0.394 in tests/test_window.py, and for D at 0.6 ns row K4.
   * - W2
     - An edge in the last part of the window, 131 and 183 ps (typ) and 222 and 303 ps (slow) before CW falls for rising and falling D, is not flagged, by the latency of the detector. The post-edge rows at tau/2 keep 29 ps (typ) and 32 ps (slow) before the falling case is missed.
     - medium
     - None beyond the plan, whose effective post-edge window is tau less the latency while the hold constraint is all of tau. The Liberty's hold of D against CW falling gives the same boundary within 6 ps.
     - The four listed misses of the post-edge tail in tests/test_window.py, plan:window:post_edge_tail, and signoff arcs on the hold of D against CW.
   * - W3
     - With CLK through rg_buf_4 and a sharp D from rg_buf_1 (58 to 60 ps), rising edges from 414.7 ps to between 411.2 and 409.0 ps before the buffered CLK edge are lost by the master with no flag at slow. The window opens 284.9 ps before that edge, against 327 ps with the study's ideal CLK.
     - low
     - Not fixed. The band lies inside the Liberty setup time (592 ps at slow for a rising D at the sharpest slews), and closing it needs a longer CLK low time or a shorter tau_open, as in row K4.
     - plan:window:setup_band_slow. No row or listed case holds it yet.
   * - W4
     - The rows run at tt, 1.20 V, 25 C and ss, 1.08 V, 125 C only. At ss, 1.08 V, -40 C the detector is slower while tau_close is not: the falling post-edge case is flagged only up to 30 ps after tau/2, against 55 ps at 125 C, and the band of W3 is wider.
     - medium
     - Not fixed. The note Characterisation and the README state that the rows hold at the two corners only.
     - The runs with `--corner slow --at temp=-40` named in the note Cells, section tau of rg_cwdly_1. No row runs at that corner.
   * - K1
     - D carries a max_transition of 0.6 ns, set by the pre-edge overlap alone, but a post-edge edge at that slew placed at tau/2 is missed at both corners (`signoff sim ... xedff --at sharp=1n` gave post_rise_err and post_fall_err near 0). The falling case is flagged at a slew of 78 ps and missed at 96 ps. The sweep at 0.6 ns flags post-edge edges only up to 50 to 87 ps (typ) and 164 to 182 ps (slow) after the CLK edge.
     - high
     - Not fixed. The hold of D against CW in the Liberty carries the shorter post-edge part for slow edges, so STA keeps short paths out of it. A max_transition set from the post-edge rows would be near 80 ps, which every D pin of a block would have to meet. A faster detector or a longer tau_close is the other way, and belongs to the work on the flop's timing.
     - Four listed misses with D at 0.6 ns in tests/test_window.py, and plan:window:post_edge_slow_d.
   * - K2
     - The hold of D against CW falling had CW slews of 10 and 450 ps only, and the real CW edge (82 ps at tt, 129 ps at ss) lies where the table bends. The interpolation gave -239 and -315 ps at ss against -209 and -294 ps searched at 129 ps, and a D edge at the Liberty's zero-slack point against the real CW raised ERR at both corners.
     - medium
     - The table also takes the CW slew of 150 ps. Interpolated at the real CW edges it now lies 1 to 6 ps on the safe side of the detection window sweep at both corners (the note Results, section Detection window of rg_xedff_1).
     - signoff arcs on the hold against CW, and the comparison with the sweep in the note Results.
   * - K3
     - The post-edge rows run the flop on the window's own CLK, so the 50 ps skew budget that the clean rows allow is never taken from the post-edge part. With the flop's CLK 50 ps late and the D edge at tau/2 after it, the falling case is missed at both corners; at 25 ps it is flagged. tau_close would need about 2 x (latency + skew), 710 ps at ss against 673 ps.
     - medium
     - Not fixed. Rows of our own, xedff_post_rise_skew and xedff_post_fall_skew (benches/xedff_skew.sp), hold the case. The rising row passes and the falling row stands in signoff/pending with its figures.
     - xedff_post_rise_skew and xedff_post_fall_skew, and raft_guard:spec:xedff_post_fall_skew.
   * - K4
     - The window study swept sharp edges only. With D at 0.6 ns, rising edges 650 to 680 ps before the CLK edge are lost by the master with no flag at ss, beyond the band of the sharp sweep.
     - low
     - Not fixed. The sweep takes a D slew (`--slew`), and its run at 0.6 ns is in the note Results: the band is 642.2 to 628.5 ps at slow, inside the Liberty setup time of 815 ps at that slew. Closing it needs a longer CLK low time or a shorter tau_open, a change to the plan.
     - The listed miss slow-rise--0.635-slew0.6 in tests/test_window.py, plan:window:setup_band_slow, and raft_guard:spec:xedff_driven_setup.
   * - K5
     - The Liberty of rg_cwdly_1 gave CW a max_capacitance of 0.45 pF, ten times its rated load, where the library itself puts tau_open at 1.38 ns at ss, beyond half the period of the benches' 2 ns clock, and STA would not object.
     - low
     - The recipe key rated_load_pf (0.045 pF, eight CW pins and 20 fF) sets the max_capacitance of CW.
     - test_window_generator_is_held_to_its_rated_load in tests/test_views.py, and signoff liberty.
   * - C3
     - The search's timing score leaves out NDB and the pre-edge chain. Two floorplans of equal width, one with NDB inside its half and one with NDB across the rail on Metal2, score alike, and a fixed list would name DYN, which rg_rdff_1 and rg_hdr_1 lack.
     - medium
     - Each floorplan brief lists the nets of its own settle and CLK to Q paths (NDB included for rg_xedff_1), the recipe repeats them, and a listed net the schematic lacks stops the search.
     - test_bad_brief in tests/test_floorplan.py (a timing net the schematic lacks, an empty list); cells/floorplans/rg_xedff_1.toml.
   * - C5
     - A generated recipe is never rebuilt. After a router change the search would write another floorplan, but `make` builds the old recipe and its first line still names the search. A search that iterates over a set can differ between processes.
     - medium
     - The recipe is a generated view of `python3 -m raft_guard.floorplan`, with a fixed seed, count of moves and count of routes. `make floorplans` (part of `make check`) runs the search again for every brief in cells/floorplans and fails on any difference from the committed recipe.
     - `make floorplans`; test_same_seed_same_recipe_in_two_processes (PYTHONHASHSEED 1 and 99).
   * - R15-1
     - The slide opens the gaps beside a diffusion with no contact to the wired contact pitch, as it does beside a contact. In rg_xedff_1 the detector's X1 and KP diffusion is 0.515 um long, its two gates 0.645 um apart where 0.51 um would do.
     - low
     - Not fixed. Holding such a gap to the contacted pitch leaves the 23-site floorplan unroutable, and the best floorplan that routes with it, in a sample of 520, is 25 sites. It stands in signoff/pending.
     - test_flop_uses_no_diffusion_as_a_wire in tests/test_floorplan.py, a listed miss; plan:review:uncontacted_gap.
   * - R15-2
     - Neither check of a diffusion used as a wire saw a bare diffusion: the placement check compared only gate to contact gaps, and the extracted check's 0.68 um per width passed a shared strip up to 1.36 um long, because Magic halves a shared diffusion between its devices.
     - medium
     - The placement check also measures gate to gate across a diffusion with no contact, against the contacted pitch or the stack pitch, and the flop's extracted check holds it to 0.49 um per width, an end column at the wired pitch.
     - test_bare_diffusion_just_past_the_contacted_pitch in tests/test_floorplan.py; test_flop_uses_no_diffusion_as_a_wire in tests/test_extracted.py.
   * - R15-3
     - The notes and the pending list still described the 24-site layout, and the review table had no row for sliding instead of breaking.
     - low
     - The note Cells, the note Results, the README and the pending list give the 23-site figures, each naming its run, and this table describes the departure.
     - Read again after the change.
   * - D1
     - At typ, a rising D at 0.6 ns from rg_buf_1 went unflagged in the pre-edge part, and so did edges lost at the setup boundary.
     - high
     - XP2 and XP15 at 1.12 um, XN3 at 0.74 um.
     - The xedff_driven rows.
