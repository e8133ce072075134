import pytest

from raft_guard import liberty, logic, spice, technology, verilog
from raft_guard.liberty import LibertyError
from raft_guard.logic import FunctionError

CASES = "tests/cases"
TYPICAL = "lib/raft_guard_typ_1p20V_25C.lib"


# FUNCTIONS

@pytest.mark.parametrize("text, values, expected", [
    ("!A", {"A": 0}, 1),
    ("A", {"A": 1}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("1", {}, 1),
    ("0", {}, 0),
])
def test_function_values(text, values, expected):
    assert logic.Function(text)(values) == expected


@pytest.mark.parametrize("text", ["", "A+B", "(A", "A)", "A&", "!"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        logic.Function(text)


def test_function_needs_every_input():
    with pytest.raises(FunctionError, match="no value for B"):
        logic.Function("A&B")({"A": 1})


def test_timing_sense():
    assert logic.timing_sense(logic.Function("!A"), "A") == "negative_unate"
    assert logic.timing_sense(logic.Function("A"), "A") == "positive_unate"
    assert logic.timing_sense(logic.Function("A^B"), "A") == "non_unate"
    with pytest.raises(FunctionError, match="does not depend"):
        logic.timing_sense(logic.Function("1"), "A")


def test_sensitising_states_of_a_nand():
    states = logic.sensitising_states(logic.Function("!(A&B)"), "A")
    assert states == [({"B": 1}, "negative_unate")]


def test_when_condition():
    assert logic.when({"A": 1, "B": 0}, ("A", "B")) == "A&!B"
    assert logic.when({}, ()) == ""


# CORNERS

def test_corners_of_the_specification():
    corners = spice.read_corners(f"{CASES}/corners/good.toml")
    assert [(c.name, c.process, c.vdd, c.temp) for c in corners] == \
        [("typ", "tt", 1.2, 25.0), ("slow", "ss", 1.08, 125.0)]
    assert spice.corner_named("slow", f"{CASES}/corners/good.toml").vdd == 1.08
    with pytest.raises(spice.SpiceError, match="no corner 'fast'"):
        spice.corner_named("fast", f"{CASES}/corners/good.toml")


@pytest.mark.parametrize("name, message", [
    ("unknown_process", "unknown process xx"),
    ("no_vdd", "vdd"),
    ("garbled", "garbled.toml"),
    ("none", "no \\[\\[corner\\]\\]"),
    ("missing", "no specification file"),
])
def test_bad_corners_fail(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_corners(f"{CASES}/corners/{name}.toml")


def test_corners_follow_the_locked_limits(repo_root):
    names = [(c.name, c.process) for c in spice.read_corners()]
    assert names == [("typ", "tt"), ("slow", "ss")]


def test_wrong_kit_is_refused():
    corner = spice.Corner("typ", "tt", 1.2, 25)
    with pytest.raises(technology.KitError, match="nokit"):
        spice.header("deck", corner, kit="nokit")


def test_library_names():
    assert liberty.library_name(spice.Corner("typ", "tt", 1.2, 25)) == \
        "raft_guard_typ_1p20V_25C"
    assert liberty.file_name(spice.Corner("slow", "ss", 1.08, 125)) == \
        "raft_guard_slow_1p08V_125C.lib"


# PRINTED VALUES

def test_printed_values():
    output = "i(vvddv) = -3.74e-11\n i(vvdd) = 2.1e-15 \n"
    assert spice.printed(output, ["i(vvddv)", "i(vvdd)"]) == \
        {"i(vvddv)": -3.74e-11, "i(vvdd)": 2.1e-15}


@pytest.mark.parametrize("output, message", [
    ("i(vvdd) = 1e-15\n", "found 0"),
    ("i(vvddv) = 1e-15\ni(vvddv) = 2e-15\n", "found 2"),
    ("i(vvddv) = 1e-1x5\n", "found 0"),
])
def test_printed_values_must_be_whole(output, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed(output, ["i(vvddv)"])


def test_ngspice_errors_are_caught():
    assert spice._is_error("Error: incomplete or empty netlist")
    assert spice._is_error("    Simulation interrupted due to error!")
    assert spice._is_error("Unable to find definition of model xdut.x0:sg13g2_lv_nmos_psp")
    assert not spice._is_error("Note: No compatibility mode selected!")


# LIBERTY READER

def test_read_liberty():
    library = liberty.read(open(f"{CASES}/liberty/two_cells.lib").read())
    assert library.name == "tiny"
    cell = library.one("cell", "rg_inv_1")
    assert cell.attribute("area") == "5.4432"
    timing = cell.one("pin", "Y").one("timing")
    assert timing.attribute("related_pin") == "A"
    index_1, index_2, rows = liberty.table(timing.one("cell_fall"))
    assert index_1 == [0.01, 0.1, 1.0] and index_2 == [0.001, 0.01, 0.1]
    assert rows[1][2] == 0.123


@pytest.mark.parametrize("name, message", [
    ("short_row", "values do not match"),
    ("missing_semicolon", "expected ';'"),
    ("cut_short", "ends early"),
])
def test_broken_liberty_fails(name, message):
    with pytest.raises(LibertyError, match=message):
        library = liberty.read(open(f"{CASES}/liberty/{name}.lib").read())
        for cell in library.find("cell"):
            for pin in cell.find("pin"):
                for timing in pin.find("timing"):
                    liberty.table(timing.one("cell_rise"))


def test_one_group_means_one():
    library = liberty.read(open(f"{CASES}/liberty/two_cells.lib").read())
    with pytest.raises(LibertyError, match="found 2"):
        library.one("cell")
    with pytest.raises(LibertyError, match="found 0"):
        library.one("cell", "rg_buf_1")


# VERILOG DELAYS

def test_specify_delays_are_the_table_entry(tmp_path):
    library = liberty.read(open(f"{CASES}/liberty/two_cells.lib").read())
    source = tmp_path / "rg_inv_1.v"
    source.write_text("// Inverter.\nmodule rg_inv_1 (A, Y);\n  not (Y, A);\nendmodule\n")
    text = verilog.generate("rg_inv_1", source, library, "two_cells.lib", drives={"Y": 10})
    assert (verilog.SLEW, verilog.LOAD) == (0.08, 0.006)
    # slew 0.08 ns lies 7/9 of the way from 0.01 to 0.1, and the load of 60 fF 5/9 from 10 to 100 fF
    rise = 0.012 + 7 / 9 * 0.01 + 5 / 9 * 0.001
    fall = 0.112 + 7 / 9 * 0.01 + 5 / 9 * 0.001
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in text
    assert text.splitlines()[0].startswith("// Generated by raft_guard.verilog")


def test_verilog_of_a_cell_with_no_arc(tmp_path):
    library = liberty.read(open(f"{CASES}/liberty/two_cells.lib").read())
    source = tmp_path / "rg_tie_1.v"
    source.write_text("// Ties.\nmodule rg_tie_1 (HI);\n  assign HI = 1'b1;\nendmodule\n")
    assert "specify" not in verilog.generate("rg_tie_1", source, library, "two_cells.lib")


def test_verilog_refuses_unknown_cells_and_sources(tmp_path):
    library = liberty.read(open(f"{CASES}/liberty/two_cells.lib").read())
    source = tmp_path / "rg_buf_1.v"
    source.write_text("// Buffer.\nmodule rg_buf_1 (A, X);\n  buf (X, A);\nendmodule\n")
    with pytest.raises(verilog.VerilogError, match="not in"):
        verilog.generate("rg_buf_1", source, library, "two_cells.lib")
    with pytest.raises(verilog.VerilogError, match="no behaviour model"):
        verilog.generate("rg_inv_1", tmp_path / "none.v", library, "two_cells.lib")
    source.write_text("module rg_inv_1 (A, Y);\n  specify\n  endspecify\nendmodule\n")
    with pytest.raises(verilog.VerilogError, match="own specify"):
        verilog.generate("rg_inv_1", source, library, "two_cells.lib")


def test_verilog_of_an_uncharacterised_cell_keeps_no_delays(tmp_path):
    library = liberty.read(open(f"{CASES}/liberty/two_cells.lib").read())
    source = tmp_path / "rg_buf_1.v"
    source.write_text("// Buffer.\nmodule rg_buf_1 (A, X);\n  buf (X, A);\nendmodule\n")
    text = verilog.generate("rg_buf_1", source, library, "two_cells.lib", uncharacterised=True)
    assert "specify" not in text
    assert "without delays" in text.splitlines()[0]
    assert "buf (X, A);" in text


def test_committed_verilog_delays_come_from_the_typical_liberty(repo_root):
    library = liberty.read(open(TYPICAL).read())
    checked = 0
    for cell in library.find("cell"):
        text = open(f"verilog/{cell.name}.v").read()
        for line in verilog.specify_block(cell, verilog.output_drives(cell.name)):
            assert line in text
            checked += "(" in line
    assert checked >= 13


@pytest.mark.parametrize("path", [TYPICAL, "lib/raft_guard_slow_1p08V_125C.lib"])
def test_window_generator_is_held_to_its_rated_load(repo_root, path):
    import tomllib
    with open("cells/rg_cwdly_1.toml", "rb") as handle:
        rated = tomllib.load(handle)["rated_load_pf"]
    cell = liberty.read(open(path).read()).one("cell", "rg_cwdly_1")
    assert float(cell.one("pin", "CW").attribute("max_capacitance")) == pytest.approx(rated)
