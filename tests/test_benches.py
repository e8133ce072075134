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
