import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from raft_guard import technology, template

from . import checks, netlist
from .design import DesignError, read_def, read_lef

ROOT = Path(__file__).resolve().parent.parent
MAX_THREADS = 3
UTILISATION = 0.55  # logic cells over the core, before taps
MARGIN = (10.08, 7.56)  # die to core, x and y: 21 sites and one row pair


class FlowError(Exception):
    pass


def kit_lef():
    try:
        path = technology.pdk_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    except technology.KitError as error:
        raise FlowError(str(error)) from None
    if not path.is_file():
        raise FlowError(f"no technology LEF of ihp-sg13g2 at {path}")
    return path


def cores():
    return len(os.sched_getaffinity(0))


def threads():
    wanted = os.environ.get("BLOCK_THREADS") or str(cores())
    if not wanted.isdigit() or int(wanted) < 1:
        raise FlowError(f"BLOCK_THREADS is not a count: {wanted}")
    return min(int(wanted), MAX_THREADS)


def core_size(sites, utilisation=UTILISATION):
    """Width and height in um of a near-square core of whole row pairs holding the sites given."""
    pair = 2 * template.ROW_HEIGHT
    area = sites * template.SITE_WIDTH * template.ROW_HEIGHT / utilisation
    pairs = max(1, round(math.sqrt(area) / pair))
    width = math.ceil(area / (pairs * pair) / template.SITE_WIDTH)
    return round(width * template.SITE_WIDTH, 3), round(pairs * pair, 3)


def run_tool(name, command, log, env=None, expected=()):
    start = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    text = Path(log).read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().startswith("[ERROR")]
    for line in text.splitlines():
        if line.startswith("rg-step "):
            print(f"  {name} {line[len('rg-step '):]}")
    if process.returncode or errors:
        shown = "; ".join(errors[:3]) or f"exit status {process.returncode}"
        raise FlowError(f"{name} failed: {shown}; see {log}")
    missing = [str(path) for path in expected if not Path(path).is_file()]
    if missing:
        raise FlowError(f"{name} left no {', '.join(missing)}; see {log}")
    return time.monotonic() - start, text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m block.run")
    parser.add_argument("--out", default="build/block")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--sites-lef", default="lef/raft_guard_sites.lef")
    parser.add_argument("--gds-dir", default="build/gds")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("6_final.odb", "6_final.def", "6_final.gds"):
        (out / stale).unlink(missing_ok=True)
    count = threads()
    tech_lef = kit_lef()
    times = {}

    def step(name, seconds):
        times[name] = seconds
        print(f"step block {name}: {seconds:.1f} s", flush=True)

    # netlist
    start = time.monotonic()
    cells = netlist.logic_cells(ROOT / "cells", ROOT / args.lef_dir)
    block = netlist.generate(cells)
    verilog = out / f"{netlist.MODULE}.v"
    verilog.write_text(netlist.verilog(block, "block/netlist.py"))
    lefs = [tech_lef, ROOT / args.sites_lef, *sorted((ROOT / args.lef_dir).glob("rg_*.lef"))]
    library = read_lef(lefs)
    sites = sum(library.macros[cell.name].width for cell, _, _ in block.instances) / round(template.SITE_WIDTH * library.units)
    width, height = core_size(sites)
    step("netlist", time.monotonic() - start)

    # place and route
    env = dict(os.environ, RG_NETLIST=str(verilog), RG_OUT=str(out), RG_LEF_DIR=str(ROOT / args.lef_dir), RG_SITES_LEF=str(ROOT / args.sites_lef),
               RG_TECH_LEF=str(tech_lef), RG_CORE_WIDTH=f"{width:.2f}", RG_CORE_HEIGHT=f"{height:.2f}",
               RG_MARGIN_X=f"{MARGIN[0]:.2f}", RG_MARGIN_Y=f"{MARGIN[1]:.2f}", RG_THREADS=str(count))
    seconds, log = run_tool("openroad", ["openroad", "-exit", "-no_init", str(ROOT / "block/flow.tcl")], out / "flow.log", env,
                            [out / "6_final.odb", out / "6_final.def"])
    step(f"place and route ({count} threads)", seconds)

    # stream
    python = os.environ.get("PYTHON_EXE") or "python3"
    seconds, _ = run_tool("stream", [python, str(ROOT / "block/stream.py"), "--def", str(out / "6_final.def"),
                                     "--tech-lef", str(tech_lef), "--sites-lef", str(ROOT / args.sites_lef),
                                     "--lef-dir", str(ROOT / args.lef_dir),
                                     "--gds-dir", str(ROOT / args.gds_dir), "--out", str(out / "6_final.gds")],
                          out / "stream.log", expected=[out / "6_final.gds"])
    step("stream", seconds)

    # own checks
    start = time.monotonic()
    results = checks.run(out / "6_final.def", lefs, ROOT / args.gds_dir)
    for result in results:
        print("\n".join(result.lines()))
    step("checks", time.monotonic() - start)

    figures = block_figures(out / "6_final.def", lefs, log, times, count)
    (out / "figures.txt").write_text("\n".join(figures) + "\n")
    print("\n".join(figures))
    if not all(result.passed for result in results):
        raise FlowError("a block check failed")
    return 0


def block_figures(def_path, lefs, log, times, count):
    library = read_lef(lefs)
    design = read_def(def_path, library)
    units = design.units
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", Path(def_path).read_text())
    x0 = min(row.x for row in design.rows)
    x1 = max(row.x + row.width for row in design.rows)
    y0 = min(row.y for row in design.rows)
    y1 = max(row.y + row.height for row in design.rows)
    core = (x1 - x0) * (y1 - y0) / units ** 2
    tally, area = {}, {}
    for component in design.components.values():
        macro = library.macros[component.master]
        tally[component.master] = tally.get(component.master, 0) + 1
        area[component.master] = area.get(component.master, 0) + macro.width * macro.height / units ** 2
    placed = sum(value for name, value in area.items() if "_fill_" not in name)
    logic = sum(value for name, value in area.items() if "_fill_" not in name and "_tap_" not in name)
    wire = re.findall(r"Total wire length = ([\d.]+) um", log)
    if not wire:
        raise FlowError("the flow log gives no routed wire length")
    lines = [f"die: {(int(die[3]) - int(die[1])) / units:.2f} x {(int(die[4]) - int(die[2])) / units:.2f} um",
             f"core: {(x1 - x0) / units:.2f} x {(y1 - y0) / units:.2f} um, {len(design.rows)} rows",
             f"utilisation: {100 * placed / core:.1f}% with taps, {100 * logic / core:.1f}% logic alone",
             f"routed wire length: {float(wire[-1]):.0f} um",
             f"instances: {sum(tally.values())}"]
    lines += [f"cell {name}: {tally[name]}" for name in sorted(tally)]
    lines += [f"time {name}: {seconds:.1f} s" for name, seconds in times.items()]
    lines.append(f"threads: {count}, on {cores()} cores")
    return lines


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, DesignError, netlist.NetlistError) as error:
        print(f"[ERROR RG] {error}", file=sys.stderr)
        sys.exit(1)
