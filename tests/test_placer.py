import pytest

from raft_guard import assembly
from raft_guard.netlist import Device, Subckt
from raft_guard.placer import PlacementError, place

RAILS = ("VDD", "VDDV", "VSS")


def nmos(name, drain, gate, source, width=0.74):
    return Device(name, "n", drain, gate, source, "VSS", width, 0.13)


def pmos(name, drain, gate, source, width=1.12):
    return Device(name, "p", drain, gate, source, "VDD", width, 0.13)


def nand2():
    return [nmos("XN0", "Y", "A", "x"), nmos("XN1", "x", "B", "VSS"),
            pmos("XP0", "Y", "A", "VDDV"), pmos("XP1", "Y", "B", "VDDV")]


# DIFFUSION SHARING

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_series_stack_shares_diffusion(order):
    devices = [nand2()[index] for index in order]
    placement = place(devices, rails=RAILS)

    assert placement.islands == 2
    assert placement.breaks() == 0
    assert [len(column.nmos) for column in placement.diffusions] == [1, 1, 1]
    assert [len(column.pmos) for column in placement.diffusions] == [1, 1, 1]
    assert placement.diffusions[1].nmos == ("x",)


def test_unrelated_devices_break_diffusion():
    placement = place([nmos("XN0", "Y", "A", "VSS"), nmos("XN1", "Z", "B", "W")], rails=RAILS)

    first, second = placement.gates
    assert placement.breaks() == 1
    assert placement.islands == 2
    assert placement.diffusions[1].nmos == (first.nmos.right, second.nmos.left)
    assert placement.diffusions[1].pmos == ()


@pytest.mark.parametrize("reverse", [False, True])
def test_cheaper_order_wins(reverse):
    devices = [nmos("XN0", "Y", "A", "VSS"), nmos("XN1", "Z", "B", "VSS")]
    if reverse:
        devices.reverse()
    placement = place(devices, rails=RAILS)

    # sharing VSS gives one island, any other order two
    assert placement.islands == 1
    assert placement.diffusions[1].nmos == ("VSS",)
    assert {placement.diffusions[0].nmos, placement.diffusions[2].nmos} == {("Y",), ("Z",)}


# GATE COLUMNS

def test_nmos_and_pmos_on_one_gate_share_a_column():
    devices = [nmos("XN0", "Y", "A", "VSS"), pmos("XP0", "Y", "A", "VDDV")]
    placement = place(devices, rails=RAILS)

    (column,) = placement.gates
    assert column.nmos.device.name == "XN0"
    assert column.pmos.device.name == "XP0"


def test_tie_devices_stand_on_separate_columns():
    devices = [nmos("XN0", "LO", "HI", "VSS"), pmos("XP0", "HI", "LO", "VDDV")]
    placement = place(devices, rails=RAILS)

    assert len(placement.gates) == 2
    assert sorted((column.nmos is None, column.pmos is None) for column in placement.gates) == \
        [(False, True), (True, False)]


def test_no_devices():
    with pytest.raises(PlacementError):
        place([], rails=RAILS)


# CELL WIDTH

def test_split_driver_takes_least_width():
    devices = (nmos("XN0", "Y", "A", "VSS"), pmos("XP0", "VDDV", "B", "Y"))
    subckt = Subckt("split", ("A", "B", "Y") + RAILS, devices)

    # order Y | A | VSS VDDV | B | Y
    edge, rail, signal = 0.255, 0.255, 0.405
    extent = edge + signal + rail + rail + signal + edge
    assert extent == pytest.approx(1.83)
    assert assembly.build_logic("split", subckt).width == 1.92


# PLACEMENTS BEYOND THE BEST

def test_placements_come_best_first_without_mirror_images():
    from raft_guard.placer import placements

    found = placements(nand2(), rails=RAILS, count=6)
    assert len(found) >= 2
    assert found[0].gates == place(nand2(), rails=RAILS).gates
    costs = [placement.islands for placement in found]
    assert costs == sorted(costs)

    def shape(gates, mirror):
        def side(item):
            if item is None:
                return None
            ends = (item.right, item.left) if mirror else (item.left, item.right)
            return (item.device.name, *ends)
        order = reversed(gates) if mirror else gates
        return tuple((side(gate.nmos), side(gate.pmos)) for gate in order)

    for first in range(len(found)):
        for second in range(first + 1, len(found)):
            assert shape(found[second].gates, False) != shape(found[first].gates, True)
            assert shape(found[second].gates, False) != shape(found[first].gates, False)


# RECIPE CHAINS

def test_split_breaks_a_shared_net_into_two_diffusions():
    from raft_guard.placer import from_chains
    devices = [nmos("XN0", "A", "B", "VSS"), nmos("XN1", "Y", "A", "VSS"),
               pmos("XP0", "A", "B", "VDDV"), pmos("XP1", "Y", "A", "VDDV")]
    joined = from_chains(devices, "XN0 XN1", "XP0 XP1")
    assert joined.diffusions[1].nmos == ("VSS",)
    split = from_chains(devices, "XN0 || XN1", "XP0 || XP1")
    assert split.diffusions[1].nmos == ("VSS", "VSS")
    assert split.diffusions[1].pmos == ("VDDV", "VDDV")
    assert from_chains(devices, "XN0 || XN1", "XP0 XP1").diffusions[1].pmos == ("VDDV",)
