import math

import gdstk
import pytest

from raft_guard import assembly, build, cellgen, lef, netlist, router, technology
from raft_guard import template as tp
from raft_guard.technology import RULES

CASES = "tests/cases/recipes"


def run(out, folder, *options):
    return build.main(["--out", str(out), "--cells-dir", f"{CASES}/{folder}", *options])


# FAILURES

def test_unknown_kit_writes_nothing(repo_root, tmp_path):
    out = tmp_path / "out"
    with pytest.raises(technology.KitError, match="nokit"):
        run(out, "good", "--kit", "nokit")
    assert not out.exists()


def test_congested_channel(repo_root, tmp_path):
    with pytest.raises(build.BuildError, match=r"rg_latch_pair: net \w+ finds no track at "
                                               r"column \d+ \(x = [0-9.]+ um\): channel "
                                               r"needs 5 tracks, has 4"):
        run(tmp_path, "congested")
    assert not (tmp_path / "gds" / "rg_latch_pair.gds").exists()
    assert not (tmp_path / "lef" / "rg_latch_pair.lef").exists()


def test_missing_schematic(repo_root, tmp_path):
    with pytest.raises(build.BuildError, match="not found"):
        run(tmp_path, "no_schematic")


def test_too_few_sites(repo_root, tmp_path):
    with pytest.raises(build.BuildError, match="needs 3 sites, recipe gives 2"):
        run(tmp_path, "few_sites")
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())


@pytest.mark.parametrize("folder, message", [
    ("sites_word", "rg_inv_1: sites must be a whole number of sites, 1 or more, not 'three'"),
    ("sites_zero", "rg_inv_1: sites must be a whole number of sites, 1 or more, not 0"),
    ("sites_flag", "rg_inv_1: sites must be a whole number of sites, 1 or more, not true"),
    ("stacks_word", "rg_inv_1: tight_stacks must be true or false, not 'yes'"),
    ("half_table", "rg_buf2_link: half must be a list of [[half]] tables, not {"),
    ("align_triple", "rg_buf2_link: each pair in align must be two PMOS device names, "
                     "not ['XP1', 'XP2', 'XP0']"),
    ("home_number", "rg_buf2_link: home of A must be \"lower\" or \"upper\", not 1"),
])
def test_recipe_value_of_the_wrong_type(repo_root, tmp_path, folder, message):
    with pytest.raises(build.BuildError) as failure:
        run(tmp_path, folder)
    assert f"\n  {message}" in str(failure.value)
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())


def test_committed_recipes_pass_the_checks(repo_root):
    # function, settle_ns and rated_load_pf are read by the characteriser, not checked here
    for name in build.cell_names():
        build.check_recipe(name, build.recipe(name))


def test_recipe_keys_the_generator_does_not_read_pass():
    build.check_recipe("rg_x", {"kind": "logic", "sites": 3, "settle_ns": "later",
                                "function": {"Y": "!A"}, "owner": ["anyone"]})


def test_kind_and_missing_values():
    with pytest.raises(cellgen.CellError, match="rg_x: the recipe gives no kind"):
        build.check_recipe("rg_x", {"sites": 3})
    with pytest.raises(cellgen.CellError, match="rg_x: kind must be one of .*, not 'gate'"):
        build.check_recipe("rg_x", {"kind": "gate"})
    with pytest.raises(cellgen.CellError, match="rg_x: a tap cell needs sites"):
        build.check_recipe("rg_x", {"kind": "tap"})
    with pytest.raises(cellgen.CellError, match="rg_x: pmos of half 2 must be a string"):
        build.check_recipe("rg_x", {"kind": "floorplan", "half": [
            {"nmos": "XN0", "pmos": "XP0"}, {"nmos": "XN1", "pmos": ["XP1"]}]})


def test_errors_are_listed():
    assert {technology.KitError, router.RoutingError, netlist.SchematicError,
            cellgen.CellError} <= set(build.ERRORS)


# GOOD CELL

def test_good_cell(repo_root, tmp_path):
    assert run(tmp_path, "good") == 0

    library = gdstk.read_gds(tmp_path / "gds" / "rg_inv_1.gds")
    assert [cell.name for cell in library.cells] == ["rg_inv_1"]
    text = (tmp_path / "lef" / "rg_inv_1.lef").read_text()
    assert text == lef.cell_text(build.draw("rg_inv_1", f"{CASES}/good"))


# INVERTER WIDTH

def test_inverter_sites(repo_root):
    drawing = build.draw("rg_inv_1", "cells")

    edge = RULES["Act.b"] / 2 + RULES["Cnt.c"] + RULES["Cnt.a"] / 2
    rail_gate = RULES["Cnt.a"] / 2 + RULES["Cnt.f"] + technology.GATE_LENGTH / 2
    signal_gate = RULES["V1.a"] / 2 + RULES["V1.c1"] + RULES["M1.b"] + RULES["Cnt.a"] / 2
    assert signal_gate == pytest.approx(0.405)
    assert edge == pytest.approx(0.255)
    assert rail_gate == pytest.approx(0.255)

    output = edge
    gate = output + signal_gate
    supply = gate + rail_gate
    extent = supply + edge
    sites = math.ceil(round(extent / tp.SITE_WIDTH, 6))
    assert extent == pytest.approx(1.17)
    assert sites == 3

    assert drawing.width == 1.44 == round(sites * tp.SITE_WIDTH, 4)
    assert assembly.build_logic("rg_inv_1", drawing.subckt).width == 1.44
    assert drawing.width * drawing.height == pytest.approx(5.4432)


# STRONG BUFFER WIDTH

def test_strong_buffer_sites(repo_root):
    drawing = build.draw("rg_buf_4", "cells")

    # net1 | A | rail | n1 | X | n1 | rail | n1 | X | n1 | rail, contact on the first n1 only;
    # the contact of A moves sideways into the rail column, so the contact of n1 keeps Gat.b
    # between the two pads
    edge, rail_gate, pad_to_pad, signal_gate = 0.255, 0.255, 0.375, 0.405
    steps = [rail_gate, rail_gate, pad_to_pad, signal_gate] + [rail_gate] * 6
    columns = [edge]
    for step in steps:
        columns.append(columns[-1] + step)
    extent = columns[-1] + edge
    sites = math.ceil(round(extent / tp.SITE_WIDTH, 6))
    assert extent == pytest.approx(3.33)
    assert sites == 7
    shift = technology.snap((sites * tp.SITE_WIDTH - extent) / 2)
    columns = [x + shift for x in columns]

    poly = [s for s in drawing.on(technology.GATPOLY) if s.y1 - s.y0 > 1.0]
    drawn = sorted({round((s.x0 + s.x1) / 2, 4) for s in poly})
    assert drawn == pytest.approx(columns[1::2])
    assert drawing.width == 3.36 == round(sites * tp.SITE_WIDTH, 4)
    assert drawing.width * drawing.height == pytest.approx(12.7008)


def test_blocked_tracks_are_those_under_metal2(repo_root):
    assert build.blocked_tracks(build.draw("rg_inv_1")) == []
    tap = build.draw("rg_tap_1")
    assert build.blocked_tracks(tap) == [tp.vertical_x(1)]

    flop = build.draw("rg_xedff_1")
    found = build.blocked_tracks(flop)
    assert found and all(any(abs(x - track) < 1e-6 for track in tp.vertical_tracks(flop.width))
                         for x in found)
    for shape in flop.on(technology.METAL2):
        assert any(shape.x0 < x < shape.x1 for x in found), shape


def test_channel_report_lists_trunks_by_track():
    lines = build.channel_report(build.draw("rg_inv_1"))
    assert lines[0] == "rg_inv_1: 1.44 x 3.78 um, 3 sites"
    assert [line for line in lines if line.startswith("  track ")] == \
        ["  track 5 (y = 2.10): A 0.425 to 0.715"]
    assert lines[-1] == "  Metal2 branches: none"


def test_committed_channel_report_is_current(repo_root):
    committed = (repo_root / "doc" / "rg_xedff_1_channels.txt").read_text().splitlines()
    assert committed[0].startswith("Generated by python3 -m raft_guard.build rg_xedff_1 --report")
    assert committed[1:] == build.channel_report(build.draw("rg_xedff_1"))
