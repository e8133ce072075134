import pytest

from raft_guard.router import Column, RoutingError, route_channel


def route(columns, tracks=(1.0, 2.0), **options):
    return route_channel(columns, tracks, bottom_y=0.0, top_y=3.0, **options)


def assert_constraints_hold(columns, result):
    for column in columns:
        if column.top is None or column.bottom is None or column.top == column.bottom:
            continue
        upper = [branch.low for branch in result.branches
                 if branch.net == column.top and branch.x == column.x]
        lower = [branch.high for branch in result.branches
                 if branch.net == column.bottom and branch.x == column.x]
        assert min(upper) > max(lower), column


def branch_at(result, net, x):
    (found,) = [branch for branch in result.branches if branch.net == net and branch.x == x]
    return found


def trunk_y(result, net):
    (found,) = [trunk.y for trunk in result.trunks if trunk.net == net]
    return found


# CONSTRAINT CYCLES

def test_dogleg_breaks_constraint_cycle():
    columns = [Column(0.0, top="A", bottom="B"),
               Column(0.6, top="A"),
               Column(1.2, top="B", bottom="A")]
    result = route(columns, tracks=(1.0, 1.5, 2.0))

    assert len({trunk.track for trunk in result.trunks if trunk.net == "A"}) == 2
    assert_constraints_hold(columns, result)
    at_split = {(branch.low, branch.high, branch.layer) for branch in result.branches
                if branch.net == "A" and branch.x == 0.6}
    assert at_split == {(2.0, 3.0, "metal1"), (1.0, 2.0, "metal2")}
    assert route(columns, tracks=(1.0, 1.5, 2.0)) == result


def test_two_pin_cycle_has_no_dogleg_column():
    columns = [Column(0.0, top="A", bottom="B"), Column(0.6, top="B", bottom="A")]
    with pytest.raises(RoutingError, match="cannot be broken"):
        route(columns, tracks=(1.0, 1.5, 2.0))


@pytest.mark.parametrize("upper, lower", [("A", "B"), ("B", "A")])
def test_top_net_trunk_sits_above_bottom_net(upper, lower):
    columns = [Column(0.0, top=upper, bottom=lower), Column(0.6, top=upper, bottom=lower)]
    result = route(columns)

    assert trunk_y(result, upper) > trunk_y(result, lower)
    assert_constraints_hold(columns, result)


# CAPACITY AND SPACING

def overlapping_nets(count):
    names = [f"N{index}" for index in range(count)]
    starts = [Column(0.6 * index, top=name) for index, name in enumerate(names)]
    ends = [Column(0.6 * (count + index), bottom=name) for index, name in enumerate(names)]
    return starts + ends


def test_channel_capacity():
    tracks = (0.8, 1.4, 2.0)
    assert route(overlapping_nets(3), tracks=tracks).tracks_used == 3
    with pytest.raises(RoutingError, match="needs 4 tracks, has 3"):
        route(overlapping_nets(4), tracks=tracks)


@pytest.mark.parametrize("start, tracks_used", [(1.07, 1), (1.06, 2)])
def test_track_sharing_at_spacing(start, tracks_used):
    # A ends at 0.745 after extension, so B starting at 1.07 leaves exactly 0.18
    columns = [Column(0.0, top="A"), Column(0.6, top="A"),
               Column(start, top="B"), Column(start + 0.6, top="B")]
    assert route(columns).tracks_used == tracks_used


# BRANCH LAYERS

def test_branch_crossing_a_trunk_is_a_jumper():
    crossed = route([Column(0.0, top="A"), Column(0.6, top="B"),
                     Column(1.2, top="A", bottom="B")])
    clear = route([Column(0.6, top="B"), Column(1.2, top="A", bottom="B"),
                   Column(1.8, top="A")])

    assert branch_at(crossed, "B", 0.6).layer == "metal2"
    assert branch_at(clear, "B", 0.6).layer == "metal1"


def test_straight_net_crossing_a_trunk_is_a_jumper():
    result = route([Column(0.0, top="A"), Column(0.6, top="S", bottom="S"),
                    Column(1.2, top="A"), Column(1.8, top="G", bottom="G", poly=True)])

    assert branch_at(result, "S", 0.6).layer == "metal2"
    assert {branch.layer for branch in result.branches if branch.net == "G"} == {"poly"}
    assert sorted(trunk.net for trunk in result.trunks) == ["A", "G"]


def test_poly_branch_needs_contact_track():
    columns = [Column(0.0, top="A"), Column(0.6, top="G", poly=True),
               Column(1.2, top="A", bottom="G")]
    result = route(columns, contact_tracks={0})

    gate = branch_at(result, "G", 0.6)
    assert gate.layer == "poly"
    assert gate.low == trunk_y(result, "G") == 1.0
    with pytest.raises(RoutingError, match="contact"):
        route(columns, contact_tracks={1})


def test_metal2_area():
    result = route([Column(0.0, top="A"), Column(0.6, top="B"),
                    Column(1.2, top="A", bottom="B")])

    # B drops from the top edge at 3.0 to its trunk at 1.0 across A
    assert result.metal2_area(0.2) == pytest.approx(2.0 * 0.2)


# INPUT CHECKS

@pytest.mark.parametrize("columns, tracks, extents", [
    ([Column(0.6, top="A"), Column(0.0, top="A")], (1.0,), None),
    ([Column(0.0, top=""), Column(0.6, top="A")], (1.0,), None),
    ([Column(0.0, top="A"), Column(0.6, top="A")], (), None),
    ([Column(0.0, top="A"), Column(0.6, top="A")], (1.0,), {"Z": (0.0, 0.6)}),
], ids=["unsorted", "empty-name", "no-tracks", "unknown-extent"])
def test_garbled_input(columns, tracks, extents):
    with pytest.raises(ValueError):
        route(columns, tracks=tracks, extents=extents)


# EXACT TRACK ASSIGNMENT

def left_edge_miss():
    """Three tracks hold this channel, but the left-edge packing needs four."""
    return [Column(0.0, top="D"), Column(0.6, top="A", bottom="A"),
            Column(1.2, top="E", bottom="E"), Column(1.8, bottom="A"),
            Column(2.4, top="D"), Column(3.0, top="E", bottom="C"),
            Column(3.6, top="E", bottom="C")]


def test_exact_assignment_routes_where_left_edge_does_not():
    tracks = (1.0, 1.5, 2.0)
    result = route(left_edge_miss(), tracks=tracks)

    assert result.tracks_used <= 3
    assert_constraints_hold(left_edge_miss(), result)
    assert route(left_edge_miss(), tracks=tracks, exact=True) == result


def test_exact_assignment_reports_its_shortage():
    with pytest.raises(RoutingError, match="channel needs 3 tracks, has 2"):
        route(left_edge_miss(), tracks=(1.0, 2.0), exact=True)


def test_exact_assignment_keeps_one_dogleg_on_a_free_track():
    # A and B cross over between their two columns, so one of them jogs at x = 0.6
    columns = [Column(0.0, top="A", bottom="B"), Column(0.6, dogleg=True),
               Column(1.2, top="B", bottom="A")]
    result = route(columns, tracks=(1.0, 1.5, 2.0), exact=True)

    jogs = [branch for branch in result.branches if branch.x == 0.6]
    assert len(jogs) == 1 and jogs[0].layer == "metal2"
    assert_constraints_hold([columns[0], columns[2]], result)


def test_contact_pitch_constraint_is_given_up_and_reported():
    # the gate contact of A must sit above B beside it, while the last column puts B above A
    columns = [Column(0.0, top="A", bottom="A", poly=True, beside=(0.255,)),
               Column(0.255, bottom="B"), Column(1.2, top="B", bottom="A"),
               Column(1.8, bottom="B")]
    result = route(columns, tracks=(1.0, 1.5, 2.0), exact=True)

    assert result.widened == ((0.0, 0.255),)
    with pytest.raises(RoutingError):
        route([columns[0]] + columns[1:3], tracks=(1.0,), exact=True)


def test_two_nets_metal2_on_one_column_keep_their_spacing():
    # at x = 1.2 both branches go to Metal2, and their trunks land on neighbouring tracks
    columns = [Column(0.0, top="C", bottom="B"), Column(0.6, top="D", bottom="C"),
               Column(1.2, top="C", bottom="A"), Column(1.8, top="A", bottom="B"),
               Column(2.4, top="D", bottom="A")]
    with pytest.raises(RoutingError, match=r"Metal2 of A and C meet at column 2 \(x = 1\.200"):
        route_channel(columns, (1.26, 1.68, 2.10, 2.52), bottom_y=0.84, top_y=2.94)


# CROSSED DIFFUSION BRANCHES

def crossing_case():
    # B's two NMOS pins lie inside A's span, so A must run above B to leave them on Metal1
    return [Column(0.0, bottom="A"), Column(0.6, bottom="B"), Column(1.2, bottom="B"),
            Column(1.8, top="A")]


def test_exact_assignment_avoids_crossing_a_diffusion_branch():
    result = route(crossing_case(), exact=True)

    assert trunk_y(result, "A") > trunk_y(result, "B")
    assert not [branch for branch in result.branches if branch.layer == "metal2"]


def test_exact_assignment_crosses_a_branch_where_it_must():
    # a gate contact of A between B's pins, allowed only on the lower track, puts A under B
    columns = crossing_case()
    columns.insert(2, Column(0.9, bottom="A", poly=True, contact_tracks=frozenset({0})))
    result = route(columns, exact=True)

    assert trunk_y(result, "A") < trunk_y(result, "B")
    assert {branch.x for branch in result.branches if branch.layer == "metal2"} == {0.6, 1.2}
