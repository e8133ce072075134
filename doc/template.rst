Row template
============

Our rows are 3.78 um tall, nine Metal1 tracks of 0.42 um, on a site 0.48 um wide. Each row has VSS on its bottom edge and VDDV on its top edge, and alternate rows are flipped so that neighbouring rows share a rail. VDD runs on Metal3 over every VDDV rail and is also the NWell. The values below are those the generator draws in this release. Every rule is cited by name from SG13G2 Layout Rules, and all y values are measured from the VSS edge of the cell.

Sites and tracks
----------------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Item
     - Value
     - Set by
   * - rg_site
     - 0.48 x 3.78 um, CLASS CORE, SYMMETRY Y
     - The vertical track pitch and nine horizontal tracks, the same size as the kit's CoreSite. The cell macros carry SYMMETRY X Y so that they can flip in alternate rows.
   * - rg_site_dh
     - 0.48 x 7.56 um, CLASS CORE, SYMMETRY Y
     - Two rows sharing a VDDV edge, for double-height cells in rows that the block floorplan adds.
   * - Vertical tracks (Metal2, Metal4)
     - x = 0.24 + 0.48k, one per site
     - A 0.20 um wire (M2.a) and M2.b (0.21 um) need 0.41 um.
   * - Horizontal tracks (Metal1, Metal3)
     - y = 0.42k, k = 0 to 9
     - A Via1 pad is 0.21 um wide (V1.a plus twice V1.c), and with M1.b (0.18 um) two pads on neighbouring tracks need 0.39 um. The rails sit on tracks 0 and 9.
   * - Signal tracks
     - 2 to 7 (y = 0.84 to 2.94)
     - A 0.21 um wire on track 1 or 8 would stand 0.095 um from a rail, where M1.b asks 0.18 um and M1.e 0.22 um along a long run.

Rails, wells and implants
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Shape
     - Drawn (um)
     - Set by
   * - VSS rail
     - Metal1, 0.44 wide, y = -0.22 to 0.22, full cell width
     - Width from the starting template. It blocks track 1 (M1.b, M1.e).
   * - VDDV rail
     - Metal1, 0.44 wide, y = 3.56 to 4.00, full cell width
     - As VSS. It blocks track 8.
   * - VDD rail
     - Metal3, 0.20 wide, y = 3.68 to 3.88, full cell width
     - M3.a. A Via2 (V2.a 0.19 um) fits with M3.c on both sides, so the tap lands on the rail without widening it.
   * - NWell
     - y = 1.75 to 4.17 (0.39 past the VDDV edge), 0.205 past the left and right edges
     - The bottom edge is NW.d (0.31 um) above the NMOS band and NW.c (0.31 um) below the PMOS band, which fixes the 0.62 um gap between the bands. The side overhang is NW.c less the 0.105 um Activ keep-out, so P+ diffusion at the keep-out of a cell at the end of a row is enclosed.
   * - pSD
     - y = 1.76 to 4.17 (0.39 past the VDDV edge), 0.075 past the left and right edges
     - The bottom edge is pSD.i (0.30 um) below the PFET gates at y = 2.06, and it keeps pSD.j (0.30 um) from the NFET gates at 1.44. The side overhang is pSD.c (0.18 um) less the Activ keep-out.

The NWell is labelled VDD on its pin layer. Every cell, fillers and taps included, carries both bands, so no gap narrower than NW.b or pSD.b can open between two cells.

Diffusion and devices
---------------------

.. list-table::
   :header-rows: 1
   :widths: 24 22 54

   * - Item
     - y (um)
     - Set by
   * - NMOS band under a gate
     - 0.27 to 1.44
     - The 0.18 um end cap (Gat.c) ends at 0.09, so the poly of the flipped row below is Gat.b (0.18 um) away. The top is NW.d from the NWell.
   * - PMOS band under a gate
     - 2.06 to 3.51
     - The mirror of the NMOS band, with NW.c at the bottom.
   * - Diffusion with no gate
     - down to 0.11, up to 3.67
     - Act.b (0.21 um) to the flipped row. No cell of this release draws it.
   * - x1 NMOS
     - 0.27 to 1.01 (w = 0.74)
     - Drawn up from the band's bottom edge.
   * - x1 PMOS
     - 2.39 to 3.51 (w = 1.12)
     - Drawn down from the band's top edge.
   * - NMOS contact rows
     - 0.50 and 0.84
     - The first on track 2, where the diffusion allows Cnt.c. Pitch Cnt.a plus Cnt.b (0.34 um).
   * - PMOS contact rows
     - 2.54, 2.88 and 3.22
     - The first at 2.39 plus Cnt.c plus Cnt.a/2. Pitch 0.34 um.

A contact column on a signal net keeps its Metal1 M1.b clear of the rail, so its NMOS contacts stop at 0.84 and its PMOS contacts run from 2.54 to 3.22. A column on a rail has one contact fewer than fit, and at least one, placed from the rail end of its diffusion: the first at 0.15 um inside the band (0.42 on NMOS, 3.36 on PMOS) and the next 0.34 um further in. Its Metal1 strap runs to the rail and ends at 0.55 um (NMOS) or 3.23 um (PMOS) wherever the column has one contact, so a trunk on track 2 or 7 keeps M1.b (0.185 um) over it. The 1.12 um PMOS of an x1 output keeps two rail contacts (3.36 and 3.02), and its strap blocks track 7.

Channel tracks
--------------

Four Metal1 tracks lie between the contact rows. Trunks are 0.21 um wide, the width of a Via1 pad, and clear the x1 contact straps by M1.b (1.155 - 0.97 = 0.185 um below track 3, and 2.81 - 2.625 = 0.185 um above track 6 where the first PMOS contact is at 2.94 um). A trunk is refused on any stretch of a track where it would come within M1.b of another net's Metal1 drawn before routing (the straps of every contact column), so the capacity follows the devices drawn.

Tracks 2 and 7 run over the diffusion. They are never free over or beside another net's signal contact column, because a signal strap must keep M1.b from its rail and then reaches within 0.075 um of them, but they are free over gate columns, stack middles and rail columns with one contact. A half that does not route on tracks 3 to 6 is routed once more by the exact assignment with all six tracks. A net on track 2 reaches its own NMOS contacts directly and its other pins through its own diffusion column or a Metal2 jog. A gate contact lands on track 2 or 7 only where it keeps Cnt.e from every Activ shape, which holds only in a column with no device in that band, so these tracks add room for trunks and rarely for contacts. Every Via1 on a trunk has its Metal1 pad along the track (0.29 um long, 0.21 um across), because a pad across track 2 or 7 would come 0.145 um from a rail strap and 0.17 um from the next track.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Track
     - y (um)
     - Use
   * - 3
     - 1.26
     - Trunks. Gate contacts where the contact keeps Cnt.e (0.14 um) and its poly pad Gat.d (0.07 um) from every Activ shape, which holds for NMOS up to 0.77 um.
   * - 4
     - 1.68
     - Trunks and gate contacts in every cell.
   * - 5
     - 2.10
     - Trunks. Gate contacts where Cnt.e holds to the PMOS diffusion, as on track 3.
   * - 6
     - 2.52
     - Trunks and gate contacts only beside PMOS of 0.725 um or less. Over the 1.12 um PMOS of an x1 output the first contact is at 2.54 um and the track is lost.
   * - 2 and 7
     - 0.84, 2.94
     - Trunks in the second routing of a half, away from other nets' signal contact columns and from rail columns with more than one contact.

Two-layer routing
-----------------

Each half of a cell is one channel. Gate columns branch on poly, which passes under every trunk, and every gate net takes a track of its own for its contact. A diffusion column branches on its own Metal1 strap, unless another net's trunk crosses that strap, in which case the branch goes to Metal2 on a vertical track (x = 0.24 + 0.48k), so that no Metal2 lies off the block's track grid. A Metal2 segment shorter than 0.72 um (M2.d) is lengthened past its diffusion end.

- The branch reaches the nearest vertical track on a Metal1 jog along its contact row, with its Via1 pad on the track and a Via1 on the trunk, which is lengthened to the track where it stops short. The jog and pads must keep M1.b from every other net and the Metal2 M2.b, and a one-contact strap gets its strip for M1.d.
- Where no jog fits, the column moves right until a track lies within 0.105 um of it, the distance at which the pad clears the strap of the next diffusion column at the contacted pitch (0.51 - 0.145 - 0.18 - 0.08 um), and the half is placed and routed again. Where the jog still fails there, the column moves onto the track. Up to six placements are made.
- Moving columns changes the gate pitches and the constraints of the exact assignment, so a placement with jogs can fail where one with every such column on its track routes. The exact assignment is therefore tried with jogs first and then without them.

- A column whose NMOS and PMOS gates are different nets (a transmission gate) is drawn with split poly. Its two contacts stand at least two tracks apart, because two 0.31 um poly pads on neighbouring tracks would leave 0.11 um, under Gat.b.
- A contacted gate stands at the contacted pitch (0.255 um) beside a diffusion column that carries a signal on one side only, and the router keeps the gate's contact above that column's NMOS net and below its PMOS net, so the contact never meets the column's branch. Beside a column whose signal runs across the channel, the gate's contact moves 0.15 um sideways on its poly pad towards its other neighbour where that neighbour carries no signal (a rail column), and the gate keeps the contacted pitch. The next gate beyond that column then stands 0.29 um from it, or 0.375 um where it has a pad of its own, to keep Gat.b between the poly shapes, and only one pad moves into any one column. Elsewhere the gate moves out to 0.405 um. Where the exact assignment (below) can meet every track constraint but these, it gives up the fewest of them and names the gate and column of each, the placement moves those gates out to 0.405 um, and the half is routed again. A cell that still does not route is placed again with every wired column at 0.405 um.
- A net may dogleg at one of its own columns (at a gate column the poly then carries a contact on each track, with the pads joined) or on a free vertical track between two of its columns, where the jog is a Metal2 segment with a Via1 on each trunk. Doglegs are taken first to break cycles of the vertical constraints and then to shorten the longest chain of them below the track count.
- Tracks are first packed left-edge, with doglegs taken greedily. Where that fails, or where its cell fails later (a pin left without access), every trunk segment of the channel gets its track from an exact assignment: OR-Tools CP-SAT with one worker, seed 0 and a deterministic time limit, which a channel that it does not decide fails. It keeps every constraint above and allows one jog on each free vertical track. It minimises a weighted count: 150 for each diffusion branch crossed by another net's trunk (the branch goes to Metal2, and where no jog reaches a track its column moves, which can cost up to a site), 100 for each contact-pitch constraint given up, and 1 for each jog.
- A failure names the cell, the net and the column, for example "net Y finds no track at column 3 (x = 0.720 um): channel needs 5 tracks, has 4". The count is the least with which the exact assignment routes. A cell that fails with tracks 2 and 7 as well gets that message appended.
- A stack's middle node (a net of one diffusion column and one row only) gets no contact, because its two devices are joined in the diffusion.

Double height
-------------

A double-height cell is 7.56 um tall on rg_site_dh. It has VSS rails at y = 0 and 7.56 um, the VDDV rail at 3.78 um with the VDD Metal3 line over it, and one NWell and one pSD band from 1.75 to 5.81 um. Each half is placed, drawn and routed as a single row in its own coordinates, and the upper half is mirrored about y = 3.78 um, so the straps and channel of each half are computed for that half. A net found in both halves has a home half, which keeps one trunk for it (the half where it spans further, unless the recipe names the home). In the other half its columns are grouped where they stand within 1.0 um of each other, and each group gets its own trunk. Each group crosses the rail on its own vertical track, chosen to need the least trunk extension and not under any diffusion column, as a Metal2 segment with a Via1 on the two trunks it joins. The recipe of a double-height cell gives each half's chains (the note Cells, section Floorplan of rg_xedff_1). A chain lists one device a gate column for the NMOS row and for the PMOS row, with ``-`` for a column with no device in that row, ``|`` between islands, and ``||`` inside a chain where its shared net is drawn as two diffusions, each contacted and wired. No diffusion is a wire: where a linked column lines up with its partner, or a diffusion column moves onto a vertical track for its Metal2 branch, the island takes up the move in its own gaps, each opened to the wired contact pitch (0.405 um) at most, and otherwise slides right as a whole. An island that does not settle in 20 placements is refused.

A PMOS gate of the lower half and one of the upper half on the same net can share one poly column, which runs under the VDDV rail from one PMOS band to the other (the recipe's align pairs). Their columns stand at the same x, and the gate in the half with fewer other columns of the net takes no contact, because the poly serves it.

rg_xedff_1 is the first double-height cell of the library (the note Cells, section Floorplan of rg_xedff_1). The generator cases of tests/cases/generator that build are drawn by `make generator-cases` and held to the kit's drawn checks by `signoff run signoff/generator_cases.toml --only drc,lvs,lef,abutment`, which `make check` runs after the library's own sign-off. They are not library cells, so no other check applies to them. On commit 3b5a418 that run passed:

- rg_mux2_dh (split poly), rg_nor2b_dh, rg_strapsplit (a poly strap in the upper half), rg_buf2_link (a gate pair linked under the rail), rg_a21oi_row (routed by the exact assignment), rg_tg2 (two transmission gates in series) and rg_nor2_wide (a 1.20 um PMOS) passed drc, lvs, lef and abutment.
- rg_tg2 passed drc only once one-contact straps under a Metal2 branch got their strip (row R6 of the note Design review).
- rg_master_row (a row that routes only with tracks 2 and 7), rg_xedff_jog (a floorplan of the flop whose branches reach their tracks on Metal1 jogs) and rg_a21oi_auto (the AOI21 placed by the placer) were added later, and the run of `make generator-signoff` on commit d26b5e5 passed all eleven cells. Their first runs found a strap left under M1.d beside a jog, and a column with two branches on Metal2, one jogged and one not, whose second branch was never drawn (an open net in LVS). Both are fixed, and the second is a case of test_crossed_diffusion_branch_stands_on_a_vertical_track.
- Earlier runs found M1.d on short trunks before they were lengthened. rg_xor2_dh, which cannot lengthen one of them, is refused by the generator.

Poly straps
-----------

Gate columns on one net that stand next to each other, with only contact columns between them, are joined by a GatPoly strap across the channel. The strap is 0.13 um wide (Gat.a) and is drawn at y = 1.68 um, or as near to it as Gat.d to the NMOS and PMOS diffusion below and above it allows. A gate with a device in one band only is extended to the strap. Split poly (a transmission gate) never joins a strap.

- The run needs one gate contact. It is placed on the gate with the fewest signal columns beside it, and among those on the gate nearest the other pins of its net, which keeps the trunk short.
- The other gates of the run carry no Metal1, so a contact column beside them stands at 0.255 um (Cnt.f) even where it carries a signal, and its strap may cross the channel.
- The placer counts only the contacted gate of each run when it ranks orders of equal islands by width.

The placer does not yet score pin access, and a strap placement can leave an input gate with fewer than two access points. The generator therefore tries the other contact choices of the runs, fewest departures from the first choice first and 32 at most, then the next of the placer's four best placements (mirror images left out) where none of them builds, and draws the cell a second time without straps. It keeps the narrowest layout that builds (the one with less Metal2 at equal width, and the first in that order at equal Metal2). Where no layout builds, the error names the reason with straps and the reason without them. rg_buf_4 is the first cell with a strap (the note Cells, section Width of rg_buf_4). The sign-off run on commit 1d36332 passed drc, abutment, lvs and lef on it, and no strap has yet been drawn in a double-height cell.

Stacks
------

A stack's middle node carries no contact, so the two gates beside it need not stand twice the contacted pitch (0.51 um) apart. A recipe with tight_stacks = true puts two gates of one strap run that share such a column at the stack pitch, Gat.b plus the gate length, 0.31 um. A column qualifies only where both gates carry devices of equal width in each row, so that every Activ edge of the stack stays straight and no width step comes within Gat.d of a gate. Gates of different nets, as in a NAND stack, keep the contacted pitch, because each takes a contact pad of its own.

The run's gate contact has a 0.30 um poly pad, which comes 0.095 um from a gate at the stack pitch, under Gat.b. The pad is therefore joined to that gate with poly over the pad's own height, inside the channel, and the check of the contact track keeps Gat.d from Activ over the whole joined width.

rg_cwdly_1 is the only library cell drawn with the key (the note Cells, section Layout of rg_cwdly_1), and every other cell is drawn as before. rg_stack3, an inverter with three devices in series on each side, is held to the kit's drawn checks among the generator cases, and the unit tests of tests/test_stacks.py cover the pitch, the width step, the NAND stack and the joined pad. `make generator-signoff`, called by `make check` on commit e2f2296, passed drc, lvs, lef and abutment on all twelve cells.

Side keep-outs
--------------

Nothing but the rails and the NWell and pSD bands crosses the left or right edge. Each other layer keeps half its spacing rule from the edge, so two cells meet without a violation in any flip.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Layer
     - Keep-out (um)
     - Rule
   * - Activ
     - 0.105
     - Act.b / 2
   * - GatPoly
     - 0.09
     - Gat.b / 2
   * - Cont
     - 0.09
     - Cnt.b / 2
   * - Metal1 other than the rails
     - 0.09
     - M1.b / 2

Pin access
----------

Every signal pin is Metal1 and has at least two Via1 access points. An access point is a crossing of a vertical track with a signal track (2 to 7) where a Via1 Metal1 pad (0.21 x 0.29 um, V1.c on its sides and V1.c1 on its ends, in either orientation) lies wholly on the pin's Metal1 and inside the Metal1 keep-out.

After routing, the generator counts the access points of each pin. While a pin has fewer than two, it adds a pad on the free crossing with the shortest straight Metal1 link to the pin, provided that the pad and the link keep M1.b from other nets (M1.e beside shapes wider than 0.3 um) and stay inside the keep-out. A cell whose pin cannot reach two points is not built. Gaps narrower than M1.b between two shapes of one net are then bridged with Metal1, because the deck reads them as notches. Last, the pin's Metal1 is copied to the Metal1 pin layer, and the pin is labelled in the top cell at its first access point. In rg_inv_1, for example, A is reached at (0.24, 1.68) and (0.24, 1.26) and Y at (1.20, 2.52) and (1.20, 0.84), all through added pads.

Taps
----

Our logic cells and fillers have no ties. rg_tap_1 (2 sites) carries both ties at the cell centre.

- An N+ tie in the NWell (Activ x = 0.30 to 0.66, y = 2.25 to 3.35), with the pSD band opened 0.03 um around it (pSD.d1). Its three contacts are strapped on Metal1 to a Via1 at (0.72, 2.80), and a 0.20 um Metal2 strip on that vertical track carries VDD up to a Via2 on the Metal3 VDD rail. The strip stands on a track, so it blocks that one track only. NW.e (0.24 um) is met with 0.50 um.
- A P+ substrate tie on VSS (Activ y = 0.35 to 1.10) in its own pSD (pSD.c1), strapped on Metal1 to the VSS rail. NW.f (0.24 um) is met with 0.65 um.

LU.a and LU.b allow 20 um from any P+ diffusion in the NWell, or N+ diffusion in the substrate, to a tie of its well, and we keep 15 um. Flipped rows share their NWell across the VDDV edge and their substrate across the VSS edge, so the distance counts through the shared well and not within one row. A stand-in run of `tapcell -distance 15` (design review, row T5) placed the first tap of odd rows 29.76 um in and left a P+ diffusion 15.08 um from the nearest tie, so the block uses `tapcell -distance 14`, and a check of our own measures the largest diffusion-to-tie distance in each well. In the routed block of the note Routed block it is 14.10 um (P+ to an NWell tie), and the kit's deck passed the block with its ties.

Status
------

The template was confirmed by the sign-off run `signoff run signoff/raft_guard.toml`, called by `make check`, on commit a83f4b4 (the report carries no date). It covered the six cells of this release.

- drc passed. The kit's KLayout deck found no violation in any of the six cells, each placed between rg_tap_1 cells.
- abutment passed, with no violation on 78 side-by-side junctions in 13 rows, every pair of cells in every flip. Above and below, each cell met itself and a sample of the others.
- lvs, lef and rebuilt also passed. The run ended SIGNOFF OPEN because the routed block, Liberty, arcs, spec benches and the cells not yet built stand in the pending list.

A later run, `signoff run` within `.ci/run` on commit 5f03aaf, covered seven cells with rg_buf_4 and the routed block of the note Routed block. drc passed on every cell, abutment found no violation on 105 side-by-side junctions in 15 rows, and the routed check passed. In the block the kit's KLayout deck found no violation, and LVS matched 880 devices with every transistor's body on the well that the taps tie.

The following have not been exercised yet:

- double-height cells and rows of rg_site_dh, since no double-height cell is in the library yet,
- rows that place our cells beside cells of another library,
- density rules, which the deck ran on no cell, and antenna rules, which it does not run.

Changes from the starting template
----------------------------------

The starting template is the table in raft-guard architecture, section Row template. Three items are drawn differently.

- The NWell and pSD bands extend 0.205 um and 0.075 um past the left and right edges instead of stopping at the cell width. A cell at the end of a row has no neighbour to continue its bands, and NW.c and pSD.c need that much there.
- No cell of this release draws diffusion under the rails, and source contacts do not land on the rail. The generator draws a contact column only as tall as the narrowest device beside it, so that a step in width keeps Gat.d to the narrower gate and Act.c past the wider one. The sources are therefore contacted at the rail end of the band and strapped to the rail on Metal1. The limits of 0.11 um and 3.67 um stay in the template for cells that need them.
- Track 4 is the only gate-contact track over a full band, as the starting template states, but x1 devices leave room for trunks and gate contacts on tracks 3, 4 and 5, and PMOS of 0.725 um or less on track 6.
