import os
import subprocess
import sys
from pathlib import Path

import pytest

from raft_guard import assembly, build, cellgen, floorplan, netlist

CASES = Path("tests/cases/floorplan")
GOOD = CASES / "good"
BRIEF = GOOD / "floorplans" / "rg_buf2_link.toml"


def schematic():
    return netlist.read_subckt(GOOD / "rg_buf2_link.spice", "rg_buf2_link")


def brief_with(tmp_path, old, new):
    text = BRIEF.read_text()
    assert old in text
    path = tmp_path / "rg_buf2_link.toml"
    path.write_text(text.replace(old, new))
    return path


# BRIEF

def test_good_brief(repo_root):
    brief = floorplan.read_brief(BRIEF, schematic())
    assert (brief.seed, brief.moves, brief.candidates, brief.routes) == (3, 200, 1, 2)
    assert [block.name for block in brief.blocks] == ["input", "first output", "second output"]
    assert brief.start == ([(0, 1), (2,)], (0, 0, 0), (False, False, False))


@pytest.mark.parametrize("old, new, message", [
    ("moves = 200", "moves = 0", "moves must be a whole number of at least 1, not 0"),
    ("routes = 2", "routes = 0", "routes must be a whole number of at least 1, not 0"),
    ("seed = 3", 'seed = "three"', "seed must be a whole number, not 'three'"),
    ("candidates = 1", "candidates = true", "candidates must be a whole number"),
    ('timing_nets = ["A"]', 'timing_nets = ["A", "NDB"]',
     "timing net NDB is not in the schematic"),
    ('timing_nets = ["A"]', "timing_nets = []", "timing_nets must list net names"),
    ('nmos = "XN2"', 'nmos = "XN9"', "block second output names XN9, which is not in the "
                                     "schematic"),
    ('nmos = "XN2", pmos = "XP2"', 'nmos = "-", pmos = "XP2"', "XN2 in no block"),
    ('nmos = "XN1"', 'nmos = "XN1 XN2"', "rows of unequal length"),
    ('upper = ["second output"]', "upper = []", "start must list every block once"),
    ('links = [["XP1", "XP2"]]', 'links = [["XN1", "XN2"]]', "link XN1 is no PMOS device"),
    ("seed = 3", "seed = 3\nsteps = 9", "unknown key steps"),
])
def test_bad_brief(repo_root, tmp_path, old, new, message):
    with pytest.raises(floorplan.SearchError, match=message):
        floorplan.read_brief(brief_with(tmp_path, old, new), schematic())


def test_missing_brief(repo_root, tmp_path):
    with pytest.raises(floorplan.SearchError, match="no floorplan brief"):
        floorplan.read_brief(tmp_path / "none.toml", schematic())


def test_garbled_brief(repo_root, tmp_path):
    path = brief_with(tmp_path, "seed = 3", "seed = = 3")
    with pytest.raises(floorplan.SearchError, match="cannot read"):
        floorplan.read_brief(path, schematic())


def test_unknown_device_in_schematic(repo_root, tmp_path):
    (tmp_path / "floorplans").mkdir()
    (tmp_path / "floorplans" / "rg_buf2_link.toml").write_text(BRIEF.read_text())
    (tmp_path / "rg_buf2_link.spice").write_text((GOOD / "rg_buf2_link.spice").read_text().replace(
        ".ends", "XR0 A Y1 rppd w=0.5u l=1u\n.ends"))
    result = subprocess.run([sys.executable, "-m", "raft_guard.floorplan", "rg_buf2_link",
                             "--cells-dir", str(tmp_path), "--out", str(tmp_path / "x.toml")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "XR0" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "x.toml").exists()


# RECIPE OF A STATE

def test_blocks_join_on_a_shared_diffusion(repo_root):
    brief = floorplan.read_brief(BRIEF, schematic())
    state = floorplan.State(((0, 1), (2,)), (0, 0, 0), (False, False, False), (True,))
    plan = floorplan.recipe(brief, schematic(), state)
    assert plan["half"][0] == {"nmos": "XN0 XN1", "pmos": "XP0 XP1"}
    assert plan["align"] == [["XP1", "XP2"]]


def test_link_in_one_half_is_dropped(repo_root):
    brief = floorplan.read_brief(BRIEF, schematic())
    state = floorplan.State(((1, 2), (0,)), (0, 0, 0), (False, False, False), (True,))
    assert floorplan.recipe(brief, schematic(), state)["align"] == []


def test_score_puts_the_wider_half_before_the_wire():
    narrow = floorplan.Score(5.0, 0, 3, 0.0, 90.0)
    wide = floorplan.Score(6.0, 0, 3, 0.0, 10.0)
    assert narrow.value() < wide.value()
    assert floorplan.Score(5.0, 0, 3, 0.0, 10.0).value() < narrow.value()
    assert floorplan.Score(5.0, 0, 3, 0.0, 90.0).value() < \
        floorplan.Score(5.0, 0, 3, 0.5, 90.0).value()


def test_congestion_counts_only_nets_over_capacity():
    spans = [(0.0, 2.0)] * (floorplan.CAPACITY + 1)
    assert floorplan._congestion(spans) == pytest.approx(2.0)
    assert floorplan._congestion(spans[1:]) == 0.0


def test_constraint_cycle_and_depth():
    assert floorplan._cycles({"A": {"B": 1}, "B": {"A": 1}}) == 2
    assert floorplan._cycles({"A": {"B": 1}, "B": {"C": 2}}) == 0
    assert floorplan._depth({"A": {"B": 1}, "B": {"C": 2}}) == 4
    assert floorplan._depth({"B": {"C": 2}, "A": {"B": 1}}) == 4


# SEARCH

def run_search(out, seed):
    env = dict(os.environ, PYTHONHASHSEED=str(seed))
    return subprocess.run([sys.executable, "-m", "raft_guard.floorplan", "rg_buf2_link",
                           "--cells-dir", str(GOOD), "--out", str(out), "--jobs", "1"],
                          capture_output=True, text=True, env=env, check=False)


def test_same_seed_same_recipe_in_two_processes(repo_root, tmp_path):
    first, second = run_search(tmp_path / "a.toml", 1), run_search(tmp_path / "b.toml", 99)
    assert first.returncode == 0, first.stderr
    assert second.returncode == 0, second.stderr
    text = (tmp_path / "a.toml").read_text()
    assert text == (tmp_path / "b.toml").read_text()
    assert text.startswith("# generated by `python3 -m raft_guard.floorplan rg_buf2_link`")
    assert "rg_buf2_link: seed 3, 200 moves" in first.stdout


def test_search_fails_without_a_brief(repo_root, tmp_path):
    result = subprocess.run([sys.executable, "-m", "raft_guard.floorplan", "rg_inv_1",
                             "--out", str(tmp_path / "x.toml")],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "no floorplan brief" in result.stderr
    assert not (tmp_path / "x.toml").exists()


# DIFFUSION AS A WIRE

def column(kind, x, net="A"):
    return cellgen.Column(kind, x, net if kind == "D" else None, None)


def test_stretch_just_past_the_wired_pitch():
    wired = cellgen.CONTACT_TO_GATE_WIRED
    halves = [[column("D", 0.0), column("G", wired), column("D", 2 * wired + 0.005)]]
    assert floorplan.stretched(halves) == [(0, 2, round(wired + 0.005, 4))]
    halves[0][2].x = 2 * wired
    assert floorplan.stretched(halves) == []


def test_bare_diffusion_just_past_the_contacted_pitch():
    pitch = 2 * cellgen.CONTACT_TO_GATE
    halves = [[column("D", 0.0), column("G", 0.255), column("D", 0.5, None),
               column("G", 0.255 + pitch + 0.005), column("D", 0.515 + pitch)]]
    assert floorplan.stretched(halves) == [(0, 2, round(pitch + 0.005, 4))]
    halves[0][3].x = 0.255 + pitch
    assert floorplan.stretched(halves) == []


def test_island_gap_is_no_stretch():
    halves = [[column("D", 0.0), column("D", 2.0), column("G", 2.255)]]
    assert floorplan.stretched(halves) == []


def laid_out(cells_dir, name):
    settings = build.recipe(name, cells_dir)
    subckt = netlist.read_subckt(Path(cells_dir) / f"{name}.spice", name)
    rows, pairs = assembly.floorplan_rows(name, subckt, settings["half"], settings.get("align"))
    assembly._lay_out(name, subckt, rows, None, {}, pairs)
    return rows


def test_double_cell_uses_no_diffusion_as_a_wire(repo_root):
    assert floorplan.stretched(laid_out("tests/cases/generator/double", "rg_nor2b_dh")) == []


def test_linked_buffer_uses_no_diffusion_as_a_wire(repo_root):
    assert floorplan.stretched(laid_out("tests/cases/generator/linked", "rg_buf2_link")) == []


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="the island slide opens the gaps of the uncontacted X1 and KP "
                          "diffusion to the wired pitch, 0.645 um from gate to gate where "
                          "0.51 um would do (design review row R15-1)")
def test_flop_uses_no_diffusion_as_a_wire(repo_root):
    assert floorplan.stretched(laid_out("cells", "rg_xedff_1")) == []


def trunk_spans(count, left=1.0, right=3.0):
    return {f"N{index}": (left, right) for index in range(count)}


# TRACK SHORTAGE

def test_channel_keeps_one_track_spare():
    assert floorplan._shortage([], trunk_spans(5)) == 0
    assert floorplan._shortage([], trunk_spans(6)) == 1


def test_gate_contact_alone_takes_a_track():
    pins = [(2.0, "G", "G", True)]
    trunks = dict(trunk_spans(5), G=(2.0, 2.0))

    assert floorplan._shortage(pins, trunks) == 1


def test_other_nets_contact_blocks_the_outer_track():
    # beside the NMOS strap of A only A may take track 2, and B's strap takes it from A
    trunks = dict(trunk_spans(3), A=(2.0, 5.0), B=(2.2, 4.0))
    pins = [(2.0, "A", None, False), (5.0, "A", None, False), (4.0, "B", None, True)]

    assert floorplan._shortage(pins + [(2.2, "B", None, True)], trunks) == 0
    assert floorplan._shortage(pins + [(2.2, "B", None, False)], trunks) == 1


# ESTIMATE OF THE FLOP

LOWER = {"nmos": "XN17 XN18 XN24 XN14 XN16 XN15 | XN23 XN22 XN13 | XN9 XN11 XN12 XN10",
         "pmos": "- - - XP14 XP21 XP16 | XP20 XP19 XP11 XP12 XP9 | XP13 XP10"}
UPPER = {"nmos": "XN2 XN19 | XN3 XN20 XN21 XN4 | XN6 XN8 XN7 XN5 - | XN0 XN1",
         "pmos": "XP2 XP15 | XP3 XP17 XP18 | - XP6 XP4 XP5 XP8 XP7 | XP0 XP1"}
# the search's best estimate before the shortage was counted; its upper half fails on CLKB
CROWDED = {"nmos": "XN21 XN20 XN19 | XN2 XN3 | XN0 XN1 | XN4 | - XN5 XN7 XN8 XN6",
           "pmos": "XP18 XP17 XP15 | XP2 XP3 | XP0 XP1 | - XP7 XP8 XP5 XP4 XP6"}
CROWDED_LOWER = {"nmos": "XN22 XN23 | XN17 XN18 XN24 XN14 XN16 XN15 | XN10 XN12 XN11 XN9 | XN13",
                 "pmos": "XP19 XP20 | - XP16 XP21 XP14 - - | XP10 XP13 | XP9 XP12 XP11"}


def test_estimate_tells_a_routable_flop_from_a_crowded_one(repo_root):
    subckt = netlist.read_subckt(repo_root / "cells" / "rg_xedff_1.spice", "rg_xedff_1")
    brief = floorplan.read_brief(repo_root / "cells" / "floorplans" / "rg_xedff_1.toml", subckt)
    align = [["XP9", "XP8"], ["XP12", "XP5"]]

    routes = floorplan.score(brief, subckt, {"half": [LOWER, UPPER], "align": align})
    crowded = floorplan.score(brief, subckt, {"half": [CROWDED_LOWER, CROWDED], "align": align})

    assert routes.routes()
    assert not crowded.routes()
    assert routes.value() < crowded.value()
