import math
from pathlib import Path


class WaveformError(ValueError):
    pass


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, keyed by the given names.

    wrdata writes a time column before every vector, so a row holds twice as many
    numbers as there are names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise WaveformError(f"{path}:{number}: expected {2 * len(names)} numbers, "
                                f"found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if any(not math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        if times and values[0] <= times[-1]:
            raise WaveformError(f"{path}:{number}: time does not increase")
        times.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(times) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    return times, columns


# CROSSINGS

def crossing(times, values, level, rising, start=None, stop=None):
    """Time of the first crossing of level in one sense within [start, stop].

    Linear between samples. A sample exactly on the level counts as reached."""
    if len(times) != len(values) or len(times) < 2:
        raise WaveformError("times and values must be equal lists of two points or more")
    low = -math.inf if start is None else start
    high = math.inf if stop is None else stop
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < low or t0 > high:
            continue
        v0, v1 = values[index - 1], values[index]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if low <= t <= high:
                return t
    sense = "rising" if rising else "falling"
    raise WaveformError(f"no {sense} crossing of {level:.4g} between {low:.4g} and {high:.4g}")


def delay(times, source, target, swing, source_rising, target_rising, start, stop,
          threshold=0.5):
    """Source crossing to target crossing, both at threshold of the swing."""
    level = threshold * swing
    begin = crossing(times, source, level, source_rising, start, stop)
    end = crossing(times, target, level, target_rising, begin, stop)
    return end - begin


def transition(times, values, swing, rising, start, stop, lower=0.2, upper=0.8):
    """Time between the lower and upper thresholds, in the sense of the edge."""
    if not 0 < lower < upper < 1:
        raise WaveformError(f"thresholds {lower} and {upper} are not ordered inside (0, 1)")
    first, second = (lower, upper) if rising else (upper, lower)
    begin = crossing(times, values, first * swing, rising, start, stop)
    end = crossing(times, values, second * swing, rising, begin, stop)
    return end - begin


def settled(times, values, target, tolerance, at):
    """True when the value at time at lies within tolerance of target."""
    return abs(value_at(times, values, at) - target) <= tolerance


def value_at(times, values, at):
    if not times[0] <= at <= times[-1]:
        raise WaveformError(f"time {at:.4g} lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= at:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return values[-1]


# CHARGE AND ENERGY

def integral(times, values, start, stop):
    """Trapezoidal integral of values over [start, stop], interpolating the ends."""
    if not start < stop:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} is empty")
    if start < times[0] or stop > times[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} lies outside the waveform")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


# SEARCH

def bisect(passes, good, bad, steps):
    """Boundary between a passing and a failing value after a fixed count of steps.

    good must pass and bad must fail; either order of the two is allowed. Returns the
    last passing value, so the result always passes."""
    if steps < 1:
        raise WaveformError("bisection needs at least one step")
    if not passes(good):
        raise WaveformError(f"bisection start {good!r} does not pass")
    if passes(bad):
        raise WaveformError(f"bisection start {bad!r} does not fail")
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return good
