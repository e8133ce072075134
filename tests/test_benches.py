import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
VDD = 1.2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def stand_in(bench, tau_open, tau_close, settle_rise, settle_fall):
    """The bench's own parameters and control block around ideal waveforms.

    CW is CLK inverted and delayed by the taus given, and the clean flop is a subcircuit
    whose NM and M fall through 10 % of VDD the settle times given after its late CLK."""
    text = (BENCHES / bench).read_text()
    params = [line for line in text.splitlines() if line.startswith(".param")]
    clock = next(line for line in text.splitlines() if line.startswith("VCLK "))
    tail = text[text.index(".tran"):]
    edge = 20e-12
    return "\n".join([
        f"{bench} with ideal waveforms",
        f".param vdd={VDD}",
        *params,
        clock,
        f"VCW CW 0 PULSE({VDD} 0 {{half+{tau_close}-{edge / 2}}} {edge} {edge} "
        f"{{half+{tau_open}-{tau_close}-{edge}}} {{2*half}})",
        ".subckt stand_in",
        f"VNM nm 0 PWL(0 {VDD} {{4*half+skew+{settle_rise}}} {VDD} "
        f"{{4*half+skew+{settle_rise}+{edge}}} 0)",
        f"VM m 0 PWL(0 {VDD} {{6*half+skew+{settle_fall}}} {VDD} "
        f"{{6*half+skew+{settle_fall}+{edge}}} 0)",
        ".ends stand_in",
        "XCLEAN stand_in",
        "VERR ERR_CLEAN 0 0",
        f"VQ Q_CLEAN 0 PWL(0 0 {{5*half+500p}} 0 {{5*half+520p}} {VDD} {{7*half+300p}} {VDD} "
        "{7*half+320p} 0)",
        tail])


def printed(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    output = result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.M):
        values.setdefault(name, []).append(float(value))
    return values, output


@pytest.mark.parametrize("bench", ["cwdly.sp", "cwdly_light.sp"])
@pytest.mark.parametrize("rise, fall", [(300e-12, 420e-12), (420e-12, 300e-12)])
def test_margin_counts_the_slower_settle_time(tmp_path, bench, rise, fall):
    values, output = printed(stand_in(bench, 600e-12, 650e-12, rise, fall), tmp_path)
    assert values["tau_open_ps"][0] == pytest.approx(600, abs=1)
    assert values["tau_close_ps"][0] == pytest.approx(650, abs=1)
    # the stand-in crosses 10 % of VDD 18 ps into its 20 ps edge
    assert values["settle_rise_ps"][0] == pytest.approx(rise * 1e12 + 18, abs=1)
    assert values["settle_fall_ps"][0] == pytest.approx(fall * 1e12 + 18, abs=1)
    assert values["tau_margin_ps"] == [pytest.approx(600 - 438, abs=1)]


@pytest.mark.parametrize("settle, expected", [(531e-12, 51), (533e-12, 49)])
def test_margin_resolves_the_row_limit(tmp_path, settle, expected):
    values, _ = printed(stand_in("cwdly.sp", 600e-12, 650e-12, 300e-12, settle), tmp_path)
    assert values["tau_margin_ps"][0] == pytest.approx(expected, abs=0.5)


def test_flop_that_never_settles_prints_no_margin(tmp_path):
    # NM falls after the end of the run, so its measure fails and so does the figure
    values, output = printed(stand_in("cwdly.sp", 600e-12, 650e-12, 3e-9, 300e-12), tmp_path)
    assert "tau_margin_ps" not in values
    assert re.search(r"error|failed", output, re.I)


def test_window_that_never_closes_prints_no_tau(tmp_path):
    deck = stand_in("cwdly.sp", 600e-12, 650e-12, 300e-12, 400e-12)
    deck = re.sub(r"^VCW .*$", f"VCW CW 0 {VDD}", deck, flags=re.M)
    values, output = printed(deck, tmp_path)
    assert "tau_margin_ps" not in values
    assert re.search(r"error|failed", output, re.I)


# POWER BENCH

XEDFF_NODES = ["nd", "ndb", "ndd", "nm", "m", "s", "sb", "dyn", "dynb", "y"]
DFRBP_NODES = ["db", "net1", "net2", "net4", "net5", "net6"]


def power_stand_in(tau_open, tau_close, window=True, pin_leak=False):
    """power.sp around stand-in cells that are capacitors and ideal switches.

    Every rg_xedff_1 CW pin is 3 fF, with 1.2 GOhm to VSS if pin_leak is set, sg13g2_dfrbp_1
    leaks 1 nW and the CLK pin of the window generator is 5 fF. Its CW is switched between VDDV and VSS through 1 kOhm, low from
    tau_close after each rising CLK edge to tau_open after the falling one, or held high without
    a window."""
    text = (BENCHES / "power.sp").read_text()
    edge = 20e-12
    control = (f"VLOW low VSS PULSE(0 1 {{half+{tau_close}-{edge / 2}}} {edge} {edge} "
               f"{{half-{tau_close}+{tau_open}-{edge}}} {{2*half}})" if window else "VLOW low VSS 0")
    return "\n".join([
        "power with stand-in cells",
        f".param vdd={VDD}",
        ".subckt rg_xedff_1 CLK D CW ER Q ERR VDD VDDV VSS",
        "CCLK CLK VSS 2f",
        "CD D VSS 2f",
        "CCW CW VSS 3f",
        "RCW CW VSS 1.2g" if pin_leak else "",
        "RQ D Q 1k",
        "RERR ERR VSS 1k",
        *(f"R{node} {node} VSS 1meg" for node in XEDFF_NODES),
        ".ends rg_xedff_1",
        ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS",
        "CCLK CLK VSS 3f",
        "CD D VSS 1f",
        "RQ D Q 1k",
        "RQN Q_N VSS 1k",
        "RLEAK VDD VSS 1.44g",
        *(f"R{node} {node} VSS 1meg" for node in DFRBP_NODES),
        ".ends sg13g2_dfrbp_1",
        ".subckt rg_cwdly_1 CLK CW VDD VDDV VSS",
        "CCLK CLK VSS 5f",
        control,
        "EHIGH high VSS low VSS -1",
        "SUP VDDV CW high VSS pull_up",
        "SDOWN CW VSS low VSS pull_down",
        "RD1 d1 VSS 1meg",
        "RD2 d2 VSS 1meg",
        ".ends rg_cwdly_1",
        ".model pull_up sw vt=-0.5 ron=1k roff=1e12",
        ".model pull_down sw vt=0.5 ron=1k roff=1e12",
        text.split("\n", 1)[1]])


@pytest.mark.parametrize("tau_open, tau_close", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_power_window_share_and_cw_pin(tmp_path, tau_open, tau_close):
    values, output = printed(power_stand_in(tau_open, tau_close), tmp_path)
    energy = VDD ** 2 * 1e15

    # eight 3 fF CW pins and 20 fF of wire from the supply, and the 5 fF CLK pin
    assert values["supply_cwdly_fj"][0] == pytest.approx(44e-15 * energy, rel=0.01)
    assert values["clk_cwdly_fj"][0] == pytest.approx(5e-15 * energy, rel=0.01)
    assert values["cwdly_share_fj"][0] == pytest.approx(49e-15 * energy / 8, rel=0.01)
    assert values["total_with_cwdly_xedff_fj"][0] == pytest.approx(
        values["total_xedff_fj"][0] + values["cwdly_share_fj"][0], rel=1e-4)
    assert values["cw_xedff_fj"][0] == pytest.approx(3e-15 * energy, rel=0.01)

    # the switch and its 44 ps RC move each CW edge by about 30 ps
    assert values["tau_open_ps"][0] == pytest.approx(tau_open * 1e12 + 30, abs=20)
    assert values["tau_close_ps"][0] == pytest.approx(tau_close * 1e12 + 30, abs=20)


@pytest.mark.parametrize("tau_close, held", [(1.30e-9, True), (1.36e-9, False)])
def test_power_state_needs_cw_low_at_each_d_edge(tmp_path, tau_close, held):
    # D edges start 1.433 ns after CLK rises, where CW has fallen to 0.05 and 0.18 of VDD
    values, output = printed(power_stand_in(500e-12, tau_close), tmp_path)
    window_states = values["state"][-2:]
    assert all(state > 0.9 for state in window_states) == held


def test_power_window_that_never_opens_prints_no_cw_figure(tmp_path):
    values, output = printed(power_stand_in(500e-12, 500e-12, window=False), tmp_path)
    assert "cw_xedff_fj" not in values
    assert "tau_open_ps" not in values
    assert re.search(r"error|failed", output, re.I)


def test_power_window_leakage_leaves_out_the_cw_pins(tmp_path):
    values, output = printed(power_stand_in(500e-12, 500e-12, pin_leak=True), tmp_path)

    # 1 nA into each CW pin at 1.2 V belongs to the flop, not to the generator
    assert values["leak_clk_low_q0_xedff_nw"][0] == pytest.approx(1.2, rel=0.01)
    assert values["leak_clk_low_q0_ratio"][0] == pytest.approx(1.2, rel=0.01)
    assert values["leak_clk_low_cwdly_share_nw"][0] == pytest.approx(0, abs=0.01)
