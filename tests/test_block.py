import math
import os
import subprocess
from pathlib import Path

import pytest

from block import checks, netlist, run
from block.design import DesignError, read_def, read_lef
from raft_guard import build

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "block"
CELLS = ("rg_tap_1", "rg_inv_1", "rg_fill_1", "rg_fill_2")


@pytest.fixture(scope="module")
def library():
    return read_lef([run.kit_lef(), ROOT / "lef/raft_guard_sites.lef", *sorted((ROOT / "lef").glob("rg_*.lef"))])


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in CELLS:
        build.write_gds(build.draw(name, ROOT / "cells"), folder / f"{name}.gds")
    return folder


def edited(tmp_path, case, *changes):
    text = (CASES / case).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / case
    path.write_text(text)
    return path


# NETLIST

def test_every_logic_cell_is_used(repo_root):
    cells = netlist.logic_cells("cells", "lef")
    block = netlist.generate(cells)
    assert set(netlist.counts(block)) == {cell.name for cell in cells}
    assert 200 <= len(block.instances) <= 700


def test_fanout_driver_is_the_strongest_buffer(repo_root):
    cells = netlist.logic_cells("cells", "lef")
    strong = netlist.Cell("rg_buf_4", ["A"], ["X"], "buffer", 4)
    block = netlist.generate(cells + [strong])
    drivers = [cell.name for cell, _, pins in block.instances if pins.get(cell.outputs[0]) == "fan"]
    assert drivers == ["rg_buf_4"]
    assert sum(1 for _, _, pins in block.instances if "fan" in pins.values()) == netlist.FANOUT + 1


def test_window_generator_drives_its_own_cw_net(repo_root):
    cells = netlist.logic_cells("cells", "lef")
    windows = [cell for cell in cells if cell.function == "window"]
    assert [cell.name for cell in windows] == ["rg_cwdly_1"]
    block = netlist.generate(cells)
    placed = [pins for cell, _, pins in block.instances if cell.name == "rg_cwdly_1"]
    assert placed == [{"CLK": "window_clk_0", "CW": "window_cw_0"}]
    loads = [cell.name for cell, _, pins in block.instances if "window_cw_0" in pins.values()]
    assert sorted(loads) == ["rg_buf_4", "rg_cwdly_1"]
    assert sum(1 for _, _, pins in block.instances
               if pins.get("A") == "window_buf_0") == netlist.WINDOW_LOADS


def test_only_an_inverter_onto_cw_is_a_window(tmp_path):
    (tmp_path / "cells").mkdir()
    for name, pins in (("rg_dly_1", ("CLK", "CW")), ("rg_inv_2", ("A", "Y"))):
        (tmp_path / "cells" / f"{name}.toml").write_text(
            f'kind = "logic"\n\n[function]\n{pins[1]} = "!{pins[0]}"\n')
        (tmp_path / f"{name}.lef").write_text(
            f"MACRO {name}\n  PIN {pins[0]}\n    DIRECTION INPUT ;\n  END {pins[0]}\n"
            f"  PIN {pins[1]}\n    DIRECTION OUTPUT ;\n  END {pins[1]}\nEND {name}\n")
    cells = netlist.logic_cells(tmp_path / "cells", tmp_path)
    assert {cell.name: cell.function for cell in cells} == {"rg_dly_1": "window",
                                                            "rg_inv_2": "inverter"}


def test_logic_cell_without_a_role_fails(tmp_path, repo_root):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "rg_nand2_1.toml").write_text('kind = "logic"\nsites = 4\n\n[function]\nY = "!(A&B)"\n')
    (tmp_path / "rg_nand2_1.lef").write_text("MACRO rg_nand2_1\n  PIN A\n    DIRECTION INPUT ;\n  END A\n"
                                            "  PIN B\n    DIRECTION INPUT ;\n  END B\n"
                                            "  PIN Y\n    DIRECTION OUTPUT ;\n  END Y\nEND rg_nand2_1\n")
    with pytest.raises(netlist.NetlistError, match="rg_nand2_1"):
        netlist.logic_cells(tmp_path / "cells", tmp_path)


def test_missing_cell_view_fails(tmp_path, repo_root):
    with pytest.raises(netlist.NetlistError, match="no"):
        netlist.logic_cells("cells", tmp_path)


# CORE SIZE

@pytest.mark.parametrize("sites", [10, 1040, 5000])
def test_core_holds_whole_row_pairs(sites):
    width, height = run.core_size(sites)
    pairs = height / 7.56
    assert pairs == pytest.approx(round(pairs)) and round(pairs) >= 1
    assert width / 0.48 == pytest.approx(round(width / 0.48))
    assert width * height >= sites * 0.48 * 3.78 / run.UTILISATION


# FLOORPLAN (openroad)

def floorplan(tmp_path, height, width="19.20", **more):
    env = dict(os.environ, RG_STEPS="floorplan pdn", RG_NETLIST=str(CASES / "tiny.v"), RG_TOP="rg_case",
               RG_LEF_DIR=str(ROOT / "lef"), RG_OUT=str(tmp_path), RG_CORE_WIDTH=width, RG_THREADS="1", **more)
    env.pop("RG_CORE_HEIGHT", None)
    if height is not None:
        env["RG_CORE_HEIGHT"] = height
    return subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "block/flow.tcl")],
                          capture_output=True, text=True, cwd=ROOT, env=env, timeout=120)


def test_core_of_row_pairs_is_accepted(tmp_path):
    result = floorplan(tmp_path, "15.12")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "[ERROR" not in result.stdout


@pytest.mark.parametrize("height", ["15.125", "11.34", "3.78", "0"])
def test_core_of_part_pairs_is_refused(tmp_path, height):
    result = floorplan(tmp_path, height)
    assert result.returncode != 0
    assert "is not a whole number of row pairs" in result.stdout


def test_core_width_off_the_site_grid_is_refused(tmp_path):
    result = floorplan(tmp_path, "15.12", width="19.21")
    assert result.returncode != 0
    assert "whole number of sites" in result.stdout


@pytest.mark.parametrize("height", [None, "tall"])
def test_core_height_missing_or_garbled_is_refused(tmp_path, height):
    result = floorplan(tmp_path, height)
    assert result.returncode != 0
    assert "[ERROR RG]" in result.stdout


@pytest.mark.parametrize("pitch, offset", [("30.24", "7.92"), ("30.72", "7.925"), ("30.72", "7.68")])
def test_straps_off_the_tracks_are_refused(tmp_path, pitch, offset):
    # 63 sites put the VSS straps between tracks, and 7.68 um puts a strap centre on a site edge
    result = floorplan(tmp_path, "15.12", RG_STRAP_PITCH=pitch, RG_STRAP_OFFSET=offset)
    assert result.returncode != 0
    assert "[ERROR RG] strap" in result.stdout


# TRACKS

def test_tracks_on_access_points_pass(library):
    result = checks.track_grid(read_def(CASES / "supplies.def", library), library)
    assert result.passed, result.problems


@pytest.mark.parametrize("start", ["0", "245", "235"])
def test_tracks_off_access_points_fail(tmp_path, library, start):
    # 0 is the kit's own track origin; 245 and 235 are one manufacturing grid off
    path = edited(tmp_path, "supplies.def", ("TRACKS X 240 DO 82 STEP 480 LAYER Metal4", f"TRACKS X {start} DO 82 STEP 480 LAYER Metal4"))
    result = checks.track_grid(read_def(path, library), library)
    assert not result.passed
    assert all("Metal4" in problem for problem in result.problems)


def test_tracks_of_wrong_pitch_fail(tmp_path, library):
    path = edited(tmp_path, "supplies.def", ("TRACKS X 240 DO 82 STEP 480 LAYER Metal2", "TRACKS X 240 DO 82 STEP 420 LAYER Metal2"))
    assert not checks.track_grid(read_def(path, library), library).passed


def test_missing_metal4_tracks_fail(tmp_path, library):
    path = edited(tmp_path, "supplies.def", ("TRACKS X 240 DO 82 STEP 480 LAYER Metal4 ;\n", ""))
    result = checks.track_grid(read_def(path, library), library)
    assert result.problems == ["no vertical Metal4 tracks"]


def test_missing_def_fails(tmp_path, library):
    with pytest.raises(DesignError, match="no DEF"):
        read_def(tmp_path / "absent.def", library)


def test_cut_off_def_fails(tmp_path, library):
    text = (CASES / "supplies.def").read_text()
    path = tmp_path / "cut.def"
    path.write_text(text[:text.index("END COMPONENTS")])
    with pytest.raises(DesignError):
        read_def(path, library)


def test_garbled_component_fails(tmp_path, library):
    path = edited(tmp_path, "supplies.def", ("+ PLACED ( 12000 7560 ) N", "+ PLACED ( 12000 ) N"))
    with pytest.raises(DesignError):
        read_def(path, library)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(DesignError, match="no LEF"):
        read_lef([tmp_path / "absent.lef"])


# SUPPLIES

def test_supplies_pass(library):
    result = checks.supplies(read_def(CASES / "supplies.def", library), library)
    assert result.passed, result.problems


def test_vddv_strap_over_the_rows_fails(tmp_path, library):
    # review finding T1: a Metal4 VDDV strap with its stack on the VDDV rail
    strap = ("NEW Metal1 440 + SHAPE STRIPE ( 8680 11340 ) ( 10320 11340 ) ;",
             "NEW Metal1 440 + SHAPE STRIPE ( 8680 11340 ) ( 10320 11340 )\n"
             "      NEW Metal4 200 + SHAPE STRIPE ( 22320 7460 ) ( 22320 15220 )\n"
             "      NEW Metal1 0 + SHAPE STRIPE ( 22320 11340 ) Via1_XY\n"
             "      NEW Metal2 0 + SHAPE STRIPE ( 22320 11340 ) Via2_YX\n"
             "      NEW Metal3 0 + SHAPE STRIPE ( 22320 11340 ) Via3_XY ;")
    result = checks.supplies(read_def(edited(tmp_path, "supplies.def", strap), library), library)
    assert any(problem.startswith("VDDV on Metal4") for problem in result.problems)
    assert any(problem.startswith("VDDV on Metal3 touches the VDD line") for problem in result.problems)


@pytest.mark.parametrize("x, passed", [(9880, True), (9885, False)])
def test_vddv_spine_at_the_core_edge(tmp_path, library, x, passed):
    # the 0.40 um spine ends at 10080 (the core edge) or 5 nm inside it
    spine = ("( 8880 11140 ) ( 8880 11540 )", f"( {x} 11140 ) ( {x} 11540 )")
    result = checks.supplies(read_def(edited(tmp_path, "supplies.def", spine), library), library)
    assert result.passed == passed, result.problems


@pytest.mark.parametrize("y, passed", [(11135, True), (11140, False)])
def test_signal_beside_the_vdd_line(tmp_path, library, y, passed):
    # the wire's top edge lies 5 nm below the line, or on its edge
    wire = [("( 720 10920 0 ) ( 12240 * )", f"( 720 {y} 0 ) ( 12240 * )"),
            ("( 12240 9240 ) ( * 10920 )", f"( 12240 9240 ) ( * {y} )"),
            ("NEW Metal2 ( 12240 10920 ) Via2_YX", f"NEW Metal2 ( 12240 {y} ) Via2_YX"),
            ("NEW Metal2 ( 12240 10920 ) RECT", f"NEW Metal2 ( 12240 {y} ) RECT")]
    result = checks.supplies(read_def(edited(tmp_path, "supplies.def", *wire), library), library)
    assert result.passed == passed, result.problems
    if not passed:
        assert all(problem.startswith("a on Metal3 touches the VDD line") for problem in result.problems)


def test_vss_pad_on_the_vdd_line_fails(tmp_path, library):
    pad = ("( 25310 7560 ) ( 26050 7560 )", "( 25310 11340 ) ( 26050 11340 )")
    result = checks.supplies(read_def(edited(tmp_path, "supplies.def", pad), library), library)
    assert [problem.split(" on ")[0] for problem in result.problems] == ["VSS"]


def test_unknown_via_fails(tmp_path, library):
    path = edited(tmp_path, "supplies.def", ("( 8880 11340 ) Via1_s", "( 8880 11340 ) Via1_nokit"))
    with pytest.raises(DesignError, match="Via1_nokit"):
        read_def(path, library)


# TAPS

def taps_case(tmp_path, placed):
    """taps.def with the cells given, {(row, site): master}, and fillers in every other site."""
    text = (CASES / "taps.def").read_text()
    widths = {"rg_tap_1": 2, "rg_inv_1": 3, "rg_fill_1": 1, "rg_fill_2": 2}
    lines = []
    for row in range(4):
        site = 0
        while site < 40:
            master = placed.get((row, site))
            if master is None:
                master = "rg_fill_2" if site + 1 < 40 and not placed.get((row, site + 1)) else "rg_fill_1"
            lines.append(f"    - c{row}_{site} {master} + PLACED ( {10080 + 480 * site} {7560 + 3780 * row} ) {'FS' if row % 2 else 'N'} ;")
            site += widths[master]
    text = text.replace("COMPONENTS 0 ;\n", f"COMPONENTS {len(lines)} ;\n" + "\n".join(lines) + "\n")
    path = tmp_path / "taps.def"
    path.write_text(text)
    return path


def hand_distance(site, rise):
    # tap at site 0 with its ties at x = 0.30 to 0.66; the inverter's outer diffusion ends 1.125 into it
    return math.hypot(0.48 * site + 1.125 - 0.66, rise)


@pytest.mark.parametrize("site, passed", [(30, True), (31, False)])
def test_tap_distance_at_the_limit(tmp_path, library, layouts, site, passed):
    path = taps_case(tmp_path, {(0, 0): "rg_tap_1", (0, site): "rg_inv_1", (2, 0): "rg_tap_1"})
    result = checks.tap_distance(read_def(path, library), library, layouts)
    assert result.passed == passed, result.problems
    # P+ tops out at 3.51 against the NWell tie's 3.35, N+ bottoms at 0.27 against the substrate tie's 0.35
    assert f"{hand_distance(site, 3.51 - 3.35):.2f} um from P+" in result.summary
    assert f"{hand_distance(site, 0.35 - 0.27):.2f} um from N+" in result.summary


@pytest.mark.parametrize("near, far", [((0, 10), (0, 31)), ((0, 31), (0, 10))])
def test_tap_distance_takes_the_farthest_in_either_order(tmp_path, library, layouts, near, far):
    placed = {(0, 0): "rg_tap_1", (2, 0): "rg_tap_1", near: "rg_inv_1", far: "rg_inv_1"}
    result = checks.tap_distance(read_def(taps_case(tmp_path, placed), library), library, layouts)
    assert f"{hand_distance(31, 0.16):.2f} um from P+" in result.summary
    assert not result.passed


def test_tie_in_another_well_does_not_count(tmp_path, library, layouts):
    # the row pairs share the substrate but not the NWell
    alone = taps_case(tmp_path, {(0, 0): "rg_tap_1", (2, 4): "rg_inv_1"})
    result = checks.tap_distance(read_def(alone, library), library, layouts)
    assert [problem.split(":")[0] for problem in result.problems] == ["P+ in the NWell to an NWell tie"]
    fed = taps_case(tmp_path, {(0, 0): "rg_tap_1", (2, 0): "rg_tap_1", (2, 4): "rg_inv_1"})
    assert checks.tap_distance(read_def(fed, library), library, layouts).passed


def test_missing_cell_layout_fails(tmp_path, library):
    path = taps_case(tmp_path, {(0, 0): "rg_tap_1", (0, 4): "rg_inv_1"})
    with pytest.raises(DesignError, match="no layout"):
        checks.tap_distance(read_def(path, library), library, tmp_path)


def test_garbled_cell_layout_fails(tmp_path, library, layouts):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name in CELLS:
        (folder / f"{name}.gds").write_bytes((layouts / f"{name}.gds").read_bytes())
    (folder / "rg_inv_1.gds").write_text("not a layout\n")
    path = taps_case(tmp_path, {(0, 0): "rg_tap_1", (0, 4): "rg_inv_1"})
    with pytest.raises(DesignError, match="rg_inv_1"):
        checks.tap_distance(read_def(path, library), library, folder)


# RUNNER

@pytest.mark.parametrize("script, problem", [
    ("echo '[ERROR GRT-0116] no routing'", "GRT-0116"),
    ("echo done; exit 3", "exit status 3"),
    ("echo done", "left no"),
])
def test_runner_fails_a_step(tmp_path, script, problem):
    with pytest.raises(run.FlowError, match=problem):
        run.run_tool("step", ["sh", "-c", script], tmp_path / "step.log", expected=[tmp_path / "absent.odb"])


def test_runner_passes_a_clean_step(tmp_path):
    made = tmp_path / "made.odb"
    seconds, text = run.run_tool("step", ["sh", "-c", f"echo 'rg-step place 0.1 s'; touch {made}"], tmp_path / "step.log",
                                 expected=[made])
    assert seconds >= 0 and "rg-step place" in text


@pytest.mark.parametrize("functions, inputs, outputs, expected", [
    ({"Y": "!A"}, ["A"], ["Y"], "inverter"),
    ({"Y": "!(A)"}, ["A"], ["Y"], "inverter"),
    ({"X": "A"}, ["A"], ["X"], "buffer"),
    ({"HI": "1", "LO": "0"}, [], ["HI", "LO"], "tie"),
    ({"LO": "0", "HI": "1"}, [], ["HI", "LO"], "tie"),
    ({"HI": "1", "LO": "1"}, [], ["HI", "LO"], None),
    ({"Y": "A^A"}, ["A"], ["Y"], None),
    ({"Y": "!(A&B)"}, ["A", "B"], ["Y"], None),
    ({"Y": "!A"}, ["A"], ["Y", "Z"], None),
])
def test_roles_from_the_function_table(functions, inputs, outputs, expected):
    assert netlist.role(functions, inputs, outputs) == expected


def test_garbled_function_fails():
    with pytest.raises(netlist.NetlistError, match="unknown symbol"):
        netlist.role({"Y": "!A+"}, ["A"], ["Y"])
