from pathlib import Path

import gdstk
import pytest

from raft_guard import build, cellgen, placer
from raft_guard import technology as tech
from raft_guard.netlist import Device
from raft_guard.technology import RULES

STACKS = Path(__file__).resolve().parent / "cases" / "generator" / "stacks"


def gate_xs(drawing):
    """Centres of the gate poly columns, left to right."""
    return sorted({round((shape.x0 + shape.x1) / 2, 4) for shape in drawing.on(tech.GATPOLY)
                   if abs(shape.x1 - shape.x0 - tech.GATE_LENGTH) < 1e-6
                   and shape.y1 - shape.y0 > 1.0})


def pitches(drawing):
    xs = gate_xs(drawing)
    return [round(b - a, 4) for a, b in zip(xs, xs[1:])]


def poly_union(drawing):
    return gdstk.boolean([gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1))
                          for s in drawing.on(tech.GATPOLY)], [], "or")


def covered(polygons, box):
    inside = gdstk.boolean([gdstk.rectangle(box[:2], box[2:])], polygons, "not")
    return sum(polygon.area() for polygon in inside) < 1e-9


# PITCH

def test_stack_of_one_run_stands_at_the_poly_pitch():
    drawing = build.draw("rg_stack3", STACKS)
    assert pitches(drawing) == [cellgen.STACK_PITCH, cellgen.STACK_PITCH]
    assert cellgen.STACK_PITCH == pytest.approx(RULES["Gat.b"] + tech.GATE_LENGTH)
    assert drawing.width == pytest.approx(1.92)


def test_stack_without_the_recipe_key_keeps_the_contacted_pitch():
    drawing = build.draw("rg_stack3_loose", STACKS)
    assert pitches(drawing) == [2 * cellgen.CONTACT_TO_GATE] * 2
    assert drawing.width == pytest.approx(2.40)


def test_width_step_in_a_stack_keeps_the_contacted_pitch():
    # the middle NMOS is one grid step wider than its neighbours
    drawing = build.draw("rg_stack3_step", STACKS)
    assert pitches(drawing) == [2 * cellgen.CONTACT_TO_GATE] * 2


def test_stack_of_three_gate_nets_keeps_the_contacted_pitch():
    drawing = build.draw("rg_nand3_tight", STACKS)
    assert min(pitches(drawing)) >= 2 * cellgen.CONTACT_TO_GATE - 1e-6


# GATE CONTACT

def test_gate_contact_pad_is_joined_to_the_gate_beside_it():
    drawing = build.draw("rg_stack3", STACKS)
    pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    contacts = [shape for shape in drawing.on(tech.CONT) if shape.net == "A"]
    assert len(contacts) == 1
    x = (contacts[0].x0 + contacts[0].x1) / 2
    y = (contacts[0].y0 + contacts[0].y1) / 2
    xs = gate_xs(drawing)
    neighbours = [other for other in xs if abs(abs(other - x) - cellgen.STACK_PITCH) < 1e-6]
    assert neighbours
    union = poly_union(drawing)
    for other in neighbours:
        assert covered(union, (min(x, other), y - pad, max(x, other), y + pad))


def test_pad_fill_keeps_gat_d_from_activ():
    drawing = build.draw("rg_stack3", STACKS)
    reach = RULES["Gat.d"]
    fills = [shape for shape in drawing.on(tech.GATPOLY)
             if shape.x1 - shape.x0 > tech.GATE_LENGTH + 1e-6
             and shape.y1 - shape.y0 < 0.31 and shape.y0 > 1.5]
    assert fills
    for fill in fills:
        for active in drawing.on(tech.ACTIV):
            assert fill.y1 + reach <= active.y0 + 1e-9 or active.y1 + reach <= fill.y0 + 1e-9 \
                or fill.x1 + reach <= active.x0 + 1e-9 or active.x1 + reach <= fill.x0 + 1e-9


# MARKING

def sides(width_left, width_right, gate_left="A", gate_right="A"):
    def device(kind, gate, width, left, right):
        body = "VSS" if kind == "n" else "VDD"
        return placer.Side(Device(f"X{kind}{left}", kind, right, gate, left, body, width, 0.13),
                           left, right)
    return [(device("n", gate_left, width_left, "Y", "NA"), device("p", gate_left, 0.72, "Y", "PA")),
            (device("n", gate_right, width_right, "NA", "VSS"),
             device("p", gate_right, 0.72, "PA", "VDDV"))]


@pytest.mark.parametrize("left, right, expected", [(0.42, 0.42, True), (0.42, 0.425, False),
                                                   (0.425, 0.42, False)])
def test_only_equal_widths_mark_a_tight_column(left, right, expected):
    order = sides(left, right)
    placement = placer._placement(order, 2)
    columns = cellgen._row_columns(placement)
    cellgen._assign_straps(columns, placement.strap_runs(), (0,))
    cellgen._mark_tight(columns)
    assert [column.tight for column in columns if column.kind == "D"] == [False, expected, False]


def test_gates_of_two_nets_never_mark_a_tight_column():
    order = sides(0.42, 0.42, "A", "B")
    placement = placer._placement(order, 2)
    assert placement.strap_runs() == []
    columns = cellgen._row_columns(placement)
    cellgen._mark_tight(columns)
    assert not any(column.tight for column in columns)


def test_tight_column_with_a_contact_keeps_the_contacted_pitch():
    # the middle column carries a net that another column uses too
    order = sides(0.42, 0.42)
    placement = placer._placement(order, 2)
    columns = cellgen._row_columns(placement)
    cellgen._assign_straps(columns, placement.strap_runs(), (0,))
    cellgen._mark_tight(columns)
    middle = columns[2]
    assert middle.tight and not cellgen._stacked(middle)
    middle.lone = {"NA", "PA"}
    assert cellgen._stacked(middle)


def test_recipe_with_a_garbled_flag_fails(tmp_path):
    for suffix in ("spice",):
        (tmp_path / f"rg_stack3.{suffix}").write_text((STACKS / f"rg_stack3.{suffix}").read_text())
    (tmp_path / "rg_stack3.toml").write_text('kind = "logic"\ntight_stacks = "yes"\n\n'
                                             '[function]\nY = "!A"\n')
    with pytest.raises(cellgen.CellError, match="tight_stacks"):
        build.draw("rg_stack3", tmp_path)
