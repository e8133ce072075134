import pytest

from raft_guard import waveform as wave
from raft_guard.waveform import WaveformError

RAMP_TIMES = [0.0, 1.0, 2.0, 3.0]
RAMP_UP = [0.0, 0.0, 1.0, 1.0]
RAMP_DOWN = [1.0, 1.0, 0.0, 0.0]


# CROSSINGS

def test_crossing_interpolates():
    assert wave.crossing(RAMP_TIMES, RAMP_UP, 0.25, rising=True) == pytest.approx(1.25)
    assert wave.crossing(RAMP_TIMES, RAMP_DOWN, 0.25, rising=False) == pytest.approx(1.75)


def test_crossing_just_short_of_the_level_fails():
    peak = [0.0, 0.4999, 0.0]
    with pytest.raises(WaveformError, match="no rising crossing"):
        wave.crossing([0.0, 1.0, 2.0], peak, 0.5, rising=True)
    assert wave.crossing([0.0, 1.0, 2.0], [0.0, 0.5001, 0.0], 0.5, rising=True) < 1.0


def test_crossing_keeps_its_sense():
    with pytest.raises(WaveformError, match="no falling crossing"):
        wave.crossing(RAMP_TIMES, RAMP_UP, 0.5, rising=False)


def test_crossing_respects_the_window():
    pulse_times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    pulse = [0.0, 1.0, 1.0, 0.0, 1.0, 1.0]
    assert wave.crossing(pulse_times, pulse, 0.5, True) == pytest.approx(0.5)
    assert wave.crossing(pulse_times, pulse, 0.5, True, start=2.0) == pytest.approx(3.5)
    with pytest.raises(WaveformError):
        wave.crossing(pulse_times, pulse, 0.5, True, start=0.6, stop=3.4)


def test_crossing_needs_matching_lists():
    with pytest.raises(WaveformError):
        wave.crossing([0.0, 1.0], [0.0], 0.5, True)


# DELAY AND TRANSITION

def test_delay_in_both_senses():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    source = [0.0, 0.0, 1.0, 1.0, 1.0]
    inverted = [1.0, 1.0, 1.0, 0.0, 0.0]
    assert wave.delay(times, source, inverted, 1.0, True, False, 0.0, 4.0) == pytest.approx(1.0)
    follower = [0.0, 0.0, 0.0, 1.0, 1.0]
    assert wave.delay(times, source, follower, 1.0, True, True, 0.0, 4.0) == pytest.approx(1.0)
    with pytest.raises(WaveformError):
        wave.delay(times, source, inverted, 1.0, True, True, 0.0, 4.0)


def test_delay_is_measured_after_the_source_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    source = [0.0, 0.0, 0.0, 1.0, 1.0, 1.0]
    early = [0.0, 1.0, 1.0, 1.0, 0.0, 1.0]
    assert wave.delay(times, source, early, 1.0, True, True, 0.0, 5.0) == pytest.approx(2.0)


def test_transition_uses_the_thresholds():
    assert wave.transition(RAMP_TIMES, RAMP_UP, 1.0, True, 0.0, 3.0) == pytest.approx(0.6)
    assert wave.transition(RAMP_TIMES, RAMP_DOWN, 1.0, False, 0.0, 3.0) == pytest.approx(0.6)
    assert wave.transition(RAMP_TIMES, RAMP_UP, 1.0, True, 0.0, 3.0, 0.1, 0.9) == \
        pytest.approx(0.8)
    with pytest.raises(WaveformError, match="not ordered"):
        wave.transition(RAMP_TIMES, RAMP_UP, 1.0, True, 0.0, 3.0, 0.8, 0.2)


def test_settled_just_past_the_tolerance():
    assert wave.settled(RAMP_TIMES, [0.0, 0.0, 0.9801, 0.9801], 1.0, 0.02, 3.0)
    assert not wave.settled(RAMP_TIMES, [0.0, 0.0, 0.979, 0.979], 1.0, 0.02, 3.0)
    with pytest.raises(WaveformError, match="outside"):
        wave.settled(RAMP_TIMES, RAMP_UP, 1.0, 0.02, 3.1)


# INTEGRAL

def test_integral_of_a_ramp():
    assert wave.integral(RAMP_TIMES, RAMP_UP, 0.0, 3.0) == pytest.approx(1.5)
    assert wave.integral(RAMP_TIMES, RAMP_UP, 1.5, 2.5) == pytest.approx(0.375 + 0.5)


def test_integral_window_must_lie_inside():
    with pytest.raises(WaveformError, match="outside"):
        wave.integral(RAMP_TIMES, RAMP_UP, 0.0, 3.5)
    with pytest.raises(WaveformError, match="empty"):
        wave.integral(RAMP_TIMES, RAMP_UP, 2.0, 2.0)


# BISECTION

def test_bisect_in_both_orders():
    assert wave.bisect(lambda x: x <= 0.3, 0.0, 1.0, 6) == pytest.approx(0.296875)
    assert wave.bisect(lambda x: x >= 0.3, 1.0, 0.0, 6) == pytest.approx(0.3125)


def test_bisect_result_always_passes():
    limit = 0.4
    result = wave.bisect(lambda x: x <= limit, 0.0, 1.0, 6)
    assert result <= limit and limit - result < 1 / 2 ** 6


def test_bisect_uses_a_fixed_count():
    calls = []
    wave.bisect(lambda x: calls.append(x) or x < 0.5, 0.0, 1.0, 6)
    assert len(calls) == 2 + 6


def test_bisect_refuses_bad_starts():
    with pytest.raises(WaveformError, match="does not pass"):
        wave.bisect(lambda x: x < 0.5, 0.7, 1.0, 6)
    with pytest.raises(WaveformError, match="does not fail"):
        wave.bisect(lambda x: x < 0.5, 0.0, 0.4, 6)
    with pytest.raises(WaveformError, match="at least one step"):
        wave.bisect(lambda x: x < 0.5, 0.0, 1.0, 0)


# NGSPICE OUTPUT

def test_read_wrdata(tmp_path):
    path = tmp_path / "arc.txt"
    path.write_text(" 0.0 0.0 0.0 1.2\n 1e-12 0.1 1e-12 1.1\n")
    times, columns = wave.read_wrdata(path, ["in", "out"])
    assert times == [0.0, 1e-12]
    assert columns == {"in": [0.0, 0.1], "out": [1.2, 1.1]}


@pytest.mark.parametrize("text, message", [
    (" 0.0 0.0 0.0\n 1.0 0.1 1.0 1.1\n", "expected 4 numbers"),
    (" 0.0 0.0 0.0 1.2\n 1.0 x 1.0 1.1\n", "cannot read"),
    (" 0.0 0.0 0.0 1.2\n 0.0 0.1 0.0 1.1\n", "does not increase"),
    (" 0.0 0.0 0.0 nan\n 1.0 0.1 1.0 1.1\n", "not finite"),
    (" 0.0 0.0 0.0 1.2\n", "fewer than two"),
    ("", "fewer than two"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "arc.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        wave.read_wrdata(path, ["in", "out"])


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(WaveformError, match="no waveform file"):
        wave.read_wrdata(tmp_path / "arc.txt", ["in"])
