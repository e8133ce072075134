from pathlib import Path

import pytest

from raft_guard import cellgen, extracted
from raft_guard.netlist import SchematicError
from raft_guard.technology import GATE_LENGTH, RULES

CASES = Path(__file__).resolve().parent / "cases" / "extracted"


# DIFFUSION PER WIDTH

def test_limit_is_the_wired_column():
    assert extracted.LIMIT == round(2 * cellgen.CONTACT_TO_GATE_WIRED - GATE_LENGTH, 4)


# Hand check against rg_xedff_1, whose X13 drain (dyn) is a contacted end column. From the
# gate edge it holds Cnt.f (0.11 um), the contact (0.16 um) and Cnt.c (0.07 um) of Activ, which
# is the 0.255 um gate-to-contact pitch less half the gate plus half the contact and Cnt.c.
# So 0.34 um x 0.42 um = 0.1428 um2 and pd = 2 x (0.34 + 0.42) = 1.52 um, as Magic wrote.
def test_contacted_end_column():
    column = cellgen.CONTACT_TO_GATE - GATE_LENGTH / 2 + RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    assert column == pytest.approx(RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"])

    source = extracted.read(CASES / "under.spice").terminals[3]
    assert (source.device, source.side, source.net) == ("X1", "source", "VDDV")
    assert source.area == pytest.approx(column * 0.42)
    assert source.length == pytest.approx(0.34)


def test_just_under_passes(capsys):
    assert extracted.main([str(CASES / "under.spice")]) == 0
    assert "0.679 um" in capsys.readouterr().out


def test_just_past_fails(capsys):
    assert extracted.main([str(CASES / "past.spice")]) == 1
    assert "past X0 drain Y: 0.2860 um2 over 0.2856 um2" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["first", "last"])
def test_widest_does_not_follow_the_file(name):
    terminals = extracted.widest(extracted.read(CASES / f"{name}.spice"), 2)

    assert [(t.device, t.side, t.length) for t in terminals] == [
        ("X1", "drain", 0.5), ("X0", "drain", 0.4)]
    assert not extracted.over_limit(extracted.read(CASES / f"{name}.spice"))


# A REGION SPLIT BETWEEN UNEQUAL WIDTHS
# X1 (0.42 um) has the VSS source area of X0 (0.74 um) and X2 (0.52 um), and X3's drain the
# same area alone on its net.

@pytest.mark.parametrize("name", ["shared_first", "shared_last"])
def test_shared_region_takes_the_narrowest_partner(name):
    netlist = extracted.read(CASES / f"{name}.spice")
    source = next(t for t in netlist.terminals if (t.device, t.side) == ("X1", "source"))

    assert source.length == pytest.approx(0.5)
    assert extracted.shared_length(netlist, source) == pytest.approx(0.42 / (0.42 + 0.52), abs=1e-6)


@pytest.mark.parametrize("name", ["shared_first", "shared_last"])
def test_wide_terminal_takes_the_narrowest_partner_too(name):
    netlist = extracted.read(CASES / f"{name}.spice")
    source = next(t for t in netlist.terminals if (t.device, t.side) == ("X0", "source"))

    assert extracted.shared_length(netlist, source) == pytest.approx(0.42 / (0.74 + 0.42), abs=1e-6)


def test_terminal_with_no_partner_keeps_its_length():
    netlist = extracted.read(CASES / "shared_first.spice")
    drain = next(t for t in netlist.terminals if (t.device, t.side) == ("X3", "drain"))

    assert extracted.shared_length(netlist, drain) == pytest.approx(0.5)


def test_equal_partner_does_not_hide_a_strip_just_past_the_limit():
    netlist = extracted.read(CASES / "strip_pair.spice")
    drain = next(t for t in netlist.terminals if (t.device, t.side) == ("X0", "drain"))

    assert extracted.shared_length(netlist, drain) == pytest.approx(0.286 / 0.42, abs=1e-6)
    assert extracted.shared_length(netlist, drain) > extracted.LIMIT


# WIRE LOAD

@pytest.mark.parametrize("name", ["first", "last"])
def test_wire_load(name):
    netlist = extracted.read(CASES / f"{name}.spice")

    net, load = extracted.wire_load(netlist, "ND")
    assert net == "nd" and load == pytest.approx(4.0)
    assert extracted.wire_load(netlist, "a")[1] == pytest.approx(5.0)


def test_missing_net():
    with pytest.raises(SchematicError, match="no net nosuch"):
        extracted.main([str(CASES / "first.spice"), "--nets", "ND", "nosuch"])


def test_net_names_that_differ_in_case():
    with pytest.raises(SchematicError, match="net D could be D or d"):
        extracted.wire_load(extracted.read(CASES / "twins.spice"), "D")


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("absent", "extracted netlist .* not found"),
    ("no_subckt", "no .subckt"),
    ("no_ends", "has no .ends"),
    ("no_area", "X0: missing as"),
    ("bad_area", "cannot read value '0.14x4p'"),
    ("bad_capacitor", "cannot read value '3.5e-1.7'"),
    ("stray_line", "unexpected line in stray_line: 'L0 A Y 1n'"),
    ("wire_resistor", "unexpected line in wire_resistor: 'R0 A A_1 12.5'"),
])
def test_bad_netlist(name, message):
    with pytest.raises(SchematicError, match=message):
        extracted.read(CASES / f"{name}.spice")


# THE DRAWN FLOP

# Magic halves a shared diffusion between its two devices, so a terminal reads at most 0.49 um
# (an end column at the wired pitch) where no diffusion carries a net between gates. A region
# halved between unequal widths is taken over both, or the narrower device would read more.
END_COLUMN = round(cellgen.CONTACT_TO_GATE_WIRED - GATE_LENGTH / 2 + RULES["Cnt.a"] / 2
                   + RULES["Cnt.c"], 4)


def test_flop_uses_no_diffusion_as_a_wire(repo_root):
    assert END_COLUMN == pytest.approx(0.49)
    flop = extracted.read(Path("build/extracted/rg_xedff_1.spice"))
    assert not [t for t in flop.terminals
                if extracted.shared_length(flop, t) > END_COLUMN + 1e-4]
