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
| rg_tie_1 | HI = 1, LO = 0 | 4 |
| rg_tap_1 | NWell tie to VDD, substrate tie to VSS | 2 |
| rg_fill_1, rg_fill_2 | filler | 1, 2 |

The flip-flops, window generator, header and strong buffer of the plan are not built yet.
They stand in signoff/pending, one row each.

## Building and checking

Two commands do all set-up on a fresh machine:

    make          # Python packages, layouts, LEF, Liberty and the routed block into build/
    make check    # the above, the unit tests, then signoff run signoff/raft_guard.toml

`make lef-update` copies the rebuilt LEF into lef/, which is committed and compared with
the rebuilt view at every sign-off run.

The project needs these tools on the machine: `signoff` (the sign-off command), KLayout,
Magic, Netgen, ngspice and OpenROAD, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. While items stand in signoff/pending the
run ends in SIGNOFF OPEN, which is not a sign-off. CI runs `.ci/run`, which installs the
system packages it uses, prints the pending list and calls `make check`.

## Layout

| Folder | Contents |
|---|---|
| raft_guard/ | technology, template, devices, placer, router, cell generator, LEF writer |
| cells/ | schematics (SPICE, written as circuits) and layout recipes |
| lef/, verilog/ | committed views |
| block/ | routed block: netlist generator, OpenROAD flow, KLayout stream and block checks |
| signoff/ | sign-off configuration, specification limits and pending list |
| doc/ | template, cells, routed block and design review notes |
| tests/ | unit tests, with inputs in tests/cases |
