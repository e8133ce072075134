from pathlib import Path

import pytest

from raft_guard.netlist import SchematicError, read_subckt

CASES = Path(__file__).resolve().parent / "cases" / "netlist"


def test_good_schematic():
    subckt = read_subckt(CASES / "nand2.spice", "nand2")

    assert subckt.name == "nand2"
    assert subckt.ports == ("A", "B", "Y", "VDD", "VDDV", "VSS")
    assert [(d.name, d.kind, d.drain, d.gate, d.source, d.body, d.width, d.length)
            for d in subckt.devices] == [
        ("XN0", "n", "Y", "A", "x", "VSS", 0.74, 0.13),
        ("XN1", "n", "x", "B", "VSS", "VSS", 0.74, 0.13),
        ("XP0", "p", "Y", "A", "VDDV", "VDD", 1.12, 0.13),
        ("XP1", "p", "Y", "B", "VDDV", "VDD", 1.12, 0.13),
    ]
    assert subckt.nets() == {"A", "B", "Y", "x", "VDD", "VDDV", "VSS"}


def test_missing_file():
    with pytest.raises(SchematicError, match="not found"):
        read_subckt(CASES / "absent.spice")


@pytest.mark.parametrize("name, message", [
    ("no_ends", "no .ends"),
    ("unknown_model", "unknown model sg13_hv_nmos"),
    ("missing_node", "expected four nodes"),
    ("bad_value", "cannot read value 'abc'"),
    ("early_continuation", "continuation line before any statement"),
    ("no_fingers", "ng must be 1 or more"),
    ("multiplier", "m is not drawn"),
])
def test_garbled_schematic(name, message):
    with pytest.raises(SchematicError, match=message):
        read_subckt(CASES / f"{name}.spice")
