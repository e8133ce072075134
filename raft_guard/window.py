import argparse
import csv
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import liberty, spice
from . import waveform as wave

FLOP = "rg_xedff_1"
GENERATOR = "rg_cwdly_1"
SENSES = ("rise", "fall")
BRANCHES = {"rise": ("d", "xdut.nm"), "fall": ("xdut.nd", "xdut.m")}
COLUMNS = ["clk", "cw", "d", "err", "q", "xdut.dyn", "xdut.nm", "xdut.nd", "xdut.m"]

# TIMELINE (ns)
HALF_PERIOD = 1.0
FIRST_EDGE = 0.5           # CLK rises and loads the flop with D's starting value
EDGE_UNDER_STUDY = 2.5     # the rising CLK edge that the sweep is placed around
CLOCK_RAMP = 0.04          # CLK and ER ramps, 0 to 100 %
D_RAMP = 0.02              # sharp D edge, 0 to 100 %
LOWER, UPPER = 0.2, 0.8    # thresholds of a slew
SETTLE = 0.5               # after CW falls, before ERR is read
TIME_STEP = 0.002

# LOADS
FLOPS_PER_WINDOW = 8       # the rated CW load, with the wire below
CW_WIRE = 0.020            # pF
Q_LOAD = 0.004             # pF on Q and ERR

DETECTED = 0.5             # ERR at the end, as a fraction of VDD
CAPTURED = 0.5             # Q at the end towards the new D, as a fraction of VDD
GRID_STEP = 0.025          # ns between swept arrivals
EARLY = 0.5                # ns swept before the window opens
LATE = 0.1                 # ns swept after it closes
BISECTION_STEPS = 6


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    """The checking window around the edge under study, in ns from that CLK edge."""
    tau_open: float
    tau_close: float

    @property
    def opens(self):
        return self.tau_open - HALF_PERIOD

    @property
    def closes(self):
        return self.tau_close


@dataclass(frozen=True)
class Point:
    arrival: float     # ns from the rising CLK edge (50 %) to the D edge (50 %)
    err: float         # ERR at the end, fraction of VDD
    captured: float    # Q at the end towards the new D, fraction of VDD
    overlap: float     # ns that the branch of this sense conducted with CW high
    dyn_low: float     # lowest DYN after the D edge, fraction of VDD

    @property
    def detected(self):
        return self.err >= DETECTED


# LOAD

def cw_capacitance(library_path, flop=FLOP):
    """CW pin capacitance of the flop in pF, from the Liberty of the corner."""
    path = Path(library_path)
    if not path.is_file():
        raise WindowError(f"no Liberty {path}")
    cell = liberty.read(path.read_text()).find("cell", flop)
    if not cell:
        raise WindowError(f"{path}: no cell {flop}")
    pins = cell[0].find("pin", "CW")
    if not pins:
        raise WindowError(f"{path}: {flop} has no pin CW")
    try:
        value = float(pins[0].attribute("capacitance"))
    except ValueError:
        raise WindowError(f"{path}: cannot read the CW capacitance of {flop}") from None
    if not value > 0:
        raise WindowError(f"{path}: CW capacitance of {flop} is {value}, not positive")
    return value


def rated_extra_load(pin_capacitance):
    """The rated CW load less the flop under study, which the deck holds itself."""
    return (FLOPS_PER_WINDOW - 1) * pin_capacitance + CW_WIRE


# DECKS

def _ramp(name, node, start_level, edges, vdd, ramp):
    points = [f"0 {start_level * vdd:.6g}"]
    level = start_level
    for middle in edges:
        level = 1 - level
        points.append(f"{middle - ramp / 2:.6g}n {(1 - level) * vdd:.6g}")
        points.append(f"{middle + ramp / 2:.6g}n {level * vdd:.6g}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def stop_time(window):
    return EDGE_UNDER_STUDY + window.tau_close + SETTLE


def deck(corner, netlists, sense, arrival, release, extra_load, window_guess, d_ramp=D_RAMP):
    """One transient: a D edge of the sense at arrival ns from the rising CLK edge.

    arrival None leaves D still, which measures the window and the clean cycle."""
    vdd = corner.vdd
    stop = stop_time(window_guess)
    lines = spice.header(f"{FLOP} window sweep, D {sense} at {arrival} ns, {corner.name}", corner)
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    lines += [f"xdut clk d cw er q err vdd vddv 0 {FLOP}",
              f"xgen clk cw vdd vddv 0 {GENERATOR}",
              f"vvdd vdd 0 {vdd}", f"vvddv vddv 0 {vdd}",
              _ramp("vclk", "clk", 0, (FIRST_EDGE, FIRST_EDGE + HALF_PERIOD, EDGE_UNDER_STUDY,
                                       EDGE_UNDER_STUDY + HALF_PERIOD), vdd, CLOCK_RAMP),
              _ramp("ver", "er", 1, (release,), vdd, CLOCK_RAMP)]
    start = 0 if sense == "rise" else 1
    edges = () if arrival is None else (EDGE_UNDER_STUDY + arrival,)
    lines += [_ramp("vd", "d", start, edges, vdd, d_ramp),
              f"ccw cw 0 {extra_load:.6g}p", f"cq q 0 {Q_LOAD}p", f"cerr err 0 {Q_LOAD}p"]
    probes = " ".join(f"v({name})" for name in COLUMNS)
    lines += spice.control([f"tran {TIME_STEP}n {stop + 10 * TIME_STEP:.6g}n",
                            f"wrdata window.txt {probes}"])
    return lines


# MEASUREMENTS

def measure_window(times, columns, vdd):
    """tau_open and tau_close around the edge under study, in ns."""
    half = vdd / 2
    first = EDGE_UNDER_STUDY * 1e-9
    clk_fall = wave.crossing(times, columns["clk"], half, False, first - HALF_PERIOD * 1e-9)
    cw_rise = wave.crossing(times, columns["cw"], half, True, clk_fall)
    clk_rise = wave.crossing(times, columns["clk"], half, True, first - 0.5 * CLOCK_RAMP * 1e-9)
    cw_fall = wave.crossing(times, columns["cw"], half, False, clk_rise)
    return Window((cw_rise - clk_fall) * 1e9, (cw_fall - clk_rise) * 1e9)


def overlap(times, first, second, enable, level):
    """Time during which all three waveforms stand above level, in the units of times."""
    if not len(times) == len(first) == len(second) == len(enable):
        raise wave.WaveformError("waveforms of unequal length")
    lowest = [min(a, b, c) - level for a, b, c in zip(first, second, enable)]
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        v0, v1 = lowest[index - 1], lowest[index]
        if v0 >= 0 and v1 >= 0:
            total += t1 - t0
        elif v0 >= 0 or v1 >= 0:
            share = max(v0, v1) / (abs(v0) + abs(v1))
            total += share * (t1 - t0)
    return total


def measure_point(times, columns, vdd, sense, arrival, stop):
    edge = (EDGE_UNDER_STUDY + arrival) * 1e-9
    err = wave.value_at(times, columns["err"], stop * 1e-9) / vdd
    q = wave.value_at(times, columns["q"], stop * 1e-9) / vdd
    captured = q if sense == "rise" else 1 - q
    after = [k for k, t in enumerate(times) if t >= edge]
    if not after:
        raise wave.WaveformError(f"the waveform ends before the D edge at {edge:.4g}")
    begin = max(after[0] - 1, 0)
    first, second = BRANCHES[sense]
    conducted = overlap(times[begin:], columns[first][begin:], columns[second][begin:],
                        columns["cw"][begin:], vdd / 2)
    dyn_low = min(columns["xdut.dyn"][begin:]) / vdd
    return Point(arrival, err, captured, conducted * 1e9, dyn_low)


# WORKERS

_FOLDER = None


def _start_worker(base):
    global _FOLDER
    _FOLDER = spice.worker_folder(base)


def _simulate(job):
    corner, netlists, sense, arrival, release, load, window, d_ramp = job
    lines = deck(corner, netlists, sense, arrival, release, load, window, d_ramp)
    try:
        spice.run(lines, _FOLDER, "window")
        times, columns = wave.read_wrdata(_FOLDER / "window.txt", COLUMNS)
    except (spice.SpiceError, wave.WaveformError) as error:
        raise WindowError(f"{corner.name} D {sense} at {arrival} ns: {error}") from None
    if arrival is None:
        return measure_window(times, columns, corner.vdd), \
            max(columns["err"][len(columns["err"]) // 2:]) / corner.vdd
    try:
        return measure_point(times, columns, corner.vdd, sense, arrival, stop_time(window))
    except wave.WaveformError as error:
        raise WindowError(f"{corner.name} D {sense} at {arrival} ns: {error}") from None


# SWEEP

def grid(window, step=GRID_STEP):
    """Arrivals from EARLY before the window opens to LATE after it closes.

    The sweep starts well before the window, because an edge whose branch overlap is still
    running when CW rises is caught."""
    if not step > 0:
        raise WindowError("the grid step must be positive")
    if not window.opens < window.closes:
        raise WindowError(f"the window opens at {window.opens:.4g} ns and closes at "
                          f"{window.closes:.4g} ns")
    start = math.floor((window.opens - EARLY) / step)
    end = math.ceil((window.closes + LATE) / step)
    return [round(k * step, 6) for k in range(start, end + 1)]


def detected(point):
    return point.detected


def lost(point):
    """Q is wrong for the cycle and ERR stayed low.

    An edge before the rising CLK edge belongs to this cycle, so Q must take it; one after
    the edge belongs to the next, so Q must keep the old value."""
    wrong = point.captured < CAPTURED if point.arrival < 0 else point.captured >= CAPTURED
    return wrong and not point.detected


def boundaries(points, test):
    """Pairs of neighbouring arrivals where test changes, in arrival order."""
    ordered = sorted(points, key=lambda point: point.arrival)
    if len(ordered) < 2:
        raise WindowError("a sweep needs two points or more")
    return [(a, b) for a, b in zip(ordered, ordered[1:]) if test(a) != test(b)]


def stretches(points, test):
    """Stretches of arrival time where test holds, as (first, last) pairs."""
    ordered = sorted(points, key=lambda point: point.arrival)
    found, start, last = [], None, None
    for point in ordered:
        if test(point):
            start = point.arrival if start is None else start
            last = point.arrival
        elif start is not None:
            found.append((start, last))
            start = None
    if start is not None:
        found.append((start, last))
    return found


def missed_inside(points, window):
    """Stretches of the window whose edges leave ERR low."""
    inside = [point for point in points if window.opens <= point.arrival <= window.closes]
    return stretches(inside, lambda point: not point.detected)


def narrowest_caught(points):
    caught = [point for point in points if point.detected]
    if not caught:
        raise WindowError("no arrival of the sweep sets the flag")
    return min(caught, key=lambda point: (point.overlap, point.arrival))


def sweep(corner, netlists, extra_load, workers, base, step=GRID_STEP, d_ramp=D_RAMP):
    """Window and every point of both senses, with refined edges."""
    with ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                             initargs=(str(base),)) as pool:
        window, release = pool.submit(placed_window, corner, netlists, extra_load,
                                      str(base)).result()
        found = {}
        arrivals = grid(window, step)
        jobs = [(corner, netlists, sense, arrival, release, extra_load, window, d_ramp)
                for sense in SENSES for arrival in arrivals]
        for job, point in zip(jobs, pool.map(_simulate, jobs)):
            found.setdefault(job[2], []).append(point)

        # EDGES OF DETECTION AND CAPTURE
        for _ in range(BISECTION_STEPS):
            middles = {(sense, round((a.arrival + b.arrival) / 2, 6))
                       for sense in SENSES for test in (detected, lost)
                       for a, b in boundaries(found[sense], test)}
            jobs = [(corner, netlists, sense, arrival, release, extra_load, window, d_ramp)
                    for sense, arrival in sorted(middles)]
            for job, point in zip(jobs, pool.map(_simulate, jobs)):
                found[job[2]].append(point)
    return window, {sense: sorted(points, key=lambda p: p.arrival)
                    for sense, points in found.items()}


def placed_window(corner, netlists, extra_load, base):
    """The window measured with D still, and the time ER is released against it."""
    _start_worker(base)
    release = FIRST_EDGE + HALF_PERIOD / 2
    guess = Window(HALF_PERIOD, HALF_PERIOD)
    window, clean = _simulate((corner, netlists, "rise", None, release, extra_load, guess,
                               D_RAMP))
    if clean >= 0.1:
        raise WindowError(f"{corner.name}: ERR reaches {clean:.3g} of VDD with D still")
    return window, FIRST_EDGE + (window.tau_close + HALF_PERIOD + window.tau_open) / 2


def point_at(corner, netlists, extra_load, sense, arrival, base, placed, d_ramp=D_RAMP):
    """One point of the sweep, run alone in a window that placed_window measured."""
    _start_worker(base)
    window, release = placed
    return _simulate((corner, netlists, sense, arrival, release, extra_load, window, d_ramp))


# REPORT

def _ps(pairs):
    text = ", ".join(f"{a * 1e3:.0f} to {b * 1e3:.0f}" if a != b else f"{a * 1e3:.0f}"
                     for a, b in pairs)
    return f"{text} ps" if text else "none"


def summary(corner, window, points):
    lines = [f"{corner.name}: tau_open {window.tau_open * 1e3:.0f} ps, tau_close "
             f"{window.tau_close * 1e3:.0f} ps, window {window.opens * 1e3:.0f} to "
             f"{window.closes * 1e3:.0f} ps from the rising CLK edge"]
    for sense in SENSES:
        caught = narrowest_caught(points[sense])
        lines.append(f"  D {sense}: flagged {_ps(stretches(points[sense], detected))}; "
                     f"narrowest overlap flagged {caught.overlap * 1e3:.0f} ps at "
                     f"{caught.arrival * 1e3:.0f} ps; missed inside the window "
                     f"{_ps(missed_inside(points[sense], window))}; Q wrong with no flag "
                     f"{_ps(stretches(points[sense], lost))}")
    return "\n".join(lines)


def write_points(path, corner, points):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "sense", "arrival_ps", "err", "captured", "overlap_ps",
                         "dyn_low", "detected", "lost"])
        for sense in SENSES:
            for point in points[sense]:
                writer.writerow([corner.name, sense, f"{point.arrival * 1e3:.2f}",
                                 f"{point.err:.4f}", f"{point.captured:.4f}",
                                 f"{point.overlap * 1e3:.1f}", f"{point.dyn_low:.4f}",
                                 int(point.detected), int(lost(point))])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raft_guard.window")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--extracted-dir", default="build/extracted")
    parser.add_argument("--lib-dir", default="lib")
    parser.add_argument("--out", default="build/window")
    parser.add_argument("--step", type=float, default=GRID_STEP)
    parser.add_argument("--slew", type=float,
                        help="D slew from 20 to 80 %% in ns; a sharp edge when left out")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--limits", default=str(spice.LIMITS))
    args = parser.parse_args(argv)
    workers = args.workers or len(os.sched_getaffinity(0))
    netlists = [Path(args.extracted_dir) / f"{name}.spice" for name in (FLOP, GENERATOR)]
    for path in netlists:
        if not path.is_file():
            raise WindowError(f"no extracted netlist {path}")
    for name in args.corner:
        start = time.monotonic()
        corner = spice.corner_named(name, args.limits)
        library = Path(args.lib_dir) / liberty.file_name(corner)
        load = rated_extra_load(cw_capacitance(library))
        d_ramp = D_RAMP if args.slew is None else args.slew / (UPPER - LOWER)
        label = corner.name if args.slew is None else f"{corner.name}_slew{args.slew:g}"
        window, points = sweep(corner, netlists, load, workers, Path(args.out) / label,
                               args.step, d_ramp)
        write_points(Path(args.out) / f"{label}.csv", corner, points)
        print(summary(corner, window, points))
        count = 1 + sum(len(found) for found in points.values())
        print(f"window {corner.name}: {count} decks on {workers} workers, "
              f"{time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WindowError, spice.SpiceError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
