import math
from dataclasses import dataclass

# Absorbs float noise in micrometre sums, so an exact spacing still counts as legal
EPSILON = 1e-9


class RoutingError(Exception):
    pass


# PUBLIC RECORDS

@dataclass(frozen=True)
class Column:
    x: float
    top: str | None = None
    bottom: str | None = None
    poly: bool = False


@dataclass(frozen=True)
class Trunk:
    net: str
    track: int  # index into tracks, 0 is lowest
    y: float
    left: float
    right: float


@dataclass(frozen=True)
class Branch:
    net: str
    x: float
    low: float
    high: float
    layer: str  # poly, metal1 or metal2


@dataclass(frozen=True)
class Route:
    trunks: tuple[Trunk, ...]
    branches: tuple[Branch, ...]
    tracks_used: int

    def metal2_area(self, width: float) -> float:
        length = sum(branch.high - branch.low
                     for branch in self.branches if branch.layer == "metal2")
        return length * width


# INTERNAL RECORDS

@dataclass(frozen=True)
class _Piece:
    net: str
    columns: tuple[int, ...]  # indices into the column list
    left: float
    right: float
    needs_contact: bool

    @property
    def key(self) -> tuple[str, int]:
        return (self.net, self.columns[0])


# INPUT CHECKS

def _check_inputs(columns, tracks, bottom_y, top_y, contact_tracks, extents,
                  end_extension, branch_width, spacing):
    if len(tracks) <= 0:
        raise ValueError("channel has no tracks")
    for lower, upper in zip(tracks, tracks[1:]):
        if upper <= lower:
            raise ValueError("tracks must be listed lowest first without repeats")
    if not bottom_y < top_y:
        raise ValueError("bottom_y must lie below top_y")
    if not (bottom_y < tracks[0] and tracks[-1] < top_y):
        raise ValueError("tracks must lie strictly between bottom_y and top_y")
    if end_extension < 0 or spacing < 0:
        raise ValueError("end_extension and spacing must not be negative")
    if branch_width <= 0:
        raise ValueError("branch_width must be positive")

    for previous, column in zip(columns, columns[1:]):
        if column.x < previous.x:
            raise ValueError(f"columns are not sorted by x at x={column.x}")
        if column.x == previous.x:
            raise ValueError(f"two columns share x={column.x}")
    for column in columns:
        for name in (column.top, column.bottom):
            if name is not None and (not isinstance(name, str) or not name.strip()):
                raise ValueError(f"empty net name in column at x={column.x}")

    if contact_tracks is not None:
        for index in contact_tracks:
            if not isinstance(index, int) or not 0 <= index < len(tracks):
                raise ValueError(f"contact track {index!r} is not a track index")

    pin_nets = {name for column in columns for name in (column.top, column.bottom)
                if name is not None}
    for net, extent in extents.items():
        if net not in pin_nets:
            raise ValueError(f"extent given for net {net!r} which has no pin")
        if len(extent) != 2 or extent[0] > extent[1]:
            raise ValueError(f"extent of net {net!r} must be (left, right)")


# NET PIECES

def _net_columns(columns):
    found = {}
    for index, column in enumerate(columns):
        for name in (column.top, column.bottom):
            if name is not None:
                found.setdefault(name, [])
                if index not in found[name]:
                    found[name].append(index)
    return {net: tuple(found[net]) for net in sorted(found)}


def _make_piece(net, group, all_columns, columns, extent, end_extension):
    low = columns[group[0]].x
    high = columns[group[-1]].x

    # A split net keeps its pin-access extent only inside each piece's own stretch,
    # so the pieces together still cover it without both growing over the split.
    if extent is not None:
        floor = -math.inf if group[0] == all_columns[0] else low
        ceiling = math.inf if group[-1] == all_columns[-1] else high
        clipped_left = max(extent[0], floor)
        clipped_right = min(extent[1], ceiling)
        if clipped_left <= clipped_right:
            low = min(low, clipped_left)
            high = max(high, clipped_right)

    return _Piece(net=net, columns=group,
                  left=low - end_extension, right=high + end_extension,
                  needs_contact=any(columns[index].poly for index in group))


def _build_pieces(groups, net_columns, columns, extents, end_extension):
    pieces = []
    for net in sorted(groups):
        for group in groups[net]:
            pieces.append(_make_piece(net, group, net_columns[net], columns,
                                      extents.get(net), end_extension))
    return pieces


# VERTICAL CONSTRAINT GRAPH

def _constraint_graph(pieces, columns):
    holders = {}
    for piece in pieces:
        for index in piece.columns:
            holders.setdefault((piece.net, index), []).append(piece.key)

    below = {piece.key: set() for piece in pieces}
    for index, column in enumerate(columns):
        if column.top is None or column.bottom is None or column.top == column.bottom:
            continue
        for upper in holders.get((column.top, index), ()):
            for lower in holders.get((column.bottom, index), ()):
                below[upper].add(lower)
    return {key: tuple(sorted(below[key])) for key in sorted(below)}


def _find_cycle(graph):
    state = {key: 0 for key in graph}  # 0 unseen, 1 on path, 2 done
    path = []

    def visit(key):
        state[key] = 1
        path.append(key)
        for successor in graph[key]:
            if state[successor] == 1:
                return path[path.index(successor):]
            if state[successor] == 0:
                cycle = visit(successor)
                if cycle:
                    return cycle
        path.pop()
        state[key] = 2
        return None

    for key in graph:
        if state[key] == 0:
            cycle = visit(key)
            if cycle:
                return list(cycle)
    return None


def _is_acyclic(graph, members):
    members = set(members)
    incoming = {key: 0 for key in members}
    for key in members:
        for successor in graph[key]:
            if successor in members:
                incoming[successor] += 1
    ready = [key for key in sorted(members) if incoming[key] == 0]
    seen = 0
    while ready:
        key = ready.pop()
        seen += 1
        for successor in graph[key]:
            if successor in members:
                incoming[successor] -= 1
                if incoming[successor] == 0:
                    ready.append(successor)
    return seen == len(members)


def _cyclic_count(graph):
    count = 0
    for start in graph:
        stack = list(graph[start])
        reached = set()
        while stack:
            key = stack.pop()
            if key in reached:
                continue
            reached.add(key)
            stack.extend(graph[key])
        if start in reached:
            count += 1
    return count


# RESTRICTED DOGLEGS

def _break_cycles(groups, net_columns, columns, extents, end_extension):
    while True:
        pieces = _build_pieces(groups, net_columns, columns, extents, end_extension)
        graph = _constraint_graph(pieces, columns)
        cycle = _find_cycle(graph)
        if cycle is None:
            return pieces, graph

        by_key = {piece.key: piece for piece in pieces}
        best = None
        for key in sorted(cycle):
            piece = by_key[key]

            # Doglegs are taken at diffusion columns only. At a gate column the poly
            # contact would land on whichever piece ends up higher, which is not known yet.
            for position in range(1, len(piece.columns) - 1):
                split = piece.columns[position]
                if columns[split].poly:
                    continue
                left_group = piece.columns[:position + 1]
                right_group = piece.columns[position:]
                trial = dict(groups)
                trial[piece.net] = tuple(sorted(
                    [group for group in groups[piece.net] if group != piece.columns]
                    + [left_group, right_group]))

                trial_pieces = _build_pieces(trial, net_columns, columns, extents,
                                             end_extension)
                trial_graph = _constraint_graph(trial_pieces, columns)
                members = (set(cycle) - {key}) | {(piece.net, left_group[0]),
                                                  (piece.net, right_group[0])}
                if not _is_acyclic(trial_graph, members):
                    continue
                score = _cyclic_count(trial_graph)
                if best is None or score < best[0]:
                    best = (score, trial)

        if best is None:
            names = ", ".join(sorted({net for net, _ in cycle}))
            raise RoutingError(
                f"vertical constraint cycle through {names} cannot be broken by a dogleg")
        groups = best[1]


# LEFT-EDGE TRACK ASSIGNMENT

def _stack_tracks(pieces, graph, track_count, contact_tracks, spacing):
    above = {piece.key: set() for piece in pieces}
    for key, successors in graph.items():
        for successor in successors:
            above[successor].add(key)

    # Levels count down from the top track. Levels past the last real track are
    # virtual and take contacts, so the track shortage can still be counted.
    waiting = sorted(pieces, key=lambda piece: (piece.left, piece.right, piece.key))
    level_of = {}
    level = 0
    while waiting:
        settled = set(level_of)
        index = track_count - 1 - level
        takes_contact = index < 0 or contact_tracks is None or index in contact_tracks
        last_right = -math.inf
        remaining = []
        for piece in waiting:
            ready = above[piece.key] <= settled
            fits = piece.left - last_right >= spacing - EPSILON
            if ready and fits and (takes_contact or not piece.needs_contact):
                level_of[piece.key] = level
                last_right = piece.right
            else:
                remaining.append(piece)
        waiting = remaining
        level += 1
    return level_of, level


# BRANCH LAYERS

def _crosses_trunk(net, x, low, high, trunks, reach):
    for trunk in trunks:
        if trunk.net == net or not low < trunk.y < high:
            continue
        gap = max(trunk.left - x, x - trunk.right, 0.0)
        if gap < reach - EPSILON:
            return True
    return False


def _metal_layer(net, x, low, high, trunks, reach):
    return "metal2" if _crosses_trunk(net, x, low, high, trunks, reach) else "metal1"


# ROUTER

def route_channel(columns, tracks, *, bottom_y, top_y, contact_tracks=None,
                  extents=None, end_extension=0.145, branch_width=0.16,
                  spacing=0.18) -> Route:
    columns = list(columns)
    tracks = [float(y) for y in tracks]
    extents = dict(extents or {})
    _check_inputs(columns, tracks, bottom_y, top_y, contact_tracks, extents,
                  end_extension, branch_width, spacing)
    if contact_tracks is not None:
        contact_tracks = frozenset(contact_tracks)

    # Net classes
    net_columns = _net_columns(columns)
    trunk_nets = [net for net, found in net_columns.items()
                  if len(found) > 1 or net in extents]
    straight_nets = [net for net, found in net_columns.items()
                     if net not in trunk_nets
                     and columns[found[0]].top == net and columns[found[0]].bottom == net]

    # Constraint graph and doglegs
    groups = {net: (net_columns[net],) for net in trunk_nets}
    pieces, graph = _break_cycles(groups, net_columns, columns, extents, end_extension)

    # Track assignment
    track_count = len(tracks)
    level_of, needed = _stack_tracks(pieces, graph, track_count, contact_tracks, spacing)
    if needed > track_count:
        if contact_tracks is not None:
            _, unrestricted = _stack_tracks(pieces, graph, track_count, None, spacing)
            if unrestricted <= track_count:
                stranded = sorted({piece.net for piece in pieces if piece.needs_contact
                                   and level_of[piece.key] >= track_count})
                if len(stranded) == 1:
                    raise RoutingError(f"poly net {stranded[0]} cannot reach a contact track")
                if stranded:
                    raise RoutingError(
                        f"poly nets {', '.join(stranded)} cannot reach a contact track")
                raise RoutingError(f"channel needs {needed} tracks, has {track_count}, "
                                   "because poly nets are held to contact tracks")
        raise RoutingError(f"channel needs {needed} tracks, has {track_count}")

    trunks = []
    piece_y = {}
    for piece in pieces:
        index = track_count - 1 - level_of[piece.key]
        piece_y[piece.key] = tracks[index]
        trunks.append(Trunk(net=piece.net, track=index, y=tracks[index],
                            left=piece.left, right=piece.right))
    trunks.sort(key=lambda trunk: (trunk.track, trunk.left, trunk.net))

    # Branches
    reach = spacing + branch_width / 2
    branches = []
    for net in trunk_nets:
        for index in net_columns[net]:
            column = columns[index]
            landing = sorted(piece_y[piece.key] for piece in pieces
                             if piece.net == net and index in piece.columns)
            lowest, highest = landing[0], landing[-1]
            if column.top == net:
                layer = "poly" if column.poly else _metal_layer(
                    net, column.x, highest, top_y, trunks, reach)
                branches.append(Branch(net, column.x, highest, top_y, layer))
            if column.bottom == net:
                layer = "poly" if column.poly else _metal_layer(
                    net, column.x, bottom_y, lowest, trunks, reach)
                branches.append(Branch(net, column.x, bottom_y, lowest, layer))
            if highest > lowest:
                layer = _metal_layer(net, column.x, lowest, highest, trunks, reach)
                branches.append(Branch(net, column.x, lowest, highest, layer))

    for net in straight_nets:
        column = columns[net_columns[net][0]]
        layer = "poly" if column.poly else _metal_layer(
            net, column.x, bottom_y, top_y, trunks, reach)
        branches.append(Branch(net, column.x, bottom_y, top_y, layer))

    branches.sort(key=lambda branch: (branch.x, branch.low, branch.high, branch.net))
    return Route(trunks=tuple(trunks), branches=tuple(branches),
                 tracks_used=len({trunk.track for trunk in trunks}))
