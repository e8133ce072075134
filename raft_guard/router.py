import math
import re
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
    contact_tracks: frozenset | None = None   # poly: track indices its contacts may use
    low: float | None = None                  # where the bottom pin enters the channel
    high: float | None = None                 # where the top pin enters the channel
    beside: tuple = ()                        # poly: x of diffusion columns at contact pitch
    dogleg: bool = False                      # a free vertical track for a Metal2 dogleg

    @property
    def split(self):
        """Split poly: a gate column whose NMOS and PMOS gates are different nets."""
        return self.poly and self.top is not None and self.bottom is not None \
            and self.top != self.bottom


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
    widened: tuple = ()     # (gate x, neighbour x) whose contact pitch must grow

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
    allowed: frozenset | None = None  # contact tracks of its poly columns, None for any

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

    known = {column.x for column in columns}
    for column in columns:
        for x in column.beside:
            if not column.poly or x not in known:
                raise ValueError(f"column at x={column.x} lists an unknown neighbour {x}")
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


def _allowed_tracks(group, columns, contact_tracks):
    allowed = None
    for index in group:
        column = columns[index]
        if not column.poly:
            continue
        own = column.contact_tracks if column.contact_tracks is not None else contact_tracks
        if own is None:
            continue
        allowed = frozenset(own) if allowed is None else allowed & frozenset(own)
    return allowed


def _make_piece(net, group, all_columns, columns, extent, end_extension, contact_tracks):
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
                  needs_contact=any(columns[index].poly for index in group),
                  allowed=_allowed_tracks(group, columns, contact_tracks))


def _build_pieces(groups, net_columns, columns, extents, end_extension, contact_tracks):
    pieces = []
    for net in sorted(groups):
        for group in groups[net]:
            pieces.append(_make_piece(net, group, net_columns[net], columns,
                                      extents.get(net), end_extension, contact_tracks))
    return pieces


# VERTICAL CONSTRAINT GRAPH

def _constraint_graph(pieces, columns, with_counts=False):
    """Pieces that must lie below each piece, with the number of tracks between them.

    Split poly needs two tracks, because contact pads on neighbouring tracks would
    leave less than Gat.b between the two gates' poly."""
    holders = {}
    for piece in pieces:
        for index in piece.columns:
            holders.setdefault((piece.net, index), []).append(piece.key)

    below = {piece.key: {} for piece in pieces}
    counts = {}

    def order(upper_net, upper_index, lower_net, lower_index, weight):
        if upper_net == lower_net:
            return
        for upper in holders.get((upper_net, upper_index), ()):
            for lower in holders.get((lower_net, lower_index), ()):
                below[upper][lower] = max(weight, below[upper].get(lower, 0))
                counts[upper, lower] = counts.get((upper, lower), 0) + 1

    position = {column.x: index for index, column in enumerate(columns)}
    for index, column in enumerate(columns):
        if column.top is not None and column.bottom is not None:
            order(column.top, index, column.bottom, index, 2 if column.split else 1)

        # A gate contact at the contacted pitch keeps clear of its neighbour's branches
        # only above the neighbour's NMOS net and below its PMOS net.
        for x in column.beside:
            other = columns[position[x]]
            for net in {column.top, column.bottom} - {None}:
                if other.bottom is not None:
                    order(net, index, other.bottom, position[x], 1)
                if other.top is not None:
                    order(other.top, position[x], net, index, 1)
    graph = {key: dict(sorted(below[key].items())) for key in sorted(below)}
    return (graph, counts) if with_counts else graph


def _tangle(graph, counts):
    """Column constraints on cycles: edges whose ends reach each other."""
    reach = {}
    for start in graph:
        stack, seen = list(graph[start]), set()
        while stack:
            key = stack.pop()
            if key not in seen:
                seen.add(key)
                stack.extend(graph[key])
        reach[start] = seen
    return sum(count for (upper, lower), count in counts.items() if upper in reach[lower])


def _net_classes(columns, extents):
    """The columns of each net, the nets that take a trunk (every gate net does, so its
    contact is placed with the trunks), and the nets of one column from NMOS to PMOS."""
    net_columns = _net_columns(columns)
    trunk_nets = [net for net, found in net_columns.items()
                  if len(found) > 1 or net in extents
                  or any(columns[index].poly for index in found)]
    straight_nets = [net for net, found in net_columns.items()
                     if net not in trunk_nets
                     and columns[found[0]].top == net and columns[found[0]].bottom == net]
    return net_columns, trunk_nets, straight_nets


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


# DOGLEGS

def _splits(piece, columns):
    """Where a piece may dogleg: its own columns other than split poly, and free vertical
    tracks between its columns, where the jog is drawn on Metal2."""
    found = []
    for position in range(1, len(piece.columns) - 1):
        split = piece.columns[position]
        if not columns[split].split:
            found.append((split, piece.columns[:position + 1], piece.columns[position:]))
    for split in range(piece.columns[0] + 1, piece.columns[-1]):
        if columns[split].dogleg:
            left = tuple(i for i in piece.columns if i < split) + (split,)
            right = (split,) + tuple(i for i in piece.columns if i > split)
            found.append((split, left, right))
    return found


def _best_split(groups, net_columns, columns, extents, end_extension, contact_tracks,
                candidates, measure, current):
    used = {index for net_groups in groups.values() for group in net_groups
            for index in group if columns[index].dogleg}
    best = None
    for piece in candidates:
        for split, left_group, right_group in _splits(piece, columns):
            if columns[split].dogleg and split in used:
                continue
            trial = dict(groups)
            trial[piece.net] = tuple(sorted(
                [group for group in groups[piece.net] if group != piece.columns]
                + [left_group, right_group]))
            pieces = _build_pieces(trial, net_columns, columns, extents, end_extension,
                                   contact_tracks)
            value = measure(pieces)
            if value >= current:
                continue
            score = (value, columns[split].dogleg, columns[split].poly, piece.net, split)
            if best is None or score < best[0]:
                best = (score, trial)
    return None if best is None else best[1]


def _break_cycles(groups, net_columns, columns, extents, end_extension, contact_tracks):
    """Splits pieces until the constraint graph has no cycle.

    A dogleg at a gate column lands both pieces on the one poly column, which then
    carries a contact on each of the two tracks."""
    def measure(pieces):
        return _tangle(*_constraint_graph(pieces, columns, with_counts=True))

    while True:
        pieces = _build_pieces(groups, net_columns, columns, extents, end_extension,
                               contact_tracks)
        graph = _constraint_graph(pieces, columns)
        cycle = _find_cycle(graph)
        if cycle is None:
            return groups
        by_key = {piece.key: piece for piece in pieces}
        found = _best_split(groups, net_columns, columns, extents, end_extension,
                            contact_tracks, [by_key[key] for key in sorted(cycle)], measure,
                            measure(pieces))
        if found is None:
            names = ", ".join(sorted({net for net, _ in cycle}))
            where = ", ".join(f"{columns[index].x:.3f}" for _, index in sorted(cycle))
            raise RoutingError(f"vertical constraint cycle through {names} (pieces starting "
                               f"at x = {where} um) cannot be broken by a dogleg")
        groups = found


def _depth(graph):
    """Tracks that the longest chain of constraints needs, and the pieces on such chains."""
    memo = {}

    def down(key):
        if key not in memo:
            memo[key] = max((weight + down(lower) for lower, weight in graph[key].items()),
                            default=0)
        return memo[key]

    up = {}
    longest = max((down(key) for key in graph), default=0)
    order = sorted(graph, key=lambda key: -down(key))
    for key in order:
        up.setdefault(key, 0)
        for lower, weight in graph[key].items():
            up[lower] = max(up.get(lower, 0), up[key] + weight)
    critical = [key for key in graph if up[key] + down(key) == longest]
    return longest + 1, critical


def _shorten(groups, net_columns, columns, extents, end_extension, contact_tracks, tracks):
    """Splits pieces on the longest constraint chain until it fits the channel."""
    def measure(pieces):
        depth, critical = _depth(_constraint_graph(pieces, columns))
        return (depth, len(critical))

    while True:
        pieces = _build_pieces(groups, net_columns, columns, extents, end_extension,
                               contact_tracks)
        current = measure(pieces)
        if current[0] <= tracks:
            return groups
        by_key = {piece.key: piece for piece in pieces}
        _, critical = _depth(_constraint_graph(pieces, columns))
        found = _best_split(groups, net_columns, columns, extents, end_extension,
                            contact_tracks, [by_key[key] for key in sorted(critical)],
                            measure, current)
        if found is None:
            return groups
        groups = found


# LEFT-EDGE TRACK ASSIGNMENT

def _blocked(piece, y, obstacles, trunk_width, spacing):
    """An obstacle of another net within spacing of the piece's trunk on a track."""
    low, high = y - trunk_width / 2, y + trunk_width / 2
    for net, x0, y0, x1, y1 in obstacles:
        if net == piece.net:
            continue
        if (piece.left < x1 + spacing - EPSILON and x0 < piece.right + spacing - EPSILON and
                low < y1 + spacing - EPSILON and y0 < high + spacing - EPSILON):
            return True
    return False


def _stack_tracks(pieces, graph, tracks, contact_tracks, spacing, obstacles, trunk_width,
                  contacts=True):
    above = {piece.key: {} for piece in pieces}
    for key, successors in graph.items():
        for successor, weight in successors.items():
            above[successor][key] = weight

    # Levels count down from the top track. Levels past the last real track are
    # virtual and take anything, so the track shortage can still be counted.
    track_count = len(tracks)
    waiting = sorted(pieces, key=lambda piece: (piece.left, piece.right, piece.key))
    level_of = {}
    level = 0
    while waiting:
        index = track_count - 1 - level
        real = index >= 0
        last_right = -math.inf
        remaining = []
        for piece in waiting:
            ready = all(key in level_of and level_of[key] + weight <= level
                        for key, weight in above[piece.key].items())
            fits = piece.left - last_right >= spacing - EPSILON
            if real and contacts and piece.needs_contact:
                allowed = piece.allowed if piece.allowed is not None else contact_tracks
                fits = fits and (allowed is None or index in allowed)
            if real:
                fits = fits and not _blocked(piece, tracks[index], obstacles, trunk_width,
                                             spacing)
            if ready and fits:
                level_of[piece.key] = level
                last_right = piece.right
            else:
                remaining.append(piece)
        waiting = remaining
        level += 1
        if level > track_count + 4 * len(pieces) + 4:
            raise RoutingError("track assignment did not settle")
    return level_of, level


def _shortage(pieces, level_of, columns, tracks):
    """The net and column where the channel runs out of tracks."""
    stranded = [piece for piece in pieces if level_of[piece.key] >= len(tracks)]
    piece = min(stranded, key=lambda p: (p.left, p.key))
    crowd = []
    for index in piece.columns:
        x = columns[index].x
        crowd.append((sum(p.left <= x <= p.right for p in pieces), index))
    count, index = max(crowd)
    return piece.net, columns[index].x, index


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


def _branches(columns, trunk_nets, straight_nets, net_columns, landing, trunks, bottom_y,
              top_y, reach):
    """Branches from each pin to its net's trunks, and Metal2 jogs on free tracks.

    landing gives the sorted trunk y of a net at a column index."""
    branches = []
    for net in trunk_nets:
        for index in net_columns[net]:
            column = columns[index]
            low = bottom_y if column.low is None else column.low
            high = top_y if column.high is None else column.high
            found = landing(net, index)
            lowest, highest = found[0], found[-1]
            if column.top == net:
                layer = "poly" if column.poly else _metal_layer(
                    net, column.x, highest, high, trunks, reach)
                branches.append(Branch(net, column.x, highest, high, layer))
            if column.bottom == net:
                layer = "poly" if column.poly else _metal_layer(
                    net, column.x, low, lowest, trunks, reach)
                branches.append(Branch(net, column.x, low, lowest, layer))
            if highest > lowest:
                layer = "poly" if column.poly else _metal_layer(
                    net, column.x, lowest, highest, trunks, reach)
                branches.append(Branch(net, column.x, lowest, highest, layer))
        for index, column in enumerate(columns):
            if column.dogleg:
                found = landing(net, index)
                if found and found[-1] > found[0]:
                    branches.append(Branch(net, column.x, found[0], found[-1], "metal2"))

    for net in straight_nets:
        column = columns[net_columns[net][0]]
        low = bottom_y if column.low is None else column.low
        high = top_y if column.high is None else column.high
        layer = "poly" if column.poly else _metal_layer(net, column.x, low, high, trunks, reach)
        branches.append(Branch(net, column.x, low, high, layer))
    return branches


# METAL2 ON ONE TRACK

METAL2_REACH = 2 * 0.145 + 0.21   # a Via1 pad past each branch end, and M2.b between them


def _check_metal2(branches, columns):
    """Refuses two nets' Metal2 on one x that would come within M2.b of each other."""
    found = [branch for branch in branches if branch.layer == "metal2"]
    for first in found:
        for second in found:
            if first.net >= second.net or abs(first.x - second.x) > EPSILON:
                continue
            if first.low < second.high + METAL2_REACH and second.low < first.high + METAL2_REACH:
                index = min(range(len(columns)), key=lambda i: abs(columns[i].x - first.x))
                raise RoutingError(f"Metal2 of {first.net} and {second.net} meet at column "
                                   f"{index} (x = {first.x:.3f} um)")


# EXACT TRACK ASSIGNMENT

SOLVER_LIMIT = 20.0   # deterministic time units of CP-SAT for one channel, one worker
SHORTAGE_SOLVES = 3   # solves with more tracks that count a shortage for its message
JOG_WEIGHT = 100      # one widened contact pitch against this many Metal2 jogs
CROSSING_WEIGHT = 150  # a crossed diffusion branch goes to Metal2, which can widen the cell


@dataclass(frozen=True)
class _Segment:
    net: str
    index: int        # position in the net's own list of segments
    left: float       # the points it joins
    right: float


def _points(net, found, columns, extents):
    """Where a net's trunk may change track: its own columns (not split poly), free
    vertical tracks between them, and the ends of its extent."""
    xs = {columns[index].x for index in found}
    if net in extents:
        xs |= set(extents[net])
    low, high = min(xs), max(xs)
    jogs = {columns[index].x for index in found if not columns[index].split}
    for column in columns:
        if column.dogleg and low < column.x < high:
            xs.add(column.x)
            jogs.add(column.x)
    return sorted(xs), jogs


class _Model:
    """The channel as a constraint problem: one track variable per trunk segment."""

    def __init__(self, columns, track_count, trunk_nets, net_columns, extents, contact_tracks,
                 end_extension, spacing, blocked, contacts=True, doglegs=True, soft=False,
                 branch_width=0.16):
        from ortools.sat.python import cp_model
        self.cp = cp_model
        self.model = cp_model.CpModel()
        self.columns = columns
        self.segments = {}
        self.levels = {}
        self.jogs = []
        self.beside = []
        model = self.model

        for net in trunk_nets:
            points, jogs = _points(net, net_columns[net], columns, extents)
            if len(points) == 1:
                points = points * 2
            segments = []
            for index in range(len(points) - 1):
                segment = _Segment(net, index, points[index], points[index + 1])
                allowed = [level for level in range(track_count)
                           if not blocked(net, segment.left - end_extension,
                                          segment.right + end_extension, level)]
                variable = model.NewIntVarFromDomain(
                    cp_model.Domain.FromValues(allowed), f"{net}_{index}")
                segments.append(segment)
                self.levels[segment] = variable
            self.segments[net] = segments
            for left, right in zip(segments, segments[1:]):
                if not doglegs or right.left not in jogs:
                    model.Add(self.levels[left] == self.levels[right])
                else:
                    changed = model.NewBoolVar(f"{net}_jog_{right.left}")
                    model.Add(self.levels[left] != self.levels[right]).OnlyEnforceIf(changed)
                    model.Add(self.levels[left] == self.levels[right]).OnlyEnforceIf(
                        changed.Not())
                    self.jogs.append((right.left, changed))

        # segments of two nets that come within spacing on one track
        flat = [segment for segments in self.segments.values() for segment in segments]
        for first_index, first in enumerate(flat):
            for second in flat[first_index + 1:]:
                if first.net == second.net:
                    continue
                if (first.left - end_extension < second.right + end_extension + spacing - EPSILON
                        and second.left - end_extension
                        < first.right + end_extension + spacing - EPSILON):
                    model.Add(self.levels[first] != self.levels[second])

        # one Metal2 dogleg on each free vertical track
        by_track = {}
        for x, changed in self.jogs:
            if any(abs(column.x - x) < EPSILON and column.dogleg for column in columns):
                by_track.setdefault(x, []).append(changed)
        for changes in by_track.values():
            if len(changes) > 1:
                model.Add(sum(changes) <= 1)

        # vertical constraints, contact tracks and gate contacts beside a branch
        position = {column.x: index for index, column in enumerate(columns)}
        for index, column in enumerate(columns):
            if column.top is not None and column.bottom is not None and \
                    column.top != column.bottom:
                self._order(column.top, column.x, column.bottom, column.x,
                            2 if column.split else 1)
            if column.poly and contacts:
                allowed = column.contact_tracks if column.contact_tracks is not None \
                    else contact_tracks
                if allowed is not None:
                    for net in {column.top, column.bottom} - {None}:
                        for variable in self.at(net, column.x):
                            model.AddAllowedAssignments([variable],
                                                        [(level,) for level in sorted(allowed)])
            for x in column.beside:
                other = columns[position[x]]
                kept = model.NewBoolVar(f"beside_{column.x}_{x}") if soft else None
                if soft:
                    self.beside.append((column.x, x, kept))
                for net in {column.top, column.bottom} - {None}:
                    if other.bottom is not None:
                        self._order(net, column.x, other.bottom, x, 1, kept)
                    if other.top is not None:
                        self._order(other.top, x, net, column.x, 1, kept)

        # diffusion columns whose branch another net's trunk crosses, so it goes to Metal2
        self.crossed = []
        reach = end_extension + spacing + branch_width / 2
        for column in columns:
            if column.poly or column.dogleg or column.top == column.bottom:
                continue
            crossed = None
            for net, below in ((column.bottom, True), (column.top, False)):
                own = self.at(net, column.x) if net is not None else []
                for other, segments in self.segments.items():
                    if other == net or not own:
                        continue
                    for segment in segments:
                        if not segment.left - reach < column.x < segment.right + reach:
                            continue
                        if crossed is None:
                            crossed = model.NewBoolVar(f"crossed_{column.x}")
                            self.crossed.append((column.x, crossed))
                        for level in own:
                            passing = self.levels[segment]
                            if below:
                                model.Add(passing > level).OnlyEnforceIf(crossed.Not())
                            else:
                                model.Add(passing < level).OnlyEnforceIf(crossed.Not())

        # a crossed branch and a dropped contact-pitch constraint cost placement width, so
        # they weigh most
        cost = [changed for _, changed in self.jogs]
        cost += [JOG_WEIGHT * kept.Not() for _, _, kept in self.beside]
        cost += [CROSSING_WEIGHT * crossed for _, crossed in self.crossed]
        if cost:
            model.Minimize(sum(cost))

    def at(self, net, x):
        """Track variables of the net's segments that touch x."""
        return [self.levels[segment] for segment in self.segments.get(net, ())
                if segment.left - EPSILON <= x <= segment.right + EPSILON]

    def _order(self, upper, upper_x, lower, lower_x, weight, kept=None):
        if upper == lower:
            return
        for high in self.at(upper, upper_x):
            for low in self.at(lower, lower_x):
                constraint = self.model.Add(high >= low + weight)
                if kept is not None:
                    constraint.OnlyEnforceIf(kept)

    def solve(self):
        solver = self.cp.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = 0
        solver.parameters.max_deterministic_time = SOLVER_LIMIT
        status = solver.Solve(self.model)
        if status in (self.cp.OPTIMAL, self.cp.FEASIBLE):
            self.dropped = tuple((gate, other) for gate, other, kept in self.beside
                                 if not solver.Value(kept))
            return {segment: solver.Value(variable) for segment, variable in self.levels.items()}
        if status == self.cp.INFEASIBLE:
            return None
        raise RoutingError("the track assignment was not decided within its limit")


def _densest(columns, trunk_nets, net_columns, extents):
    """The column crossed by the most trunks, and a net there."""
    spans = {}
    for net in trunk_nets:
        xs = [columns[index].x for index in net_columns[net]] + list(extents.get(net, ()))
        spans[net] = (min(xs), max(xs))
    best = None
    for index, column in enumerate(columns):
        if column.dogleg:
            continue
        here = sorted(net for net, (low, high) in spans.items() if low <= column.x <= high)
        if best is None or len(here) > len(best[1]):
            best = (index, here)
    return best


# ROUTERS

def _route_greedy(columns, tracks, *, bottom_y, top_y, contact_tracks, extents,
                  end_extension, branch_width, spacing, obstacles, trunk_width) -> Route:

    net_columns, trunk_nets, straight_nets = _net_classes(columns, extents)

    # Constraint graph and doglegs
    groups = {net: (net_columns[net],) for net in trunk_nets}
    groups = _break_cycles(groups, net_columns, columns, extents, end_extension,
                           contact_tracks)
    groups = _shorten(groups, net_columns, columns, extents, end_extension, contact_tracks,
                      len(tracks))
    pieces = _build_pieces(groups, net_columns, columns, extents, end_extension,
                           contact_tracks)
    graph = _constraint_graph(pieces, columns)

    # Track assignment
    track_count = len(tracks)
    level_of, needed = _stack_tracks(pieces, graph, tracks, contact_tracks, spacing,
                                     obstacles, trunk_width)
    if needed > track_count:
        net, x, index = _shortage(pieces, level_of, columns, tracks)
        _, free = _stack_tracks(pieces, graph, tracks, contact_tracks, spacing, obstacles,
                                trunk_width, contacts=False)
        if free <= track_count:
            stranded = sorted({piece.net for piece in pieces if piece.needs_contact
                               and level_of[piece.key] >= track_count})
            raise RoutingError(f"poly net {', '.join(stranded) or net} cannot reach a contact "
                               f"track at column {index} (x = {x:.3f} um)")
        raise RoutingError(f"net {net} finds no track at column {index} (x = {x:.3f} um): "
                           f"channel needs {needed} tracks, has {track_count}")

    trunks = []
    piece_y = {}
    for piece in pieces:
        index = track_count - 1 - level_of[piece.key]
        piece_y[piece.key] = tracks[index]
        trunks.append(Trunk(net=piece.net, track=index, y=tracks[index],
                            left=piece.left, right=piece.right))
    trunks.sort(key=lambda trunk: (trunk.track, trunk.left, trunk.net))

    # Branches
    def landing(net, index):
        return sorted(piece_y[piece.key] for piece in pieces
                      if piece.net == net and index in piece.columns)

    branches = _branches(columns, trunk_nets, straight_nets, net_columns, landing, trunks,
                         bottom_y, top_y, spacing + branch_width / 2)

    branches.sort(key=lambda branch: (branch.x, branch.low, branch.high, branch.net))
    _check_metal2(branches, columns)
    return Route(trunks=tuple(trunks), branches=tuple(branches),
                 tracks_used=len({trunk.track for trunk in trunks}))


def _route_exact(columns, tracks, *, bottom_y, top_y, contact_tracks, extents,
                 end_extension, branch_width, spacing, obstacles, trunk_width) -> Route:

    net_columns, trunk_nets, straight_nets = _net_classes(columns, extents)

    def blocked(net, left, right, level):
        low, high = tracks[level] - trunk_width / 2, tracks[level] + trunk_width / 2
        for owner, x0, y0, x1, y1 in obstacles:
            if owner != net and left < x1 + spacing - EPSILON and \
                    x0 < right + spacing - EPSILON and \
                    low < y1 + spacing - EPSILON and y0 < high + spacing - EPSILON:
                return True
        return False

    def attempt(count, **options):
        model = _Model(columns, count, trunk_nets, net_columns, extents, contact_tracks,
                       end_extension, spacing,
                       lambda net, left, right, level: level < len(tracks) and
                       blocked(net, left, right, level), branch_width=branch_width, **options)
        return model, model.solve()

    # Track assignment, with the contact-pitch constraints given up where they must be
    model, levels = attempt(len(tracks))
    widened = ()
    if levels is None and any(column.beside for column in columns):
        model, levels = attempt(len(tracks), soft=True)
        widened = model.dropped if levels is not None else ()
    if levels is None:
        index, crowd = _densest(columns, trunk_nets, net_columns, extents)
        column = columns[index]
        if attempt(len(tracks), contacts=False)[1] is not None:
            poly = [net for net in crowd if any(columns[i].poly for i in net_columns[net])]
            raise RoutingError(f"poly net {', '.join(poly) or crowd[0]} cannot reach a contact "
                               f"track at column {index} (x = {column.x:.3f} um)")
        # a few more solves only to word the error, so their count is kept small
        for extra in range(1, SHORTAGE_SOLVES + 1):
            if attempt(len(tracks) + extra)[1] is not None:
                raise RoutingError(
                    f"net {crowd[0]} finds no track at column {index} (x = {column.x:.3f} um): "
                    f"channel needs {len(tracks) + extra} tracks, has {len(tracks)}")
        graph = {}
        for column in columns:
            if column.top and column.bottom and column.top != column.bottom:
                graph.setdefault(column.top, set()).add(column.bottom)
                graph.setdefault(column.bottom, set())
        cycle = _find_cycle({net: tuple(sorted(below)) for net, below in graph.items()})
        if cycle is None:
            raise RoutingError(
                f"net {crowd[0]} finds no track at column {index} (x = {column.x:.3f} um): "
                f"channel needs more than {len(tracks) + SHORTAGE_SOLVES} tracks, "
                f"has {len(tracks)}")
        raise RoutingError(f"vertical constraint cycle through {', '.join(sorted(set(cycle)))} "
                           f"cannot be broken by a dogleg")

    # Trunks, one for each run of segments on one track
    trunks = []
    landing = {}
    for net in trunk_nets:
        segments = model.segments[net]
        run = [segments[0]]
        for segment in segments[1:] + [None]:
            if segment is not None and levels[segment] == levels[run[0]]:
                run.append(segment)
                continue
            level = levels[run[0]]
            trunks.append(Trunk(net=net, track=level, y=tracks[level],
                                left=run[0].left - end_extension,
                                right=run[-1].right + end_extension))
            run = [segment]
        for segment in segments:
            for x in (segment.left, segment.right):
                landing.setdefault((net, x), set()).add(tracks[levels[segment]])
    trunks.sort(key=lambda trunk: (trunk.track, trunk.left, trunk.net))

    # Branches
    branches = _branches(columns, trunk_nets, straight_nets, net_columns,
                         lambda net, index: sorted(landing.get((net, columns[index].x), ())),
                         trunks, bottom_y, top_y, spacing + branch_width / 2)

    branches.sort(key=lambda branch: (branch.x, branch.low, branch.high, branch.net))
    _check_metal2(branches, columns)
    return Route(trunks=tuple(trunks), branches=tuple(branches),
                 tracks_used=len({trunk.track for trunk in trunks}), widened=widened)


def route_channel(columns, tracks, *, bottom_y, top_y, contact_tracks=None,
                  extents=None, end_extension=0.145, branch_width=0.16,
                  spacing=0.18, obstacles=(), trunk_width=0.21, exact=False) -> Route:
    """Left-edge tracks with greedy doglegs first, then an exact assignment.

    The left-edge result is kept wherever it routes, because the row cells were drawn
    with it and their pin access rests on where it puts the trunks. A channel it cannot
    route goes to the exact assignment, and a failure of both reports the exact count.
    exact skips the left-edge attempt, for a cell whose left-edge routing built no cell."""
    columns = list(columns)
    tracks = [float(y) for y in tracks]
    extents = dict(extents or {})
    _check_inputs(columns, tracks, bottom_y, top_y, contact_tracks, extents,
                  end_extension, branch_width, spacing)
    if contact_tracks is not None:
        contact_tracks = frozenset(contact_tracks)
    options = dict(bottom_y=bottom_y, top_y=top_y, contact_tracks=contact_tracks,
                   extents=extents, end_extension=end_extension, branch_width=branch_width,
                   spacing=spacing, obstacles=obstacles, trunk_width=trunk_width)
    if exact:
        return _route_exact(columns, tracks, **options)
    try:
        return _route_greedy(columns, tracks, **options)
    except RoutingError as greedy:
        try:
            return _route_exact(columns, tracks, **options)
        except RoutingError as exact:
            # the same shortage keeps the left-edge message, which names where it ran out
            counts = [re.search(r"needs (\d+) tracks", str(error)) for error in (greedy, exact)]
            if all(counts) and counts[0].group(1) == counts[1].group(1):
                raise greedy from None
            raise exact from None
