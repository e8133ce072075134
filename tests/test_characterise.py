import pytest

from raft_guard import build, characterise, logic, netlist
from raft_guard.characterise import CharacteriseError

CASES = "tests/cases"


def ramp(t, start, length, low, high):
    if t <= start:
        return low
    if t >= start + length:
        return high
    return low + (high - low) * (t - start) / length


def synthetic_arc(vdd=1.2, sense="negative_unate", output_delay=0.05, settle_to=None,
                  supply_rise=2e-6, supply_fall=1e-6):
    """Waveforms of an ideal arc: a 0.1 ns output ramp output_delay after each input ramp,
    and a supply current pulse of the given height during each output edge."""
    timeline = {"ramp": 0.1, "rise": 0.1, "fall": 1.1, "window": 1.0, "stop": 2.1,
                "step": 0.001}
    times = [k * 0.001e-9 for k in range(2201)]
    settle_to = vdd if settle_to is None else settle_to
    columns = {"in": [], "out": [], "vddv": [], "vdd": [], "input": []}
    for t in times:
        ns = t * 1e9
        level = ramp(ns, 0.1, 0.1, 0, vdd) if ns < 1.1 else ramp(ns, 1.1, 0.1, vdd, 0)
        columns["in"].append(level)
        first = ramp(ns, 0.1 + output_delay, 0.1, 0, 1)
        second = ramp(ns, 1.1 + output_delay, 0.1, 0, 1)
        if sense == "negative_unate":
            out = vdd * (1 - first) + settle_to * second if ns >= 1.1 else vdd * (1 - first)
        else:
            out = vdd * first * (1 - second)
        columns["out"].append(out)
        first_edge = 0.1 + output_delay <= ns <= 0.2 + output_delay
        second_edge = 1.1 + output_delay <= ns <= 1.2 + output_delay
        rising_first = sense == "positive_unate"
        current = 0.0
        if first_edge:
            current = supply_rise if rising_first else supply_fall
        if second_edge:
            current = supply_fall if rising_first else supply_rise
        columns["vddv"].append(-current)
        columns["vdd"].append(0.0)
        columns["input"].append(0.0)
    return times, columns, timeline


# ARC MEASUREMENT

def test_arc_of_an_inverter():
    times, columns, timeline = synthetic_arc()
    result = characterise.measure_arc(times, columns, timeline, 1.2, 0.01, "negative_unate")
    assert result["fall"]["delay"] == pytest.approx(0.05e-9, abs=1e-14)
    assert result["rise"]["delay"] == pytest.approx(0.05e-9, abs=1e-14)
    assert result["fall"]["transition"] == pytest.approx(0.06e-9, abs=1e-14)
    assert result["fall"]["input_rising"] and not result["rise"]["input_rising"]


def test_load_energy_comes_off_the_rising_edge_only():
    times, columns, timeline = synthetic_arc(supply_rise=2e-6, supply_fall=1e-6)
    load = 0.01
    result = characterise.measure_arc(times, columns, timeline, 1.2, load, "negative_unate")
    drawn_rise = 1.2 * 2e-6 * 0.1e-9
    drawn_fall = 1.2 * 1e-6 * 0.1e-9
    assert result["rise"]["energy"] == pytest.approx(drawn_rise - load * 1e-12 * 1.2 ** 2,
                                                     rel=0.02)
    assert result["fall"]["energy"] == pytest.approx(drawn_fall, rel=0.02)


def test_arc_of_a_buffer():
    times, columns, timeline = synthetic_arc(sense="positive_unate")
    result = characterise.measure_arc(times, columns, timeline, 1.2, 0.01, "positive_unate")
    assert result["rise"]["input_rising"] and not result["fall"]["input_rising"]
    assert result["rise"]["delay"] == pytest.approx(0.05e-9, abs=1e-14)


def test_unsettled_output_fails():
    times, columns, timeline = synthetic_arc(settle_to=1.2 * 0.979)
    with pytest.raises(CharacteriseError, match="not settled"):
        characterise.measure_arc(times, columns, timeline, 1.2, 0.01, "negative_unate")
    times, columns, timeline = synthetic_arc(settle_to=1.2 * 0.981)
    characterise.measure_arc(times, columns, timeline, 1.2, 0.01, "negative_unate")


def test_wrong_sense_fails():
    times, columns, timeline = synthetic_arc()
    with pytest.raises(Exception):
        characterise.measure_arc(times, columns, timeline, 1.2, 0.01, "positive_unate")


def test_timeline_grows_with_load_and_slew():
    small = characterise.arc_timeline(0.01, 0.0005, 1)
    large = characterise.arc_timeline(2.0, 0.15, 1)
    strong = characterise.arc_timeline(2.0, 0.15, 4)
    assert small["ramp"] == pytest.approx(0.01 / 0.6)
    assert large["window"] > strong["window"] > small["window"]
    assert small["step"] == pytest.approx(0.001)
    assert large["step"] == pytest.approx(0.01)


def test_settle_allowance_lengthens_every_window():
    plain = characterise.arc_timeline(0.01, 0.0005, 1)
    longer = characterise.arc_timeline(0.01, 0.0005, 1, 1.0)
    assert longer["window"] == pytest.approx(plain["window"] + 1.0)
    assert longer["fall"] == pytest.approx(plain["fall"] + 1.0)
    assert longer["step"] == pytest.approx(plain["step"])


def inverter_with(tmp_path, key, value):
    """rg_inv_1 in tmp_path, its recipe given one more key."""
    (tmp_path / "rg_inv_1.toml").write_text(f'kind = "logic"\n{key} = {value}\n'
                                            '[function]\nY = "!A"\n')
    (tmp_path / "rg_inv_1.spice").write_text(
        open(f"{CASES}/recipes/good/rg_inv_1.spice").read())
    (tmp_path / "rg_inv_1.lef").write_text("  SIZE 1.44 BY 3.78 ;\n")
    return lambda: characterise.describe("rg_inv_1", tmp_path, tmp_path, tmp_path)


@pytest.mark.parametrize("value, accepted", [("1.0", True), ("0", True), ("-0.001", False),
                                             ('"1 ns"', False), ("true", False)])
def test_settle_allowance_from_the_recipe(tmp_path, value, accepted):
    describe = inverter_with(tmp_path, "settle_ns", value)
    if accepted:
        assert describe().settle == pytest.approx(float(value))
    else:
        with pytest.raises(CharacteriseError, match="settle_ns"):
            describe()


@pytest.mark.parametrize("value, accepted", [("0.045", True), ("0.15", True), ("0.1501", False),
                                             ("0", False), ('"45 fF"', False)])
def test_rated_load_from_the_recipe(tmp_path, value, accepted):
    describe = inverter_with(tmp_path, "rated_load_pf", value)
    if accepted:
        assert describe().rated_load == pytest.approx(float(value))
    else:
        with pytest.raises(CharacteriseError, match="rated_load_pf"):
            describe()


# TABLES

def fake_point(charge_rise, charge_fall):
    return {"rise": {"delay": 1e-11, "transition": 1e-11, "energy": 1e-15, "window": 1e-9,
                     "input_charge": charge_rise, "input_rising": False},
            "fall": {"delay": 1e-11, "transition": 1e-11, "energy": 1e-15, "window": 1e-9,
                     "input_charge": charge_fall, "input_rising": True}}


def two_output_cell(order):
    functions = {name: logic.Function(text) for name, text in order}
    return characterise.Cell("rg_two", "logic", ("A", "Y", "Z", "VDD", "VDDV", "VSS"), 1.0,
                             functions)


@pytest.mark.parametrize("order", [(("Y", "!A"), ("Z", "!A")), (("Z", "!A"), ("Y", "!A"))])
def test_pin_capacitance_is_the_largest_of_its_arcs(order):
    cell = two_output_cell(order)
    results = {("leakage", "rg_two", (0,)): 1e-11, ("leakage", "rg_two", (1,)): 2e-11}
    for i in range(len(characterise.SLEWS)):
        for j in range(len(characterise.LOADS_X1)):
            results[("arc", "rg_two", "Y", "A", i, j)] = fake_point(3.6e-15, 2.4e-15)
            results[("arc", "rg_two", "Z", "A", i, j)] = fake_point(2.4e-15, 3.6e-15)
    figures = characterise.tables(cell, results, 1.2)
    assert figures["capacitance"]["A"]["rise"] == pytest.approx(3e-3)
    assert figures["capacitance"]["A"]["fall"] == pytest.approx(3e-3)


def test_internal_energy_loses_the_leakage_of_the_end_state():
    cell = characterise.Cell("rg_two", "logic", ("A", "Y", "VDD", "VDDV", "VSS"), 1.0,
                             {"Y": logic.Function("!A")})
    results = {("leakage", "rg_two", (0,)): 1e-6, ("leakage", "rg_two", (1,)): 2e-6}
    for i in range(len(characterise.SLEWS)):
        for j in range(len(characterise.LOADS_X1)):
            results[("arc", "rg_two", "Y", "A", i, j)] = fake_point(1e-15, 1e-15)
    arc = characterise.tables(cell, results, 1.2)["arcs"][0]
    # rise ends with A low (1 uW for 1 ns), fall with A high (2 uW for 1 ns)
    assert arc["rise_energy"][0][0] == pytest.approx((1e-15 - 1e-15) * 1e12)
    assert arc["fall_energy"][0][0] == pytest.approx((1e-15 - 2e-15) * 1e12)


# CELL DESCRIPTION

def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO x\n  SIZE 1.44 BY 3.78 ;\nEND x\n")
    assert characterise.lef_area(path) == pytest.approx(5.4432)
    path.write_text("MACRO x\n  SIZE 1.44 BY x3.78 ;\nEND x\n")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.lef_area(path)
    path.write_text("MACRO x\nEND x\n")
    with pytest.raises(CharacteriseError, match="found 0"):
        characterise.lef_area(path)
    with pytest.raises(CharacteriseError, match="no LEF"):
        characterise.lef_area(tmp_path / "none.lef")


def test_drive_from_the_output_pmos():
    inverter = netlist.read_subckt(f"{CASES}/fingers/rg_inv_4x.spice")
    assert characterise.drive_of(inverter, ("Y",)) == 4
    single = netlist.read_subckt(f"{CASES}/recipes/good/rg_inv_1.spice")
    assert characterise.drive_of(single, ("Y",)) == 1


def test_describe_needs_a_function(tmp_path):
    (tmp_path / "rg_inv_1.toml").write_text('kind = "logic"\n')
    (tmp_path / "rg_inv_1.spice").write_text(
        open(f"{CASES}/recipes/good/rg_inv_1.spice").read())
    (tmp_path / "rg_inv_1.lef").write_text("  SIZE 1.44 BY 3.78 ;\n")
    with pytest.raises(CharacteriseError, match="needs a \\[function\\]"):
        characterise.describe("rg_inv_1", tmp_path, tmp_path, tmp_path)
    (tmp_path / "rg_inv_1.toml").write_text('kind = "logic"\n[function]\nY = "!B"\n')
    with pytest.raises(CharacteriseError, match="B, which are no inputs"):
        characterise.describe("rg_inv_1", tmp_path, tmp_path, tmp_path)
    (tmp_path / "rg_inv_1.toml").write_text('kind = "logic"\n[function]\nY = "!A"\n')
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.describe("rg_inv_1", tmp_path, tmp_path, tmp_path / "extracted")
    (tmp_path / "rg_inv_1.toml").write_text('kind = "logic"\n[function]\nQ = "!A"\n')
    with pytest.raises(CharacteriseError, match="Q, which is no port"):
        characterise.describe("rg_inv_1", tmp_path, tmp_path, tmp_path)


def test_library_recipes_name_their_functions(repo_root):
    for name in build.cell_names():
        cell = characterise.describe(name, extracted_dir="build/extracted") \
            if (repo_root / "build/extracted" / f"{name}.spice").exists() else None
        if cell is None:
            pytest.fail(f"no extracted netlist of {name}; run make first")
        if cell.kind == "logic":
            assert cell.outputs and cell.inputs or cell.name == "rg_tie_1"


def test_floorplan_cells_stay_out_of_the_liberty():
    cells = [characterise.Cell("rg_xedff_1", "floorplan", ("CLK", "D", "Q"), 1.0, {}),
             characterise.Cell("rg_tap_1", "tap", (), 1.0, {}),
             characterise.Cell("rg_inv_1", "logic", ("A", "Y"), 1.0, {})]
    kept, left_out = characterise.characterised(cells)
    assert [cell.name for cell in kept] == ["rg_tap_1", "rg_inv_1"]
    assert left_out == ["rg_xedff_1"]
