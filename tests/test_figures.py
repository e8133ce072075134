from pathlib import Path

import pytest

from raft_guard import build, cellgen, devices, technology

CASES = Path(__file__).resolve().parent / "cases"


# UNION AREA

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_area_counts_overlap_once(order):
    drawing = devices.Drawing("area", 2.0, 2.0)
    boxes = [(0.0, 0.0, 1.0, 0.2), (0.5, 0.0, 1.5, 0.2)]
    for index in order:
        drawing.rect(technology.METAL2, *boxes[index])
    assert drawing.area(technology.METAL2) == pytest.approx(1.5 * 0.2)


def test_area_of_empty_layer_is_zero():
    drawing = devices.Drawing("area", 1.0, 1.0)
    assert drawing.area(technology.METAL2) == 0.0


def test_tap_metal2_area_against_hand_calculation(repo_root):
    drawing = build.draw("rg_tap_1")

    # strip from the Via1 at y = 2.80 to the Via2 on the VDD rail at y = 3.78, 0.20 wide;
    # each via's Metal2 pad is 0.19 + 2 x 0.05 long, centred on its via
    low = 2.80 - (0.19 / 2 + 0.05)
    high = 3.78 + (0.19 / 2 + 0.05)
    expected = 0.20 * (high - low)
    assert expected == pytest.approx(0.254)
    assert drawing.area(technology.METAL2) == pytest.approx(expected)


# FINGERS

def test_four_fingers_chain_on_shared_diffusion():
    drawing = build.draw("rg_inv_4x", CASES / "fingers")
    gates = drawing.placement.gates
    assert len(gates) == 4
    assert all(g.nmos is not None and g.pmos is not None for g in gates)
    assert drawing.placement.breaks() == 0
    assert drawing.placement.islands == 2
    widths = {round(g.nmos.device.width, 4) for g in gates}
    assert widths == {0.74}


# NOTCH BRIDGES

def shape(x0, y0, x1, y1):
    return devices.Shape(technology.METAL1, x0, y0, x1, y1, "N")


@pytest.mark.parametrize("swap", [False, True])
def test_gap_just_under_spacing_is_bridged(swap):
    a, b = shape(0.0, 0.0, 1.0, 0.21), shape(0.5, 0.38, 1.5, 0.59)
    if swap:
        a, b = b, a
    assert cellgen._gap(a, b, 0.18) == pytest.approx((0.5, 0.21, 1.0, 0.38))


@pytest.mark.parametrize("swap", [False, True])
def test_gap_at_spacing_is_left_open(swap):
    a, b = shape(0.0, 0.0, 0.2, 1.0), shape(0.38, 0.5, 0.6, 1.5)
    if swap:
        a, b = b, a
    assert cellgen._gap(a, b, 0.18) is None


def test_shapes_that_overlap_need_no_bridge():
    assert cellgen._gap(shape(0.0, 0.0, 1.0, 0.2), shape(0.5, 0.1, 1.5, 0.3), 0.18) is None


def test_unclosable_notch_fails():
    drawing = devices.Drawing("notch", 2.0, 2.0)
    drawing.rect(technology.METAL1, 0.0, 0.0, 1.0, 0.2, "N")
    drawing.rect(technology.METAL1, 0.0, 0.3, 1.0, 0.5, "N")
    drawing.rect(technology.METAL1, 0.4, 0.22, 0.6, 0.28, "M")
    with pytest.raises(cellgen.CellError, match="cannot be closed"):
        cellgen._close_notches(drawing)
