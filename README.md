# raft-guard

raft-guard is a small, dense standard-cell library for IHP SG13G2 (sg13_lv_nmos and
sg13_lv_pmos at 1.2 V). It serves a power-gated datapath that detects its own timing
errors: error-detecting flip-flops with a checking window, header switches that feed a
switched rail VDDV, and retention flip-flops on the always-on VDD. Every layout is generated
in Python with gdstk from our own device primitives, placed by our own diffusion-chain
placer and wired by our own channel router.

Rows are 3.78 um tall on a 0.48 um site (rg_site, and rg_site_dh for double-height cells).
VSS and VDDV are Metal1 rails, VDD runs on Metal3 over every VDDV rail and is also the NWell,
which rg_tap_1 ties. The row template is described in doc/template.rst and the cells in
doc/cells.rst.

## Cells of this release

| Cell | Function | Sites |
|---|---|---|
| rg_inv_1 | Y = !A | 3 |
| rg_buf_1 | X = A | 4 |
| rg_buf_4 | X = A, four times the drive of rg_buf_1 | 7 |
| rg_tie_1 | HI = 1, LO = 0 | 4 |
| rg_tap_1 | NWell tie to VDD, substrate tie to VSS | 2 |
| rg_fill_1, rg_fill_2 | filler | 1, 2 |
| rg_cwdly_1 | CW = !CLK delayed by tau, the checking window of up to eight error-detecting flops | 9 |
| rg_xedff_1 | D flip-flop with a cross-edge error detector (double height) | 23 |

rg_xedff_1 passes the drawn checks, extraction, the logic check, the sign-off of its Liberty
arcs (whose recovery check of ER signoff cannot simulate, doc/characterisation.rst) and its
testbench rows at both corners with CW from rg_cwdly_1, with D on the pin as a ramp and from
rg_buf_1 at its max_transition, except two rows that stand in signoff/pending. The rows run
at tt, 1.2 V, 25 C and ss, 1.08 V, 125 C only: at ss, 1.08 V, -40 C the detector is slower,
with less margin after the CLK edge and a wider band of lost edges before the window (the
note Characterisation). It is 83.46 um2 against its goal of 65.78 um2 (doc/cells.rst). A
sweep of the D edge across its window found a band of slow rising edges at the slow corner
that the master loses with no flag before the window opens, which a CLK through rg_buf_4
widens and opens for sharp edges too, and the last part of the window, where the detector is
too slow to flag an edge (doc/results.rst, which also compares its power with
sg13g2_dfrbp_1). The other flip-flops and the header are not built yet. All of these stand
in signoff/pending.

## Building and checking

Two commands do all set-up on a fresh machine:

    make          # Python packages, layouts, LEF, Liberty, Verilog and the routed block into build/
    make check    # the above, the unit tests, signoff run signoff/raft_guard.toml, then the
                  # kit's drawn checks on the generator's test cells (signoff/generator_cases.toml)

`make` extracts every cell with `signoff extract` and characterises the extracted netlists in
ngspice at the typical and slow corners of the specification (doc/characterisation.rst). The
Verilog models take their specify delays from the typical Liberty. `make views-update` copies
the rebuilt LEF, Liberty and Verilog into lef/, lib/ and verilog/, which are committed and
compared with the rebuilt views at every sign-off run. `make block` places and routes the test
block with OpenROAD and streams its GDS with KLayout (doc/block.rst). `make channels-update`
writes the channel tracks and Metal2 of rg_xedff_1 to doc/rg_xedff_1_channels.txt, which a
unit test compares with the rebuilt cell. `make window-study` sweeps the D edge across the
checking window of rg_xedff_1 at both corners (doc/results.rst).

The recipe of a cell drawn from a floorplan (rg_xedff_1) is generated: `python3 -m
raft_guard.floorplan rg_xedff_1` reads the brief in cells/floorplans (blocks of gate columns,
the nets of the timing paths, seed and counts) and writes cells/rg_xedff_1.toml. `make check`
runs the search again (`make floorplans`) and fails on any difference from the committed
recipe, and `make floorplans-update` rewrites it (doc/cells.rst, section Floorplan search).

The project needs these tools on the machine: `signoff` (the sign-off command), KLayout,
Magic, Netgen, ngspice and OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, and a Python
with the klayout module in `$PYTHON_EXE` for the block's stream. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. While items stand in signoff/pending the
run ends in SIGNOFF OPEN, which is not a sign-off. CI runs `.ci/run`, which installs the
system packages it uses, prints the pending list and calls `make check`.

The Python packages are pinned in requirements.txt and installed into .venv by `make`:
gdstk draws the layouts, OR-Tools' CP-SAT solver gives the exact track assignment of a
channel that the left-edge router cannot route (doc/template.rst), and pytest runs the
unit tests.

## Layout

| Folder | Contents |
|---|---|
| raft_guard/ | technology, template, devices, placer, router, cell generator and the assembly of its halves, floorplan search, extracted-netlist figures, LEF writer, characteriser, Liberty and Verilog writers, detection window study |
| cells/ | schematics (SPICE, written as circuits), Verilog behaviour, layout recipes, the briefs of the floorplan search in cells/floorplans, and the timing descriptions of sequential cells in cells/timing |
| benches/ | ngspice testbenches that signoff runs on the extracted cells |
| lef/, lib/, verilog/ | committed views |
| block/ | routed block: netlist generator, OpenROAD flow, KLayout stream and block checks |
| signoff/ | sign-off configuration, specification limits and pending list |
| doc/ | template, cells, characterisation, results (power and the detection window), routed block, run times and design review notes |
| tests/ | unit tests, with inputs in tests/cases and the fault patches in tests/faults |
