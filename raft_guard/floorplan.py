import argparse
import math
import random
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import assembly, cellgen, netlist, placer, router, technology
from . import template as tp
from .technology import RULES

HALVES = ("lower", "upper")
RAIL_CROSSING = tp.ROW_HEIGHT   # wire counted for each Metal2 crossing of the VDDV rail
CAPACITY = 4                    # channel tracks a net may count on before it is congested
DEPTH = 4                       # tracks a constraint chain may take before it costs
SHORT = 300                     # cost of a missing channel track, about six sites of width
TEMPERATURES = (3.0, 0.05)      # of the annealing, first and last move
MOVES = ("move", "swap", "flip", "form", "link")


class SearchError(ValueError):
    pass


@dataclass(frozen=True)
class Block:
    name: str
    forms: tuple   # each form a pair of token tuples (NMOS row, PMOS row)


@dataclass(frozen=True)
class Brief:
    cell: str
    seed: int
    moves: int
    candidates: int
    routes: int
    timing_nets: tuple
    blocks: tuple
    links: tuple
    start: object = None   # the State where the search begins


# BRIEF

def read_brief(path, subckt):
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"no floorplan brief {path}")
    cell = subckt.name
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{cell}: cannot read {path}: {error}") from None
    known = {"seed", "moves", "candidates", "routes", "timing_nets", "block", "links", "start"}
    unknown = sorted(set(data) - known)
    if unknown:
        raise SearchError(f"{cell}: unknown key {unknown[0]} in {path}")
    for key in ("seed", "moves", "candidates", "routes"):
        value = data.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < (key != "seed"):
            raise SearchError(f"{cell}: {key} must be a whole number"
                              f"{'' if key == 'seed' else ' of at least 1'}, not {value!r}")
    nets = data.get("timing_nets")
    if not isinstance(nets, list) or not nets or not all(isinstance(n, str) for n in nets):
        raise SearchError(f"{cell}: timing_nets must list net names")
    schematic_nets = {net for device in subckt.devices
                      for net in (device.drain, device.gate, device.source)}
    for net in nets:
        if net not in schematic_nets:
            raise SearchError(f"{cell}: timing net {net} is not in the schematic")

    devices = {device.name: device for device in placer.split_fingers(subckt.devices)}
    blocks, placed = [], []
    tables = data.get("block")
    if not isinstance(tables, list) or not tables:
        raise SearchError(f"{cell}: the brief gives no [[block]] tables")
    for table in tables:
        name = table.get("name")
        if not isinstance(name, str):
            raise SearchError(f"{cell}: a block has no name")
        forms = table.get("forms")
        if not isinstance(forms, list) or not forms:
            raise SearchError(f"{cell}: block {name} gives no forms")
        parsed = []
        for form in forms:
            if not isinstance(form, dict) or set(form) != {"nmos", "pmos"} or \
                    not all(isinstance(form[key], str) for key in form):
                raise SearchError(f"{cell}: a form of block {name} has exactly nmos and pmos")
            rows = (tuple(form["nmos"].split()), tuple(form["pmos"].split()))
            if len(_columns(rows[0])) != len(_columns(rows[1])):
                raise SearchError(f"{cell}: a form of block {name} has rows of unequal length")
            names = sorted(token for row in rows for token in row
                           if token not in (placer.BREAK, placer.SPLIT, placer.EMPTY))
            for token in names:
                if token not in devices:
                    raise SearchError(f"{cell}: block {name} names {token}, which is not "
                                      "in the schematic")
            if parsed and names != parsed[0][1]:
                raise SearchError(f"{cell}: the forms of block {name} place different devices")
            parsed.append((rows, names))
        placed += parsed[0][1]
        blocks.append(Block(name, tuple(rows for rows, _ in parsed)))
    twice = sorted({token for token in placed if placed.count(token) > 1})
    if twice:
        raise SearchError(f"{cell}: {', '.join(twice)} in more than one block")
    missing = sorted(set(devices) - set(placed))
    if missing:
        raise SearchError(f"{cell}: {', '.join(missing)} in no block")

    links = data.get("links", [])
    if not isinstance(links, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(d, str) for d in pair)
            for pair in links):
        raise SearchError(f"{cell}: links must be pairs of PMOS device names")
    for pair in links:
        for token in pair:
            if token not in devices or devices[token].kind != "p":
                raise SearchError(f"{cell}: link {token} is no PMOS device of the schematic")
    start = data.get("start")
    if start is not None:
        start = _read_start(cell, start, blocks)
    return Brief(cell, data["seed"], data["moves"], data["candidates"], data["routes"],
                 tuple(nets),
                 tuple(blocks), tuple(tuple(pair) for pair in links), start)


def _read_start(cell, start, blocks):
    """The start as a State: each half lists its blocks in order, each a name or a table
    {block = NAME, form = N (from 1), mirrored = true}."""
    names = [block.name for block in blocks]
    if not isinstance(start, dict) or set(start) != set(HALVES) or not all(
            isinstance(start[half], list) for half in HALVES):
        raise SearchError(f"{cell}: start gives the blocks of the lower and upper half")
    halves, forms, flips = [], [0] * len(blocks), [False] * len(blocks)
    for half in HALVES:
        order = []
        for entry in start[half]:
            if isinstance(entry, str):
                entry = {"block": entry}
            if not isinstance(entry, dict) or set(entry) - {"block", "form", "mirrored"} or \
                    entry.get("block") not in names:
                raise SearchError(f"{cell}: start entry {entry!r} names no block of the brief")
            index = names.index(entry["block"])
            form = entry.get("form", 1)
            if not isinstance(form, int) or isinstance(form, bool) or \
                    not 1 <= form <= len(blocks[index].forms):
                raise SearchError(f"{cell}: block {entry['block']} has no form {form!r}")
            if not isinstance(entry.get("mirrored", False), bool):
                raise SearchError(f"{cell}: mirrored of block {entry['block']} is true or false")
            forms[index], flips[index] = form - 1, entry.get("mirrored", False)
            order.append(index)
        halves.append(tuple(order))
    if sorted(halves[0] + halves[1]) != list(range(len(blocks))):
        raise SearchError(f"{cell}: start must list every block once")
    return halves, tuple(forms), tuple(flips)


def _columns(row):
    return [token for token in row if token not in (placer.BREAK, placer.SPLIT)]


# RECIPE OF A STATE

@dataclass(frozen=True)
class State:
    halves: tuple    # block indices of each half, left to right
    forms: tuple     # form of each block
    flips: tuple     # whether each block is drawn mirrored
    links: tuple     # whether each link of the brief is used


def recipe(brief, subckt, state):
    """The [[half]] rows and align pairs of a state, or None where a chain cannot join."""
    by_name = {device.name: device for device in placer.split_fingers(subckt.devices)}
    halves = []
    where = {}
    for half, order in enumerate(state.halves):
        rows = []
        for kind in (0, 1):
            tokens = []
            for block in order:
                row = brief.blocks[block].forms[state.forms[block]][kind]
                if state.flips[block]:
                    row = tuple(reversed(row))
                if tokens and row:
                    last = _chain_end(tokens)
                    first = _chain_start(row)
                    if not (last and first and _joins(by_name, last + first)):
                        tokens.append(placer.BREAK)
                tokens += row
            rows.append(" ".join(tokens))
        halves.append({"nmos": rows[0], "pmos": rows[1]})
        for block in order:
            for row in brief.blocks[block].forms[0]:
                for token in row:
                    where[token] = half
    align = [list(pair) for pair, used in zip(brief.links, state.links)
             if used and where[pair[0]] != where[pair[1]]]
    align = [pair if where[pair[0]] == 0 else pair[::-1] for pair in align]
    return {"half": halves, "align": align}


def _chain_end(tokens):
    chain = []
    for token in reversed(tokens):
        if token in (placer.BREAK, placer.EMPTY):
            break
        if token != placer.SPLIT:
            chain.append(token)
    return tuple(reversed(chain))


def _chain_start(tokens):
    chain = []
    for token in tokens:
        if token in (placer.BREAK, placer.EMPTY):
            break
        if token != placer.SPLIT:
            chain.append(token)
    return tuple(chain)


def _joins(by_name, chain):
    return _joins_cached(tuple(by_name[token] for token in chain))


@lru_cache(maxsize=None)
def _joins_cached(devices):
    try:
        placer._orient(list(devices), set(), "join")
    except placer.PlacementError:
        return False
    return True


# SCORE

@dataclass(frozen=True)
class Score:
    wider: float      # um, the wider half at its own pitches with linked columns lined up
    cycles: int       # nets in vertical constraint cycles, both channels
    depth: int        # tracks of the longest constraint chain, the deeper channel
    congestion: float  # um x nets over CAPACITY, both channels
    wire: float       # um of the timing nets' trunks and rail crossings
    short: int = 0    # tracks the channels lack at their most crowded points, both halves

    def value(self):
        return 100 * self.wider + 100 * self.cycles + 100 * max(0, self.depth - DEPTH) + \
            30 * self.congestion + self.wire + SHORT * self.short

    def routes(self):
        """Whether the router is expected to find tracks in both channels."""
        return self.short == 0


def score(brief, subckt, plan):
    """The estimate of a recipe without routing, or None where it cannot be placed."""
    try:
        rows, pairs = assembly.floorplan_rows(brief.cell, subckt, plan["half"], plan["align"])
        cellgen._mark_lone(rows, set(subckt.ports))
        extents = assembly._place_halves(brief.cell, rows, [{}, {}], False, pairs)
        width = round(cellgen.sites_for(max(extents)) * tp.SITE_WIDTH, 4)
        for index, columns in enumerate(rows):
            assembly._shift(columns, width, max(extents) if pairs else extents[index], False)
        crossings = assembly._rail_crossings(brief.cell, rows, width)
    except (cellgen.CellError, placer.PlacementError):
        return None
    congestion, wire, cycles, depth, short = 0.0, 0.0, 0, 0, 0
    for half, columns in enumerate(rows):
        short += _shortage(*_channel(columns, half, crossings))
        spans = _spans(columns, half, crossings)
        congestion += _congestion(list(spans.values()))
        above = _constraints(columns, half, crossings)
        cycles += _cycles(above)
        depth = max(depth, _depth(above))
        wire += sum(high - low for net, (low, high) in spans.items()
                    if net.split("~")[0] in brief.timing_nets)
    wire += RAIL_CROSSING * sum(1 for crossing in crossings if crossing.net in brief.timing_nets)
    return Score(round(max(extents), 4), cycles, depth, round(congestion, 4), round(wire, 4),
                 short)


def _served(crossings, half):
    """The alias of each (column, net) of the far half that a rail crossing serves."""
    return {(index, crossing.net): crossing.aliases[half] for crossing in crossings
            if crossing.far == half for index in crossing.members}


def _spans(columns, half, crossings):
    """Each net's trunk in one half as (left, right), a far-half group under its alias."""
    served = _served(crossings, half)
    points = {}
    for crossing in crossings:
        points.setdefault(crossing.aliases[half], []).append(crossing.x)
    for index, column in enumerate(columns):
        for net in sorted(assembly.visible(column)):
            if net in cellgen.SUPPLIES:
                continue
            points.setdefault(served.get((index, net), net), []).append(column.x)
    return {net: (min(xs), max(xs)) for net, xs in points.items() if len(xs) > 1}


def _channel(columns, half, crossings):
    """The pins that the router sees in one half as (x, NMOS net, PMOS net, gate), and
    each net's trunk as (left, right), a far-half group under its alias.

    A gate net takes a trunk even at a single column, since its contact lands on one, and
    a net that crosses the rail reaches its crossing's track."""
    aliases, reach = _served(crossings, half), {}
    for crossing in crossings:
        reach.setdefault(crossing.aliases[half], []).append(crossing.x)
    pins = []
    for index, column in enumerate(columns):
        if column.kind == "D":
            low, high = (net if net not in cellgen.SUPPLIES | column.lone else None
                         for net in (column.nmos, column.pmos))
            x, gate = column.x, False
        elif column.contact:
            low = column.nmos.device.gate if column.nmos else None
            high = column.pmos.device.gate if column.pmos and not column.fed else None
            x, gate = column.cx, True
        else:
            continue
        low, high = (aliases.get((index, net), net) for net in (low, high))
        if low or high:
            pins.append((x, low, high, gate))
    points = {net: list(xs) for net, xs in reach.items()}
    gates = set()
    for x, low, high, gate in pins:
        for net in {low, high} - {None}:
            points.setdefault(net, []).append(x)
            if gate:
                gates.add(net)
    trunks = {net: (min(xs), max(xs)) for net, xs in points.items()
              if len(xs) > 1 or net in reach or net in gates}
    return pins, trunks


def _shortage(pins, trunks):
    """Tracks the channel lacks at its most crowded point, where one track must stay spare.

    Trunks of two nets on one track keep M1.b apart past their Via1 ends. Tracks 2 and 7
    pass a diffusion contact's strap only for the contact's own net, so either counts
    only where no other net's contact of its row comes within a trunk end and M1.b."""
    margin = cellgen.TRUNK_END + RULES["M1.b"] / 2
    near = cellgen.TRUNK_END + RULES["M1.b"] + tp.BRANCH_WIDTH / 2
    spans = [(net, left - margin, right + margin) for net, (left, right) in trunks.items()]
    straps = [(x, low, high) for x, low, high, gate in pins if not gate]
    worst = -len(tp.OUTER_TRACKS)
    for point in sorted({left for _, left, _ in spans} | {pin[0] for pin in pins}):
        here = {net for net, left, right in spans if left - 1e-9 <= point <= right + 1e-9}
        tracks = len(tp.CHANNEL_TRACKS)
        for row in (1, 2):
            owners = {strap[row] for strap in straps
                      if strap[row] and abs(strap[0] - point) < near}
            tracks += not owners or (len(owners) == 1 and owners <= here)
        worst = max(worst, len(here) - tracks)
    return max(0, worst + 1)


def _constraints(columns, half, crossings):
    """The channel's vertical constraints as net to nets above it, with the tracks between
    them: a column whose NMOS and PMOS sides reach the channel on two nets holds the first
    below the second, two tracks apart at split poly."""
    served = _served(crossings, half)
    above = {}
    for index, column in enumerate(columns):
        if column.kind == "D":
            sides, weight = [column.nmos, column.pmos], 1
        elif column.contact and column.split and not column.fed:
            sides, weight = [column.nmos.device.gate, column.pmos.device.gate], 2
        else:
            continue
        seen = assembly.visible(column)
        if any(net is None or net in cellgen.SUPPLIES or net not in seen for net in sides):
            continue
        low, high = (served.get((index, net), net) for net in sides)
        if low != high:
            nets = above.setdefault(low, {})
            nets[high] = max(weight, nets.get(high, 0))
    return above


def _cycles(above):
    """Nets caught in a cycle of the constraints."""
    return sum(1 for net in sorted(above) if _reaches(above, net, net))


def _reaches(above, start, goal):
    stack, visited = list(above.get(start, {})), set()
    while stack:
        net = stack.pop()
        if net == goal:
            return True
        if net not in visited:
            visited.add(net)
            stack += list(above.get(net, {}))
    return False


def _depth(above):
    """Tracks that the longest chain of constraints needs, cycles cut at a repeat."""
    memo = {}

    def up(net, path):
        if net in path:
            return 0
        if net not in memo:
            memo[net] = max((weight + up(other, path | {net})
                             for other, weight in above.get(net, {}).items()), default=0)
        return memo[net]

    return 1 + max((up(net, frozenset()) for net in sorted(above)), default=0) if above else 0


def _congestion(spans):
    """Length times the count of trunks beyond CAPACITY, over the channel."""
    edges = sorted({x for span in spans for x in span})
    total = 0.0
    for left, right in zip(edges, edges[1:]):
        middle = (left + right) / 2
        count = sum(1 for low, high in spans if low <= middle <= high)
        total += max(0, count - CAPACITY) * (right - left)
    return total


# SEARCH

def first_state(brief):
    """The brief's start, or blocks in the brief's order split where the lower half holds
    half the columns."""
    count = len(brief.blocks)
    if brief.start is not None:
        halves, forms, flips = brief.start
        return State(tuple(halves), forms, flips, (True,) * len(brief.links))
    sizes = [len(_columns(block.forms[0][0])) for block in brief.blocks]
    total, lower = sum(sizes), []
    for index, size in enumerate(sizes):
        if sum(sizes[i] for i in lower) + size / 2 <= total / 2:
            lower.append(index)
    upper = [index for index in range(len(sizes)) if index not in lower]
    return State((tuple(lower), tuple(upper)), (0,) * count, (False,) * count,
                 (True,) * len(brief.links))


def mutate(brief, state, rng):
    halves = [list(order) for order in state.halves]
    forms, flips, links = list(state.forms), list(state.flips), list(state.links)
    kind = MOVES[rng.randrange(len(MOVES))]
    block = rng.randrange(len(brief.blocks))
    if kind == "move":
        for order in halves:
            if block in order:
                order.remove(block)
        target = halves[rng.randrange(2)]
        target.insert(rng.randrange(len(target) + 1), block)
    elif kind == "swap":
        other = rng.randrange(len(brief.blocks))
        for order in halves:
            for position, value in enumerate(order):
                if value == block:
                    order[position] = other
                elif value == other:
                    order[position] = block
    elif kind == "flip":
        flips[block] = not flips[block]
    elif kind == "form":
        forms[block] = (forms[block] + 1) % len(brief.blocks[block].forms)
    elif links:
        index = rng.randrange(len(links))
        links[index] = not links[index]
    return State(tuple(tuple(order) for order in halves), tuple(forms), tuple(flips),
                 tuple(links))


def anneal(brief, subckt):
    """Every floorplan the search scored, as text to (score, plan), in the order first met."""
    rng = random.Random(brief.seed)
    state = first_state(brief)
    seen = {}

    def evaluate(candidate):
        plan = recipe(brief, subckt, candidate)
        key = _text(plan)
        if key not in seen:
            seen[key] = (score(brief, subckt, plan), plan)
        return seen[key][0]

    current = evaluate(state)
    first, last = TEMPERATURES
    for move in range(brief.moves):
        temperature = first * (last / first) ** (move / max(1, brief.moves - 1))
        candidate = mutate(brief, state, rng)
        found = evaluate(candidate)
        if found is None:
            continue
        if current is None or found.value() <= current.value() or \
                rng.random() < math.exp((current.value() - found.value()) / temperature):
            state, current = candidate, found
    return seen


def _text(plan):
    lines = []
    for pair in plan["align"]:
        lines.append(f"align {pair[0]} {pair[1]}")
    for half in plan["half"]:
        lines.append(f"nmos {half['nmos']}")
        lines.append(f"pmos {half['pmos']}")
    return "\n".join(lines)


def _build(job):
    cell, cells_dir, plan = job
    subckt = netlist.read_subckt(Path(cells_dir) / f"{cell}.spice", cell)
    try:
        drawing = assembly.build_floorplan(cell, subckt, plan["half"], align=plan["align"])
    except (cellgen.CellError, router.RoutingError, placer.PlacementError) as error:
        return None, str(error)
    return tp.sites(drawing.width), round(drawing.area(technology.METAL2), 4)


def search(brief, subckt, cells_dir="cells", jobs=2):
    """The narrowest floorplan that builds. The best estimates and then the start are
    drawn by the generator, jobs at a time, up to the brief's count of routes or until the
    brief's count of candidates has built."""
    seen = anneal(brief, subckt)
    first = _text(recipe(brief, subckt, first_state(brief)))
    ranked = sorted(((found, key, plan) for key, (found, plan) in seen.items()
                     if found is not None),
                    key=lambda item: (item[0].value(), item[1]))
    # the start is drawn last of all, so the search never returns a wider cell than it
    routes = [item for item in ranked if item[1] != first][:brief.routes - 1]
    routes += [item for item in ranked if item[1] == first]
    if not ranked:
        raise SearchError(f"{brief.cell}: no floorplan of the search could be placed")
    results = []
    pool = ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else None
    try:
        for offset in range(0, len(routes), jobs):
            batch = routes[offset:offset + jobs]
            work = [(brief.cell, str(cells_dir), plan) for _, _, plan in batch]
            built = list(pool.map(_build, work)) if pool else [_build(job) for job in work]
            for (found, _, plan), (sites, detail) in zip(batch, built):
                results.append((len(results), found, plan, sites, detail))
            if sum(1 for result in results if result[3] is not None) >= brief.candidates:
                break
    finally:
        if pool:
            pool.shutdown()
    good = [result for result in results if result[3] is not None]
    if not good:
        raise SearchError(f"{brief.cell}: none of the {len(results)} floorplans drawn builds; "
                          f"the first: {results[0][4]}")
    best = min(good, key=lambda result: (result[3], result[1].wire, result[4], result[0]))
    return best, results, len(seen)


# DIFFUSION AS A WIRE

def stretched(halves):
    """Where a placement used a diffusion as a wire, as (half, column, um): a contact further
    than the wired contact pitch from the gate beside it, or two gates further apart than
    the contacted pitch across a diffusion with no contact."""
    found = []
    for half, columns in enumerate(halves):
        for index in range(1, len(columns)):
            previous, column = columns[index - 1], columns[index]
            if previous.kind == column.kind:
                continue
            diffusion = previous if previous.kind == "D" else column
            if cellgen._uncontacted(diffusion):
                continue
            gap = round(column.x - previous.x, 4)
            if gap > cellgen.CONTACT_TO_GATE_WIRED + 1e-6:
                found.append((half, index, gap))
        for index in range(1, len(columns) - 1):
            left, column, right = columns[index - 1], columns[index], columns[index + 1]
            if column.kind != "D" or left.kind != "G" or right.kind != "G" or \
                    not cellgen._uncontacted(column):
                continue
            pitch = cellgen.STACK_PITCH if cellgen._stacked(column) else \
                2 * cellgen.CONTACT_TO_GATE
            gap = round(right.x - left.x, 4)
            if gap > pitch + 1e-6:
                found.append((half, index, gap))
    return found


# RECIPE FILE

def recipe_text(brief, plan, command, found):
    names = {}
    for block in brief.blocks:
        for row in block.forms[0]:
            for token in row:
                if token not in (placer.BREAK, placer.SPLIT, placer.EMPTY):
                    names[token] = block.name
    lines = [f"# generated by `{command}`; edit the brief in cells/floorplans instead",
             f"# estimate: wider half {found.wider:.3f} um, {found.cycles} nets in constraint "
             f"cycles, congestion {found.congestion:.3f}, "
             f"timing wire {found.wire:.3f} um",
             'kind = "floorplan"',
             "timing_nets = [" + ", ".join(f'"{net}"' for net in brief.timing_nets) + "]"]
    if plan["align"]:
        lines.append("align = [" + ", ".join(f'["{a}", "{b}"]' for a, b in plan["align"]) + "]")
    for index, half in enumerate(plan["half"]):
        order = []
        for token in (half["nmos"] + " " + half["pmos"]).split():
            if token in names and names[token] not in order:
                order.append(names[token])
        lines += ["", f"# {HALVES[index]} half: {', '.join(order)}", "[[half]]",
                  f'nmos = "{half["nmos"]}"', f'pmos = "{half["pmos"]}"']
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raft_guard.floorplan")
    parser.add_argument("cell")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--out", help="recipe to write (default: the cell's recipe)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    start = time.perf_counter()
    cells = Path(args.cells_dir)
    subckt = netlist.read_subckt(cells / f"{args.cell}.spice", args.cell)
    brief = read_brief(cells / "floorplans" / f"{args.cell}.toml", subckt)
    best, results, count = search(brief, subckt, cells, args.jobs)
    rank, found, plan, sites, metal2 = best
    command = f"python3 -m raft_guard.floorplan {args.cell}"
    out = Path(args.out) if args.out else cells / f"{args.cell}.toml"
    out.write_text(recipe_text(brief, plan, command, found))
    for number, result in enumerate(results):
        built = f"{result[3]} sites, Metal2 {result[4]} um2" if result[3] is not None \
            else f"fails: {result[4]}"
        print(f"  {number + 1}: wider half {result[1].wider:.3f} um, congestion "
              f"{result[1].congestion:.3f}, wire {result[1].wire:.3f} um; {built}")
    print(f"{args.cell}: seed {brief.seed}, {brief.moves} moves, {count} floorplans scored, "
          f"candidate {rank + 1} of {len(results)} drawn at {sites} sites, "
          f"{time.perf_counter() - start:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SearchError, cellgen.CellError, netlist.SchematicError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
