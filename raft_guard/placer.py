from dataclasses import dataclass, replace
from itertools import product

SEARCH_LIMIT = 200_000  # nodes visited before the best order so far is taken


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Side:
    """One device as placed: its left and right diffusion nets."""
    device: object
    left: str
    right: str


@dataclass(frozen=True)
class GateColumn:
    nmos: Side | None
    pmos: Side | None


@dataclass(frozen=True)
class DiffusionColumn:
    nmos: tuple      # () nothing, (net,) shared or island end, (left, right) a break
    pmos: tuple


@dataclass(frozen=True)
class Placement:
    gates: tuple
    diffusions: tuple
    islands: int

    def breaks(self):
        return sum(len(column.nmos) == 2 for column in self.diffusions) + \
            sum(len(column.pmos) == 2 for column in self.diffusions)

    def strap_runs(self):
        return strap_runs([(gate.nmos, gate.pmos) for gate in self.gates])


def split_fingers(devices):
    """One device a finger; the fingers alternate drain and source so they chain."""
    result = []
    for device in devices:
        fingers = getattr(device, "fingers", 1)
        if fingers == 1:
            result.append(device)
            continue
        width = round(device.width / fingers, 4)
        for index in range(fingers):
            drain, source = (device.drain, device.source) if index % 2 == 0 \
                else (device.source, device.drain)
            result.append(replace(device, name=f"{device.name}.{index}", drain=drain,
                                  source=source, width=width, fingers=1))
    return result


def pair_devices(devices):
    """Pairs each NMOS with a PMOS on the same gate net; the rest stand alone."""
    devices = split_fingers(devices)
    nmos = [d for d in devices if d.kind == "n"]
    pmos = [d for d in devices if d.kind == "p"]
    units = []
    free = list(pmos)
    for device in nmos:
        match = next((p for p in free if p.gate == device.gate), None)
        if match is not None:
            free.remove(match)
        units.append((device, match))
    units.extend((None, device) for device in free)
    return units


def _orientations(device):
    if device is None:
        return [None]
    if device.drain == device.source:
        return [Side(device, device.source, device.drain)]
    return [Side(device, device.source, device.drain), Side(device, device.drain, device.source)]


def _row_islands(sides):
    islands = 0
    previous = None
    for side in sides:
        if side is not None and (previous is None or previous.right != side.left):
            islands += 1
        previous = side
    return islands


def _facing(order, index, step):
    """Nets, one a row, of the contact column beside a gate on one side."""
    nets = []
    for row in (0, 1):
        side = order[index][row]
        if side is not None:
            nets.append(side.left if step < 0 else side.right)
            continue
        neighbour = index + step
        if 0 <= neighbour < len(order) and order[neighbour][row] is not None:
            other = order[neighbour][row]
            nets.append(other.right if step < 0 else other.left)
    return nets


def gate_net(gate):
    """The one net on the poly of a gate column, or None for split poly."""
    nets = {side.device.gate for side in gate if side is not None}
    return nets.pop() if len(nets) == 1 else None


def strap_runs(order):
    """Runs of neighbouring gate columns on one net, as tuples of gate indices.

    Only diffusion columns stand between two gates of a run, so a poly strap across the
    channel joins them and one contact serves the run."""
    runs = []
    start = 0
    for index in range(1, len(order) + 1):
        net = gate_net(order[start])
        if index < len(order) and net is not None and gate_net(order[index]) == net:
            continue
        if index - start > 1:
            runs.append(tuple(range(start, index)))
        start = index
    return runs


def _wired_sides(order, rails, complete=True, straps=True):
    """Contacted gate sides that face a contact column carrying a signal in either row.

    Each one moves that column out by the wider gate-contact pitch, so the count ranks
    orders of equal islands by width. A strap run has one contact, on its cheapest gate."""
    sides = [sum(any(net not in rails for net in _facing(order, index, step))
                 for step in (-1, 1)) for index in range(len(order))]
    if not complete and order:
        # the last gate may still join a run, so a partial order stays a lower bound
        sides[-1] = 0
    count = sum(sides)
    for run in strap_runs(order) if straps else ():
        members = [sides[index] for index in run]
        count -= sum(members) - min(members)
    return count


def place(devices, rails=(), straps=True):
    return placements(devices, rails, straps, 1)[0]


def placements(devices, rails=(), straps=True, count=1):
    """The count best placements, fewest diffusion islands first and then fewest wired
    contact sides. A mirror image of a placement kept is not kept again."""
    if not devices:
        raise PlacementError("no devices to place")
    units = pair_devices(devices)
    choices = [list(product(_orientations(n), _orientations(p))) for n, p in units]

    kept = []   # (cost, key, order), best first
    visited = 0

    def cost_of(order, complete):
        islands = _row_islands([n for n, _ in order]) + _row_islands([p for _, p in order])
        return (islands, _wired_sides(order, rails, complete, straps))

    def key_of(order):
        def names(sequence):
            return tuple(tuple((side.device.name, side.left, side.right) if side else ("",)
                               for side in pair) for pair in sequence)
        mirrored = [tuple(Side(side.device, side.right, side.left) if side else None
                          for side in pair) for pair in reversed(order)]
        return min(names(order), names(mirrored))

    def search(order, remaining):
        nonlocal visited
        visited += 1
        if visited > SEARCH_LIMIT and kept:
            return
        if remaining:
            if len(kept) == count and cost_of(order, False) >= kept[-1][0]:
                return
        else:
            total = cost_of(order, True)
            key = key_of(order)
            if any(key == other for _, other, _ in kept):
                return
            if len(kept) < count or total < kept[-1][0]:
                kept.append((total, key, list(order)))
                kept.sort(key=lambda item: item[0])
                del kept[count:]
            return
        for index in sorted(remaining):
            for choice in choices[index]:
                order.append(choice)
                search(order, remaining - {index})
                order.pop()

    search([], frozenset(range(len(units))))
    return [_placement(order, cost[0]) for cost, _, order in kept]


def _placement(order, islands, splits=((), ())):
    """splits gives, for each row, the gate columns before which a shared net is broken
    into two diffusions, each contacted and wired."""
    gates = tuple(GateColumn(n, p) for n, p in order)
    diffusions = []
    for index in range(len(order) + 1):
        left = order[index - 1] if index > 0 else (None, None)
        right = order[index] if index < len(order) else (None, None)
        rows = []
        for row in (0, 1):
            a, b = left[row], right[row]
            if a is None and b is None:
                rows.append(())
            elif a is None:
                rows.append((b.left,))
            elif b is None:
                rows.append((a.right,))
            elif a.right == b.left and index not in splits[row]:
                rows.append((a.right,))
            else:
                rows.append((a.right, b.left))
        diffusions.append(DiffusionColumn(rows[0], rows[1]))
    return Placement(gates, tuple(diffusions), islands)


# RECIPE CHAINS

BREAK = "|"
SPLIT = "||"
EMPTY = "-"


def from_chains(devices, nmos, pmos, half="half"):
    """A placement given row by row: device names in order, '|' between islands, '-' for a
    gate column with no device in that row, and '||' inside a chain where its shared net
    is drawn as two diffusions, each contacted and wired.

    Neighbours in a chain must share a diffusion net, so each device is turned to face
    its neighbour; a chain that would join two nets is refused."""
    by_name = {device.name: device for device in devices}
    rows, splits = [], []
    for kind, text in (("n", nmos), ("p", pmos)):
        columns, breaks, split = _parse_row(text, by_name, kind, half)
        rows.append(_orient(columns, breaks, half))
        splits.append(split)
    if len(rows[0]) != len(rows[1]):
        raise PlacementError(f"{half}: the NMOS row has {len(rows[0])} gate columns and the "
                             f"PMOS row {len(rows[1])}")
    order = list(zip(rows[0], rows[1]))
    if not order or all(n is None and p is None for n, p in order):
        raise PlacementError(f"{half}: no devices")
    islands = _row_islands(rows[0]) + _row_islands(rows[1])
    return _placement(order, islands, tuple(splits))


def _parse_row(text, by_name, kind, half):
    columns, breaks, split = [], set(), set()
    for token in text.split():
        if token == BREAK:
            breaks.add(len(columns))
        elif token == SPLIT:
            split.add(len(columns))
        elif token == EMPTY:
            columns.append(None)
        else:
            device = by_name.get(token)
            if device is None:
                raise PlacementError(f"{half}: no device {token} in the schematic")
            if device.kind != kind:
                raise PlacementError(f"{half}: {token} is not an {kind.upper()}MOS device")
            columns.append(device)
    return columns, breaks, split


def _orient(columns, breaks, half):
    """Sides for one row, each chain turned so that neighbours share their diffusion."""
    sides = [None] * len(columns)
    start = 0
    while start < len(columns):
        if columns[start] is None:
            start += 1
            continue
        end = start + 1
        while end < len(columns) and columns[end] is not None and end not in breaks:
            end += 1
        chain = columns[start:end]
        found, refused = None, None
        for first in _orientations(chain[0]):
            turned = [first]
            for device in chain[1:]:
                shared = turned[-1].right
                if device.source == shared:
                    turned.append(Side(device, device.source, device.drain))
                elif device.drain == shared:
                    turned.append(Side(device, device.drain, device.source))
                else:
                    refused = refused or (turned[-1].device, shared, device,
                                          start + len(turned))
                    break
            if len(turned) == len(chain):
                rails = sum(net in ("VSS", "VDDV") for net in (turned[0].left, turned[-1].right))
                if found is None or rails > found[0]:
                    found = (rails, turned)
        if found is None:
            before, net, after, column = refused
            raise PlacementError(
                f"{half}: the diffusion shared by {before.name} and {after.name} before gate "
                f"column {column} would join net {net} to {after.drain} or {after.source}")
        sides[start:end] = found[1]
        start = end
    return sides
