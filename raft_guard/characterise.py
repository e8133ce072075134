import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from . import build, liberty, logic, netlist, spice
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

    @property
    def inputs(self):
        outputs = set(self.functions)
        return tuple(p for p in self.ports if p not in SUPPLIES and p not in outputs)

    @property
    def outputs(self):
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
    if kind == "logic":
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


def leakage_deck(cell, corner, state):
    lines = spice.header(f"{cell.name} leakage {logic.when(state, cell.inputs) or 'static'}, "
                         f"{corner.name}", corner)
    lines += [line.format(vdd=corner.vdd) for line in _instance(cell)]
    for name in cell.inputs:
        lines.append(f"vin_{name.lower()} {name.lower()} 0 {corner.vdd if state[name] else 0}")
    lines += spice.control(["op", *[f"print i({name})" for name in leakage_sources(cell)]])
    return lines


def leakage_sources(cell):
    return ["vvddv", "vvdd", *[f"vin_{name.lower()}" for name in cell.inputs]]


def source_power(cell, corner, state, currents):
    """Power that every source delivers, supplies and driven inputs alike."""
    levels = {"vvddv": corner.vdd, "vvdd": corner.vdd}
    levels.update({f"vin_{name.lower()}": corner.vdd if state[name] else 0.0
                   for name in cell.inputs})
    return -sum(levels[name] * currents[f"i({name})"] for name in levels)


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
    _FOLDER = Path(base) / f"worker{os.getpid()}"
    _FOLDER.mkdir(parents=True, exist_ok=True)


def _run_job(job):
    try:
        return _measure(job)
    except (spice.SpiceError, wave.WaveformError, CharacteriseError) as error:
        raise CharacteriseError(f"{job['cell'].name} {job['corner'].name} {job['key'][0]} "
                                f"{job['key'][2:]}: {error}") from None


def _measure(job):
    cell, corner, kind = job["cell"], job["corner"], job["kind"]
    if kind == "leakage":
        output = spice.run(leakage_deck(cell, corner, job["state"]), _FOLDER, "leakage")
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
    """Cells of the kinds characterised so far, and the names of the rest.

    Sequential cells have no characterisation yet, so they stay out of the Liberty."""
    kept = [cell for cell in cells if cell.kind in CHARACTERISED]
    return kept, sorted(cell.name for cell in cells if cell.kind not in CHARACTERISED)


def characterise(names, corner, out, cells_dir="cells", lef_dir="build/lef",
                 extracted_dir="build/extracted", work="build/characterise", workers=None):
    workers = workers or len(os.sched_getaffinity(0))
    start = time.monotonic()
    cells, left_out = characterised([describe(name, cells_dir, lef_dir, extracted_dir)
                                     for name in names])
    if left_out:
        print(f"characterise {corner.name}: not characterised {', '.join(left_out)}")
    jobs = [job for cell in cells if cell.kind == "logic" for job in jobs_for(cell, corner)]
    results = run_jobs(jobs, Path(work) / corner.name, workers)
    figures = {cell.name: tables(cell, results, corner.vdd)
               for cell in cells if cell.kind == "logic"}
    text = liberty.library_text(corner, cells, figures, SLEWS, (LOWER, UPPER, THRESHOLD))
    path = Path(out) / liberty.file_name(corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    elapsed = time.monotonic() - start
    print(f"characterise {corner.name}: {len(jobs)} decks on {workers} workers, "
          f"{elapsed:.0f} s, wrote {path}")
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
          netlist.SchematicError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
