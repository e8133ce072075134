import shutil
from pathlib import Path

import gdstk
import pytest

from raft_guard import assembly, build, cellgen, placer
from raft_guard import template as tp
from raft_guard import technology as tech
from raft_guard.router import Column, RoutingError, route_channel
from raft_guard.technology import RULES

CASES = Path(__file__).resolve().parent / "cases" / "generator"
ROUTES = CASES / "routes"
MIXED = CASES / "mixed"
WIRING = (tech.GATPOLY, tech.METAL1, tech.METAL2, tech.METAL3)


def route(columns, tracks=(1.0, 1.5, 2.0)):
    return route_channel(columns, tracks, bottom_y=0.0, top_y=3.0)


def on_vertical_track(x):
    steps = (x - tp.VERTICAL_OFFSET) / tp.VERTICAL_PITCH
    return abs(steps - round(steps)) * tp.VERTICAL_PITCH < 1e-6


def metal2_polygons(drawing):
    rectangles = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in drawing.on(tech.METAL2)]
    return gdstk.boolean(rectangles, [], "or")


def gap(first, second):
    """Distance between two rectangles, zero where they touch or overlap."""
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0.0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


# CELLS THAT MUST ROUTE

MISS_XOR_LOGIC = pytest.mark.xfail(
    raises=cellgen.CellError, strict=True,
    reason="the placed XOR needs more than 7 tracks with poly straps and 7 without, the "
           "channel has 4, and 8 against 6 with tracks 2 and 7")
MISS_MUX_LOGIC = pytest.mark.xfail(
    raises=cellgen.CellError, strict=True,
    reason="the placed mux needs 5 tracks with poly straps and with wired columns moved "
           "out, the channel has 4, and 9 against 6 with tracks 2 and 7")
MISS_XOR_ROW = pytest.mark.xfail(
    raises=cellgen.CellError, strict=True,
    reason="the A and AN cycle across the two split gates finds no free vertical track, "
           "the only one between them is under the Y contact column")
MISS_MUX_ROW = pytest.mark.xfail(
    raises=cellgen.CellError, strict=True,
    reason="with both transmission gates on split poly the S and SN cycle finds no dogleg, "
           "with tracks 2 and 7 as well")

MISS_XOR_DH = pytest.mark.xfail(
    raises=cellgen.CellError, strict=True,
    reason="a one-column trunk of A, left by a dogleg in the upper half, is under M1.d and "
           "has no room to grow along its track (of B with tracks 2 and 7)")
ROUTED = [pytest.param("rg_xor2_logic", marks=MISS_XOR_LOGIC),
          pytest.param("rg_xor2_row", marks=MISS_XOR_ROW),
          pytest.param("rg_xor2_dh", marks=MISS_XOR_DH),
          pytest.param("rg_mux2_logic", marks=MISS_MUX_LOGIC),
          pytest.param("rg_mux2_row", marks=MISS_MUX_ROW),
          "rg_mux2_dh"]


@pytest.mark.parametrize("name", ROUTED)
def test_cell_routes_with_metal2_on_vertical_tracks(name):
    drawing = build.draw(name, ROUTES)

    for shape in drawing.on(tech.METAL2):
        assert on_vertical_track((shape.x0 + shape.x1) / 2), shape
    for polygon in metal2_polygons(drawing):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert on_vertical_track((x0 + x1) / 2), polygon.points
        assert y1 - y0 >= cellgen.METAL2_LENGTH - 1e-6, polygon.points

    drawn = {shape.net for shape in drawing.shapes if shape.layer in WIRING}
    assert drawing.subckt.nets() <= drawn


# DOGLEGS

def test_gate_column_dogleg_lands_twice_on_one_poly():
    # the only column of A inside the cycle is its gate, so the dogleg must be taken there
    columns = [Column(0.0, top="A", bottom="B"),
               Column(0.6, top="A", bottom="A", poly=True),
               Column(1.2, top="B", bottom="A")]
    result = route(columns)

    trunks = [trunk for trunk in result.trunks if trunk.net == "A"]
    assert len(trunks) == 2
    assert all(trunk.left <= 0.6 <= trunk.right for trunk in trunks)
    low, high = sorted(trunk.y for trunk in trunks)
    joints = [branch for branch in result.branches
              if branch.net == "A" and branch.x == 0.6 and (branch.low, branch.high) == (low, high)]
    assert [branch.layer for branch in joints] == ["poly"]
    assert not [branch for branch in result.branches if branch.layer == "metal2"]


def test_free_track_dogleg_is_drawn_on_metal2():
    columns = [Column(0.0, top="A", bottom="B"),
               Column(0.48, dogleg=True),
               Column(1.2, top="B", bottom="A")]
    result = route(columns)

    jogs = [branch for branch in result.branches if branch.x == 0.48]
    assert [branch.layer for branch in jogs] == ["metal2"]
    with pytest.raises(RoutingError, match="cannot be broken"):
        route([column for column in columns if not column.dogleg])


# BRANCH LAYERS

def test_crossed_diffusion_branch_is_metal2():
    # A runs below B from 0.0 to 1.2, so B rising from the bottom at 0.6 crosses it
    crossed = route([Column(0.0, bottom="A"), Column(0.6, bottom="B"),
                     Column(1.2, top="B", bottom="A")])
    clear = route([Column(0.6, bottom="B"), Column(1.2, top="B", bottom="A"),
                   Column(1.8, bottom="A")])

    (branch,) = [b for b in crossed.branches if b.net == "B" and b.x == 0.6]
    assert branch.layer == "metal2"
    (branch,) = [b for b in clear.branches if b.net == "B" and b.x == 0.6]
    assert branch.layer == "metal1"


@pytest.mark.parametrize("folder, name", [(ROUTES, "rg_mux2_dh"), (CASES / "double", "rg_nor2b_dh"),
                                          (CASES / "jogs", "rg_xedff_jog")])
def test_crossed_diffusion_branch_stands_on_a_vertical_track(folder, name):
    drawing = build.draw(name, folder)

    contacts = {(round((s.x0 + s.x1) / 2, 4), s.net) for s in drawing.on(tech.CONT)}
    for half, route in enumerate(drawing.routes):
        diffusion = [branch for branch in route.branches if branch.layer == "metal2"
                     and (round(branch.x, 4), branch.net.split("~")[0]) in contacts]
        if half == 0:
            assert diffusion
        for branch in diffusion:
            # on the column's own track, or on one that a Metal1 jog reaches, over the
            # branch's whole length
            low, high = branch.low, branch.high
            if half:
                low, high = drawing.height - high, drawing.height - low
            assert [s for s in drawing.on(tech.METAL2, branch.net.split("~")[0])
                    if on_vertical_track((s.x0 + s.x1) / 2)
                    and abs((s.x0 + s.x1) / 2 - branch.x) <= cellgen.JOG_REACH + 1e-6
                    and s.y0 <= low + 1e-6 and high <= s.y1 + 1e-6], (half, branch)
    for shape in drawing.on(tech.METAL2):
        assert on_vertical_track((shape.x0 + shape.x1) / 2), shape


def test_column_moves_only_to_within_a_jog_of_a_track():
    track = tp.vertical_x(3)
    assert cellgen.JOG_NEAR == pytest.approx(0.105)
    assert cellgen._near_vertical(track) == track
    assert cellgen._near_vertical(track + 0.105) == pytest.approx(track + 0.105)
    assert cellgen._near_vertical(track + 0.11) == pytest.approx(track + 0.48 - 0.105)
    assert cellgen._near_vertical(track - 0.105) == pytest.approx(track - 0.105)
    assert cellgen._near_vertical(track - 0.11) == pytest.approx(track - 0.105)


def island(*kinds):
    return [cellgen.Column(kind, 0.0, "A" if kind == "D" else None,
                           "B" if kind == "D" else None) for kind in kinds]


def test_moved_gate_slides_its_island_instead_of_stretching():
    columns = island("D", "G", "D", "G", "D")
    natural = cellgen._place_x(columns)
    start = [column.x for column in columns]
    wider = cellgen._place_x(columns, floors={3: start[3] + 0.5})
    gaps = [b.x - a.x for a, b in zip(columns, columns[1:])]
    assert columns[3].x == pytest.approx(start[3] + 0.5)
    assert max(gaps) <= cellgen.CONTACT_TO_GATE_WIRED + 1e-6
    assert columns[0].x > start[0]
    assert wider == pytest.approx(natural + 0.5)


def test_move_within_the_wired_pitch_stays_in_its_gaps():
    columns = island("D", "G", "D", "G", "D")
    cellgen._place_x(columns)
    start = [column.x for column in columns]
    cellgen._place_x(columns, floors={3: start[3] + 0.15})
    assert columns[0].x == pytest.approx(start[0])
    assert columns[3].x - columns[2].x == pytest.approx(cellgen.CONTACT_TO_GATE_WIRED)


def test_island_that_cannot_settle_is_refused():
    # two contact columns of one island, both on vertical tracks, cannot stand 0.96 um apart
    columns = island("D", "G", "D", "G", "D")
    with pytest.raises(cellgen.StretchError, match="stretch the diffusion of net A"):
        cellgen._place_x(columns, snapped={2: cellgen.ON, 4: cellgen.ON})


def test_jog_keeps_a_crossed_column_off_the_track_grid():
    drawing = build.draw("rg_nor2b_dh", CASES / "double")

    jogged = [branch for half in drawing.routes for branch in half.branches
              if branch.layer == "metal2" and not on_vertical_track(branch.x)]
    assert jogged
    assert tp.sites(drawing.width) == 5


def test_crossed_diffusion_branch_keeps_metal1_spacing():
    drawing = build.draw("rg_mux2_dh", ROUTES)

    shapes = drawing.on(tech.METAL1)
    for index, first in enumerate(shapes):
        for second in shapes[index + 1:]:
            if first.net != second.net:
                assert gap(first, second) >= RULES["M1.b"] - 1e-6, (first, second)


# CHANNEL CAPACITY

def nested(count):
    """Nets stacked over the middle column, net k from x = -0.6 (k + 1) to 0.6 (k + 1)."""
    columns = [Column(0.0, top="P", bottom="P")]
    for index in range(count):
        reach = round(0.6 * (index + 1), 4)
        columns += [Column(-reach, top=f"N{index}"), Column(reach, bottom=f"N{index}")]
    return sorted(columns, key=lambda column: column.x)


def test_channel_holds_exactly_its_tracks():
    result = route(nested(3))
    assert result.tracks_used == 3


def test_one_net_past_capacity_names_net_and_column():
    with pytest.raises(RoutingError, match=r"^net N0 finds no track at column 5 "
                                           r"\(x = 0\.600 um\): channel needs 4 tracks, has 3$"):
        route(nested(4))


def test_congested_cell_is_named():
    with pytest.raises(cellgen.CellError, match=r"^rg_buf_bank: net \w+ finds no track at "
                                                r"column \d+ \(x = [0-9.]+ um\): channel "
                                                r"needs \d+ tracks, has 4"
                                                r"(; with wired columns moved out, .*)?"
                                                r"; with tracks 2 and 7, net \w+ finds no track "
                                                r"at column \d+ .* has 6$"):
        build.draw("rg_buf_bank", MIXED)


# SPLIT POLY

def test_transmission_gate_has_split_poly():
    drawing = build.draw("rg_mux2_dh", ROUTES)

    # every column where S and SN gates meet is a transmission gate
    gates = {net: [s for s in drawing.on(tech.GATPOLY, net)
                   if round(s.x1 - s.x0, 4) == tech.GATE_LENGTH] for net in ("S", "SN")}
    columns = sorted({round((s.x0 + s.x1) / 2, 4) for s in gates["S"]} &
                     {round((s.x0 + s.x1) / 2, 4) for s in gates["SN"]})
    assert len(columns) == 2
    for x in columns:
        near = {net: [s for s in drawing.on(tech.GATPOLY, net) if s.x0 <= x <= s.x1]
                for net in ("S", "SN")}
        assert near["S"] and near["SN"]
        for first in near["S"]:
            for second in near["SN"]:
                assert gap(first, second) >= RULES["Gat.b"] - 1e-6, (x, first, second)


# RECIPE CHAINS

def test_chain_joining_two_nets_names_the_devices():
    with pytest.raises(cellgen.CellError, match=r"^rg_mux2_joined: the diffusion shared by "
                                                r"XN0 and XN1 "):
        build.draw("rg_mux2_joined", MIXED)


# PIN ACCESS

def test_placed_aoi21_keeps_pin_access():
    # the best placement leaves A1 one access point, so the next one is drawn
    subckt = build.netlist.read_subckt(CASES / "aoi" / "rg_a21oi_auto.spice", "rg_a21oi_auto")
    first = placer.place(subckt.devices, rails=cellgen.SUPPLIES)
    with pytest.raises(cellgen.CellError, match="pin A1 has 1 access points"):
        assembly._build_logic("rg_a21oi_auto", subckt, None, first, first.strap_runs(),
                             (0,) * len(first.strap_runs()))

    drawing = build.draw("rg_a21oi_auto", CASES / "aoi")
    assert all(len(points) >= 2 for points in drawing.access.values())
    assert tp.sites(drawing.width) == 5


def test_input_gate_between_wired_columns_keeps_pin_access():
    drawing = build.draw("rg_a21oi_row", CASES / "aoi")

    for pin in ("A1", "A2", "B1"):
        assert len(drawing.access[pin]) >= 2, pin


# DOUBLE HEIGHT

DOUBLE = [(CASES / "double", "rg_nor2b_dh"),
          pytest.param(ROUTES, "rg_xor2_dh", marks=MISS_XOR_DH),
          (ROUTES, "rg_mux2_dh")]


@pytest.mark.parametrize("folder, name", DOUBLE)
def test_double_height_crosses_the_rail_on_metal2(folder, name):
    drawing = build.draw(name, folder)

    middle = tp.ROW_HEIGHT
    assert drawing.height == tp.DOUBLE_HEIGHT == 7.56
    rails = {(shape.net, round((shape.y0 + shape.y1) / 2, 4)) for shape in drawing.on(tech.METAL1)
             if shape.x1 - shape.x0 >= drawing.width - 1e-6}
    assert {("VSS", 0.0), ("VDDV", middle), ("VSS", 7.56)} <= rails

    assert len(drawing.crossings) >= 2
    for crossing in drawing.crossings:
        net, x = crossing.net, crossing.x
        across = [s for s in drawing.on(tech.METAL2, net) if s.y0 < middle < s.y1
                  and abs((s.x0 + s.x1) / 2 - x) < 1e-6]
        assert len(across) == 1, net
        assert on_vertical_track((across[0].x0 + across[0].x1) / 2)
        assert abs((across[0].x0 + across[0].x1) / 2 - x) < 1e-6

    # no diffusion under the VDDV rail
    half = tp.RAIL_WIDTH / 2
    for shape in drawing.on(tech.ACTIV):
        assert shape.y1 <= middle - half or shape.y0 >= middle + half, shape


# BUILD FOLDER

def test_build_lists_every_failed_cell(repo_root, tmp_path):
    with pytest.raises(build.BuildError) as error:
        build.main(["--out", str(tmp_path), "--cells-dir", str(MIXED)])

    message = str(error.value)
    assert message.startswith("2 of 3 cells failed")
    assert "rg_buf_bank: " in message and "rg_mux2_joined: " in message
    assert "rg_inv_1" not in message
    assert sorted(p.name for p in (tmp_path / "gds").iterdir()) == ["rg_inv_1.gds"]
    assert sorted(p.name for p in (tmp_path / "lef").iterdir()) == ["raft_guard_sites.lef",
                                                                     "rg_inv_1.lef"]


# THE FLOP FLOORPLAN

@pytest.mark.xfail(raises=cellgen.CellError, strict=True,
                   reason="the lower half needs 7 tracks against 4 (8 against 6 with tracks "
                          "2 and 7), first short for CLKB")
def test_cross_edge_flop_floorplan_routes(tmp_path):
    # the first floorplan, on the 46-transistor schematic it was drawn for
    shutil.copy(CASES / "floorplan" / "rg_xedff_1.spice", tmp_path)
    shutil.copy(CASES / "floorplan" / "rg_xedff_1.toml", tmp_path)
    drawing = build.draw("rg_xedff_1", tmp_path)

    assert drawing.height == tp.DOUBLE_HEIGHT
    assert tp.sites(drawing.width) <= 18


@pytest.mark.xfail(strict=True, reason="rg_xedff_1 routes at 24 sites against the goal of 18")
def test_cross_edge_flop_meets_its_area_goal(repo_root):
    drawing = build.draw("rg_xedff_1", repo_root / "cells")

    assert drawing.height == tp.DOUBLE_HEIGHT
    assert tp.sites(drawing.width) <= 18


# OUTER TRACKS

def test_rail_contacts_sit_at_the_rail_end(repo_root):
    drawing = build.draw("rg_inv_1", repo_root / "cells")

    def centres(net):
        return [(shape.y0 + shape.y1) / 2 for shape in drawing.on(tech.CONT, net)]

    assert min(centres("VSS")) == pytest.approx(tp.NMOS_BAND[0] + 0.15)
    assert max(centres("VDDV")) == pytest.approx(tp.PMOS_BAND[1] - 0.15)
    straps = [shape for shape in drawing.on(tech.METAL1, "VSS") if 0.3 < shape.y1 < 1.0]
    assert straps and all(shape.y1 <= tp.track_y(2) - tp.TRUNK_WIDTH / 2 - RULES["M1.b"] + 1e-9
                          for shape in straps)


def test_outer_track_routes_a_row_that_four_tracks_cannot():
    drawing = build.draw("rg_master_row", CASES / "outer")

    outer = [trunk for trunk in drawing.route.trunks
             if trunk.y in (tp.track_y(2), tp.track_y(7))]
    assert outer
    # every outer trunk keeps M1.b from the Metal1 of other nets
    for trunk in outer:
        box = (trunk.left, trunk.y - tp.TRUNK_WIDTH / 2, trunk.right,
               trunk.y + tp.TRUNK_WIDTH / 2)
        for shape in drawing.on(tech.METAL1):
            if shape.net in (trunk.net, None):
                continue
            dx = max(box[0] - shape.x1, shape.x0 - box[2], 0.0)
            dy = max(box[1] - shape.y1, shape.y0 - box[3], 0.0)
            assert (dx * dx + dy * dy) ** 0.5 >= RULES["M1.b"] - 1e-9, (trunk, shape)


def test_via_pads_on_outer_tracks_lie_along_the_track(repo_root):
    # a pad across the track would come within M1.b of the rail strap and the next track
    drawing = build.draw("rg_xedff_1", repo_root / "cells")
    ys = {round(tp.track_y(k), 4) for k in (2, 7)}
    ys |= {round(drawing.height - y, 4) for y in ys}
    found = 0
    for via in drawing.on(tech.VIA1):
        y = round((via.y0 + via.y1) / 2, 4)
        if y not in ys:
            continue
        found += 1
        across = RULES["V1.a"] + 2 * RULES["V1.c1"]
        pads = [shape for shape in drawing.on(tech.METAL1, via.net)
                if shape.x0 <= via.x0 and via.x1 <= shape.x1 and shape.y0 <= via.y0
                and via.y1 <= shape.y1 and abs(shape.y1 - shape.y0 - across) < 1e-6
                and shape.x1 - shape.x0 < across - 1e-6]
        assert not pads, via
    assert found


def test_four_tracks_alone_do_not_route_the_outer_case(monkeypatch):
    subckt = build.netlist.read_subckt(CASES / "outer" / "rg_master_row.spice", "rg_master_row")
    recipe = build.recipe("rg_master_row", CASES / "outer")
    original = assembly._lay_out_at

    def inner_only(*args, **options):
        if options.get("outer"):
            raise cellgen.CellError("outer tracks refused by this test")
        return original(*args, **options)

    monkeypatch.setattr(assembly, "_lay_out_at", inner_only)
    with pytest.raises(cellgen.CellError):
        assembly.build_floorplan("rg_master_row", subckt, recipe["half"])


# NETS OF ONE COLUMN

def test_net_in_both_rows_of_one_column_is_joined():
    drawing = build.draw("rg_tg2", CASES / "series")

    across = [shape for shape in drawing.shapes
              if shape.net == "X" and shape.layer in (tech.METAL1, tech.METAL2)
              and shape.y0 < 1.0 and shape.y1 > 2.6]
    assert across


def test_upper_half_strap_stays_in_its_own_channel():
    drawing = build.draw("rg_strapsplit", CASES / "double")

    straps = [shape for shape in drawing.on(tech.GATPOLY) if shape.x1 - shape.x0 > 0.4]
    assert straps
    top = drawing.height
    for shape in straps:
        assert top - tp.PMOS_BAND[0] < shape.y0 and shape.y1 < top - tp.NMOS_BAND[1], shape


# POLY UNDER THE RAIL

def test_linked_gates_share_one_poly_under_the_rail():
    drawing = build.draw("rg_buf2_link", CASES / "linked")

    assert drawing.crossings == []
    middle = tp.ROW_HEIGHT
    poly = [shape for shape in drawing.on(tech.GATPOLY)
            if shape.net == "A" and shape.y0 <= middle <= shape.y1]
    assert len({(shape.x0, shape.x1) for shape in poly}) == 1
    low = min(shape.y0 for shape in drawing.on(tech.GATPOLY) if shape.x0 == poly[0].x0)
    high = max(shape.y1 for shape in drawing.on(tech.GATPOLY) if shape.x0 == poly[0].x0)
    assert low < tp.NMOS_BAND[0] and high > drawing.height - tp.NMOS_BAND[0]


def test_branch_of_no_length_is_not_drawn():
    # the first PMOS contact of a 1.20 um device sits on the top channel track itself
    drawing = build.draw("rg_nor2_wide", CASES / "wide")

    assert tp.sites(drawing.width) == 4
    for shape in drawing.on(tech.METAL1):
        assert shape.x1 > shape.x0 and shape.y1 > shape.y0, shape
