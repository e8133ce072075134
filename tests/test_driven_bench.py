import math
import re
import shutil

import pytest

from test_benches import BENCHES, VDD, printed

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")

AIM = 0.997 * 600e-12
FLAG_END = 200e-12


def stand_in(boundary, flag_start, tau_open=600e-12, tau_close=650e-12, rise=3300, fall=5000):
    """xedff_driven.sp around ideal stand-ins for its four cells.

    The driver charges D through rise or fall ohms, the window generator is a pulse timed
    against CLK, and the flop samples D at times given from the second rising CLK edge:
    Q takes D if D has crossed at the boundary, and ERR rises for a D edge inside the flag
    span once ER is low."""
    edge = 20e-12
    half = VDD / 2

    def sample(node, time):
        # a 0.1 ps gate edge puts a timepoint right at the sample time
        time += 3e-9
        return [f"S{node} sense {node} gate_{node} VSS hold",
                f"V{node} gate_{node} VSS PWL(0 1 {time - 0.05e-12} 1 {time + 0.05e-12} 0)",
                f"C{node} {node} VSS 1f"]

    return "\n".join([
        "xedff_driven.sp with stand-in cells",
        f".param vdd={VDD}",
        ".subckt rg_buf_4 A X VDD VDDV VSS",
        "EFOLLOW X VSS A VSS 1",
        ".ends rg_buf_4",
        ".subckt rg_cwdly_1 CLK CW VDD VDDV VSS",
        f"VCW CW VSS PULSE({VDD} 0 {1e-9 + tau_close - edge / 2} {edge} {edge} "
        f"{1e-9 + tau_open - tau_close - edge} 2n)",
        ".ends rg_cwdly_1",
        ".subckt rg_buf_1 A X VDD VDDV VSS",
        f"BDRIVE VSS X I = (v(A) - v(X)) / (v(A) > v(X) ? {rise} : {fall})",
        ".ends rg_buf_1",
        ".subckt rg_xedff_1 CLK D CW ER Q ERR VDD VDDV VSS",
        "ESENSE sense VSS D VSS 1",
        *sample("taken", boundary),
        *sample("early", flag_start),
        *sample("late", FLAG_END),
        f"BQ Q VSS V = v(taken) > {half} ? {VDD} : 0",
        f"BERR ERR VSS V = (v(early) > {half}) != (v(late) > {half}) && v(ER) < {half} "
        f"? {VDD} : 0",
        "RDYN dyn VDD 1k",
        ".ends rg_xedff_1",
        ".model hold sw vt=0.5 ron=1 roff=1e15",
        (BENCHES / "xedff_driven.sp").read_text().split("\n", 1)[1]])


# DRIVER CALIBRATION

@pytest.mark.parametrize("rise, fall", [(3300, 5000), (5000, 3300), (2000, 7500), (7500, 2000)])
def test_driver_loads_give_the_aimed_slew(tmp_path, rise, fall):
    # 2 kOhm and 7.5 kOhm need loads just past the 60 to 210 fF calibration span
    values, _ = printed(stand_in(-400e-12, -400e-12, rise=rise, fall=fall), tmp_path)
    assert values["d_load_rise_ff"] == [pytest.approx(AIM / (rise * math.log(4)) * 1e15, rel=0.01)]
    assert values["d_load_fall_ff"] == [pytest.approx(AIM / (fall * math.log(4)) * 1e15, rel=0.01)]
    assert len(values["d_slew_ps"]) == 40
    assert values["d_slew_ps"] == [pytest.approx(598.2, rel=0.01)] * 40


# SETUP SEARCH

@pytest.mark.parametrize("boundary", [-400e-12, -250e-12])
def test_search_finds_the_boundary(tmp_path, boundary):
    values, _ = printed(stand_in(boundary, boundary), tmp_path)
    assert values["search_found"] == [1]
    assert values["boundary_at_ps"][0] == pytest.approx(boundary * 1e12, abs=0.5)


@pytest.mark.parametrize("gap, lost", [(1e-12, True), (0, False), (-50e-12, False)])
def test_lost_edge_without_flag_fails_the_sweep(tmp_path, gap, lost):
    # the span left ends less than 0.25 ps past the boundary, so the final edges at 0 to
    # 0.7 ps past it fall inside a 1 ps gap
    values, _ = printed(stand_in(-400e-12, -400e-12 + gap), tmp_path)
    assert len(values["setup_sweep"]) == 36
    assert (min(values["setup_sweep"]) < 0.9) == lost


@pytest.mark.parametrize("boundary, found", [
    (-890e-12, 1), (-910e-12, 0), (-10e-12, 1), (10e-12, 0)])
def test_search_span_limits(tmp_path, boundary, found):
    values, _ = printed(stand_in(boundary, boundary), tmp_path)
    assert values["search_found"] == [found]


# PRE-EDGE CASES

@pytest.mark.parametrize("tau_open, boundary", [
    (500e-12, -400e-12),
    (700e-12, -400e-12),
    (500e-12, -1e-12)])
def test_pre_edge_error_counts_edges_between_window_and_clock(tmp_path, tau_open, boundary):
    values, _ = printed(stand_in(boundary, boundary, tau_open=tau_open), tmp_path)
    opening = values["window_open_at_ps"][0]
    assert opening == pytest.approx(tau_open * 1e12 - 1000, abs=1)

    # the 10 and 20 % rising cases and every searched edge in the pre-edge part
    inside = [at for at in values["setup_sweep_at_ps"] if opening < at < 0]
    assert len(values["pre_rise_err"]) == 2 + len(inside)


# MISSING INPUTS

@pytest.mark.parametrize("window", [
    f"VCW CW VSS {VDD}", f"VCW CW VSS PWL(0 {VDD} 1.64n {VDD} 1.66n 0)"])
def test_window_that_never_rises_prints_no_figure(tmp_path, window):
    deck = re.sub(r"^VCW .*$", window, stand_in(-400e-12, -400e-12), flags=re.M)
    values, output = printed(deck, tmp_path)
    for name in ["pre_rise_err", "setup_sweep", "search_found"]:
        assert name not in values
    assert re.search(r"error|failed", output, re.I)


def test_driver_that_never_pulls_low_prints_no_falling_figure(tmp_path):
    values, output = printed(stand_in(-400e-12, -400e-12, fall=1e9), tmp_path)
    assert "d_load_fall_ff" not in values
    assert "pre_fall_err" not in values
    assert re.search(r"error|failed", output, re.I)
