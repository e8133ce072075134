import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TIMING_DIR = "timing"   # under the cells folder, so that cell_names never takes it for a recipe
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
SENSES = ("positive_unate", "negative_unate", "non_unate")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling")
TESTS = ("delay", "stands")
ASSIGNMENT = re.compile(r"^([@~]?)([A-Za-z_][A-Za-z0-9_]*)=([01])$")
WAIT = re.compile(r"^wait=(\d+(?:\.\d*)?|\.\d+)$")


class TimingError(ValueError):
    pass


@dataclass
class Step:
    levels: dict                 # pin -> level after the step, sharp edges
    related: tuple | None = None       # (pin, level) of the measured edge
    constrained: tuple | None = None   # (pin, level) of the edge at the searched offset
    wait: float | None = None          # ns, for a step that measures nothing


@dataclass
class Case:
    name: str
    start: dict                  # input levels at the operating point
    nets: dict                   # internal nets set at the operating point
    steps: list
    edge: str | None = None      # constrained edge of a constraint case


@dataclass
class DelayArc:
    output: str
    related: str
    type: str
    sense: str
    cases: list


@dataclass
class Constraint:
    pin: str
    related: str
    type: str
    test: str
    output: str
    load: float
    points: tuple                # positions in the related and the constrained slew index
    first: tuple                 # ns, bracket of the first point
    width: float                 # ns, half-width of a bracket about a neighbour's result
    reference: float | None
    cases: list

    @property
    def before(self):
        """True where the constrained edge comes before the related one (setup, recovery)."""
        return self.type.startswith(("setup", "recovery"))


@dataclass
class Description:
    cell: str
    inputs: tuple
    outputs: tuple
    clocks: tuple
    slews: dict                  # input -> ns, the last entry is its max_transition
    loads: dict                  # output -> pF, the last entry is its max_capacitance
    windows: dict
    ff: dict | None
    statetable: dict | None
    functions: dict              # output -> ("function" or "state_function", text)
    delays: list
    constraints: list
    power: dict                  # input -> cases
    leakage: list                # (input levels, internal net levels) of each state
    power_windows: dict = field(default_factory=dict)   # input -> ns after its own edge

    def slew_points(self, constraint):
        related, pin = constraint.points
        return ([self.slews[constraint.related][k] for k in related],
                [self.slews[constraint.pin][k] for k in pin])


# READING

def path_of(name, cells_dir="cells"):
    return Path(cells_dir) / TIMING_DIR / f"{name}.toml"


def exists(name, cells_dir="cells"):
    return path_of(name, cells_dir).is_file()


def read(name, ports, cells_dir="cells", supplies=("VDD", "VDDV", "VSS")):
    """The timing description of a cell, checked against its ports."""
    path = path_of(name, cells_dir)
    if not path.is_file():
        raise TimingError(f"no timing description {path}")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise TimingError(f"{path}: {error}") from None
    try:
        return _description(name, ports, data, supplies)
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, TimingError):
            raise TimingError(f"{path}: {error}") from None
        raise TimingError(f"{path}: cannot read {error}") from None


def _description(name, ports, data, supplies):
    outputs = tuple(data["outputs"])
    for output in outputs:
        if output not in ports:
            raise TimingError(f"output {output} is no port of {name}")
    inputs = tuple(p for p in ports if p not in supplies and p not in outputs)
    clocks = tuple(data.get("clocks", ()))
    _known(clocks, inputs, "clock")

    slews = {pin: _increasing(data["slews"][pin], f"slews of {pin}") for pin in inputs}
    loads = {pin: _increasing(data["loads"][pin], f"loads of {pin}") for pin in outputs}
    windows = data["windows"]
    for key in ("step", "input", *outputs):
        if key not in windows:
            raise TimingError(f"[windows] has no {key}")

    functions = {}
    for output, entry in data["outputs"].items():
        kinds = [k for k in ("function", "state_function") if k in entry]
        if len(kinds) != 1:
            raise TimingError(f"output {output} needs exactly one of function and state_function")
        functions[output] = (kinds[0], entry[kinds[0]])

    description = Description(
        name, inputs, outputs, clocks, slews, loads, windows,
        data.get("ff"), data.get("statetable"), functions, [], [], {}, [])
    if description.statetable is not None:
        _check_statetable(description.statetable)

    for entry in data.get("delay", []):
        _known([entry["output"]], outputs, "output")
        _known([entry["related"]], inputs, "related pin")
        if entry["type"] not in DELAY_TYPES:
            raise TimingError(f"unknown delay type {entry['type']!r}")
        if entry["sense"] not in SENSES:
            raise TimingError(f"unknown timing sense {entry['sense']!r}")
        cases = [_case(c, inputs, entry["related"]) for c in entry["cases"]]
        description.delays.append(DelayArc(entry["output"], entry["related"], entry["type"],
                                           entry["sense"], cases))

    for entry in data.get("constraint", []):
        _known([entry["pin"], entry["related"]], inputs, "pin")
        _known([entry["output"]], outputs, "output")
        if entry["type"] not in CONSTRAINT_TYPES:
            raise TimingError(f"unknown constraint type {entry['type']!r}")
        if entry["test"] not in TESTS:
            raise TimingError(f"unknown constraint test {entry['test']!r}")
        points = tuple(tuple(p) for p in entry["points"])
        for positions, pin in zip(points, (entry["related"], entry["pin"])):
            if not positions or any(not 0 <= k < len(slews[pin]) for k in positions):
                raise TimingError(f"{entry['type']} of {entry['pin']}: a point lies outside "
                                  f"the slews of {pin}")
        first = tuple(float(v) for v in entry["first"])
        if len(first) != 2 or not first[0] < first[1]:
            raise TimingError(f"{entry['type']} of {entry['pin']}: first must be [low, high]")
        reference = entry.get("reference")
        if entry["test"] == "delay" and reference is None:
            raise TimingError(f"{entry['type']} of {entry['pin']}: a delay test needs a "
                              "reference offset")
        cases = [_case(c, inputs, entry["related"], entry["pin"]) for c in entry["cases"]]
        for case in cases:
            if case.edge not in ("rise", "fall"):
                raise TimingError(f"{entry['type']} of {entry['pin']}: case {case.name} needs "
                                  "edge rise or fall")
        description.constraints.append(Constraint(
            entry["pin"], entry["related"], entry["type"], entry["test"], entry["output"],
            float(entry["load"]), points, first, float(entry["width"]),
            None if reference is None else float(reference), cases))

    for pin, entry in data.get("power", {}).items():
        _known([pin], inputs, "power pin")
        description.power[pin] = [_case(c, inputs, pin) for c in entry["cases"]]
        description.power_windows[pin] = float(entry.get("window", windows["input"]))
    for pin in inputs:
        if pin not in description.power:
            raise TimingError(f"input {pin} has no [power.{pin}] cases")

    for entry in data["leakage"]:
        state = levels(entry["inputs"], "leakage")
        if sorted(state) != sorted(inputs):
            raise TimingError(f"leakage state {entry['inputs']!r} must set every input once")
        description.leakage.append((state, levels(entry.get("nets", ""), "leakage")))
    if not description.leakage:
        raise TimingError("no leakage state")
    return description


def _known(names, allowed, label):
    for name in names:
        if name not in allowed:
            raise TimingError(f"{label} {name} is none of {', '.join(allowed)}")


def _increasing(values, label):
    values = tuple(float(v) for v in values)
    if not values or any(v <= 0 for v in values) or list(values) != sorted(set(values)):
        raise TimingError(f"{label} must be positive and increasing")
    return values


def _check_statetable(table):
    inputs, states = table["inputs"], table["states"]
    for number, row in enumerate(table["rows"], 1):
        parts = [part.split() for part in row.split(":")]
        if [len(p) for p in parts] != [len(inputs), len(states), len(states)]:
            raise TimingError(f"statetable row {number} does not fit {len(inputs)} inputs "
                              f"and {len(states)} states: {row!r}")
        for value in parts[0]:
            if value not in ("L", "H", "-", "R", "F"):
                raise TimingError(f"statetable row {number}: input value {value!r}")
        for value in parts[1]:
            if value not in ("L", "H", "-"):
                raise TimingError(f"statetable row {number}: state value {value!r}")
        for value in parts[2]:
            if value not in ("L", "H", "N", "-", "X"):
                raise TimingError(f"statetable row {number}: next state value {value!r}")


def levels(text, label):
    found = {}
    for word in text.split():
        match = ASSIGNMENT.match(word)
        if not match or match.group(1):
            raise TimingError(f"{label}: cannot read {word!r}")
        found[match.group(2)] = int(match.group(3))
    return found


def _case(entry, inputs, related, constrained=None):
    name = entry.get("name", "case")
    start = levels(entry["start"], name)
    missing = [pin for pin in inputs if pin not in start]
    if missing:
        raise TimingError(f"case {name}: start gives no level for {', '.join(missing)}")
    _known(start, inputs, f"case {name}: input")
    nets = levels(entry.get("nets", ""), name)
    current = dict(start)
    steps = []
    for text in entry["steps"]:
        step = parse_step(text, inputs, f"case {name}")
        for pin, level in step.levels.items():
            current[pin] = level
        for marked, role in ((step.related, related), (step.constrained, constrained)):
            if marked is None:
                continue
            pin, level = marked
            if pin != role:
                raise TimingError(f"case {name}: {text!r} moves {pin}, not {role}")
            if current[pin] == level:
                raise TimingError(f"case {name}: {text!r} does not move {pin}")
            current[pin] = level
        if step.constrained and not step.related:
            raise TimingError(f"case {name}: {text!r} has a searched edge but no measured one")
        steps.append(step)
    if related is not None and not any(step.related for step in steps):
        raise TimingError(f"case {name} measures nothing")
    if constrained is not None and not any(step.constrained for step in steps):
        raise TimingError(f"case {name} has no searched edge of {constrained}")
    return Case(name, start, nets, steps, entry.get("edge"))


def parse_step(text, inputs, label):
    step = Step({})
    for word in text.split():
        wait = WAIT.match(word)
        if wait:
            step.wait = float(wait.group(1))
            continue
        match = ASSIGNMENT.match(word)
        if not match:
            raise TimingError(f"{label}: cannot read {word!r} in {text!r}")
        mark, pin, level = match.group(1), match.group(2), int(match.group(3))
        if pin not in inputs:
            raise TimingError(f"{label}: {pin} is no input")
        if pin in step.levels or pin in (step.related or ())[:1] or \
                pin in (step.constrained or ())[:1]:
            raise TimingError(f"{label}: {pin} is set twice in {text!r}")
        if mark == "@":
            if step.related:
                raise TimingError(f"{label}: two measured edges in {text!r}")
            step.related = (pin, level)
        elif mark == "~":
            if step.constrained:
                raise TimingError(f"{label}: two searched edges in {text!r}")
            step.constrained = (pin, level)
        else:
            step.levels[pin] = level
    if step.related and step.wait is not None:
        raise TimingError(f"{label}: a measured step takes its window, not a wait: {text!r}")
    return step
