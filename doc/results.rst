Results
=======

Power beside sg13g2_dfrbp_1
---------------------------

We compare rg_xedff_1 with the kit's sg13g2_dfrbp_1 in one testbench, benches/power.sp, which runs both flops as extracted under the same stimulus. CW of rg_xedff_1 comes from an extracted rg_cwdly_1 at its rated load, and the window generator's own energy is shared among the eight flops it serves. The bench instantiates sg13g2_dfrbp_1 by name, and signoff supplies the netlist that `signoff extract` writes for it, the same netlist as build/extracted/sg13g2_dfrbp_1.spice from `make extract`. Every figure is a recorded row of signoff/raft_guard.toml (stretch rows with no limit), so the sign-off report and its spec/values.csv carry it at both corners.

The stimulus is the same for both flops.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Clock
     - 200 MHz (5 ns period), 50 % duty cycle
   * - Edges of CLK and D
     - 80 ps from 20 to 80 % (a 133 ps linear ramp)
   * - Load
     - 4 fF on Q, and on ERR of rg_xedff_1. Q_N of sg13g2_dfrbp_1 is open
   * - CW of rg_xedff_1
     - rg_cwdly_1 driven by CLK and loaded by its rated load: the three rg_xedff_1 under test, five held rg_xedff_1 with D low and 20 fF. Its edges are its own (92 ps rising and 81 ps falling from 20 to 80 % at typ, in a scratch copy of the deck)
   * - ER of rg_xedff_1, RESET_B of sg13g2_dfrbp_1
     - ER high until the middle of the first CW low phase, then low. RESET_B high
   * - D toggling
     - D moves once a cycle, 1.5 ns after the rising CLK edge at both corners

Three instances of each flop hold D low, hold D high and toggle D. Each instance, and rg_cwdly_1, is fed through zero-volt sources of its own, so its supply and input currents are measured apart.

The D edge must fall in the part of the CLK high phase where CW is low, as in the clean cycles of the xedff testbench. In this bench CW falls 454 ps (typ) and 709 ps (slow) after CLK rises, so a D edge at 1.5 ns lies near the middle of that part at both corners, about 0.7 ns after CW has fallen at slow and 0.9 ns before CLK falls. The deck does not move the edge with tau. Instead power_state checks that CW is below 0.1 of VDD as each D edge of the energy window starts, so a window that grew into the D edge would fail the row.

The figures are defined as follows.

- Leakage is an operating point with D at the stored value and ER low, once with CLK low and once with CLK high, where rg_cwdly_1 holds CW high and low. It is the sum of V times I over every source of the instance, the driven inputs included. Nodesets on the storage nodes pick the stored state, and those of rg_cwdly_1 follow the CLK level. A transient is not used, because the stack nodes settle over microseconds: in a scratch copy of the deck with a 400 ns hold, the leakage 5 ns after a CLK edge read up to ten times the operating point and still stood above it between 200 and 400 ns.
- Supply energy is the energy from VDD and VDDV (VDD alone for sg13g2_dfrbp_1) over two whole periods after two captured cycles, divided by two. It includes charging the Q load.
- Input energy is VDD times the charge that the pin takes from the start of its rising edge to the start of its falling edge, which is what a CMOS driver draws from its own supply. CLK and CW are averaged over two periods, and D, which rises once in two cycles, is halved. CW has no ideal edge to start from, so its charge is taken from halfway between each CLK edge and the CW edge that follows it, where CW has settled, with tau_open and tau_close measured in the same run.
- The share of rg_cwdly_1 is its energy from VDD and VDDV plus its CLK input energy, per cycle as above, divided by the eight flops it serves. Its supply energy charges the whole CW net, so the CW input energy of each flop is part of the share and is not added again.
- The leakage share of rg_cwdly_1 is its V times I over its supplies and CLK, less the power it passes into the CW pins, divided by eight. The flops' own leakage already counts that power, which at typ with CW high is about 40 pA of gate current per CW pin.
- The total is the supply energy with D toggling plus the CLK and D input energy. The total with the share adds the share of rg_cwdly_1.

Figures
~~~~~~~

The figures were printed by `signoff run signoff/raft_guard.toml` on commit 5c15288 (the 23-site layout with XP2, XN3 and XP15 widened) and read from build/signoff/raft_guard/spec/values.csv. The 24-site layout's figures, from commit f563286, are named where they differ. Energies are per clock cycle. The ratio is rg_xedff_1 over sg13g2_dfrbp_1.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 9 12 12 9

   * - Figure
     - typ, ours
     - typ, kit
     - ratio
     - slow, ours
     - slow, kit
     - ratio
   * - Leakage, CLK low, Q 0 (nW)
     - 0.652
     - 0.462
     - 1.41
     - 2.79
     - 2.36
     - 1.18
   * - Leakage, CLK low, Q 1 (nW)
     - 0.650
     - 0.568
     - 1.14
     - 3.18
     - 2.90
     - 1.10
   * - Leakage, CLK high, Q 0 (nW)
     - 0.553
     - 0.467
     - 1.18
     - 2.64
     - 2.26
     - 1.17
   * - Leakage, CLK high, Q 1 (nW)
     - 0.567
     - 0.585
     - 0.97
     - 3.23
     - 3.00
     - 1.08
   * - Supply energy, D low (fJ)
     - 19.9
     - 21.4
     - 0.93
     - 16.2
     - 17.4
     - 0.93
   * - Supply energy, D high (fJ)
     - 19.8
     - 21.5
     - 0.92
     - 16.2
     - 17.4
     - 0.93
   * - Supply energy, D toggling (fJ)
     - 64.0
     - 57.4
     - 1.12
     - 52.0
     - 46.5
     - 1.12
   * - Input energy through CLK (fJ)
     - 3.87
     - 4.78
     - 0.81
     - 3.04
     - 3.73
     - 0.82
   * - Input energy through D (fJ)
     - 4.31
     - 1.48
     - 2.91
     - 3.44
     - 1.17
     - 2.95
   * - Input energy through CW (fJ)
     - 4.71
     -
     -
     - 3.66
     -
     -
   * - Total, D toggling (fJ)
     - 72.2
     - 63.6
     - 1.13
     - 58.5
     - 51.4
     - 1.14
   * - Share of rg_cwdly_1 (fJ)
     - 14.1
     -
     -
     - 11.2
     -
     -
   * - Total with the share, D toggling (fJ)
     - 86.3
     - 63.6
     - 1.36
     - 69.7
     - 51.4
     - 1.36

The window generator's own figures are given for the whole cell and for the share of one flop.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Figure of rg_cwdly_1
     - typ
     - slow
     - Row
   * - tau_open, CLK falling to CW rising (ps)
     - 458.4
     - 703.2
     - power_tau_open
   * - tau_close, CLK rising to CW falling (ps)
     - 453.6
     - 708.6
     - power_tau_close
   * - Supply energy, whole cell (fJ)
     - 106.5
     - 84.5
     - power_supply_cwdly
   * - Input energy through CLK, whole cell (fJ)
     - 6.32
     - 4.93
     - power_clk_cwdly
   * - Share per flop (fJ)
     - 14.11
     - 11.18
     - power_cwdly_share
   * - Leakage share per flop, CLK low (nW)
     - 0.035
     - 0.091
     - power_leak_clk_low_cwdly_share
   * - Leakage share per flop, CLK high (nW)
     - 0.039
     - 0.173
     - power_leak_clk_high_cwdly_share

tau is 25 to 35 ps longer here than in the cwdly testbench at the same load (the note Cells, section tau of rg_cwdly_1), which we take to come from the slower CLK edges, 133 ps here against 40 ps there from 0 to 100 %.

With D held, both flops spend their energy on the two internal clock nets, and rg_xedff_1 draws 7 % less (8 % more on the 24-site layout, whose clock nets carried about 1.2 fF more wire each). With D toggling it draws 12 % more from the supplies (25 % on the 24-site layout). A D edge in rg_xedff_1 also moves ND and the two delay inverters (NDB, NDD), which we take to be most of the difference. The split by net was not measured. The D pin costs 2.9 times the kit's (2.2 on the 24-site layout), since D drives the detector branch XN15 besides the input inverter, whose PMOS is 1.12 um wide, couples to DYN and DYNB, and now crosses the rail to reach the detector. The CLK pin costs 0.81 times the kit's, whose clock inverter is wider. The window generator adds 14.1 fJ per flop at typ and 11.2 fJ at slow, which brings rg_xedff_1 to 1.36 times sg13g2_dfrbp_1 at both corners, against 1.13 and 1.14 without it (1.46 and 1.24 on the 24-site layout). Of the 106 fJ that rg_cwdly_1 draws from its supplies at typ, the eight CW pins take 38 fJ (eight times the CW input energy) and the 20 fF of wire about 29 fJ (20 fF times VDD squared). The rest goes to D1, D2 and the output drains of the cell (section Hand calculation). The leakage of the two flops is within 41 % of each other in every state at both corners, and the leakage share of rg_cwdly_1 adds 2.9 to 7.1 % to that of rg_xedff_1. Note that sg13g2_dfrbp_1 carries an asynchronous reset and a Q_N output, which rg_xedff_1 has not.

For orientation only, Efficient In Situ Error Detection Enabling Diverse Path Coverage (section III, Flexible Cross-Edge Checking) reports 13 % more static power and 25 % more total power than a conventional flip-flop at a switching activity of 1, on another node and against a flop without reset. Our 13 % without the window generator is below that, and 36 % with it.

Against the plan
~~~~~~~~~~~~~~~~

Area is the first figure of merit and power the second. rg_xedff_1 is 83.46 um2, 1.59 times sg13g2_dfrbp_1, against the binding goal of 1.25 (65.78 um2), and that goal stands in signoff/pending (the note Cells, section Floorplan of rg_xedff_1). The plan sets no bound on power, so the figures above are recorded and none is pending against a limit. One item of the comparison stays open in signoff/pending: rg_pedff_1 and rg_rdff_1 are not in the bench because they are not built.

rg_xedff_1 has 47 transistors in cells/rg_xedff_1.spice (24 in the flop, 11 in the detector, 8 in the error latch and 4 in the delay). The cross-edge flop of Efficient In Situ Error Detection Enabling Diverse Path Coverage is claimed at 31 transistors in its Table II, on another node.

Hand calculation
~~~~~~~~~~~~~~~~

With D held, only the two internal clock nets of each flop swing rail to rail. A scratch copy of the deck at typ showed every other node of the D held instances moving by at most 0.5 V. Each clock net rises once a cycle, so the supply energy is close to the capacitance of both nets times VDD squared. The parts below were summed from the netlists that `make extract` wrote on commit 381c162 by a scratch script, which is not committed.

- Gates take 1.483 fF per um of gate width. This is the typical pin capacitance of rg_inv_1 in our Liberty (3.214 fF) less the 0.455 fF of wiring on its A net, over its 1.86 um of gate.
- Drain junctions are zero-bias values from the extracted ad and pd with the kit's cjorbot (0.976 and 0.863 fF/um2) and cjorsti (0.0253 and 0.0319 fF/um) for NMOS and PMOS.
- The gate-drain overlap of the inverter that drives the net counts twice, at 0.314 and 0.287 fF per um of width for NMOS and PMOS (toxovo 2.24 and 1.97 nm, lov 20.4 and 16.4 nm after extraction).
- Wiring is the extracted capacitance of the net. The coupling to the other clock net counts twice, and so does the coupling to CLK on the first clock net, which falls as CLK rises. The coupling of the second clock net to CLK, which moves with it, does not count.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Part (fF)
     - CLKB
     - CLKI
     - clkneg
     - clkpos
   * - Gates (um of width)
     - 4.51 (3.04)
     - 2.94 (1.98)
     - 6.11 (4.12)
     - 2.97 (2.00)
   * - Drain junctions
     - 0.50
     - 0.70
     - 0.75
     - 0.73
   * - Overlap of the driving inverter, twice
     - 0.74
     - 0.76
     - 1.11
     - 1.11
   * - Wiring
     - 4.49
     - 3.93
     - 2.61
     - 2.66
   * - Sum
     - 10.23
     - 8.33
     - 10.58
     - 7.46

The same rules give the input figures, with the pin's gates and wiring alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at typ
     - Hand (fJ)
     - Bench (fJ)
     - Hand over bench
   * - rg_xedff_1 supply, D held (18.57 fF)
     - 26.7
     - 23.2
     - 1.15
   * - sg13g2_dfrbp_1 supply, D held (18.04 fF)
     - 26.0
     - 21.4
     - 1.21
   * - rg_xedff_1 CLK (2.53 fF)
     - 3.64
     - 3.56
     - 1.02
   * - sg13g2_dfrbp_1 CLK (3.42 fF)
     - 4.92
     - 4.78
     - 1.03
   * - rg_xedff_1 D (5.28 fF, halved)
     - 3.80
     - 3.24
     - 1.17
   * - sg13g2_dfrbp_1 D (2.06 fF, halved)
     - 1.48
     - 1.48
     - 1.00
   * - rg_xedff_1 CW (3.63 fF)
     - 5.23
     - 4.69
     - 1.11

The bench figures are those of the run on commit f563286. Only the CW row differs from the run on commit 381c162, where CW came from an ideal source and read 4.65 fJ. Every hand figure lies within 21 % of the bench, so a factor of two would stand out. The supply figures read high because the junctions are taken at zero bias and every gate at the inverter value, although a transmission-gate device whose channel ends sit at the rail that holds it off presents little more than its overlap. A bench that counted the falling edge of a pin instead of the rising one would give a figure near zero or negative.

The share of rg_cwdly_1 is checked the same way. CLK, D1, D2 and CW each swing rail to rail once a cycle, so the generator draws about their capacitance times VDD squared from its supplies and from its CLK driver. The parts below were summed by the same scratch script from the netlists that `make layouts extract` wrote on commit ac03a2d, whose cells are those of f563286, with the rules above and these additions.

- Every coupling between two of CLK, D1, D2 and CW counts twice, half on each net in the table. Their edges come at separate times, so the coupling is charged from one driver or the other in each half period, whichever way the two nets move.
- The CW net carries the eight CW pins of rg_xedff_1 at 3.63 fF each (1.90 um of gate and 0.81 fF of wiring in the extracted flop) and the 20 fF of rated wire.
- The inner nodes of the stacks (N1A, N1B, P1A, P1B, N2A, N2B, P2A and P2B) are left out, because they hold their level apart from charge sharing. The crowbar current of the second stage, whose input D1 moves slowly, is not counted either.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Part (fF)
     - CLK
     - D1
     - D2
     - CW
   * - Gates (um of width)
     - 4.54 (3.06)
     - 10.19 (6.87)
     - 7.77 (5.24)
     -
   * - Drain junctions
     -
     - 0.41
     - 0.89
     - 1.48
   * - Overlap of the driving stage, twice
     -
     - 0.61
     - 1.38
     - 3.13
   * - Wiring in rg_cwdly_1
     - 0.86
     - 1.55
     - 1.12
     - 0.58
   * - Eight CW pins of rg_xedff_1
     -
     -
     -
     - 29.03
   * - Rated wire
     -
     -
     -
     - 20.00
   * - Sum
     - 5.40
     - 12.76
     - 11.16
     - 54.23

The CLK column is drawn through the CLK pin and the other three from the supplies, 83.54 fF in all.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure of rg_cwdly_1
     - Hand (fJ)
     - Bench (fJ)
     - Hand over bench
   * - Supply energy at typ (78.15 fF)
     - 112.5
     - 106.3
     - 1.06
   * - CLK input energy at typ (5.40 fF)
     - 7.77
     - 6.32
     - 1.23
   * - Share per flop at typ (83.54 fF over 8)
     - 15.04
     - 14.07
     - 1.07
   * - Share per flop at slow (83.54 fF over 8)
     - 12.18
     - 11.16
     - 1.09

The share lies 7 % (typ) and 9 % (slow) under the hand figure, and the CLK pin 23 % under it, because the inner gates of the first-stage stacks present less than the inverter value. A bench that divided by one flop instead of eight, or left out the 49 fF of CW load, would be off by a factor of more than two.

Second checks
~~~~~~~~~~~~~

The figures of sg13g2_dfrbp_1 were also compared with the kit's own Liberty files (sg13g2_stdcell, typ 1.20 V 25 C and slow 1.08 V 125 C).

- The kit's leakage in the four states with RESET_B high is 517.6, 630.5, 522.0 and 649.1 pW at typ (CLK low Q 0, CLK low Q 1, CLK high Q 0, CLK high Q 1), and the bench gives 0.89 to 0.90 of each. At slow the kit gives 2393, 2938, 2298 and 3038 pW, and the bench 0.985 to 0.986 of each.
- The kit's CLK internal energy with D and Q low, rise plus fall at its 0.0966 ns slew point, is 20.8 fJ at typ and 16.7 fJ at slow. The bench gives a supply energy with D low of 21.4 and 17.4 fJ, 1.03 and 1.04 times the kit's.

The transient is held to a 5 ps step. Against a scratch run of the deck of commit f563286 at typ with a 2 ps step and reltol 1e-5, every figure agrees within 0.1 %, and the figures of rg_cwdly_1 within 0.01 %. On the deck of commit 381c162 a 20 ps step read the D low supply energy of sg13g2_dfrbp_1 3 % low.

Two bound rows of our own keep the bench honest: power_state (every stored Q and DYN within 0.1 of VDD of its intended level in the operating points and the energy window, CW at its level in each operating point, and CW low as each D edge starts) and power_clean_err (ERR of every rg_xedff_1 at most 0.1 of VDD). Both passed at both corners in the run above, with every state at least 0.99999 and ERR at most 0.0058 of VDD.

Run time
~~~~~~~~

The bench is one deck for each corner on one thread. In the spec run above the deck took 86 s at typ and 89 s at slow, against 35 s at slow on commit 381c162 before rg_cwdly_1 and the five held flops were added. The spec check of the whole configuration, with the xedff, cwdly and cwdly_light benches beside it, took 144 s on three cores.

Detection window of rg_xedff_1
------------------------------

We swept a sharp D edge across the checking window of one extracted rg_xedff_1 and read ERR and Q after the window had closed. CW comes from an extracted rg_cwdly_1, driven by the same CLK as the flop and loaded by the rated load: the flop under study, seven more CW pins at the CW capacitance of the flop in the Liberty of the corner, and 20 fF. The sweep is `python3 -m raft_guard.window` (`make window-study`), with one deck for each point.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Clock
     - 2 ns period, 50 % duty cycle, 40 ps edges. The flop loads D's old value at a first rising edge, and the edge under study comes one period later
   * - D edge
     - 20 ps from rail to rail, rising or falling, at a time (arrival) measured from the rising CLK edge to the D edge, both at 50 % of VDD
   * - ER
     - high until the middle of the CW low phase before the window under study, then low
   * - Loads
     - 4 fF on Q and ERR
   * - Flagged
     - ERR at least 0.5 of VDD 0.5 ns after CW falls
   * - Q wrong
     - for an edge before the rising CLK edge, Q below half way to the new value at the same time, and for an edge after it, Q at or past half way to the new value
   * - Grid
     - every 25 ps from 0.5 ns before the window opens to 0.1 ns after it closes, and six bisection steps at each change of flagged or Q wrong, which places each edge within 0.4 ps
   * - Overlap
     - the time for which both gates of the branch of the edge's sense (D and NM for a rising edge, ND and M for a falling one) and CW stand above half of VDD

A first deck with D still measures tau and places the window. In it ERR reached at most 0.0014 (typ) and 0.002 (slow) of VDD.

The figures below were printed by `python3 -m raft_guard.window --corner typ --corner slow --workers 3`, the command of `make window-study`, on commit 5c15288, which ran 155 decks at typ and 157 at slow. Times are in ps from the rising CLK edge, and the window runs from CW rising to CW falling. The flagged and missed boundaries are read from the points of build/window/typ.csv and slow.csv, which the bisection places within 0.4 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (ps)
     - typ, rising D
     - typ, falling D
     - slow, rising D
     - slow, falling D
   * - Window opens and closes
     - -564 to 425
     - -564 to 425
     - -327 to 672
     - -327 to 672
   * - Flagged
     - -624.2 to 300.0
     - -648.0 to 256.6
     - -415.2 to 459.4
     - -449.6 to 390.2
   * - Narrowest overlap that sets the flag
     - 125, at 300.0
     - 141, at 256.6
     - 213, at 459.4
     - 242, at 390.2
   * - Missed inside the window
     - 300.4 to 425
     - 257.0 to 425
     - 459.8 to 672
     - 390.6 to 672
   * - Q wrong with no flag
     - none
     - none
     - none
     - none

We read the sweep as follows.

- Detection starts before the window opens, by 60 and 84 ps at typ and by 88 and 123 ps at slow (rising and falling D). An edge just before CW rises still has its branch overlap running when the footers turn on.
- Detection ends before the window closes, by the detector's latency: 125 and 168 ps at typ and 213 and 282 ps at slow. An edge in this last part of the window is not flagged. The post-edge rows place their edge at tau/2 (213 ps at typ and 336 ps at slow), which leaves 44 ps (typ) and 54 ps (slow) before the falling case is missed.
- The narrowest overlap that still sets the flag is 125 to 141 ps at typ and 213 to 242 ps at slow.
- No sharp edge of the sweep leaves a wrong Q with no flag. At the slow corner the master loses a rising edge from about 412.5 ps before the CLK edge (Q 0.56 of the way to D there), before the window opens, and detection starts 415.2 ps before it, so the lost edges are flagged with about 3 ps to spare. The setup time of D in the Liberty (592 ps at slow for a rising D at the sharpest slews) lies well before both. These 3 ps hold for the ideal 40 ps CLK edge of this study, on the flop and on rg_cwdly_1 alike. With CLK through rg_buf_4, as the plan has it, the window opens later against the CLK edge that the flop sees (284.9 ps before it at slow, against 327 ps here), and the spare is gone: benches/xedff_driven.sp with D from rg_buf_1 into 2 to 24 fF, which gives a 58 to 60 ps slew (`signoff sim signoff/raft_guard.toml xedff_driven --corner slow --at slew=0.06n --at cal_a=2f --at cal_b=6f --at cal_c=12f --at cal_d=24f` on commit a1aa218), loses rising edges with no flag from 414.7 ps to between 411.2 and 409.0 ps before the buffered CLK edge. The same run at the typical corner took or flagged every searched edge. No row or test case holds this band yet; it stands in signoff/pending with plan:window:setup_band_slow.

The same sweep with D at its max_transition of 0.6 ns (a 1 ns ramp whose middle is the arrival) was printed by `python3 -m raft_guard.window --corner typ --corner slow --slew 0.6` on commit 5c15288.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (ps), D at 0.6 ns
     - typ, rising D
     - typ, falling D
     - slow, rising D
     - slow, falling D
   * - Flagged
     - -736.3 to 62.1
     - -766.0 to 125.8
     - -628.1 to 195.3
     - -621.5 to 212.5
   * - Missed inside the window
     - 62.5 to 425
     - 126.2 to 425
     - 195.7 to 672
     - 212.9 to 672
   * - Q wrong with no flag
     - none
     - none
     - -642.2 to -628.5
     - none

- A slow edge is flagged earlier before the window than a sharp one, because its ramp reaches the branch long before its middle does.
- After the rising CLK edge a slow edge is flagged only briefly: up to 62 and 126 ps at typ and 195 and 213 ps at slow. The post-edge rows place a sharp edge at tau/2, 213 ps (typ) and 336 ps (slow), where an edge at max_transition is missed at both corners. The hold of D against CW in the Liberty carries this too (-0.36 and -0.30 ns at typ and -0.47 and -0.45 ns at slow at this D slew and the CW slews below), so STA keeps short paths out of the flagged part, but a late edge this slow in the post-edge part is not flagged.
- At slow a band of 13.7 ps, 642.2 to 628.5 ps before the edge, is lost by the master with no flag. This width is for the ideal 40 ps CLK edge of the study; a buffered CLK opens the window later against the flop's CLK edge and widens the band. It lies before the window opens, and inside the Liberty setup time of a rising D at this slew (815 ps at slow). benches/xedff_driven.sp finds the same band with D from rg_buf_1 and CLK through rg_buf_4, at 619.5 to 602.4 ps before the buffered CLK edge (the note Cells, section Late D edges from a driver).

Each missed stretch is a case of tests/cases/window/misses.toml and a listed miss of tests/test_window.py, beside neighbours that are flagged and must pass.

The hold of D against CW falling in the Liberty of rg_xedff_1 is the same boundary seen from the other side, found there with an ideal CW ramp. The CW edge of the sweep on the 24-site layout fell in 82 ps (typ) and 129 ps (slow) from 20 to 80 %, measured in its first deck; it was not measured again. Interpolated at those slews and the sharpest D slew, the Liberty of commit 5c15288 gives -121.7 and -166.0 ps at typ and -205.5 and -273.2 ps at slow (rising and falling D), against -125.0, -168.4, -212.6 and -281.8 ps in the sweep, so the Liberty keeps D 2 to 9 ps later than the sweep needs. Its first table had only CW slews of 10 and 450 ps, and the interpolation between them let a D edge that STA passes raise ERR on the 24-site layout. The table bends near a CW slew of 130 ps, so it now also has 150 ps (commit dd55c59).
