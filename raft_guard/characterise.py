import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from . import build, liberty, logic, netlist, spice, timing
from . import waveform as wave

SUPPLIES = ("VDD", "VDDV", "VSS")
SLEWS = (0.01, 0.03, 0.08, 0.2, 0.45, 1.0, 2.0)              # ns, 20 to 80 %
LOADS_X1 = (0.0005, 0.002, 0.006, 0.015, 0.035, 0.075, 0.15)  # pF, scaled by drive
LOWER, UPPER = 0.2, 0.8
THRESHOLD = 0.5
X1_PMOS_WIDTH = 1.12       # um, output PMOS of a drive-1 cell
SETTLE_RESISTANCE = 8.0    # kohm at drive 1, above the slow corner's pull-up
SETTLE_TOLERANCE = 0.02    # of the supply, at the end of each window
CAPACITANCE_POINT = (3, 3)  # slew and load index where pin capacitance is taken

# SEQUENTIAL CELLS
SHARP = 0.02             # ns, 0 to 100 %, of every edge that is not measured
START = 0.05             # ns, operating point before the first step
MAX_STEP = 0.005         # ns, largest time step of a sequence deck that measures delays
MAX_STEP_POWER = 0.05    # ns, and of one that measures an input's own energy
PUSH_OUT = 0.10          # of the reference delay, the most a setup or recovery may add
GLITCH = 0.10            # of the supply, the most an output that stands may move
BISECTION_STEPS = 6
WIDENINGS = 4            # brackets moved out before a search gives up


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Cell:
    name: str
    kind: str
    ports: tuple
    area: float
    functions: dict = field(default_factory=dict)   # output -> logic.Function
    drive: int = 1
    netlist: Path | None = None
    settle: float = 0.0     # ns added to every arc window, from the recipe's settle_ns
    rated_load: float | None = None   # pF, max_capacitance below the load index
    description: timing.Description | None = None

    @property
    def inputs(self):
        if self.description:
            return self.description.inputs
        outputs = set(self.functions)
        return tuple(p for p in self.ports if p not in SUPPLIES and p not in outputs)

    @property
    def outputs(self):
        if self.description:
            return self.description.outputs
        return tuple(p for p in self.ports if p in self.functions)

    def loads(self):
        return tuple(round(load * self.drive, 6) for load in LOADS_X1)


# CELL DESCRIPTION

def lef_area(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no LEF {path}")
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise CharacteriseError(f"{path}: expected one SIZE line, found {len(found)}")
    try:
        width, height = (float(value) for value in found[0])
    except ValueError:
        raise CharacteriseError(f"{path}: cannot read SIZE {found[0]}") from None
    return round(width * height, 6)


def describe(name, cells_dir="cells", lef_dir="build/lef", extracted_dir="build/extracted"):
    recipe_path = Path(cells_dir) / f"{name}.toml"
    try:
        recipe = build.recipe(name, cells_dir)
    except build.cellgen.CellError as error:
        raise CharacteriseError(str(error)) from None
    kind = recipe.get("kind")
    schematic = netlist.read_subckt(Path(cells_dir) / f"{name}.spice", name)
    functions = {pin: logic.Function(text) for pin, text in recipe.get("function", {}).items()}
    for pin in functions:
        if pin not in schematic.ports:
            raise CharacteriseError(f"{name}: function given for {pin}, which is no port")
    cell = Cell(name, kind, schematic.ports, lef_area(Path(lef_dir) / f"{name}.lef"),
                functions)
    if timing.exists(name, cells_dir):
        if functions:
            raise CharacteriseError(f"{name}: a cell with a timing description takes its "
                                    "functions from it, not from its recipe")
        cell.description = timing.read(name, schematic.ports, cells_dir)
        cell.netlist = Path(extracted_dir) / f"{name}.spice"
        if not cell.netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {cell.netlist}")
    elif kind == "logic":
        if not functions:
            raise CharacteriseError(f"{recipe_path}: a logic cell needs a [function] table")
        for pin, function in functions.items():
            unknown = set(function.inputs) - set(cell.inputs)
            if unknown:
                raise CharacteriseError(f"{name}: {pin} uses {', '.join(sorted(unknown))}, "
                                        "which are no inputs")
        cell.drive = drive_of(schematic, cell.outputs)
        cell.settle = recipe.get("settle_ns", 0.0)
        if isinstance(cell.settle, bool) or not isinstance(cell.settle, (int, float)) \
                or cell.settle < 0:
            raise CharacteriseError(f"{recipe_path}: settle_ns must be a number of ns, 0 or more")
        if "rated_load_pf" in recipe:
            cell.rated_load = recipe["rated_load_pf"]
            if isinstance(cell.rated_load, bool) or not isinstance(cell.rated_load, (int, float)) \
                    or not 0 < cell.rated_load <= cell.loads()[-1]:
                raise CharacteriseError(f"{recipe_path}: rated_load_pf must be a load in pF above 0 "
                                        f"and within the load index ({cell.loads()[-1]:g} pF)")
        cell.netlist = Path(extracted_dir) / f"{name}.spice"
        if not cell.netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {cell.netlist}")
    return cell


def drive_of(schematic, outputs):
    """Output PMOS width over that of a drive-1 cell, at least 1."""
    width = sum(d.width for d in schematic.devices
                if d.kind == "p" and (d.drain in outputs or d.source in outputs))
    return max(1, round(width / X1_PMOS_WIDTH))


# DECKS

def _instance(cell):
    return [f".include {cell.netlist.resolve()}",
            f"xdut {' '.join(p.lower() for p in cell.ports)} {cell.name}",
            "vvdd vdd 0 {vdd}", "vvddv vddv 0 {vdd}", "vvss vss 0 0"]


def arc_timeline(slew, load, drive, extra=0.0):
    """Edge start times, window length and time step of one arc deck, in ns.

    extra lengthens the window for a cell whose own delay is long, such as a delay line."""
    ramp = slew / (UPPER - LOWER)
    settle = 0.3 + extra + 25 * SETTLE_RESISTANCE / drive * load
    window = ramp + settle
    rise = 0.1
    fall = rise + window
    step = max(0.001, min(ramp / 20, 0.01))
    return {"ramp": ramp, "rise": rise, "fall": fall, "window": window,
            "stop": fall + window, "step": step}


def arc_deck(cell, corner, pin, output, side, slew, load):
    timeline = arc_timeline(slew, load, cell.drive, cell.settle)
    vdd = corner.vdd
    lines = spice.header(f"{cell.name} {pin} to {output}, slew {slew} ns, load {load} pF, "
                         f"{corner.name}", corner)
    lines += [line.format(vdd=vdd) for line in _instance(cell)]
    rise, fall, ramp = timeline["rise"], timeline["fall"], timeline["ramp"]
    for name in cell.inputs:
        if name == pin:
            lines.append(f"vin_{name.lower()} {name.lower()} 0 pwl(0 0 {rise:.6g}n 0 "
                         f"{rise + ramp:.6g}n {vdd} {fall:.6g}n {vdd} {fall + ramp:.6g}n 0)")
        else:
            lines.append(f"vin_{name.lower()} {name.lower()} 0 {vdd if side[name] else 0}")
    lines.append(f"cload {output.lower()} 0 {load:.6g}p")
    lines += spice.control([
        f"tran {timeline['step']:.6g}n {timeline['stop'] + 2 * timeline['step']:.6g}n",
        f"wrdata arc.txt v({pin.lower()}) v({output.lower()}) i(vvddv) i(vvdd) "
        f"i(vin_{pin.lower()})"])
    return lines, timeline


def leakage_deck(cell, corner, state, nets=None):
    lines = spice.header(f"{cell.name} leakage {logic.when(state, cell.inputs) or 'static'}, "
                         f"{corner.name}", corner)
    lines += [line.format(vdd=corner.vdd) for line in _instance(cell)]
    for name in cell.inputs:
        lines.append(f"vin_{name.lower()} {name.lower()} 0 {corner.vdd if state[name] else 0}")
    if nets:
        lines.append(".nodeset " + _node_levels(cell, nets, corner.vdd))
    lines += spice.control(["op", *[f"print i({name})" for name in leakage_sources(cell)]])
    return lines


def _node_levels(cell, nets, vdd):
    """Levels of cell nets in the deck's node names: a port is a node of the deck itself."""
    return " ".join(f"v({net.lower() if net in cell.ports else f'xdut.{net.lower()}'})="
                    f"{vdd if level else 0}" for net, level in nets.items())


def leakage_sources(cell):
    return ["vvddv", "vvdd", *[f"vin_{name.lower()}" for name in cell.inputs]]


def source_power(cell, corner, state, currents):
    """Power that every source delivers, supplies and driven inputs alike."""
    levels = {"vvddv": corner.vdd, "vvdd": corner.vdd}
    levels.update({f"vin_{name.lower()}": corner.vdd if state[name] else 0.0
                   for name in cell.inputs})
    return -sum(levels[name] * currents[f"i({name})"] for name in levels)


# SEQUENCE DECKS

def sequence_timeline(case, inputs, windows, slew=None, window=None, constrained_slew=None,
                      offset=None, before=False):
    """Edges of every input and the bounds of every step of a case, in ns.

    A step's sharp edges start with it. Its measured edge follows them at the given slew, and
    a constrained edge lies offset before (setup, recovery) or after it, 50 % to 50 %."""
    levels = dict(case.start)
    edges = {pin: [] for pin in inputs}
    steps = []
    time_now = START
    for step in case.steps:
        for pin, level in step.levels.items():
            if levels[pin] != level:
                edges[pin].append((time_now, SHARP, level))
                levels[pin] = level
        if step.related is None:
            length = windows["step"] if step.wait is None else step.wait
            steps.append({"start": time_now, "stop": time_now + length})
            time_now += length
            continue
        ramp = slew / (UPPER - LOWER)
        begin = time_now + (SHARP if step.levels else 0.0)
        pin, level = step.related
        if step.constrained:
            constrained_ramp = constrained_slew / (UPPER - LOWER)
            shift = -offset if before else offset
            middle = begin + max(ramp / 2, constrained_ramp / 2 - shift)
            other, other_level = step.constrained
            edges[other].append((middle + shift - constrained_ramp / 2, constrained_ramp,
                                 other_level))
            levels[other] = other_level
            end = max(middle + ramp / 2, middle + shift + constrained_ramp / 2)
        else:
            middle = begin + ramp / 2
            end = middle + ramp / 2
        edges[pin].append((middle - ramp / 2, ramp, level))
        levels[pin] = level
        stop = end + window
        steps.append({"start": time_now, "stop": stop, "middle": middle, "pin": pin,
                      "rising": level == 1})
        time_now = stop
    return edges, steps


def _pwl(start, edges, vdd):
    points = [(0.0, start)]
    for begin, ramp, level in edges:
        points += [(begin, points[-1][1]), (begin + ramp, level)]
    return "pwl(" + " ".join(f"{t:.6g}n {vdd if level else 0}" for t, level in points) + ")"


def sequence_deck(cell, corner, case, loads, title, max_step=None, **placement):
    """A deck that plays one case, with its waveform columns and step bounds."""
    description = cell.description
    edges, steps = sequence_timeline(case, cell.inputs, description.windows, **placement)
    vdd = corner.vdd
    lines = spice.header(f"{cell.name} {title}, {corner.name}", corner)
    lines += [line.format(vdd=vdd) for line in _instance(cell)]
    for pin in cell.inputs:
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 "
                     f"{_pwl(case.start[pin], edges[pin], vdd)}")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {loads[output]:.6g}p")
    if case.nets:
        lines.append(".ic " + _node_levels(cell, case.nets, vdd))
    step = max_step or MAX_STEP
    stop = steps[-1]["stop"]
    probes = [f"v({p.lower()})" for p in (*cell.inputs, *cell.outputs)]
    probes += ["i(vvddv)", "i(vvdd)", *[f"i(vin_{p.lower()})" for p in cell.inputs]]
    lines += spice.control([f"tran {step:.6g}n {stop + 2 * step:.6g}n",
                            f"wrdata sequence.txt {' '.join(probes)}"])
    return lines, steps


def sequence_columns(cell):
    return [*[f"v_{p}" for p in (*cell.inputs, *cell.outputs)], "vddv", "vdd",
            *[f"i_{p}" for p in cell.inputs]]


def measure_steps(cell, times, columns, steps, vdd):
    """What every measured step did: the related edge, each output, energy and charge."""
    found = []
    for step in steps:
        if "pin" not in step:
            continue
        start, stop = step["start"] * 1e-9, step["stop"] * 1e-9
        level = THRESHOLD * vdd
        related = columns[f"v_{step['pin']}"]
        at = wave.crossing(times, related, level, step["rising"], start, stop)
        outputs = {}
        for output in cell.outputs:
            values = columns[f"v_{output}"]
            inside = [v for t, v in zip(times, values) if start <= t <= stop]
            first, last = wave.value_at(times, values, start), wave.value_at(times, values, stop)
            result = {"first": first, "last": last, "low": min(inside + [first, last]),
                      "high": max(inside + [first, last]), "edge": None,
                      "settled": min(abs(last), abs(vdd - last)) <= SETTLE_TOLERANCE * vdd}
            if abs(last - first) > 0.5 * vdd:
                rising = last > first
                crossed = wave.crossing(times, values, level, rising, start, stop)
                try:
                    transition = wave.transition(times, values, vdd, rising, start, stop,
                                                 LOWER, UPPER)
                except wave.WaveformError:
                    if result["settled"]:
                        raise
                    transition = None
                result["edge"] = {"rising": rising, "delay": crossed - at,
                                  "transition": transition}
            outputs[output] = result
        supply = wave.integral(times, columns["vddv"], start, stop) + \
            wave.integral(times, columns["vdd"], start, stop)
        found.append({
            "pin": step["pin"], "rising": step["rising"], "at": at, "start": start,
            "stop": stop, "window": stop - start,
            "outputs": outputs, "energy": -vdd * supply,
            "charge": abs(wave.integral(times, columns[f"i_{step['pin']}"], start, stop))})
    return found


def run_sequence(cell, corner, case, loads, title, folder, **placement):
    lines, steps = sequence_deck(cell, corner, case, loads, title, **placement)
    spice.run(lines, folder, "sequence")
    times, columns = wave.read_wrdata(Path(folder) / "sequence.txt", sequence_columns(cell))
    return times, columns, steps


def default_loads(cell):
    return {output: cell.description.loads[output][0] for output in cell.outputs}


def output_window(description, output, load):
    base, slope = description.windows[output]
    return base + slope * load


# CONSTRAINT SEARCH

def judge(test, found, output, vdd, reference=None):
    """True where the measured step of a constraint deck shows the cell working."""
    if len(found) != 1:
        raise CharacteriseError(f"a constraint deck measures {len(found)} steps, not one")
    result = found[0]["outputs"][output]
    if test == "stands":
        moved = max(result["high"] - result["first"], result["first"] - result["low"])
        return moved < GLITCH * vdd
    edge = result["edge"]
    if edge is None or not result["settled"]:
        return False
    return edge["delay"] <= (1 + PUSH_OUT) * reference


def find_boundary(passes, low, high):
    """Least passing offset: the bracket moves out by its width until low fails and high
    passes, and a bisection of fixed length follows."""
    width = high - low
    for _ in range(WIDENINGS + 1):
        if not passes(high):
            low, high = high, high + width
        elif passes(low):
            low, high = low - width, low
        else:
            return wave.bisect(passes, high, low, BISECTION_STEPS)
    raise CharacteriseError(f"no bracket after {WIDENINGS} moves, last {low:.4g} to "
                            f"{high:.4g} ns")


def follow_strictest(cases, order, bracket, width, search):
    """Values of the table points in order. Every case is searched at the first point, each
    from the one before, and the case with the largest (strictest) value is followed over the
    other points, each started from its neighbour's result."""
    a, b = order[0]
    first = {}
    low, high = bracket
    for case in cases:
        first[case.name] = search(case, a, b, low, high)
        low, high = first[case.name] - width, first[case.name] + width
    strictest = max(cases, key=lambda case: first[case.name])
    values = {order[0]: first[strictest.name]}
    for previous, point in zip(order, order[1:]):
        values[point] = search(strictest, *point, values[previous] - width,
                               values[previous] + width)
    return values, strictest, first


def search_points(points):
    """Table points in an order where each one neighbours the one before."""
    rows, columns = points
    order = []
    for a in range(len(rows)):
        span = range(len(columns)) if a % 2 == 0 else reversed(range(len(columns)))
        order += [(a, b) for b in span]
    return order


def search_constraint(cell, corner, constraint, cases, folder):
    """Constraint table of one constrained edge by bisection, each point started from its
    neighbour. Where several cases (side states) give the edge, each is searched at the first
    point and the strictest one is followed over the rest of the table."""
    related_slews, pin_slews = cell.description.slew_points(constraint)
    vdd = corner.vdd
    loads = default_loads(cell)
    loads[constraint.output] = constraint.load
    window = output_window(cell.description, constraint.output, constraint.load)
    decks = 0
    references = {}

    def play(case, a, b, offset):
        nonlocal decks
        decks += 1
        title = (f"{constraint.type} {constraint.pin} against {constraint.related}, "
                 f"{case.name}, offset {offset:.4g} ns")
        times, columns, steps = run_sequence(
            cell, corner, case, loads, title, folder, slew=related_slews[a], window=window,
            constrained_slew=pin_slews[b], offset=offset, before=constraint.before)
        return measure_steps(cell, times, columns, steps, vdd)

    def search(case, a, b, low, high):
        reference = None
        if constraint.test == "delay":
            if (case.name, a) not in references:
                found = play(case, a, b, constraint.reference)
                edge = found[0]["outputs"][constraint.output]["edge"]
                if edge is None or not found[0]["outputs"][constraint.output]["settled"]:
                    raise CharacteriseError(f"{constraint.output} does not switch at the "
                                            f"reference offset")
                references[case.name, a] = edge["delay"]
            reference = references[case.name, a]
        tried = {}

        def passes(offset):
            key = round(offset, 9)
            if key not in tried:
                tried[key] = judge(constraint.test, play(case, a, b, offset),
                                   constraint.output, vdd, reference)
            return tried[key]

        try:
            return find_boundary(passes, low, high)
        except CharacteriseError as error:
            raise CharacteriseError(f"{constraint.type} of {constraint.pin}, {case.name}, "
                                    f"slews {related_slews[a]} and {pin_slews[b]} ns: "
                                    f"{error}") from None

    values, strictest, first = follow_strictest(
        cases, search_points((related_slews, pin_slews)), constraint.first, constraint.width,
        search)
    return {"values": values, "case": strictest.name, "first": first, "decks": decks}


# MEASUREMENTS

def measure_arc(times, columns, timeline, vdd, load, sense):
    """Delay, transition, supply energy and input charge of both output edges."""
    windows = {"input_rise": (timeline["rise"] * 1e-9, timeline["fall"] * 1e-9),
               "input_fall": (timeline["fall"] * 1e-9, timeline["stop"] * 1e-9)}
    result = {}
    for edge, (start, stop) in windows.items():
        input_rising = edge == "input_rise"
        output_rising = input_rising == (sense == "positive_unate")
        target = vdd if output_rising else 0.0
        if not wave.settled(times, columns["out"], target, SETTLE_TOLERANCE * vdd, stop):
            raise CharacteriseError(f"output has not settled at {stop * 1e9:.4g} ns")
        supply = wave.integral(times, columns["vddv"], start, stop) + \
            wave.integral(times, columns["vdd"], start, stop)
        charge = -wave.integral(times, columns["input"], start, stop)
        result["rise" if output_rising else "fall"] = {
            "delay": wave.delay(times, columns["in"], columns["out"], vdd, input_rising,
                                output_rising, start, stop, THRESHOLD),
            "transition": wave.transition(times, columns["out"], vdd, output_rising, start,
                                          stop, LOWER, UPPER),
            "energy": -vdd * supply - (load * 1e-12 * vdd ** 2 if output_rising else 0.0),
            "window": stop - start,
            "input_charge": abs(charge),
            "input_rising": input_rising,
        }
    return result


# WORKERS

_FOLDER = None


def _start_worker(base):
    global _FOLDER
    _FOLDER = spice.worker_folder(base)


def _run_job(job):
    try:
        return _measure(job)
    except (spice.SpiceError, wave.WaveformError, CharacteriseError,
            timing.TimingError) as error:
        raise CharacteriseError(f"{job['cell'].name} {job['corner'].name} {job['key'][0]} "
                                f"{job['key'][2:]}: {error}") from None


def _measure(job):
    cell, corner, kind = job["cell"], job["corner"], job["kind"]
    if kind == "sequence":
        times, columns, steps = run_sequence(cell, corner, job["case"], job["loads"],
                                             job["title"], _FOLDER, **job["placement"])
        return job["key"], measure_steps(cell, times, columns, steps, corner.vdd)
    if kind == "constraint":
        return job["key"], search_constraint(cell, corner, job["constraint"], job["cases"],
                                             _FOLDER)
    if kind == "leakage":
        output = spice.run(leakage_deck(cell, corner, job["state"], job.get("nets")), _FOLDER,
                           "leakage")
        currents = spice.printed(output, [f"i({name})" for name in leakage_sources(cell)])
        return job["key"], source_power(cell, corner, job["state"], currents)
    lines, timeline = arc_deck(cell, corner, job["pin"], job["output"], job["side"],
                               job["slew"], job["load"])
    spice.run(lines, _FOLDER, "arc")
    times, columns = wave.read_wrdata(_FOLDER / "arc.txt",
                                      ["in", "out", "vddv", "vdd", "input"])
    return job["key"], measure_arc(times, columns, timeline, corner.vdd, job["load"],
                                   job["sense"])


def jobs_for(cell, corner):
    jobs = []
    for bits in product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, bits))
        jobs.append({"kind": "leakage", "cell": cell, "corner": corner, "state": state,
                     "key": ("leakage", cell.name, tuple(bits))})
    for output, function in cell.functions.items():
        for pin in function.inputs:
            side, sense = logic.sensitising_states(function, pin)[0]
            for (i, slew), (j, load) in product(enumerate(SLEWS), enumerate(cell.loads())):
                jobs.append({"kind": "arc", "cell": cell, "corner": corner, "pin": pin,
                             "output": output, "side": side, "sense": sense, "slew": slew,
                             "load": load, "key": ("arc", cell.name, output, pin, i, j)})
    return jobs


def sequential_jobs(cell, corner):
    """Constraint searches first, as they are the longest, then every single deck."""
    description = cell.description
    base = {"cell": cell, "corner": corner}
    jobs = []
    for k, constraint in enumerate(description.constraints):
        for edge in ("rise", "fall"):
            cases = [case for case in constraint.cases if case.edge == edge]
            if cases:
                jobs.append({**base, "kind": "constraint", "constraint": constraint,
                             "cases": cases, "key": ("constraint", cell.name, k, edge)})
    for k, (state, nets) in enumerate(description.leakage):
        jobs.append({**base, "kind": "leakage", "state": state, "nets": nets,
                     "key": ("leakage", cell.name, k)})
    for k, arc in enumerate(description.delays):
        for c, case in enumerate(arc.cases):
            for (i, slew), (j, load) in product(enumerate(description.slews[arc.related]),
                                                enumerate(description.loads[arc.output])):
                loads = {**default_loads(cell), arc.output: load}
                jobs.append({**base, "kind": "sequence", "case": case, "loads": loads,
                             "title": f"{arc.related} to {arc.output}, {case.name}, slew "
                                      f"{slew} ns, load {load} pF",
                             "placement": {"slew": slew,
                                           "window": output_window(description, arc.output,
                                                                   load)},
                             "key": ("delay", cell.name, k, c, i, j)})
    for pin, cases in description.power.items():
        for c, case in enumerate(cases):
            states = {_bits(levels, cell.inputs): levels
                      for pair in measured_states(case) for levels in pair}
            for bits, levels in states.items():
                jobs.append({**base, "kind": "leakage", "state": levels, "nets": case.nets,
                             "key": ("power_leakage", cell.name, pin, c, bits)})
            for i, slew in enumerate(description.slews[pin]):
                jobs.append({**base, "kind": "sequence", "case": case,
                             "loads": default_loads(cell),
                             "title": f"{pin} power, {case.name}, slew {slew} ns",
                             "placement": {"slew": slew, "max_step": MAX_STEP_POWER,
                                           "window": description.power_windows[pin]},
                             "key": ("power", cell.name, pin, c, i)})
    return jobs


def measured_states(case):
    """Input levels before and after each measured step of a case."""
    levels = dict(case.start)
    found = []
    for step in case.steps:
        levels.update(step.levels)
        if step.related:
            before = dict(levels)
            pin, level = step.related
            levels[pin] = level
            found.append((before, dict(levels)))
    return found


def _bits(levels, inputs):
    return tuple(levels[pin] for pin in inputs)


def deck_count(jobs, results):
    """Decks run, counting every step of every constraint search."""
    return sum(results[job["key"]]["decks"] if job["kind"] == "constraint" else 1
               for job in jobs)


def run_jobs(jobs, base, workers):
    results = {}
    with ProcessPoolExecutor(max_workers=workers, initializer=_start_worker,
                             initargs=(str(base),)) as pool:
        for key, value in pool.map(_run_job, jobs, chunksize=1):
            results[key] = value
    return results


# TABLES

def tables(cell, results, vdd):
    """Liberty figures of one cell from the raw results of its decks."""
    leakage = {}
    for bits in product((0, 1), repeat=len(cell.inputs)):
        leakage[bits] = results[("leakage", cell.name, tuple(bits))]
    arcs, capacitance = [], {}
    for output, function in cell.functions.items():
        for pin in function.inputs:
            side, sense = logic.sensitising_states(function, pin)[0]
            grid = {}
            for i, j in product(range(len(SLEWS)), range(len(LOADS_X1))):
                grid[i, j] = results[("arc", cell.name, output, pin, i, j)]
            arc = {"output": output, "pin": pin, "sense": sense, "side": side}
            for edge in ("rise", "fall"):
                for quantity in ("delay", "transition"):
                    arc[f"{edge}_{quantity}"] = _matrix(grid, edge, quantity, 1e9)
                arc[f"{edge}_energy"] = [[_internal(grid[i, j][edge], cell, side, pin, leakage)
                                          for j in range(len(LOADS_X1))]
                                         for i in range(len(SLEWS))]
            arcs.append(arc)
            point = grid[CAPACITANCE_POINT]
            charges = {("rise" if point[e]["input_rising"] else "fall"): point[e]["input_charge"]
                       for e in ("rise", "fall")}
            found = {edge: charges[edge] / vdd * 1e12 for edge in ("rise", "fall")}
            if pin in capacitance:
                found = {edge: max(found[edge], capacitance[pin][edge]) for edge in found}
            capacitance[pin] = found
    for pin in cell.inputs:
        if pin not in capacitance:
            raise CharacteriseError(f"{cell.name}: input {pin} drives no output")
    return {"leakage": leakage, "arcs": arcs, "capacitance": capacitance}


def sequential_tables(cell, results, vdd):
    """Liberty figures of a cell with a timing description, from the raw results of its decks."""
    description = cell.description
    states = [results[("leakage", cell.name, k)] for k in range(len(description.leakage))]
    leakage = sum(states) / len(states)

    pins = {}
    for pin, cases in description.power.items():
        energy, charges = {"rise": [], "fall": []}, {"rise": [], "fall": []}
        for i in range(len(description.slews[pin])):
            found = {"rise": [], "fall": []}
            for c, case in enumerate(cases):
                steps = results[("power", cell.name, pin, c, i)]
                for step, (before, after) in zip(steps, measured_states(case)):
                    moved = [o for o, r in step["outputs"].items() if r["edge"] or not r["settled"]]
                    if moved:
                        raise CharacteriseError(f"{cell.name}: {pin} power case {case.name} "
                                                f"moves {', '.join(moved)}")
                    edge = "rise" if step["rising"] else "fall"
                    found[edge].append(step["energy"] - _state_leakage(
                        results, (cell.name, pin, c), cell.inputs, before, after, step))
                    if i == len(description.slews[pin]) // 2:
                        charges[edge].append(step["charge"])
            for edge in found:
                if not found[edge]:
                    raise CharacteriseError(f"{cell.name}: no {edge} of {pin} in its power cases")
                energy[edge].append(_mean(found[edge]) * 1e12)
        pins[pin] = {"energy": energy,
                     "capacitance": {edge: _mean(charges[edge]) / vdd * 1e12 for edge in charges}}

    arcs = []
    for k, arc in enumerate(description.delays):
        slews, loads = description.slews[arc.related], description.loads[arc.output]
        found = {}
        for (i, slew), (j, load) in product(enumerate(slews), enumerate(loads)):
            for c, case in enumerate(arc.cases):
                for number, step in enumerate(results[("delay", cell.name, k, c, i, j)], 1):
                    result = step["outputs"][arc.output]
                    label = (f"{cell.name}: {arc.related} to {arc.output}, {case.name}, "
                             f"measured edge {number} at slew {slew} ns and load {load} pF")
                    if result["edge"] is None:
                        raise CharacteriseError(f"{label}: {arc.output} does not switch")
                    if not result["settled"]:
                        raise CharacteriseError(f"{label}: {arc.output} has not settled")
                    if result["edge"]["delay"] <= 0:
                        raise CharacteriseError(f"{label}: {arc.output} switches before "
                                                f"{arc.related}")
                    rising = result["edge"]["rising"]
                    related_edge = "rise" if step["rising"] else "fall"
                    internal = (step["energy"] - leakage * step["window"]
                                - (load * 1e-12 * vdd ** 2 if rising else 0.0)) * 1e12
                    internal -= pins[arc.related]["energy"][related_edge][i]
                    found.setdefault("rise" if rising else "fall", {}).setdefault(
                        (i, j), []).append((result["edge"]["delay"] * 1e9,
                                            result["edge"]["transition"] * 1e9, internal))
        tables = {}
        for edge, points in found.items():
            if len(points) != len(slews) * len(loads):
                raise CharacteriseError(f"{cell.name}: {arc.related} to {arc.output} has a "
                                        f"{edge} at some table points only")
            tables[edge] = {
                quantity: [[reduce(value[position] for value in points[i, j])
                            for j in range(len(loads))] for i in range(len(slews))]
                for quantity, position, reduce in (("delay", 0, max), ("transition", 1, max),
                                                   ("energy", 2, _mean))}
        arcs.append({"arc": arc, "slews": slews, "loads": loads, "tables": tables})

    constraints = []
    for k, constraint in enumerate(description.constraints):
        related_slews, pin_slews = description.slew_points(constraint)
        tables, followed = {}, {}
        for edge in ("rise", "fall"):
            if not any(case.edge == edge for case in constraint.cases):
                continue
            found = results[("constraint", cell.name, k, edge)]
            tables[edge] = [[found["values"][a, b] for b in range(len(pin_slews))]
                            for a in range(len(related_slews))]
            followed[edge] = found["case"]
        constraints.append({"constraint": constraint, "related_slews": related_slews,
                            "pin_slews": pin_slews, "tables": tables, "cases": followed})
    return {"leakage": leakage, "states": states, "pins": pins, "arcs": arcs,
            "constraints": constraints}


def _state_leakage(results, key, inputs, before, after, step):
    """Leakage energy of a step, in the state before its edge and then in the one after."""
    first = results[("power_leakage", *key, _bits(before, inputs))]
    second = results[("power_leakage", *key, _bits(after, inputs))]
    return first * (step["at"] - step["start"]) + second * (step["stop"] - step["at"])


def _mean(values):
    values = list(values)
    return sum(values) / len(values)


def _matrix(grid, edge, quantity, scale):
    return [[grid[i, j][edge][quantity] * scale for j in range(len(LOADS_X1))]
            for i in range(len(SLEWS))]


def _internal(point, cell, side, pin, leakage):
    """Energy of one output edge in pJ, less the leakage of the state it ends in."""
    state = dict(side)
    state[pin] = 1 if point["input_rising"] else 0
    bits = tuple(state[name] for name in cell.inputs)
    return (point["energy"] - leakage[bits] * point["window"]) * 1e12


# MAIN

CHARACTERISED = ("logic", "tap", "fill")


def characterised(cells):
    """Cells that go into the Liberty, and the names of the rest.

    A cell of another kind is characterised only when it has a timing description."""
    kept = [cell for cell in cells if cell.kind in CHARACTERISED or cell.description]
    return kept, sorted(cell.name for cell in cells if cell not in kept)


def characterise(names, corner, out, cells_dir="cells", lef_dir="build/lef",
                 extracted_dir="build/extracted", work="build/characterise", workers=None):
    workers = workers or len(os.sched_getaffinity(0))
    start = time.monotonic()
    cells, left_out = characterised([describe(name, cells_dir, lef_dir, extracted_dir)
                                     for name in names])
    if left_out:
        print(f"characterise {corner.name}: not characterised {', '.join(left_out)}")
    sequential = [cell for cell in cells if cell.description]
    jobs = [job for cell in sequential for job in sequential_jobs(cell, corner)]
    jobs += [job for cell in cells if cell.kind == "logic" and not cell.description
             for job in jobs_for(cell, corner)]
    results = run_jobs(jobs, Path(work) / corner.name, workers)
    figures = {}
    for cell in cells:
        if cell.description:
            figures[cell.name] = sequential_tables(cell, results, corner.vdd)
        elif cell.kind == "logic":
            figures[cell.name] = tables(cell, results, corner.vdd)
    text = liberty.library_text(corner, cells, figures, SLEWS, (LOWER, UPPER, THRESHOLD))
    path = Path(out) / liberty.file_name(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    elapsed = time.monotonic() - start
    counts = ", ".join(f"{cell.name} {deck_count([j for j in jobs if j['cell'] is cell], results)}"
                       for cell in sequential)
    print(f"characterise {corner.name}: {deck_count(jobs, results)} decks"
          f"{f' ({counts})' if counts else ''} on {workers} workers, {elapsed:.0f} s, "
          f"wrote {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raft_guard.characterise")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--extracted-dir", default="build/extracted")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--limits", default=str(spice.LIMITS))
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    names = args.cells or build.cell_names(args.cells_dir)
    if not names:
        raise CharacteriseError(f"no cell recipes in {args.cells_dir}")
    for name in args.corner:
        characterise(names, spice.corner_named(name, args.limits), args.out, args.cells_dir,
                     args.lef_dir, args.extracted_dir, args.work, args.workers)
    return 0


ERRORS = (CharacteriseError, spice.SpiceError, wave.WaveformError, logic.FunctionError,
          netlist.SchematicError, timing.TimingError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
