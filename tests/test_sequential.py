import re
from itertools import product

import pytest

from raft_guard import characterise, liberty, spice, timing, verilog
from raft_guard.characterise import CharacteriseError
from raft_guard.timing import TimingError

CASES = "tests/cases/sequential"
PORTS = ("CLK", "D", "Q", "VDD", "VDDV", "VSS")
TYPICAL = "lib/raft_guard_typ_1p20V_25C.lib"


def description(cells_dir=CASES):
    return timing.read("rg_dff_1", PORTS, cells_dir)


def flop():
    cell = characterise.Cell("rg_dff_1", "floorplan", PORTS, 40.0)
    cell.description = description()
    return cell


def garbled(tmp_path, old, new):
    text = open(f"{CASES}/timing/rg_dff_1.toml").read()
    assert old in text
    (tmp_path / "timing").mkdir(exist_ok=True)
    (tmp_path / "timing" / "rg_dff_1.toml").write_text(text.replace(old, new, 1))
    return tmp_path


# DESCRIPTION

def test_description_of_a_flop():
    found = description()
    assert found.inputs == ("CLK", "D") and found.outputs == ("Q",)
    assert found.functions == {"Q": ("function", "IQ")}
    case = found.delays[0].cases[0]
    assert case.start == {"CLK": 0, "D": 1} and case.nets == {"S": 0}
    assert [step.related for step in case.steps] == [("CLK", 1), None, ("CLK", 1)]
    assert case.steps[1].levels == {"CLK": 0, "D": 0} and case.steps[1].wait == 0.6
    setup, hold = found.constraints
    assert setup.before and not hold.before
    assert found.slew_points(setup) == ([0.01, 0.1], [0.2])
    assert found.power_windows == {"CLK": 0.3, "D": 0.3}


def test_timing_descriptions_are_no_recipes(repo_root):
    from raft_guard import build
    assert "timing" not in build.cell_names()
    assert timing.exists("rg_xedff_1") and not timing.exists("rg_inv_1")


def test_missing_description_fails(tmp_path):
    with pytest.raises(TimingError, match="no timing description"):
        timing.read("rg_dff_1", PORTS, tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ('clocks = ["CLK"]', 'clocks = ["CLK"', "rg_dff_1.toml"),
    ('clocks = ["CLK"]', 'clocks = ["CK"]', "clock CK"),
    ("CLK = [0.01, 0.1]", "CLK = [0.1, 0.01]", "increasing"),
    ("Q = [0.001, 0.01]", "Q = [0.0, 0.01]", "positive"),
    ('Q = {function = "IQ"}', 'Q = {function = "IQ", state_function = "S"}', "exactly one"),
    ('type = "rising_edge"', 'type = "edge"', "unknown delay type"),
    ('test = "stands"', 'test = "glitch"', "unknown constraint test"),
    ('"@CLK=1", "CLK=0 D=0 wait=0.6"', '"@CLK=1", "CLK=0 D=O"', "cannot read"),
    ('"@CLK=1", "CLK=0 D=0 wait=0.6"', '"@CLK=1", "@CLK=0 @D=0"', "two measured edges"),
    ('"@CLK=1", "CLK=0 D=0 wait=0.6"', '"@CLK=1 wait=0.2"', "takes its window"),
    ('steps = ["@CLK=1 ~D=1"]', 'steps = ["@CLK=1 ~D=0"]', "does not move D"),
    ('steps = ["@CLK=1 ~D=1"]', 'steps = ["CLK=1 ~D=1"]', "no measured one"),
    ('steps = ["@D=1", "@D=0"]', 'steps = ["D=1", "D=0"]', "measures nothing"),
    ('start = "CLK=0 D=1"', 'start = "CLK=0"', "no level for D"),
    ("points = [[0, 1], [1]]", "points = [[0, 2], [1]]", "outside the slews of CLK"),
    ("first = [0.0, 0.4]", "first = [0.4, 0.0]", "low, high"),
    ("reference = 1.0\n", "\n", "reference offset"),
    ('edge = "rise"', 'edge = "up"', "edge rise or fall"),
    ('inputs = "CLK=1 D=1"', 'inputs = "CLK=1"', "every input once"),
    ("[[power.D.cases]]", "[[power.E.cases]]", "power pin E"),
])
def test_garbled_description_fails(tmp_path, old, new, message):
    with pytest.raises(TimingError, match=message):
        description(garbled(tmp_path, old, new))


def test_an_input_without_power_cases_fails(tmp_path):
    text = open(f"{CASES}/timing/rg_dff_1.toml").read()
    start = text.index("[[power.D.cases]]")
    end = text.index("[[leakage]]")
    (tmp_path / "timing").mkdir()
    (tmp_path / "timing" / "rg_dff_1.toml").write_text(text[:start] + text[end:])
    with pytest.raises(TimingError, match="input D has no"):
        description(tmp_path)


def test_statetable_rows_must_fit():
    table = {"inputs": ["A", "B"], "states": ["S"], "rows": ["L H : - : N"]}
    timing._check_statetable(table)
    for row, message in [("L : - : N", "does not fit"), ("L Q : - : N", "input value"),
                         ("L H : N : N", "state value"), ("L H : - : R", "next state value")]:
        with pytest.raises(TimingError, match=message):
            timing._check_statetable({**table, "rows": [row]})


# DECKS

def test_timeline_of_a_delay_case():
    found = description()
    case = found.delays[0].cases[0]
    edges, steps = characterise.sequence_timeline(case, found.inputs, found.windows,
                                                  slew=0.06, window=0.5)
    ramp = 0.06 / 0.6
    start = characterise.START
    assert steps[0]["start"] == start
    assert steps[0]["middle"] == pytest.approx(start + ramp / 2)
    assert steps[0]["stop"] == pytest.approx(start + ramp + 0.5)
    assert steps[1]["stop"] - steps[1]["start"] == pytest.approx(0.6)
    assert [level for _, _, level in edges["CLK"]] == [1, 0, 1]
    assert edges["D"] == [(steps[1]["start"], characterise.SHARP, 0)]
    assert edges["CLK"][2][0] == pytest.approx(steps[2]["start"])


@pytest.mark.parametrize("index, offset", [(0, 0.3), (0, -0.1), (1, 0.25), (1, -0.2)])
def test_constrained_edge_lies_at_the_offset(index, offset):
    found = description()
    constraint = found.constraints[index]
    case = constraint.cases[0]
    edges, steps = characterise.sequence_timeline(
        case, found.inputs, found.windows, slew=0.03, window=0.4, constrained_slew=0.12,
        offset=offset, before=constraint.before)
    related_middle = steps[0]["middle"]
    begin, ramp, _ = edges["D"][0]
    middle = begin + ramp / 2
    expected = related_middle - offset if constraint.before else related_middle + offset
    assert middle == pytest.approx(expected)
    assert begin >= steps[0]["start"] - 1e-12
    assert steps[0]["stop"] >= max(related_middle, middle) + 0.4 - 1e-12


def test_deck_sets_nets_and_loads(monkeypatch):
    monkeypatch.setattr(spice, "header", lambda title, corner: [f"* {title}"])
    monkeypatch.setattr(spice, "control", lambda lines: [".control", *lines, ".endc"])
    cell = flop()
    cell.netlist = characterise.Path("build/extracted/rg_dff_1.spice")
    case = cell.description.delays[0].cases[0]
    corner = spice.Corner("typ", "tt", 1.2, 25)
    lines, steps = characterise.sequence_deck(cell, corner, case, {"Q": 0.01}, "test",
                                              slew=0.01, window=0.5)
    assert ".ic v(xdut.s)=0" in lines
    assert "cload_q q 0 0.01p" in lines
    assert any(line.startswith("vin_clk clk 0 pwl(0n 0 ") for line in lines)
    assert any("wrdata sequence.txt v(clk) v(d) v(q) i(vvddv) i(vvdd)" in line for line in lines)
    nets = characterise._node_levels(cell, {"Q": 1, "NM": 0}, 1.2)
    assert nets == "v(q)=1.2 v(xdut.nm)=0"


# MEASUREMENTS

def ramp(t, start, length, low, high):
    if t <= start:
        return low
    if t >= start + length:
        return high
    return low + (high - low) * (t - start) / length


def waveforms(output_edges, vdd=1.2, glitch=0.0, stop=2.0):
    """One measured CLK step from 0.1 to 1.0 ns; the output follows output_edges."""
    times = [k * 1e-12 for k in range(int(stop * 1000) + 1)]
    columns = {name: [] for name in ("v_CLK", "v_D", "v_Q", "vddv", "vdd", "i_CLK", "i_D")}
    for t in times:
        ns = t * 1e9
        columns["v_CLK"].append(ramp(ns, 0.1, 0.1, 0, vdd))
        columns["v_D"].append(0.0)
        level = 0.0
        for begin, length, rising in output_edges:
            level = ramp(ns, begin, length, level, vdd if rising else 0.0)
        if glitch and 0.4 <= ns <= 0.5:
            level += glitch * vdd
        columns["v_Q"].append(level)
        columns["vddv"].append(-1e-6 if 0.1 <= ns <= 0.6 else 0.0)
        columns["vdd"].append(0.0)
        columns["i_CLK"].append(-1e-6 if 0.1 <= ns <= 0.2 else 0.0)
        columns["i_D"].append(0.0)
    steps = [{"start": 0.1, "stop": 1.0, "middle": 0.15, "pin": "CLK", "rising": True}]
    return times, columns, steps


def test_measured_step_of_a_rising_output():
    times, columns, steps = waveforms([(0.35, 0.1, True)])
    found = characterise.measure_steps(flop(), times, columns, steps, 1.2)
    assert len(found) == 1
    step = found[0]
    output = step["outputs"]["Q"]
    assert step["at"] == pytest.approx(0.15e-9, abs=1e-13)
    assert output["edge"]["rising"] and output["settled"]
    assert output["edge"]["delay"] == pytest.approx(0.25e-9, abs=1e-13)
    assert output["edge"]["transition"] == pytest.approx(0.06e-9, abs=1e-13)
    assert step["energy"] == pytest.approx(1.2 * 1e-6 * 0.5e-9, rel=0.01)
    assert step["charge"] == pytest.approx(1e-6 * 0.1e-9, rel=0.02)


def test_unsettled_output_is_marked():
    times, columns, steps = waveforms([(0.35, 1.2, True)])
    output = characterise.measure_steps(flop(), times, columns, steps, 1.2)[0]["outputs"]["Q"]
    assert output["edge"] is not None and not output["settled"]


@pytest.mark.parametrize("glitch, works", [(0.099, True), (0.101, False)])
def test_an_output_that_stands_may_move_a_tenth(glitch, works):
    times, columns, steps = waveforms([], glitch=glitch)
    found = characterise.measure_steps(flop(), times, columns, steps, 1.2)
    assert characterise.judge("stands", found, "Q", 1.2) is works


@pytest.mark.parametrize("delay, works", [(0.2195, True), (0.2205, False)])
def test_a_delay_may_grow_a_tenth(delay, works):
    times, columns, steps = waveforms([(0.15 + delay - 0.05, 0.1, True)])
    found = characterise.measure_steps(flop(), times, columns, steps, 1.2)
    assert characterise.judge("delay", found, "Q", 1.2, reference=0.2e-9) is works


def test_a_delay_test_fails_without_an_edge():
    times, columns, steps = waveforms([])
    found = characterise.measure_steps(flop(), times, columns, steps, 1.2)
    assert characterise.judge("delay", found, "Q", 1.2, reference=0.2e-9) is False
    with pytest.raises(CharacteriseError, match="2 steps"):
        characterise.judge("stands", found * 2, "Q", 1.2)


# SEARCH

def counted(boundary):
    tried = []

    def passes(offset):
        tried.append(offset)
        return offset >= boundary
    return passes, tried


@pytest.mark.parametrize("boundary", [0.131, 0.0, -0.099, 0.399])
def test_boundary_inside_the_bracket(boundary):
    passes, tried = counted(boundary)
    found = characterise.find_boundary(passes, -0.1, 0.4)
    assert boundary <= found <= boundary + 0.5 / 2 ** characterise.BISECTION_STEPS
    assert len(set(tried)) == 2 + characterise.BISECTION_STEPS


@pytest.mark.parametrize("boundary", [0.55, -0.35])
def test_bracket_moves_out_to_the_boundary(boundary):
    passes, tried = counted(boundary)
    found = characterise.find_boundary(passes, 0.0, 0.2)
    assert boundary <= found <= boundary + 0.2 / 2 ** characterise.BISECTION_STEPS


def test_a_boundary_out_of_reach_fails():
    passes, _ = counted(5.0)
    with pytest.raises(CharacteriseError, match="no bracket"):
        characterise.find_boundary(passes, 0.0, 0.2)
    with pytest.raises(CharacteriseError, match="no bracket"):
        characterise.find_boundary(lambda offset: False, 0.0, 0.2)


def test_points_are_searched_from_a_neighbour():
    order = characterise.search_points(([0.01, 0.45], [0.01, 0.08, 0.3]))
    assert order == [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0)]
    for first, second in zip(order, order[1:]):
        assert abs(first[0] - second[0]) + abs(first[1] - second[1]) == 1


def test_measured_states_of_a_case():
    case = description().power["CLK"][0]
    assert characterise.measured_states(case) == [
        ({"CLK": 0, "D": 0}, {"CLK": 1, "D": 0}), ({"CLK": 1, "D": 0}, {"CLK": 0, "D": 0})]


# TABLES

def step_result(related_rising, output_rising, delay, transition=0.05e-9, energy=20e-15,
                charge=3e-15, settled=True):
    edge = None if output_rising is None else {"rising": output_rising, "delay": delay,
                                               "transition": transition}
    return {"pin": "CLK", "rising": related_rising, "at": 0.2e-9, "start": 0.1e-9,
            "stop": 1.1e-9, "window": 1e-9, "energy": energy, "charge": charge,
            "outputs": {"Q": {"edge": edge, "settled": settled, "first": 0, "last": 0,
                              "low": 0, "high": 0}}}


def fake_results(cell, first_delay=0.3e-9, second_delay=0.2e-9, settled=True):
    results = {("leakage", cell.name, 0): 1e-9, ("leakage", cell.name, 1): 3e-9}
    found = cell.description
    for pin, cases in found.power.items():
        for c, case in enumerate(cases):
            for levels in {characterise._bits(level, cell.inputs): level
                           for pair in characterise.measured_states(case) for level in pair}:
                results[("power_leakage", cell.name, pin, c, levels)] = 1e-9
            for i in range(len(found.slews[pin])):
                results[("power", cell.name, pin, c, i)] = [
                    {**step_result(True, None, 0), "pin": pin, "energy": 5e-15},
                    {**step_result(False, None, 0), "pin": pin, "energy": 7e-15}]
    for i, j in product(range(2), range(2)):
        results[("delay", cell.name, 0, 0, i, j)] = [
            step_result(True, True, first_delay, settled=settled),
            step_result(True, False, second_delay)]
    results[("constraint", cell.name, 0, "rise")] = {"values": {(0, 0): 0.2, (1, 0): 0.25},
                                                     "case": "capture 1"}
    results[("constraint", cell.name, 1, "fall")] = {"values": {(0, 0): -0.1, (0, 1): -0.05},
                                                     "case": "keep 1"}
    return results


def test_tables_of_a_flop():
    cell = flop()
    figures = characterise.sequential_tables(cell, fake_results(cell), 1.2)
    assert figures["leakage"] == pytest.approx(2e-9)
    clk = figures["pins"]["CLK"]
    # 5 fJ less 1 nW over the 1 ns window
    assert clk["energy"]["rise"][0] == pytest.approx((5e-15 - 1e-18) * 1e12)
    assert clk["capacitance"]["rise"] == pytest.approx(3e-15 / 1.2 * 1e12)
    tables = figures["arcs"][0]["tables"]
    assert tables["rise"]["delay"][0][0] == pytest.approx(0.3)
    assert tables["fall"]["delay"][1][1] == pytest.approx(0.2)
    load = cell.description.loads["Q"][1]
    internal = (20e-15 - 2e-9 * 1e-9 - load * 1e-12 * 1.2 ** 2) * 1e12 - clk["energy"]["rise"][0]
    assert tables["rise"]["energy"][0][1] == pytest.approx(internal)
    setup = figures["constraints"][0]
    assert setup["tables"] == {"rise": [[0.2], [0.25]]}
    assert figures["constraints"][1]["tables"] == {"fall": [[-0.1, -0.05]]}


@pytest.mark.parametrize("delays, slowest", [((0.3e-9, 0.2e-9), 0.3), ((0.2e-9, 0.35e-9), 0.35)])
def test_the_table_holds_the_slowest_case(delays, slowest):
    cell = flop()
    results = fake_results(cell)
    for i, j in product(range(2), range(2)):
        results[("delay", cell.name, 0, 0, i, j)] = [
            step_result(True, True, delays[0], transition=0.04e-9),
            step_result(True, True, delays[1], transition=0.06e-9)]
    tables = characterise.sequential_tables(cell, results, 1.2)["arcs"][0]["tables"]
    assert set(tables) == {"rise"}
    assert tables["rise"]["delay"][1][0] == pytest.approx(slowest)
    assert tables["rise"]["transition"][1][0] == pytest.approx(0.06)


@pytest.mark.parametrize("values, strictest", [((0.2, 0.3), "B"), ((0.3, 0.2), "A"),
                                               ((-0.2, -0.1), "B")])
def test_the_strictest_case_is_followed(values, strictest):
    cases = [timing.Case("A", {}, {}, []), timing.Case("B", {}, {}, [])]
    first = dict(zip("AB", values))
    calls = []

    def search(case, a, b, low, high):
        calls.append((case.name, a, b, round(low, 6), round(high, 6)))
        return first[case.name] + 0.01 * (a + b)

    order = [(0, 0), (0, 1), (1, 1)]
    found, followed, searched = characterise.follow_strictest(cases, order, (-1.0, 1.0), 0.05,
                                                             search)
    assert followed.name == strictest and searched == first
    start = max(values)
    assert found == {(0, 0): start, (0, 1): start + 0.01, (1, 1): start + 0.02}
    # the second case starts from the first one's result, and each point from its neighbour
    assert calls[1][3:] == (round(values[0] - 0.05, 6), round(values[0] + 0.05, 6))
    assert calls[3][3:] == (round(start + 0.01 - 0.05, 6), round(start + 0.01 + 0.05, 6))
    assert [call[0] for call in calls[2:]] == [strictest, strictest]


def test_tables_refuse_a_missing_or_unsettled_edge():
    cell = flop()
    with pytest.raises(CharacteriseError, match="has not settled"):
        characterise.sequential_tables(cell, fake_results(cell, settled=False), 1.2)
    results = fake_results(cell)
    results[("delay", cell.name, 0, 0, 1, 1)][0] = step_result(True, None, 0)
    with pytest.raises(CharacteriseError, match="does not switch"):
        characterise.sequential_tables(cell, results, 1.2)
    with pytest.raises(CharacteriseError, match="before CLK"):
        characterise.sequential_tables(cell, fake_results(cell, first_delay=-1e-12), 1.2)
    results = fake_results(cell)
    results[("power", cell.name, "D", 0, 0)][0]["outputs"]["Q"]["edge"] = {"rising": True}
    with pytest.raises(CharacteriseError, match="moves Q"):
        characterise.sequential_tables(cell, results, 1.2)
    results = fake_results(cell)
    del results[("constraint", cell.name, 1, "fall")]
    with pytest.raises(KeyError):
        characterise.sequential_tables(cell, results, 1.2)


def test_a_cell_with_a_description_is_characterised():
    cell = flop()
    plain = characterise.Cell("rg_other", "floorplan", PORTS, 1.0)
    kept, left_out = characterise.characterised([cell, plain])
    assert kept == [cell] and left_out == ["rg_other"]


# LIBERTY AND VERILOG

def flop_text():
    cell = flop()
    figures = characterise.sequential_tables(cell, fake_results(cell), 1.2)
    corner = spice.Corner("typ", "tt", 1.2, 25)
    return liberty.library_text(corner, [cell], {cell.name: figures}, characterise.SLEWS,
                                (0.2, 0.8, 0.5))


def test_liberty_of_a_flop():
    text = flop_text()
    group = liberty.read(text).one("cell", "rg_dff_1")
    assert group.one("ff").attribute("next_state") == "D"
    clk = group.one("pin", "CLK")
    assert clk.attribute("clock") == "true" and clk.attribute("max_transition") == "0.1"
    d = group.one("pin", "D")
    assert "clock" not in d.attributes
    kinds = [t.attribute("timing_type") for t in d.find("timing")]
    assert kinds == ["setup_rising", "hold_rising"]
    setup = d.find("timing")[0]
    assert not setup.find("fall_constraint")
    index_1, index_2, rows = liberty.table(setup.one("rise_constraint"))
    assert (index_1, index_2, rows) == ([0.01, 0.1], [0.2], [[0.2], [0.25]])
    q = group.one("pin", "Q")
    assert q.attribute("function") == "IQ" and q.attribute("max_capacitance") == "0.01"
    arc = q.one("timing")
    assert arc.attribute("timing_type") == "rising_edge"
    assert arc.attribute("timing_sense") == "non_unate"
    assert liberty.table(arc.one("cell_rise"))[2][0][0] == pytest.approx(0.3)
    assert q.one("internal_power").attribute("related_pin") == "CLK"
    assert "lu_table_template (rg_dff_1_setup_rising_CLK_D)" in text


def test_statetable_text():
    lines = liberty._statetable({"inputs": ["A", "E"], "states": ["S"],
                                 "rows": ["H H : - : H", "- L : - : N"]})
    assert lines[0] == '    statetable ("A E", "S") {'
    assert lines[1] == '      table : "H H : - : H, \\'
    assert lines[2] == '               - L : - : N";'


def test_specify_of_a_flop(tmp_path):
    library = liberty.read(flop_text())
    source = tmp_path / "rg_dff_1.v"
    source.write_text("// Flop.\nmodule rg_dff_1 (CLK, D, Q);\nendmodule\n")
    text = verilog.generate("rg_dff_1", source, library, "test.lib")
    assert "(posedge CLK => (Q +: D)) = (0.300, 0.200);" in text
    # setup at CLK slew 0.08 ns lies between 0.2 at 0.01 ns and 0.25 at 0.1 ns
    setup = 0.2 + (0.08 - 0.01) / (0.1 - 0.01) * 0.05
    assert f"$setup(posedge D, posedge CLK, {setup:.3f});" in text
    hold = -0.1 + (0.08 - 0.01) / (0.2 - 0.01) * 0.05
    assert f"$hold(posedge CLK, negedge D, {hold:.3f});" in text


def test_table_lookup_between_points():
    group = liberty.read(open("tests/cases/liberty/two_cells.lib").read()) \
        .one("cell", "rg_inv_1").one("pin", "Y").one("timing").one("cell_rise")
    assert verilog.lookup(group, 0.1, 0.01) == 0.022
    assert verilog.lookup(group, 1.0, 0.1) == 0.033
    assert verilog.lookup(group, 0.055, 0.0055) == pytest.approx(0.0165)
    for first, second in [(0.009, 0.01), (0.1, 0.11)]:
        with pytest.raises(verilog.VerilogError, match="outside its index"):
            verilog.lookup(group, first, second)


def test_committed_flop_liberty_has_every_check(repo_root):
    group = liberty.read(open(TYPICAL).read()).one("cell", "rg_xedff_1")
    found = {(pin.name, t.attribute("related_pin"), t.attribute("timing_type"))
             for pin in group.find("pin") for t in pin.find("timing")}
    assert found == {("Q", "CLK", "rising_edge"), ("ERR", "D", "combinational"),
                     ("ERR", "CW", "rising_edge"), ("ERR", "ER", "combinational"),
                     ("D", "CLK", "setup_rising"), ("D", "CLK", "hold_rising"),
                     ("D", "CW", "hold_falling"), ("ER", "CW", "recovery_rising"),
                     ("ER", "CW", "removal_falling")}
    for deck in ("benches/xedff.sp", "benches/xedff_driven.sp"):
        bench = re.search(r"^\.param slew=(\d+(?:\.\d+)?)n\b", open(deck).read(), re.MULTILINE)
        assert bench, f"{deck} states no slew of D in ns"
        assert float(group.one("pin", "D").attribute("max_transition")) == float(bench[1])


# RECOVERY, A SECOND SIMULATION
# signoff refuses recovery_rising on CW, so this own deck stands in for its arcs check. It is
# written apart from the characteriser's deck builder.

def recovery_deck(corner, offset):
    """CLK high with D moving away from the captured 0 while CW is low, then CW rising at
    2 ns with ER falling offset before it (50 % to 50 %), both at 10 ps."""
    vdd = corner.vdd
    ramp = 0.01 / 0.6
    er = 2.0 + ramp / 2 - offset - ramp / 2
    lines = spice.header(f"rg_xedff_1 recovery of ER, offset {offset} ns", corner)
    lines += [f".include {characterise.Path('build/extracted/rg_xedff_1.spice').resolve()}",
              "xdut clk d cw er q err vdd vddv vss rg_xedff_1",
              f"vvdd vdd 0 {vdd}", f"vvddv vddv 0 {vdd}", "vvss vss 0 0",
              f"vclk clk 0 pwl(0 0 0.2n 0 0.22n {vdd})",
              f"vd d 0 pwl(0 0 1n 0 1.02n {vdd})",
              f"vcw cw 0 pwl(0 0 2n 0 {2 + ramp:.6g}n {vdd})",
              f"ver er 0 pwl(0 {vdd} {er:.6g}n {vdd} {er + ramp:.6g}n 0)",
              "cq q 0 0.5f", "cerr err 0 6f"]
    lines += spice.control(["tran 5p 4n",
                            f"meas tran delay trig v(cw) val={vdd / 2} rise=1 "
                            f"targ v(err) val={vdd / 2} rise=1",
                            "print delay"])
    return lines


@pytest.mark.parametrize("corner_name, library", [
    ("typ", "lib/raft_guard_typ_1p20V_25C.lib"), ("slow", "lib/raft_guard_slow_1p08V_125C.lib")])
def test_recovery_of_er_in_a_second_simulation(repo_root, tmp_path, corner_name, library):
    corner = spice.corner_named(corner_name)
    group = liberty.read(open(library).read()).one("cell", "rg_xedff_1")
    timing_group = [t for t in group.one("pin", "ER").find("timing")
                    if t.attribute("timing_type") == "recovery_rising"][0]
    value = liberty.table(timing_group.one("fall_constraint"))[2][0][0]

    def delay(offset):
        output = spice.run(recovery_deck(corner, offset), tmp_path, f"recovery{offset}")
        return spice.printed(output, ["delay"])["delay"]

    reference, at_table, short = delay(1.0), delay(value), delay(value - 0.3 * abs(value))
    print(f"recovery {corner_name}: {value * 1e3:.1f} ps; CW to ERR {reference * 1e12:.1f} ps "
          f"released early, {at_table * 1e12:.1f} ps at the table, {short * 1e12:.1f} ps 30% "
          "short of it")
    assert at_table <= 1.1 * reference
    assert short > 1.01 * reference


# REFUSALS

def test_a_related_edge_that_never_comes_fails():
    times, columns, steps = waveforms([(0.35, 0.1, True)])
    columns["v_CLK"] = [0.0] * len(times)
    with pytest.raises(characterise.wave.WaveformError, match="no rising crossing"):
        characterise.measure_steps(flop(), times, columns, steps, 1.2)


def test_specify_needs_a_data_source_and_a_known_check(tmp_path):
    text = flop_text()
    source = tmp_path / "rg_dff_1.v"
    source.write_text("// Flop.\nmodule rg_dff_1 (CLK, D, Q);\nendmodule\n")
    library = liberty.read(text.replace('      function : "IQ";\n', '      function : "D";\n'))
    with pytest.raises(verilog.VerilogError, match="no data source"):
        verilog.generate("rg_dff_1", source, library, "test.lib")
    library = liberty.read(text.replace("timing_type : hold_rising;", "timing_type : skew_rising;"))
    with pytest.raises(verilog.VerilogError, match="no specify form"):
        verilog.generate("rg_dff_1", source, library, "test.lib")


def test_a_template_name_keeps_one_grid():
    cell = flop()
    figures = characterise.sequential_tables(cell, fake_results(cell), 1.2)
    figures["arcs"].append({**figures["arcs"][0], "slews": (0.01, 0.2)})
    with pytest.raises(ValueError, match="two index grids"):
        liberty.sequential_templates(cell, figures)
