import tomllib

import pytest

from raft_guard import liberty, spice, window
from raft_guard import waveform as wave
from raft_guard.window import Point, Window, WindowError

CASES = window.Path(__file__).parent / "cases" / "window"
TYP = spice.Corner("typ", "tt", 1.2, 25)


def point(arrival, err, captured=1.0, overlap=0.2):
    return Point(arrival, err, captured, overlap, 0.5)


# LOAD

def test_cw_capacitance_from_the_liberty():
    assert window.cw_capacitance(CASES / "good.lib") == pytest.approx(0.0025)
    assert window.rated_extra_load(0.0025) == pytest.approx(7 * 0.0025 + 0.020)


@pytest.mark.parametrize("name, message", [("missing.lib", "no Liberty"),
                                           ("no_cell.lib", "no cell rg_xedff_1"),
                                           ("no_pin.lib", "no pin CW"),
                                           ("garbled.lib", "cannot read"),
                                           ("zero.lib", "not positive")])
def test_cw_capacitance_refuses_bad_input(name, message):
    with pytest.raises(WindowError, match=message):
        window.cw_capacitance(CASES / name)


# DECKS

def test_deck_places_the_d_edge_and_the_generator():
    lines = window.deck(TYP, ["a.spice", "b.spice"], "fall", 0.3, 1.0, 0.04,
                        Window(0.4, 0.5))
    text = "\n".join(lines)
    assert "xgen clk cw vdd vddv 0 rg_cwdly_1" in text
    assert "vd d 0 pwl(0 1.2 2.79n 1.2 2.81n 0)" in text
    assert "ccw cw 0 0.04p" in text
    assert "tran 0.002n 3.52n" in text
    still = "\n".join(window.deck(TYP, ["a.spice"], "rise", None, 1.0, 0.04, Window(0.4, 0.5)))
    assert "vd d 0 pwl(0 0)" in still


def test_ramp_alternates_levels():
    line = window._ramp("vclk", "clk", 0, (1.0, 2.0), 1.0, 0.1)
    assert line == "vclk clk 0 pwl(0 0 0.95n 0 1.05n 1 1.95n 1 2.05n 0)"


# MEASUREMENTS

def test_window_from_clock_and_cw_crossings():
    ns = 1e-9
    times = [0.0, 1.5 * ns, 1.6 * ns, 2.0 * ns, 2.1 * ns, 2.5 * ns, 2.6 * ns, 3.0 * ns,
             3.1 * ns, 3.5 * ns]
    clk = [1, 1, 0, 0, 0, 0, 1, 1, 1, 1]
    cw = [0, 0, 0, 0, 1, 1, 1, 1, 0, 0]
    found = window.measure_window(times, {"clk": clk, "cw": cw}, 1.0)
    assert found.tau_open == pytest.approx(0.5)
    assert found.tau_close == pytest.approx(0.5)
    assert found.opens == pytest.approx(-0.5)


def test_overlap_counts_only_where_all_three_are_high():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert window.overlap(times, [1] * 5, [1] * 5, [1] * 5, 0.5) == pytest.approx(4.0)
    assert window.overlap(times, [1] * 5, [1] * 5, [0] * 5, 0.5) == 0.0
    rising = [0, 0, 1, 1, 1]
    falling = [1, 1, 1, 0, 0]
    assert window.overlap(times, rising, falling, [1] * 5, 0.5) == pytest.approx(1.0)
    assert window.overlap(times, falling, rising, [1] * 5, 0.5) == pytest.approx(1.0)


def test_overlap_needs_equal_lengths():
    with pytest.raises(wave.WaveformError):
        window.overlap([0.0, 1.0], [1, 1], [1], [1, 1], 0.5)


def test_point_reads_err_at_the_end_and_the_branch_of_its_sense():
    ns = 1e-9
    times = [0.0, 2.0 * ns, 2.6 * ns, 2.8 * ns, 3.0 * ns, 4.0 * ns]
    columns = {"err": [0, 0, 0, 0.2, 1.0, 1.0], "q": [0, 0, 0, 0, 0, 0.25], "cw": [1] * 6,
               "d": [0, 0, 1, 1, 1, 1], "xdut.nm": [1, 1, 1, 1, 0, 0],
               "xdut.nd": [1, 1, 0, 0, 0, 0], "xdut.m": [0] * 6,
               "xdut.dyn": [1, 1, 1, 0.3, 0.1, 0.1]}
    found = window.measure_point(times, columns, 1.0, "rise", 0.0, 3.5)
    assert found.detected
    assert found.err == pytest.approx(1.0)
    assert found.overlap == pytest.approx(0.6, abs=1e-9)
    assert found.dyn_low == pytest.approx(0.1)
    fall = window.measure_point(times, columns, 1.0, "fall", 0.0, 3.5)
    assert fall.overlap == 0.0
    assert fall.captured == pytest.approx(0.875)


def test_point_after_the_waveform_fails():
    ns = 1e-9
    columns = {name: [0, 0] for name in window.COLUMNS}
    columns["err"] = [0, 0]
    with pytest.raises(wave.WaveformError):
        window.measure_point([0.0, 1.0 * ns], columns, 1.0, "rise", 0.0, 0.9)


# SWEEP

def test_grid_spans_the_window_with_its_margins():
    arrivals = window.grid(Window(0.5, 0.6), step=0.1)
    assert arrivals[0] == pytest.approx(-0.5 - window.EARLY)
    assert arrivals[-1] == pytest.approx(0.6 + window.LATE)


def test_grid_refuses_a_bad_step_or_window():
    with pytest.raises(WindowError, match="positive"):
        window.grid(Window(0.5, 0.6), step=0.0)
    with pytest.raises(WindowError, match="opens"):
        window.grid(Window(0.5, -0.6))


def test_detection_threshold_is_inclusive():
    assert point(0.0, window.DETECTED).detected
    assert not point(0.0, window.DETECTED - 1e-4).detected


def test_stretches_and_boundaries_ignore_input_order():
    points = [point(0.3, 0.0), point(0.1, 1.0), point(0.0, 0.0), point(0.2, 1.0),
              point(0.4, 1.0)]
    assert window.stretches(points, window.detected) == [(0.1, 0.2), (0.4, 0.4)]
    assert window.stretches(points[::-1], window.detected) == [(0.1, 0.2), (0.4, 0.4)]
    pairs = [(a.arrival, b.arrival) for a, b in window.boundaries(points, window.detected)]
    assert pairs == [(0.0, 0.1), (0.2, 0.3), (0.3, 0.4)]


def test_boundaries_need_two_points():
    with pytest.raises(WindowError):
        window.boundaries([point(0.0, 1.0)], window.detected)


def test_lost_needs_a_wrong_value_and_no_flag():
    assert window.lost(point(-0.1, 0.0, captured=window.CAPTURED - 1e-4))
    assert not window.lost(point(-0.1, 0.0, captured=window.CAPTURED))
    assert not window.lost(point(-0.1, 1.0, captured=0.0))


def test_an_edge_after_the_clock_must_leave_q():
    assert window.lost(point(0.0, 0.0, captured=window.CAPTURED))
    assert not window.lost(point(0.0, 0.0, captured=window.CAPTURED - 1e-4))
    assert not window.lost(point(0.2, 1.0, captured=1.0))
    points = [point(-0.47, 0.0, 1.0), point(-0.46, 0.0, 0.0), point(-0.45, 0.0, 0.3),
              point(-0.44, 1.0, 0.0)]
    assert window.stretches(points, window.lost) == [(-0.46, -0.45)]


def test_narrowest_caught_in_both_orders():
    narrow = Point(0.1, 1.0, 1.0, 0.15, 0.2)
    wide = Point(0.2, 1.0, 1.0, 0.30, 0.2)
    missed = Point(0.3, 0.0, 1.0, 0.05, 0.9)
    for points in ([narrow, wide, missed], [missed, wide, narrow]):
        assert window.narrowest_caught(points) is narrow


def test_nothing_caught_fails():
    with pytest.raises(WindowError, match="no arrival"):
        window.narrowest_caught([point(0.0, 0.0)])


def test_missed_inside_holds_the_window_edges():
    frame = Window(0.5, 0.6)
    points = [point(-0.51, 0.0), point(-0.5, 0.0), point(0.0, 1.0), point(0.6, 0.0),
              point(0.61, 0.0)]
    assert window.missed_inside(points, frame) == [(-0.5, -0.5), (0.6, 0.6)]


def test_summary_names_every_stretch():
    frame = Window(0.5, 0.6)
    points = [point(-0.6, 0.0), point(-0.55, 0.0, captured=0.0), point(-0.5, 1.0),
              point(0.5, 1.0), point(0.55, 0.0, captured=0.0), point(0.6, 0.0, captured=0.0)]
    text = window.summary(TYP, frame, {"rise": points, "fall": points})
    assert "flagged -500 to 500 ps" in text
    assert "missed inside the window 550 to 600 ps" in text
    assert "Q wrong with no flag -550 ps" in text


# LISTED MISSES
# These simulate the extracted cells that make views builds, with the rated CW load.

def _cases(kind):
    with (CASES / "misses.toml").open("rb") as handle:
        return tomllib.load(handle)[kind]


def _case_id(case):
    slew = f"-slew{case['slew_ns']}" if "slew_ns" in case else ""
    return f"{case['corner']}-{case['sense']}-{case['arrival_ns']}{slew}"


_PLACED = {}


@pytest.fixture
def flagged_at(repo_root, tmp_path):
    netlists = [repo_root / "build" / "extracted" / f"{name}.spice"
                for name in (window.FLOP, window.GENERATOR)]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise WindowError(f"no extracted netlist {missing[0]}; run make views first")

    def simulate(case):
        corner = spice.corner_named(case["corner"], repo_root / spice.LIMITS)
        library = repo_root / "lib" / liberty.file_name(corner)
        load = window.rated_extra_load(window.cw_capacitance(library))
        if corner.name not in _PLACED:
            _PLACED[corner.name] = window.placed_window(corner, netlists, load, tmp_path)
        d_ramp = window.D_RAMP
        if "slew_ns" in case:
            d_ramp = case["slew_ns"] / (window.UPPER - window.LOWER)
        return window.point_at(corner, netlists, load, case["sense"], case["arrival_ns"],
                               tmp_path, _PLACED[corner.name], d_ramp)
    return simulate


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="listed miss of the detection window study (the note Results)")
@pytest.mark.parametrize("case", _cases("miss"), ids=_case_id)
def test_listed_miss_is_flagged(case, flagged_at):
    found = flagged_at(case)
    assert found.detected, f"{case['found']}: ERR {found.err:.3g} of VDD"


@pytest.mark.parametrize("case", _cases("flagged"), ids=_case_id)
def test_neighbour_is_flagged(case, flagged_at):
    assert flagged_at(case).detected
