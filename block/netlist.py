import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from raft_guard import logic

MODULE = "rg_block"
SUPPLIES = {"VDD", "VDDV", "VSS"}

# PATH GROUPS
# name: (paths, stages)
PATHS = {"fast": (8, 2), "moderate": (8, 12), "critical": (4, 40)}
FANOUT = 16
CONSTANT_STAGES = 4
WINDOW_LOADS = 8  # CW inputs that one window generator serves through its buffer


class NetlistError(Exception):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    function: str  # inverter, buffer, tie or window
    drive: int


@dataclass
class Block:
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    instances: list = field(default_factory=list)  # (cell, instance, {pin: net})
    assigns: list = field(default_factory=list)

    def add(self, cell, pins):
        name = f"u{len(self.instances)}"
        self.instances.append((cell, name, pins))
        return name


# LIBRARY

def lef_pins(path):
    text = path.read_text()
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S):
        direction = re.search(r"DIRECTION (\w+)", body)
        pins[name] = direction[1] if direction else None
    if not pins:
        raise NetlistError(f"{path}: no PIN")
    return pins


def role(functions, inputs, outputs):
    """inverter, buffer or tie from the recipe's [function] table, or None."""
    if set(functions) != set(outputs):
        return None
    try:
        parsed = [logic.Function(str(functions[pin])) for pin in outputs]
    except logic.FunctionError as error:
        raise NetlistError(str(error)) from None
    if not inputs and sorted(function({}) for function in parsed if not function.inputs) == [0, 1]:
        return "tie" if len(parsed) == 2 else None
    if len(inputs) == 1 and len(parsed) == 1 and parsed[0].inputs == tuple(inputs):
        try:
            sense = logic.timing_sense(parsed[0], inputs[0])
        except logic.FunctionError:
            return None
        return {"positive_unate": "buffer", "negative_unate": "inverter"}.get(sense)
    return None


def logic_cells(cells_dir, lef_dir):
    found = []
    for path in sorted(Path(cells_dir).glob("*.toml")):
        with path.open("rb") as handle:
            recipe = tomllib.load(handle)
        if recipe.get("kind") != "logic":
            continue
        name = path.stem
        lef = Path(lef_dir) / f"{name}.lef"
        if not lef.is_file():
            raise NetlistError(f"{name}: no {lef}")
        pins = {pin: way for pin, way in lef_pins(lef).items() if pin not in SUPPLIES}
        inputs = sorted(pin for pin, way in pins.items() if way == "INPUT")
        outputs = sorted(pin for pin, way in pins.items() if way == "OUTPUT")
        kind = role(recipe.get("function", {}), inputs, outputs)
        if kind is None:
            raise NetlistError(f"{name}: the block has no place for a cell with inputs {inputs}, outputs {outputs} "
                               f"and the function {recipe.get('function')}")
        if kind == "tie":
            outputs = sorted(outputs, key=lambda pin: str(recipe["function"][pin]).strip() != "1")  # high first
        if kind == "inverter" and outputs == ["CW"]:
            # a window generator is an inverter by function, but its delay belongs on a CW net
            kind = "window"
        drive = re.search(r"_(\d+)$", name)
        found.append(Cell(name, inputs, outputs, kind, int(drive[1]) if drive else 1))
    if not found:
        raise NetlistError(f"no logic cell in {cells_dir}")
    return found


# BLOCK

def generate(cells):
    stages = [cell for cell in cells if cell.function in ("inverter", "buffer")]
    ties = [cell for cell in cells if cell.function == "tie"]
    if not stages or not ties:
        raise NetlistError("the block needs an inverter or buffer and a tie cell")
    weakest = min(cell.drive for cell in stages)
    chain = sorted((cell for cell in stages if cell.drive == weakest), key=lambda cell: (cell.function != "inverter", cell.name))
    buffers = [cell for cell in stages if cell.function == "buffer"]
    driver = max(buffers or stages, key=lambda cell: (cell.drive, cell.name))
    leaves = [cell for cell in stages if cell.function == "inverter" and cell.drive == weakest] or chain
    block = Block()

    def stage(cell, net_in, net_out):
        return block.add(cell, {cell.inputs[0]: net_in, cell.outputs[0]: net_out})

    def run(start, end, count, offset=0):
        net = start
        for index in range(count):
            cell = chain[(index + offset) % len(chain)]
            following = end if index == count - 1 else f"{end}_s{index}"
            stage(cell, net, following)
            net = following

    # graded paths
    for group, (paths, depth) in PATHS.items():
        for path in range(paths):
            start, end = f"{group}_in_{path}", f"{group}_out_{path}"
            block.inputs.append(start)
            block.outputs.append(end)
            run(start, end, depth, path)

    # fan-out of one net
    block.inputs.append("fan_in")
    stage(driver, "fan_in", "fan")
    for leaf in range(FANOUT):
        cell = leaves[leaf % len(leaves)]
        block.outputs.append(f"fan_out_{leaf}")
        stage(cell, "fan", f"fan_out_{leaf}")

    # checking windows, each buffered to its CW loads
    for number, window in enumerate(cell for cell in cells if cell.function == "window"):
        block.inputs.append(f"window_clk_{number}")
        stage(window, f"window_clk_{number}", f"window_cw_{number}")
        stage(driver, f"window_cw_{number}", f"window_buf_{number}")
        for load in range(WINDOW_LOADS):
            block.outputs.append(f"window_out_{number}_{load}")
            stage(leaves[load % len(leaves)], f"window_buf_{number}", f"window_out_{number}_{load}")

    # constants
    tie = ties[0]
    block.outputs += ["const_chain", "const_lo", "const_hi", "const_chain_lo"]
    high, low = tie.outputs
    block.add(tie, {high: "tie_hi_0", low: "const_lo"})
    run("tie_hi_0", "const_chain", CONSTANT_STAGES)
    block.add(tie, {high: "const_hi", low: "tie_lo_1"})
    run("tie_lo_1", "const_chain_lo", CONSTANT_STAGES, 1)
    for extra in ties[1:]:
        block.outputs.append(f"const_{extra.name}")
        block.add(extra, {extra.outputs[0]: f"const_{extra.name}", extra.outputs[1]: f"open_{extra.name}"})

    missing = {cell.name for cell in cells} - {cell.name for cell, _, _ in block.instances}
    if missing:
        raise NetlistError(f"the block leaves out {', '.join(sorted(missing))}")
    return block


def verilog(block, generator):
    lines = [f"// Generated by {generator}; edit the generator, not this file.",
             f"module {MODULE} ({', '.join(block.inputs + block.outputs)});"]
    lines += [f"  input {name};" for name in block.inputs]
    lines += [f"  output {name};" for name in block.outputs]
    ports = set(block.inputs + block.outputs)
    wires = sorted({net for _, _, pins in block.instances for net in pins.values()} - ports)
    lines += [f"  wire {name};" for name in wires]
    lines.append("")
    for cell, name, pins in block.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in sorted(pins.items()))
        lines.append(f"  {cell.name} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def counts(block):
    tally = {}
    for cell, _, _ in block.instances:
        tally[cell.name] = tally.get(cell.name, 0) + 1
    return tally


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m block.netlist")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--out", default=f"build/block/{MODULE}.v")
    args = parser.parse_args(argv)
    block = generate(logic_cells(args.cells_dir, args.lef_dir))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(verilog(block, "block/netlist.py"))
    tally = counts(block)
    print(f"{out}: {sum(tally.values())} cells, " + ", ".join(f"{name} {count}" for name, count in sorted(tally.items())))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
