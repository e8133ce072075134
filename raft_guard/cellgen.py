import math
from dataclasses import dataclass, field, replace

import gdstk

from . import devices, placer, router
from . import technology as tech
from . import template as tp
from .technology import RULES, snap

RAIL_NETS = {"n": "VSS", "p": "VDDV"}
BODY_NETS = {"n": "VSS", "p": "VDD"}
SUPPLIES = frozenset({"VDD", "VDDV", "VSS"})

CONTACT_TO_GATE = RULES["Cnt.a"] / 2 + RULES["Cnt.f"] + tech.GATE_LENGTH / 2   # 0.255
TRUNK_END = RULES["V1.a"] / 2 + RULES["V1.c1"]                                 # 0.145
# a trunk ending on a gate contact must keep M1.b from the strap of the contact column
# beside it, so that column moves out to this pitch
CONTACT_TO_GATE_WIRED = TRUNK_END + RULES["M1.b"] + RULES["Cnt.a"] / 2         # 0.405
EDGE_TO_CONTACT = tp.KEEPOUT_ACTIV + RULES["Cnt.c"] + RULES["Cnt.a"] / 2     # 0.255
CONTACT_PITCH = RULES["Cnt.a"] + RULES["Cnt.b"]                              # 0.34
# a gate contact moved sideways on its poly pad keeps its trunk end M1.b from the strap
# of a column at the contacted pitch, and the next gate beyond keeps Gat.b from the pad
SIDEWAYS = round(TRUNK_END + RULES["M1.b"] + RULES["Cnt.a"] / 2 - CONTACT_TO_GATE, 4)  # 0.15
PAD_CLEARANCE = round(SIDEWAYS + RULES["Cnt.a"] / 2 + RULES["Cnt.d"] + RULES["Gat.b"]
                      + tech.GATE_LENGTH / 2 - CONTACT_TO_GATE, 4)              # 0.29
PAD_TO_PAD = round(SIDEWAYS + 2 * (RULES["Cnt.a"] / 2 + RULES["Cnt.d"]) + RULES["Gat.b"]
                   - CONTACT_TO_GATE, 4)                                        # 0.375
ISLAND_GAP = RULES["Cnt.a"] + 2 * RULES["Cnt.c"] + RULES["Act.b"]            # 0.51
# two gates of one strap run that share an uncontacted diffusion stand Gat.b apart
STACK_PITCH = round(RULES["Gat.b"] + tech.GATE_LENGTH, 4)                    # 0.31
METAL2_LENGTH = round(RULES["M2.d"] / tp.METAL2_WIDTH, 4)                      # 0.72
TRUNK_LENGTH = math.ceil(RULES["M1.d"] / tp.TRUNK_WIDTH / tech.GRID) * tech.GRID  # 0.43


class CellError(RuntimeError):
    pass


@dataclass
class Column:
    kind: str        # "D" or "G"
    x: float
    nmos: object     # D: net or None; G: placer.Side or None
    pmos: object
    contact: bool = True    # G: carries its own gate contact
    strap: int | None = None  # G: index of its strap run
    lone: set = field(default_factory=set)  # D: nets found in no other column
    linked: bool = False    # G: PMOS poly runs under the VDDV rail to the other half
    fed: bool = False       # G: its PMOS gate takes no contact, the linked poly serves it
    side: int = 0           # G: contact moved sideways, -1 left or +1 right
    tight: bool = False     # D: may stand at the stack pitch between its two gates

    @property
    def cx(self):
        """Where the gate's contact stands."""
        return snap(self.x + self.side * SIDEWAYS)

    @property
    def split(self):
        """A gate column whose NMOS and PMOS gates are different nets."""
        return self.kind == "G" and self.nmos is not None and self.pmos is not None and \
            self.nmos.device.gate != self.pmos.device.gate


# GEOMETRY OF ONE ROW PAIR

def _row_columns(placement):
    columns = []
    for index, diffusion in enumerate(placement.diffusions):
        breaks = max(len(diffusion.nmos), len(diffusion.pmos))
        if breaks == 2:
            left = placement.gates[index - 1] if index > 0 else None
            right = placement.gates[index] if index < len(placement.gates) else None
            rows = []
            for nets_here, kind in ((diffusion.nmos, "nmos"), (diffusion.pmos, "pmos")):
                if len(nets_here) == 2 or not nets_here:
                    rows.append((_pick(nets_here, 0), _pick(nets_here, 1)))
                    continue
                # one island ends here: a device on both sides shares it, else only its own side
                before = left is not None and getattr(left, kind) is not None
                after = right is not None and getattr(right, kind) is not None
                rows.append((nets_here[0] if before else None,
                             nets_here[0] if after else None))
            nets = [(rows[0][0], rows[1][0]), (rows[0][1], rows[1][1])]
        else:
            nets = [(_pick(diffusion.nmos, 0), _pick(diffusion.pmos, 0))]
        for nmos, pmos in nets:
            columns.append(Column("D", 0.0, nmos, pmos))
        if index < len(placement.gates):
            gate = placement.gates[index]
            columns.append(Column("G", 0.0, gate.nmos, gate.pmos))
    return columns


def _pick(nets, index):
    if not nets:
        return None
    if len(nets) == 1:
        return nets[0]
    return nets[index]


def _wired(column):
    return column.kind == "D" and any(
        net is not None and net not in SUPPLIES and net not in column.lone
        for net in (column.nmos, column.pmos))


def _through(column):
    """A diffusion column whose one signal net runs from NMOS to PMOS across the channel."""
    return _wired(column) and column.nmos == column.pmos


def _mark_lone(halves, ports):
    """Nets of one diffusion column and nothing else, such as the middle of a stack.

    They need no branch, so a gate beside them keeps the contacted pitch."""
    seen = {}
    for half, columns in enumerate(halves):
        for index, column in enumerate(columns):
            rows = (column.nmos, column.pmos) if column.kind == "D" else \
                [side.device.gate if side else None for side in (column.nmos, column.pmos)]
            for row, net in enumerate(rows):
                if net is not None:
                    seen.setdefault(net, set()).add((half, index, row))
    for columns in halves:
        for column in columns:
            column.lone = {net for net in _nets(column)
                           if column.kind == "D" and len(seen[net]) == 1
                           and net not in ports and net not in SUPPLIES}


def _contacted(column):
    return column.kind == "G" and column.contact


def _mark_tight(columns):
    """Diffusion columns between two gates of one strap run with the same devices.

    Equal widths keep every Activ edge of the stack straight, so no step comes within
    Gat.d of a gate."""
    for index in range(1, len(columns) - 1):
        left, column, right = columns[index - 1], columns[index], columns[index + 1]
        if column.kind != "D" or left.kind != "G" or right.kind != "G":
            continue
        if left.strap is None or left.strap != right.strap:
            continue
        column.tight = all(
            (a is None) == (b is None) and (a is None or abs(a.device.width - b.device.width) < 1e-6)
            for a, b in ((left.nmos, right.nmos), (left.pmos, right.pmos)))


def _stacked(column):
    """A tight diffusion column that carries no contact, only the middle of a stack."""
    return column.kind == "D" and column.tight and all(
        net is None or net in column.lone for net in (column.nmos, column.pmos))


def _stack_neighbours(columns, column):
    """Gates that stand at the stack pitch beside a gate, as x."""
    index = next(i for i, other in enumerate(columns) if other is column)
    return [columns[index + 2 * step].x for step in (-1, 1)
            if 0 <= index + 2 * step < len(columns) and _stacked(columns[index + step])]


def _mark_sideways(columns, wide):
    """Contacted gates between a column that runs across the channel and one with no
    signal take their contact sideways onto a poly pad towards the quiet column."""
    for index, column in enumerate(columns):
        column.side = 0
        if wide or not _contacted(column) or column.strap is not None or column.linked \
                or column.split or (column.nmos is None and column.pmos is None):
            continue
        if index == 0 or index == len(columns) - 1:
            continue
        left, right = columns[index - 1], columns[index + 1]
        claimed = index >= 2 and columns[index - 2].side == 1
        if _through(left) and not _wired(right):
            column.side = 1
        elif _through(right) and not _wired(left) and not claimed:
            # one pad in a quiet column, because two facing pads would come within Gat.b
            column.side = -1


class StretchError(ValueError):
    """A column that cannot reach its floor or track without stretching a diffusion."""


SLIDE_PASSES = 20   # placements of one half while islands slide under moved columns


def _place_x(columns, snapped=None, wide=False, floors=None, widened=frozenset()):
    """Column x from the left edge; a column in snapped moves right onto a vertical track
    (ON) or to within a Metal1 jog of one (NEAR), and a column in floors to at least that x.

    A contacted gate stands at the contacted pitch beside a wired diffusion column unless
    that column runs across the channel, or wide is set. A diffusion is never a wire: a
    moved column takes up its move in the gaps of its island, nearest first, each widened
    to at most the wired contact pitch, and the rest slides the whole island right."""
    _mark_sideways(columns, wide)
    slides = {}
    for _ in range(SLIDE_PASSES):
        extent, stretch = _place_once(columns, snapped or {}, wide, floors or {}, widened,
                                      slides)
        if stretch is None:
            return extent
        moves, index, net = stretch
        for start, amount in moves.items():
            slides[start] = snap(slides.get(start, 0.0) + amount)
    raise StretchError(f"column {index} would stretch the diffusion of net {net}, and its "
                       f"island did not settle after {SLIDE_PASSES} placements")


def _place_once(columns, snapped, wide, floors, widened, slides):
    """One placement; returns the extent, and the first stretch found as (gaps to widen,
    the column, the net of its diffusion), or None."""
    x = EDGE_TO_CONTACT
    previous = None
    start = 0
    steps = [0.0] * len(columns)
    for index, column in enumerate(columns):
        step = 0.0
        if previous is not None:
            step = _step(columns, index, wide, widened)
            if previous.kind == "D" and column.kind == "D":
                start = index
            x += step
        steps[index] = step
        x += slides.get(index, 0.0)
        natural = x
        if index in floors:
            x = max(x, floors[index])
        mode = snapped.get(index)
        if mode == ON:
            x = _next_vertical(x)
        elif mode == NEAR:
            x = _near_vertical(x)
        moved = x - natural
        if moved > 1e-6 and index > start:
            remaining = moved - _slack(columns, index, steps[index] + slides.get(index, 0.0))
            if remaining > 1e-6:
                moves = {}
                for gap in range(index - 1, start, -1):
                    room = _slack(columns, gap, steps[gap] + slides.get(gap, 0.0))
                    taken = min(room, remaining)
                    if taken > 1e-6:
                        moves[gap] = taken
                        remaining -= taken
                if remaining > 1e-6:
                    moves[start] = remaining
                diffusion = column if column.kind == "D" else previous
                net = next(n for n in (diffusion.nmos, diffusion.pmos) if n is not None)
                return None, (moves, index, net)
        column.x = snap(x)
        previous = column
    return x + EDGE_TO_CONTACT, None


def _slack(columns, index, gap):
    """How much further the gap before a column may open across its shared diffusion.

    A diffusion with no contact opens to the wired contact pitch too, which leaves it
    longer than it need be (design review row R15-1)."""
    column, previous = columns[index], columns[index - 1]
    diffusion = previous if previous.kind == "D" else column
    if _stacked(diffusion):
        return 0.0
    return max(0.0, CONTACT_TO_GATE_WIRED - gap)


def _uncontacted(column):
    """A diffusion column with no contact: every net it carries is lone or absent."""
    return column.kind == "D" and all(
        net is None or net in column.lone for net in (column.nmos, column.pmos))


def _step(columns, index, wide, widened):
    column, previous = columns[index], columns[index - 1]
    ahead = columns[index + 1] if index + 1 < len(columns) else None
    behind = columns[index - 2] if index >= 2 else None
    if previous.kind == "D" and column.kind == "D":
        return ISLAND_GAP
    if _stacked(previous) or _stacked(column):
        return STACK_PITCH / 2
    if column.kind == "G" and behind is not None and behind.side == 1:
        return PAD_TO_PAD if _contacted(column) else PAD_CLEARANCE
    if column.kind == "D" and previous.kind == "G" and ahead is not None and ahead.side == -1:
        return PAD_TO_PAD if _contacted(previous) else PAD_CLEARANCE
    if (_through(previous) and _contacted(column) and not column.side) or \
            (_through(column) and _contacted(previous) and not previous.side) or \
            (index - 1, index) in widened or \
            (wide and ((_wired(previous) and _contacted(column)) or
                       (_wired(column) and _contacted(previous)))):
        return CONTACT_TO_GATE_WIRED
    return CONTACT_TO_GATE


ON, NEAR = "on", "near"
# a jog's Via1 pad on the track keeps M1.b from the strap of the next diffusion column
# at the contacted pitch
JOG_NEAR = round(2 * CONTACT_TO_GATE - (RULES["V1.a"] / 2 + RULES["V1.c1"]) - RULES["M1.b"]
                 - tp.BRANCH_WIDTH / 2, 4)                                     # 0.105


def _near_vertical(x):
    below = tp.vertical_x(math.floor(round((x - tp.VERTICAL_OFFSET) / tp.VERTICAL_PITCH, 6)))
    if x - below <= JOG_NEAR + 1e-9:
        return x
    return max(x, snap(below + tp.VERTICAL_PITCH - JOG_NEAR))


def _next_vertical(x):
    steps = math.ceil(round((x - tp.VERTICAL_OFFSET) / tp.VERTICAL_PITCH, 6))
    return tp.vertical_x(max(steps, 0))


def _device_span(kind, width):
    if kind == "n":
        span = (tp.NMOS_BAND[0], tp.NMOS_BAND[0] + width)
        if span[1] > tp.NMOS_BAND[1] + 1e-9:
            raise CellError(f"NMOS width {width} does not fit the band")
    else:
        span = (tp.PMOS_BAND[1] - width, tp.PMOS_BAND[1])
        if span[0] < tp.PMOS_BAND[0] - 1e-9:
            raise CellError(f"PMOS width {width} does not fit the band")
    return tuple(snap(v) for v in span)


def _contact_ys(kind, span, rail):
    """Contact centres in a diffusion column, nearest the channel first.

    A strap on a signal net keeps M1.b from its rail, so its contacts stop short of it."""
    margin = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    cover = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    limit = tp.RAIL_WIDTH / 2 + RULES["M1.b"] + cover
    ys = []
    if kind == "n":
        y = min(tp.track_y(tp.CONTACT_ROWS[0]), span[1] - margin)
        while y >= span[0] + margin - 1e-9 and (rail or y >= limit - 1e-9):
            ys.append(snap(y))
            y -= CONTACT_PITCH
    else:
        y = max(tp.track_y(tp.CONTACT_ROWS[1]), span[0] + margin)
        while y <= span[1] - margin + 1e-9 and (rail or y <= tp.ROW_HEIGHT - limit + 1e-9):
            ys.append(snap(y))
            y += CONTACT_PITCH
    if not ys:
        raise CellError(f"no room for a contact on a {kind.upper()}MOS diffusion {span}")
    return ys


def _rail_contact_ys(kind, span, count):
    margin = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    if kind == "n":
        return [snap(span[0] + margin + step * CONTACT_PITCH) for step in range(count)]
    return [snap(span[1] - margin - step * CONTACT_PITCH) for step in range(count)]


# CELL FRAME

def frame(drawing):
    """Rails, the VDD line, NWell and their pins; VDDV in the middle of a double cell."""
    width, height = drawing.width, drawing.height
    double = height > tp.ROW_HEIGHT + 1e-6
    middle = tp.ROW_HEIGHT
    half = tp.RAIL_WIDTH / 2
    rails = [("VSS", 0.0), ("VDDV", middle)] + ([("VSS", height)] if double else [])
    for net, y in rails:
        shape = drawing.rect(tech.METAL1, 0, y - half, width, y + half, net)
        drawing.rect(tech.METAL1_PIN, shape.x0, shape.y0, shape.x1, shape.y1, net)
        drawing.label("Metal1", net, width / 2, y)
    half = tp.VDD_RAIL_WIDTH / 2
    shape = drawing.rect(tech.METAL3, 0, middle - half, width, middle + half, "VDD")
    drawing.rect(tech.METAL3_PIN, shape.x0, shape.y0, shape.x1, shape.y1, "VDD")
    drawing.label("Metal3", "VDD", width / 2, middle)
    top = height - tp.NWELL_BOTTOM if double else height + tp.NWELL_OVERHANG
    drawing.rect(tech.NWELL, -tp.NWELL_SIDE, tp.NWELL_BOTTOM, width + tp.NWELL_SIDE, top, "VDD")
    pin_top = height - tp.NWELL_BOTTOM if double else height
    drawing.rect(tech.NWELL_PIN, 0, tp.NWELL_BOTTOM, width, pin_top, "VDD")
    drawing.label("NWell", "VDD", width / 2, (tp.NWELL_BOTTOM + pin_top) / 2)


def psd_band(drawing, holes=()):
    """pSD over the PMOS half, opened around NWell ties."""
    x0, x1 = -tp.PSD_SIDE, drawing.width + tp.PSD_SIDE
    y0, y1 = tp.PSD_BOTTOM, drawing.height + tp.PSD_OVERHANG
    if drawing.height > tp.ROW_HEIGHT + 1e-6:
        y1 = drawing.height - tp.PSD_BOTTOM
    cuts = sorted(holes)
    edges_x = sorted({x0, x1, *[c[0] for c in cuts], *[c[2] for c in cuts]})
    edges_y = sorted({y0, y1, *[c[1] for c in cuts], *[c[3] for c in cuts]})
    # tile the band and drop tiles inside a hole, then merge tiles row by row
    for row in range(len(edges_y) - 1):
        start = None
        for column in range(len(edges_x) - 1):
            cx = (edges_x[column] + edges_x[column + 1]) / 2
            cy = (edges_y[row] + edges_y[row + 1]) / 2
            inside = any(h[0] < cx < h[2] and h[1] < cy < h[3] for h in cuts)
            if not inside and start is None:
                start = edges_x[column]
            if inside and start is not None:
                drawing.rect(tech.PSD, start, edges_y[row], edges_x[column], edges_y[row + 1])
                start = None
        if start is not None:
            drawing.rect(tech.PSD, start, edges_y[row], edges_x[-1], edges_y[row + 1])


def sites_for(extent):
    return max(1, math.ceil(round(extent / tp.SITE_WIDTH, 6)))


def _nets(column):
    if column.kind == "D":
        return {net for net in (column.nmos, column.pmos) if net is not None}
    return {side.device.gate for side in (column.nmos, column.pmos) if side is not None}


def _draw_half(drawing, columns, crossings, half, exact=False, outer=False, jogs=True):
    rows = _draw_devices(drawing, columns)
    _draw_straps(drawing, columns)
    _draw_diffusion_contacts(drawing, columns, rows)
    aliases, extents = {}, {}
    for crossing in crossings:
        alias = crossing.aliases[half]
        if alias != crossing.net:
            for index in crossing.members:
                aliases.setdefault(index, {})[crossing.net] = alias
        low, high = extents.get(alias, (crossing.x, crossing.x))
        extents[alias] = (min(low, crossing.x), max(high, crossing.x))
    route = _route(drawing, columns, rows, extents, aliases,
                   reserved=[crossing.x for crossing in crossings], exact=exact, outer=outer,
                   jogs=jogs)
    drawing.shapes = [replace(shape, net=shape.net.split("~")[0]) if shape.net else shape
                      for shape in drawing.shapes]
    return route


def _draw_devices(drawing, columns):
    """Diffusion and gates; returns the diffusion span of each contact column."""
    margin = RULES["Cnt.a"] / 2 + RULES["Cnt.c"]
    neighbours = {"n": {}, "p": {}}
    for index, column in enumerate(columns):
        if column.kind != "G":
            continue
        left, right = columns[index - 1], columns[index + 1]
        spans = {}
        for kind, side in (("n", column.nmos), ("p", column.pmos)):
            if side is None:
                continue
            span = _device_span(kind, side.device.width)
            reach = RULES["Cnt.a"] / 2
            drawing.rect(tech.ACTIV, left.x - reach, span[0], right.x + reach, span[1])
            for neighbour in (left, right):
                neighbours[kind].setdefault(neighbour.x, []).append(span)
            spans[kind] = span
        _draw_gate(drawing, column, spans)

    # a contact column takes the narrowest of its devices, so a step in width sits at
    # the contact edge, keeping Gat.d to the narrower gate and Act.c past the wider one
    rows = {"n": {}, "p": {}}
    for kind in ("n", "p"):
        for x, spans in neighbours[kind].items():
            span = min(spans, key=lambda s: s[1] - s[0])
            drawing.rect(tech.ACTIV, x - margin, span[0], x + margin, span[1])
            rows[kind][x] = span
    return rows


# POLY STRAPS

def _assign_straps(columns, runs, ranks):
    """Marks each strap run and keeps the gate contact on one gate of it.

    The contact goes where it costs least width: beside the fewest signal columns, then
    nearest the other pins of its net, so its trunk stays short. ranks picks a later gate
    of that order for each run."""
    gates = [index for index, column in enumerate(columns) if column.kind == "G"]
    for number, run in enumerate(runs):
        members = [gates[index] for index in run]
        first = columns[members[0]]
        net = placer.gate_net((first.nmos, first.pmos))
        others = [index for index, column in enumerate(columns)
                  if index not in members and _carries(column, net)]

        def cost(index):
            wired = sum(_wired(columns[index + step]) for step in (-1, 1)
                        if 0 <= index + step < len(columns))
            distance = min((abs(index - other) for other in others), default=0)
            return (wired, distance, index)

        chosen = sorted(members, key=cost)[ranks[number]]
        for index in members:
            columns[index].strap = number
            columns[index].contact = index == chosen


def _carries(column, net):
    if column.kind == "D":
        return net in (column.nmos, column.pmos)
    return any(side is not None and side.device.gate == net
               for side in (column.nmos, column.pmos))


def _strap_band(drawing, x0, x1):
    """Lowest and highest centre of a strap between x0 and x1, kept Gat.d from Activ."""
    half = tech.GATE_LENGTH / 2
    reach = RULES["Gat.d"]
    low, high = tp.NMOS_BAND[0], tp.PMOS_BAND[1]
    for shape in drawing.on(tech.ACTIV):
        if shape.x1 <= x0 - reach + 1e-9 or shape.x0 >= x1 + reach - 1e-9:
            continue
        if shape.y1 <= tp.NWELL_BOTTOM:
            low = max(low, shape.y1 + reach + half)
        else:
            high = min(high, shape.y0 - reach - half)
    return snap(low), snap(high)


def _draw_straps(drawing, columns):
    runs = {}
    for column in columns:
        if column.kind == "G" and column.strap is not None:
            runs.setdefault(column.strap, []).append(column)
    half = tech.GATE_LENGTH / 2
    for members in runs.values():
        net = placer.gate_net((members[0].nmos, members[0].pmos))
        x0, x1 = members[0].x - half, members[-1].x + half
        low, high = _strap_band(drawing, x0, x1)
        if low > high + 1e-9:
            raise CellError(f"{drawing.name}: no room for a poly strap on {net} "
                            f"between x = {x0} and {x1}")
        y = snap(min(max(tp.track_y(4), low), high))
        drawing.rect(tech.GATPOLY, x0, y - half, x1, y + half, net)
        for column in members:
            nmos_end, pmos_end = column.poly_span
            if pmos_end is None and y + half > nmos_end:
                devices.gate(drawing, column.x, nmos_end - 0.01, y + half, net)
            if nmos_end is None and y - half < pmos_end:
                devices.gate(drawing, column.x, y - half, pmos_end + 0.01, net)


def _draw_gate(drawing, column, spans):
    """One poly across the channel, or split poly where NMOS and PMOS gates differ."""
    cap = RULES["Gat.c"]
    nets = {kind: side.device.gate for kind, side in (("n", column.nmos), ("p", column.pmos))
            if side is not None}
    if "n" in spans and "p" in spans and nets["n"] == nets["p"]:
        devices.gate(drawing, column.x, spans["n"][0] - cap, spans["p"][1] + cap, nets["n"])
    else:
        for kind in spans:
            devices.gate(drawing, column.x, spans[kind][0] - cap, spans[kind][1] + cap,
                         nets[kind])
    column.poly_span = (spans["n"][1] + cap if "n" in spans else None,
                        spans["p"][0] - cap if "p" in spans else None)
    if column.linked:
        # up to the mirror line, where the other half's poly meets it
        devices.gate(drawing, column.x, spans["p"][1], tp.ROW_HEIGHT, nets["p"])


def _draw_diffusion_contacts(drawing, columns, rows):
    for column in columns:
        if column.kind != "D":
            continue
        for kind, net in (("n", column.nmos), ("p", column.pmos)):
            if net is None or net in column.lone:
                # the middle of a stack joins its two devices in the diffusion alone
                continue
            span = rows[kind][column.x]
            if net == RAIL_NETS[kind]:
                # rail contacts sit at the rail end of the diffusion, so that a trunk on
                # track 2 or 7 can pass over the column
                count = max(len(_contact_ys(kind, span, rail=True)) - 1, 1)
                reach = 0.0 if kind == "n" else tp.ROW_HEIGHT
                devices.diffusion_contacts(drawing, column.x, _rail_contact_ys(kind, span, count),
                                           net, reach=reach)
            elif net in SUPPLIES:
                raise CellError(f"{drawing.name}: {net} on an {kind.upper()}MOS diffusion "
                                f"at x = {column.x}")
            else:
                try:
                    ys = _contact_ys(kind, span, rail=False)
                except CellError as error:
                    raise CellError(f"{drawing.name}: net {net} at x = {column.x:.3f} um: "
                                    f"{error}") from None
                limit = tp.RAIL_WIDTH / 2 + RULES["M1.b"]
                grow = limit if kind == "n" else tp.ROW_HEIGHT - limit
                devices.diffusion_contacts(drawing, column.x, ys, net, grow=grow)


def _route(drawing, columns, rows, extents, aliases=None, reserved=(), exact=False,
           outer=False, jogs=True):
    tracks = [tp.track_y(k) for k in (tp.OUTER_TRACKS if outer else tp.CHANNEL_TRACKS)]
    aliases = aliases or {}
    route_columns = []
    for index, column in enumerate(columns):
        rename = aliases.get(index, {})
        if column.kind == "D":
            top = column.pmos if column.pmos not in SUPPLIES | column.lone else None
            bottom = column.nmos if column.nmos not in SUPPLIES | column.lone else None
            top, bottom = rename.get(top, top), rename.get(bottom, bottom)
            if top or bottom:
                low = _contact_ys("n", rows["n"][column.x], False)[0] if bottom else None
                high = _contact_ys("p", rows["p"][column.x], False)[0] if top else None
                route_columns.append(router.Column(column.x, top=top, bottom=bottom,
                                                   low=low, high=high))
        elif column.contact:
            top = column.pmos.device.gate if column.pmos and not column.fed else None
            bottom = column.nmos.device.gate if column.nmos else None
            top, bottom = rename.get(top, top), rename.get(bottom, bottom)
            beside = tuple(other.x for other in (columns[index - 1], columns[index + 1])
                           if _wired(other) and not _through(other)
                           and abs(other.x - column.x) < CONTACT_TO_GATE_WIRED - 1e-6)
            reach = _stack_neighbours(columns, column)
            route_columns.append(router.Column(column.cx, top=top, bottom=bottom, poly=True,
                                               contact_tracks=_gate_tracks(drawing, column,
                                                                           tracks, reach),
                                               beside=beside))
    taken = [column.x for column in columns] + \
        [column.cx for column in columns if column.kind == "G"] + list(reserved)
    for x in tp.vertical_tracks(drawing.width):
        if all(abs(x - other) > 1e-6 for other in taken):
            route_columns.append(router.Column(x, dogleg=True))
    route_columns.sort(key=lambda column: column.x)
    obstacles = [(shape.net, shape.x0, shape.y0, shape.x1, shape.y1)
                 for shape in drawing.on(tech.METAL1)]
    route = router.route_channel(route_columns, tracks, bottom_y=tp.RAIL_WIDTH / 2,
                                 top_y=tp.ROW_HEIGHT - tp.RAIL_WIDTH / 2, extents=extents,
                                 end_extension=TRUNK_END, branch_width=tp.BRANCH_WIDTH,
                                 spacing=RULES["M1.b"], obstacles=obstacles,
                                 trunk_width=tp.TRUNK_WIDTH, exact=exact)

    gates = {column.cx: column for column in columns if column.kind == "G"}
    landings = {}
    for trunk in route.trunks:
        drawing.rect(tech.METAL1, trunk.left, trunk.y - tp.TRUNK_WIDTH / 2, trunk.right,
                     trunk.y + tp.TRUNK_WIDTH / 2, trunk.net)
        landings.setdefault(trunk.net, []).append(trunk)

    def lands(net, x, y):
        return any(abs(trunk.y - y) < 1e-6 and trunk.left <= x <= trunk.right
                   for trunk in landings.get(net, []))

    contacts = set()
    for branch in route.branches:
        if branch.layer == "poly":
            column = gates[branch.x]
            ends = [y for y in (branch.low, branch.high) if lands(branch.net, branch.x, y)]
            for y in ends:
                if (branch.x, y) not in contacts:
                    _poly_to(drawing, column, y, branch.net, _stack_neighbours(columns, column))
                    contacts.add((branch.x, y))
            if len(ends) == 2:
                # a dogleg on one poly column: the two pads are joined to avoid a notch
                pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
                drawing.rect(tech.GATPOLY, branch.x - pad, branch.low, branch.x + pad,
                             branch.high, branch.net)
        elif branch.layer == "metal1":
            if branch.high - branch.low < tech.GRID:
                continue
            half = tp.BRANCH_WIDTH / 2
            drawing.rect(tech.METAL1, branch.x - half, branch.low, branch.x + half, branch.high,
                         branch.net)
        elif _on_track(drawing, branch.x):
            _metal2_branch(drawing, branch, lands)

    # crossed diffusion branches off the track grid reach a track on a Metal1 jog, once
    # every other wire of the half is drawn; the rest move their column in the next pass
    drawing.jogs = {}
    missed = set()
    for branch in route.branches:
        if jogs and branch.layer == "metal2" and not _on_track(drawing, branch.x):
            track = _jog_branch(drawing, branch, lands, reserved)
            if track is None:
                missed.add(branch.x)
            else:
                drawing.jogs[branch] = track
    # a column counts as jogged only when every branch of it is
    drawing.jogged = {branch.x for branch in drawing.jogs} - missed

    # a trunk that is its net's only Metal1 in this half must meet M1.d on its own
    pieces = {}
    for trunk in route.trunks:
        pieces[trunk.net] = pieces.get(trunk.net, 0) + 1
    for trunk in route.trunks:
        if pieces[trunk.net] > 1 or trunk.net in extents:
            left, right = _trunk_span(drawing, trunk)
            if (left, right) != (trunk.left, trunk.right):
                drawing.rect(tech.METAL1, left, trunk.y - tp.TRUNK_WIDTH / 2, right,
                             trunk.y + tp.TRUNK_WIDTH / 2, trunk.net)
    return route


def _trunk_span(drawing, trunk):
    """A trunk shorter than M1.d allows is lengthened along its track where that is free.

    Such a trunk (a gate contact whose net leaves the half on Metal2, or one end of a
    dogleg) may have no other Metal1 of its net to make up the area."""
    left, right = trunk.left, trunk.right
    missing = TRUNK_LENGTH - (right - left)
    if missing <= 1e-9:
        return left, right
    space = RULES["M1.b"]
    low, high = trunk.y - tp.TRUNK_WIDTH / 2, trunk.y + tp.TRUNK_WIDTH / 2
    room = {"left": left - tp.KEEPOUT_METAL1, "right": drawing.width - tp.KEEPOUT_METAL1 - right}
    for shape in drawing.on(tech.METAL1):
        if shape.net == trunk.net or shape.y1 <= low - space or shape.y0 >= high + space:
            continue
        if shape.x1 <= left:
            room["left"] = min(room["left"], left - shape.x1 - space)
        elif shape.x0 >= right:
            room["right"] = min(room["right"], shape.x0 - right - space)
    grow_left = min(max(room["left"], 0.0), missing / 2)
    grow_right = min(max(room["right"], 0.0), missing - grow_left)
    grow_left = min(max(room["left"], 0.0), missing - grow_right)
    if grow_left + grow_right < missing - 1e-9:
        raise CellError(f"{drawing.name}: the trunk of {trunk.net} at x = {trunk.left:.3f} to "
                        f"{trunk.right:.3f} um is under M1.d and has no room to grow")
    return snap(left - grow_left), snap(right + grow_right)


def _on_track(drawing, x):
    return any(abs(x - track) < 1e-6 for track in tp.vertical_tracks(drawing.width))


JOG_REACH = tp.VERTICAL_PITCH / 2   # the nearest vertical track is never further


def _jog_branch(drawing, branch, lands, reserved):
    """A crossed diffusion branch on Metal2 on the nearest vertical track that a Metal1
    jog from its column reaches; returns that track, or None where none is clear.

    A pin end gets a jog along the contact row to the track, and a trunk end a Via1 on
    the trunk, which is lengthened to the track where it stops short."""
    net, x = branch.net, branch.x
    pad = RULES["V1.a"] / 2 + RULES["V1.c1"]
    half = tp.TRUNK_WIDTH / 2
    candidates = sorted((abs(track - x), track) for track in tp.vertical_tracks(drawing.width)
                        if abs(track - x) <= JOG_REACH + 1e-6)
    for _, track in candidates:
        if any(abs(track - other) < 1e-6 for other in reserved):
            continue
        metal1 = []
        for y in (branch.low, branch.high):
            if lands(net, x, y):
                if not lands(net, track, y):
                    metal1.append((min(x, track) - pad, y - half, max(x, track) + pad, y + half))
            else:
                metal1.append((min(x, track) - tp.BRANCH_WIDTH / 2 if track > x else track - pad,
                               y - half,
                               max(x, track) + tp.BRANCH_WIDTH / 2 if track < x else track + pad,
                               y + half))
        metal1 += [(track - pad, y - half, track + pad, y + half) for y in (branch.low, branch.high)]
        low, high = _metal2_ends(branch, lands)
        side = tp.METAL2_WIDTH / 2
        metal2 = (track - side, low - pad, track + side, high + pad)
        if not all(_inside(drawing, box) and _clear(drawing, box, net, tech.METAL1)
                   for box in metal1):
            continue
        if not _clear(drawing, metal2, net, tech.METAL2, RULES["M2.b"]):
            continue
        drawn = len(drawing.shapes)
        for box in metal1:
            drawing.rect(tech.METAL1, *box, net)
        drawing.rect(tech.METAL2, track - side, low, track + side, high, net)
        for y in (branch.low, branch.high):
            devices.via1(drawing, track, y, net, vertical=False, metal2_vertical=True)
        # a one-contact strap and its jog can stay under M1.d, so the strap gets its strip
        try:
            for y in (branch.low, branch.high):
                if not lands(net, x, y):
                    _strap_pad(drawing, x, y, net)
        except CellError:
            del drawing.shapes[drawn:]
            continue
        strips = [shape for shape in drawing.shapes[drawn:] if shape.layer == tech.METAL1]
        if all(_inside(drawing, (shape.x0, shape.y0, shape.x1, shape.y1)) and
               _clear(drawing, (shape.x0, shape.y0, shape.x1, shape.y1), net, tech.METAL1)
               for shape in strips):
            return track
        del drawing.shapes[drawn:]
    return None


def _metal2_ends(branch, lands):
    """The ends of a branch's Metal2, lengthened to M2.d past its diffusion end, where only
    the strap lies below."""
    low, high = branch.low, branch.high
    shortfall = METAL2_LENGTH - (high - low)
    if shortfall > 0:
        if lands(branch.net, branch.x, high):
            low -= shortfall
        else:
            high += shortfall
    return low, high


def _metal2_branch(drawing, branch, lands):
    """A diffusion branch on Metal2, on the vertical track its column was snapped to."""
    low, high = _metal2_ends(branch, lands)
    half = tp.METAL2_WIDTH / 2
    drawing.rect(tech.METAL2, branch.x - half, low, branch.x + half, high, branch.net)
    # both Via1 pads lie along the row, so the one on the diffusion strap keeps M1.b
    # from a trunk on the track next to the contact row
    for y in (branch.low, branch.high):
        devices.via1(drawing, branch.x, y, branch.net, vertical=False, metal2_vertical=True)
        if not lands(branch.net, branch.x, y):
            _strap_pad(drawing, branch.x, y, branch.net)


def _strap_pad(drawing, x, y, net):
    """A Via1 pad on a diffusion strap, made up to M1.d with a strip along the strap.

    A one-contact strap under a Metal2 branch has no other Metal1 of its net. The strip
    stays M1.b clear of the rail and of the nearest channel track."""
    near = [shape for shape in drawing.on(tech.METAL1, net)
            if shape.x0 <= x + 0.3 and shape.x1 >= x - 0.3 and shape.y0 <= y + 0.8 and
            shape.y1 >= y - 0.8]
    merged = gdstk.boolean([gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in near], [], "or")
    if any(polygon.contain((x, y)) and polygon.area() >= RULES["M1.d"] - 1e-9
           for polygon in merged):
        return
    width = tp.TRUNK_WIDTH
    length = TRUNK_LENGTH
    pad = RULES["V1.a"] / 2 + RULES["V1.c"]
    rail = tp.RAIL_WIDTH / 2 + RULES["M1.b"]
    trunk = tp.TRUNK_WIDTH / 2 + RULES["M1.b"]
    if y < tp.ROW_HEIGHT / 2:
        floor, ceiling = rail, tp.track_y(tp.CHANNEL_TRACKS[0]) - trunk
        low = max(floor, y + pad - length)
        if low > min(ceiling - length, y - pad) + 1e-9:
            raise CellError(f"{drawing.name}: no room for the strap pad of {net} at x = {x}")
    else:
        floor, ceiling = tp.track_y(tp.CHANNEL_TRACKS[-1]) + trunk, tp.ROW_HEIGHT - rail
        low = min(ceiling - length, y - pad)
        if low < max(floor, y + pad - length) - 1e-9:
            raise CellError(f"{drawing.name}: no room for the strap pad of {net} at x = {x}")
    drawing.rect(tech.METAL1, x - width / 2, low, x + width / 2, low + length, net)


def _gate_tracks(drawing, column, tracks, reach=()):
    """Tracks where a contact on this gate keeps Cnt.e, and its pad Gat.d, from Activ.

    reach gives the gates at the stack pitch whose poly the pad is joined to."""
    half = RULES["Cnt.a"] / 2
    pad = half + RULES["Cnt.d"]
    allowed = set()
    x = column.cx
    left, right = min([x - pad, *reach]), max([x + pad, *reach])
    for index, y in enumerate(tracks):
        boxes = [(x - half - RULES["Cnt.e"], y - half - RULES["Cnt.e"],
                  x + half + RULES["Cnt.e"], y + half + RULES["Cnt.e"]),
                 (left - RULES["Gat.d"], y - pad - RULES["Gat.d"],
                  right + RULES["Gat.d"], y + pad + RULES["Gat.d"])]
        if any(_touches(box, shape) for box in boxes for shape in drawing.on(tech.ACTIV)):
            continue
        cover = (x - half - RULES["M1.c1"], y - half, x + half + RULES["M1.c1"], y + half)
        if _clear(drawing, cover, None, tech.METAL1):
            allowed.add(index)
    return frozenset(allowed)


def _touches(box, shape):
    return (box[0] < shape.x1 - 1e-9 and shape.x0 < box[2] - 1e-9 and
            box[1] < shape.y1 - 1e-9 and shape.y0 < box[3] - 1e-9)


def _poly_to(drawing, column, y, net, reach=()):
    low, high = column.poly_span
    pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
    nmos_net = column.nmos.device.gate if column.nmos else None
    pmos_net = column.pmos.device.gate if column.pmos else None
    net = net.split("~")[0]
    if low is not None and y + pad > low and (not column.split or net == nmos_net):
        devices.gate(drawing, column.x, low - 0.01, y + pad, net)
    if high is not None and y - pad < high and (not column.split or net == pmos_net):
        devices.gate(drawing, column.x, y - pad, high + 0.01, net)
    devices.poly_contact(drawing, column.cx, y, net)
    for other in reach:
        # the pad comes within Gat.b of a gate at the stack pitch, so the gap is filled
        drawing.rect(tech.GATPOLY, min(column.x, other), y - pad, max(column.x, other), y + pad,
                     net)


# PIN ACCESS

def _clear(drawing, box, net, layer, space=None):
    space = RULES["M1.b"] if space is None else space
    for shape in drawing.on(layer):
        if shape.net == net:
            continue
        wide = min(shape.x1 - shape.x0, shape.y1 - shape.y0) > 0.3
        gap = RULES["M1.e"] if wide and layer == tech.METAL1 else space
        if (box[0] < shape.x1 + gap - 1e-9 and shape.x0 < box[2] + gap - 1e-9 and
                box[1] < shape.y1 + gap - 1e-9 and shape.y0 < box[3] + gap - 1e-9):
            return False
    return True


def _covers(drawing, net, box):
    return any(s.x0 <= box[0] + 1e-9 and s.y0 <= box[1] + 1e-9 and s.x1 >= box[2] - 1e-9 and
               s.y1 >= box[3] - 1e-9 for s in drawing.on(tech.METAL1, net))


def _via_boxes(x, y):
    half = RULES["V1.a"] / 2
    side, end = half + RULES["V1.c"], half + RULES["V1.c1"]
    return [(x - end, y - side, x + end, y + side), (x - side, y - end, x + side, y + end)]


def _inside(drawing, box):
    keep = tp.KEEPOUT_METAL1
    return box[0] >= keep - 1e-9 and box[2] <= drawing.width - keep + 1e-9


def _pin_access(drawing, subckt, needed=2):
    drawing.access = {}
    for net in subckt.ports:
        if net in SUPPLIES:
            continue
        if not drawing.on(tech.METAL1, net):
            raise CellError(f"{drawing.name}: pin {net} has no Metal1")
        points = _covered_points(drawing, net)
        while len(points) < needed:
            added = _add_access(drawing, net, points)
            if added is None:
                raise CellError(f"{drawing.name}: pin {net} has {len(points)} access points")
            points.append(added)
        drawing.access[net] = points


def _label_pins(drawing, subckt):
    for net in subckt.ports:
        if net in SUPPLIES:
            continue
        for shape in drawing.on(tech.METAL1, net):
            drawing.rect(tech.METAL1_PIN, shape.x0, shape.y0, shape.x1, shape.y1, net)
        x, y = drawing.access[net][0]
        drawing.label("Metal1", net, x, y)


def _close_notches(drawing, limit=100):
    """Bridges gaps under M1.b between shapes of one net, which the deck reads as notches."""
    space = RULES["M1.b"]
    for _ in range(limit):
        bridges = []
        nets = {s.net for s in drawing.on(tech.METAL1) if s.net is not None}
        for net in sorted(nets):
            shapes = drawing.on(tech.METAL1, net)
            for first in range(len(shapes)):
                for second in range(first + 1, len(shapes)):
                    bridge = _gap(shapes[first], shapes[second], space)
                    if bridge is not None and not _covers(drawing, net, bridge):
                        bridges.append((net, bridge))
        if not bridges:
            return
        for net, bridge in bridges:
            if not _clear(drawing, bridge, net, tech.METAL1):
                raise CellError(f"{drawing.name}: a notch in {net} cannot be closed at {bridge}")
            drawing.rect(tech.METAL1, *bridge, net)
    raise CellError(f"{drawing.name}: notches still open after {limit} passes")


def _gap(a, b, space):
    """The rectangle between two shapes facing each other closer than space, or None."""
    low_y, high_y = max(a.y0, b.y0), min(a.y1, b.y1)
    low_x, high_x = max(a.x0, b.x0), min(a.x1, b.x1)
    if high_y - low_y > 1e-9:
        gap = low_x - high_x
        if 1e-9 < gap < space - 1e-9:
            return (high_x, low_y, low_x, high_y)
    if high_x - low_x > 1e-9:
        gap = low_y - high_y
        if 1e-9 < gap < space - 1e-9:
            return (low_x, high_y, high_x, low_y)
    return None


def _crossings(drawing, net=None):
    ys = [tp.track_y(track) for track in tp.SIGNAL_TRACKS]
    if drawing.height > tp.ROW_HEIGHT + 1e-6:
        ys += [round(drawing.height - y, 4) for y in reversed(ys)]
    for x in tp.vertical_tracks(drawing.width):
        for y in ys:
            if not _metal2_free(drawing, x, y, net):
                continue
            yield x, y, [b for b in _via_boxes(x, y) if _inside(drawing, b)]


def _metal2_free(drawing, x, y, net=None):
    """Room for the Metal2 pad of a Via1 at a track crossing, clear of the cell's Metal2."""
    half_width = tp.METAL2_WIDTH / 2
    half_length = RULES["V1.a"] / 2 + RULES["M2.c1"]
    box = (x - half_width, y - half_length, x + half_width, y + half_length)
    return _clear(drawing, box, net, tech.METAL2, RULES["M2.b"])


def _covered_points(drawing, net):
    return [(x, y) for x, y, boxes in _crossings(drawing, net)
            if any(_covers(drawing, net, box) for box in boxes)]


def _add_access(drawing, net, points):
    own = drawing.on(tech.METAL1, net)
    candidates = []
    for x, y, boxes in _crossings(drawing, net):
        if (x, y) in points:
            continue
        for box in boxes:
            link = _connector(own, box)
            if link is not None:
                length = (link[2] - link[0]) + (link[3] - link[1])
                candidates.append((length, x, y, box, link))
    for _, x, y, box, link in sorted(candidates):
        if _clear(drawing, box, net, tech.METAL1) and _clear(drawing, link, net, tech.METAL1) \
                and _inside(drawing, link):
            drawing.rect(tech.METAL1, *box, net)
            drawing.rect(tech.METAL1, *link, net)
            return (x, y)
    return None


def _connector(own, box):
    """A straight Metal1 link from the net's nearest shape to a via pad, or None."""
    best = None
    for shape in own:
        if min(box[3], shape.y1) - max(box[1], shape.y0) >= RULES["M1.a"] - 1e-9:
            link = (min(box[0], shape.x1), max(box[1], shape.y0),
                    max(box[2], shape.x0), min(box[3], shape.y1))
        elif min(box[2], shape.x1) - max(box[0], shape.x0) >= RULES["M1.a"] - 1e-9:
            link = (max(box[0], shape.x0), min(box[1], shape.y1),
                    min(box[2], shape.x1), max(box[3], shape.y0))
        else:
            continue
        size = (link[2] - link[0]) + (link[3] - link[1])
        if best is None or size < best[0]:
            best = (size, link)
    return None if best is None else best[1]


# TAP AND FILL

def build_fill(name, sites):
    drawing = devices.Drawing(name, round(sites * tp.SITE_WIDTH, 4), tp.ROW_HEIGHT, "fill")
    frame(drawing)
    psd_band(drawing)
    return drawing


def build_tap(name, sites):
    drawing = devices.Drawing(name, round(sites * tp.SITE_WIDTH, 4), tp.ROW_HEIGHT, "tap")
    frame(drawing)
    x = round(drawing.width / 2, 4)

    # NWELL TIE TO VDD
    # the Metal2 up to the VDD rail stands on a vertical track, so it blocks one track only
    box = tp.TAP_NWELL_TIE
    well = (x + box[0], box[1], x + box[2], box[3])
    margin = RULES["pSD.d1"]
    psd_band(drawing, holes=[(well[0] - margin, well[1] - margin,
                              well[2] + margin, well[3] + margin)])
    devices.tie(drawing, *well, "VDD", x, tp.TAP_NWELL_CONTACTS)
    track = min(tp.vertical_tracks(drawing.width), key=lambda v: (abs(v - x), -v))
    y = tp.TAP_NWELL_CONTACTS[1]
    devices.via1(drawing, track, y, "VDD", vertical=False, metal2_vertical=True)
    half = RULES["V1.a"] / 2 + RULES["V1.c"]
    drawing.rect(tech.METAL1, min(x, track), y - half, max(x, track), y + half, "VDD")
    drawing.rect(tech.METAL2, track - tp.METAL2_WIDTH / 2, y, track + tp.METAL2_WIDTH / 2,
                 drawing.height, "VDD")
    devices.via2(drawing, track, drawing.height, "VDD")

    # SUBSTRATE TIE TO VSS
    box = tp.TAP_SUBSTRATE_TIE
    substrate = (x + box[0], box[1], x + box[2], box[3])
    margin = RULES["pSD.c1"]
    drawing.rect(tech.PSD, substrate[0] - margin, substrate[1] - margin,
                 substrate[2] + margin, substrate[3] + margin)
    strap = devices.tie(drawing, *substrate, "VSS", x, tp.TAP_SUBSTRATE_CONTACTS)
    drawing.rect(tech.METAL1, strap.x0, 0.0, strap.x1, strap.y1, "VSS")
    return drawing
