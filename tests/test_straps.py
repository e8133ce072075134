from pathlib import Path

import pytest

from raft_guard import assembly, build, cellgen, devices, placer, technology
from raft_guard import template as tp
from raft_guard.netlist import Device
from raft_guard.technology import RULES

CASES = Path(__file__).resolve().parent / "cases" / "straps"
RAILS = ("VDD", "VDDV", "VSS")


def side(kind, gate, left, right):
    body = "VSS" if kind == "n" else "VDD"
    device = Device(f"X{kind}{gate}{left}{right}", kind, right, gate, left, body, 0.74, 0.13)
    return placer.Side(device, left, right)


def pair(gate, left="VSS", right="Y"):
    """A gate column with NMOS and PMOS on one net, facing the same nets in both rows."""
    rail = {"VSS": "VDDV"}
    return (side("n", gate, left, right), side("p", gate, rail.get(left, left),
                                                rail.get(right, right)))


# RUNS

def test_neighbouring_gates_on_one_net_form_a_run():
    order = [pair("A", "VSS", "Y"), pair("A", "Y", "VSS"), pair("A", "VSS", "Y")]
    assert placer.strap_runs(order) == [(0, 1, 2)]


def test_another_net_breaks_a_run():
    order = [pair("A", "VSS", "Y"), pair("B", "Y", "VSS"), pair("A", "VSS", "Y")]
    assert placer.strap_runs(order) == []


def test_split_poly_never_joins_a_run():
    split = (side("n", "CLK", "Y", "M"), side("p", "CLKB", "Y", "M"))
    assert placer.gate_net(split) is None
    assert placer.strap_runs([pair("CLK", "VSS", "Y"), split, pair("CLK", "M", "VSS")]) == []
    assert placer.strap_runs([split, split]) == []


def test_single_device_gate_joins_a_run():
    lone = (None, side("p", "A", "Y", "VDDV"))
    assert placer.strap_runs([pair("A", "VSS", "Y"), lone]) == [(0, 1)]


# PLACER COST

@pytest.mark.parametrize("mirror", [False, True])
def test_run_counts_its_cheapest_gate(mirror):
    # one gate faces rails on both sides, the other faces Y on one side
    order = [pair("A", "VSS", "VSS"), pair("A", "VSS", "Y")]
    if mirror:
        order = [pair("A", "Y", "VSS"), pair("A", "VSS", "VSS")]
    assert placer._wired_sides(order, RAILS, straps=False) == 1
    assert placer._wired_sides(order, RAILS) == 0


def test_partial_order_is_a_lower_bound():
    # the last gate may still join a run whose cheapest gate faces no signal
    order = [pair("A", "Y", "VSS")]
    assert placer._wired_sides(order, RAILS, complete=False) == 0
    assert placer._wired_sides(order, RAILS) == 1
    longer = order + [pair("A", "VSS", "VSS")]
    assert placer._wired_sides(longer, RAILS) == 0


# PITCH

def column(kind, nmos=None, pmos=None, contact=True):
    return cellgen.Column(kind, 0.0, nmos, pmos, contact=contact)


@pytest.mark.parametrize("contact, step", [(True, 0.405), (False, 0.255)])
@pytest.mark.parametrize("reverse", [False, True])
def test_gate_without_contact_sits_at_the_rail_pitch(contact, step, reverse):
    gate = column("G", side("n", "A", "Y", "VSS"), side("p", "A", "Y", "VDDV"), contact)
    columns = [column("D", "Y", "Y"), gate]
    if reverse:
        columns.reverse()
    cellgen._place_x(columns)
    assert columns[1].x - columns[0].x == pytest.approx(step)


# CONTACT CHOICE

def strapped(nets):
    """Columns from a list of D nets and G gate nets, alternating from a D column."""
    columns = []
    for index, net in enumerate(nets):
        if index % 2 == 0:
            columns.append(column("D", *(("VSS", "VDDV") if net == "rail" else (net, net))))
        else:
            columns.append(column("G", side("n", net, "a", "b"), side("p", net, "a", "b")))
    return columns


@pytest.mark.parametrize("reverse", [False, True])
def test_contact_goes_beside_the_fewest_signal_columns(reverse):
    nets = ["rail", "A", "Y", "A", "rail", "A", "rail"]
    columns = strapped(nets[::-1] if reverse else nets)
    cellgen._assign_straps(columns, [(0, 1, 2)], (0,))

    contacted = [index for index, c in enumerate(columns) if c.kind == "G" and c.contact]
    assert contacted == [1 if reverse else 5]
    assert {c.strap for c in columns if c.kind == "G"} == {0}


@pytest.mark.parametrize("reverse", [False, True])
def test_contact_goes_nearest_the_rest_of_its_net(reverse):
    nets = ["n1", "A", "rail", "n1", "X", "n1", "rail", "n1", "X", "n1", "rail"]
    columns = strapped(nets[::-1] if reverse else nets)
    runs = [(0, 1, 2, 3)] if reverse else [(1, 2, 3, 4)]
    cellgen._assign_straps(columns, runs, (0,))

    contacted = [index for index, c in enumerate(columns) if c.strap is not None and c.contact]
    assert contacted == [7 if reverse else 3]


# STRAP ROOM

def narrow_channel(gap):
    drawing = devices.Drawing("strap", 2.0, tp.ROW_HEIGHT)
    nmos_top = 1.40
    drawing.rect(technology.ACTIV, 0.0, 0.27, 2.0, nmos_top)
    drawing.rect(technology.ACTIV, 0.0, round(nmos_top + gap, 4), 2.0, 3.51)
    columns = []
    for x in (0.5, 1.5):
        gate = column("G", side("n", "A", "a", "b"), side("p", "A", "a", "b"))
        gate.x, gate.strap, gate.poly_span = x, 0, (1.58, 1.70)
        columns.append(gate)
    return drawing, columns


def test_strap_fits_a_channel_of_exactly_its_room():
    room = 2 * RULES["Gat.d"] + technology.GATE_LENGTH
    drawing, columns = narrow_channel(room)
    cellgen._draw_straps(drawing, columns)

    (strap,) = [s for s in drawing.on(technology.GATPOLY) if s.x1 - s.x0 > 0.5]
    assert strap.y0 == pytest.approx(1.40 + RULES["Gat.d"])
    assert (strap.x0, strap.x1) == pytest.approx((0.435, 1.565))


def test_strap_fails_in_a_channel_just_under_its_room():
    room = 2 * RULES["Gat.d"] + technology.GATE_LENGTH
    drawing, columns = narrow_channel(room - technology.GRID)
    with pytest.raises(cellgen.CellError, match="no room for a poly strap on A"):
        cellgen._draw_straps(drawing, columns)


# CELLS

def gate_columns(drawing):
    """Centres of the poly that crosses a diffusion band."""
    tall = [s for s in drawing.on(technology.GATPOLY) if s.y1 - s.y0 > 1.0]
    return sorted({round((s.x0 + s.x1) / 2, 4) for s in tall})


def poly_contacts(drawing, net):
    polys = drawing.on(technology.GATPOLY, net)
    return [c for c in drawing.on(technology.CONT, net)
            if any(p.x0 <= c.x0 and c.x1 <= p.x1 and p.y0 <= c.y0 and c.y1 <= p.y1
                   for p in polys)]


def test_strong_buffer_output_gates_share_one_strap(repo_root):
    drawing = build.draw("rg_buf_4")

    straps = [s for s in drawing.on(technology.GATPOLY, "net1") if s.x1 - s.x0 > 1.0]
    assert len(straps) == 1 and drawing.straps == 1
    (strap,) = straps
    half = technology.GATE_LENGTH / 2
    assert (strap.x0, strap.x1) == pytest.approx((1.155 - half, 2.835 + half))
    assert len(poly_contacts(drawing, "net1")) == 1
    assert drawing.area(technology.METAL2) == 0.0
    for activ in drawing.on(technology.ACTIV):
        if activ.x1 > strap.x0 and activ.x0 < strap.x1:
            assert min(abs(activ.y1 - strap.y0), abs(strap.y1 - activ.y0)) >= RULES["Gat.d"]


def test_single_device_gate_reaches_the_strap():
    drawing = build.draw("rg_inv_2n3p", CASES)

    (strap,) = [s for s in drawing.on(technology.GATPOLY, "A") if s.x1 - s.x0 > 0.5]
    lone = [x for x in gate_columns(drawing)
            if not any(s.x0 < x < s.x1 for s in drawing.on(technology.ACTIV)
                       if s.y1 <= tp.NWELL_BOTTOM)]
    assert len(lone) == 1
    reach = [s for s in drawing.on(technology.GATPOLY, "A")
             if s.x0 < lone[0] < s.x1 and s.y0 <= strap.y0 and s.y1 >= strap.y1 and
             s.x1 - s.x0 < 0.2]
    assert reach


def test_and2_keeps_its_strap_in_a_four_track_channel():
    drawing = build.draw("rg_and2_2", CASES)

    assert drawing.straps == 1
    assert tp.sites(drawing.width) == 6


def test_split_input_buffer_builds_with_its_first_contact_choice():
    subckt = build.netlist.read_subckt(CASES / "rg_buf_split_input.spice")
    placement = placer.place(subckt.devices, rails=cellgen.SUPPLIES, straps=True)
    runs = placement.strap_runs()
    first = assembly._build_logic("rg_buf_split_input", subckt, None, placement, runs,
                                 (0,) * len(runs))

    drawing = build.draw("rg_buf_split_input", CASES)
    assert drawing.straps == len(runs)
    assert tp.sites(drawing.width) == tp.sites(first.width) == 9
    assert drawing.area(technology.METAL2) == 0


@pytest.mark.parametrize("sizes, expected", [
    ([], [()]),
    ([1], [(0,)]),
    ([3], [(0,), (1,), (2,)]),
    ([2, 3], [(0, 0), (1, 0), (0, 1), (1, 1), (0, 2), (1, 2)]),
    ([3, 2], [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (2, 1)]),
])
def test_contact_choices_in_order(sizes, expected):
    assert assembly.contact_choices(sizes, 100) == expected


def test_contact_choices_stop_at_the_limit():
    choices = assembly.contact_choices([4, 4, 4], assembly.STRAP_CHOICES)
    assert len(choices) == assembly.STRAP_CHOICES == 32
    assert choices[0] == (0, 0, 0)
    assert len(assembly.contact_choices([4, 4, 4], 64)) == 64
    assert len(assembly.contact_choices([4, 4, 4], 65)) == 64


def test_failure_names_both_attempts():
    with pytest.raises(cellgen.CellError) as error:
        build.draw("rg_xor2_logic", CASES.parent / "generator" / "routes")
    assert str(error.value).startswith("rg_xor2_logic: with poly straps, ")
    assert "; without them, " in str(error.value)


def test_two_finger_nand():
    drawing = build.draw("rg_nand2_2", CASES)
    assert tp.sites(drawing.width) <= 6


def test_full_band_output_buffer():
    drawing = build.draw("rg_buf_full_band", CASES)
    assert tp.sites(drawing.width) <= 7
