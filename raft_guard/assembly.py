import math
from dataclasses import dataclass

from . import devices, placer, router
from . import technology as tech
from . import template as tp
from .cellgen import (BODY_NETS, NEAR, ON, SUPPLIES, CellError, _assign_straps, _close_notches,
                      _draw_half, _label_pins, _mark_lone, _mark_tight, _nets, _pin_access,
                      _place_x, _row_columns, StretchError, frame, psd_band, sites_for)
from .technology import snap

STRAP_CHOICES = 32   # contact choices tried in one strap placement before it is given up
PLACEMENTS = 4       # placements of a logic cell tried, best first, until one builds


# LOGIC CELLS

def _check_devices(name, subckt):
    for device in subckt.devices:
        if device.body != BODY_NETS[device.kind]:
            raise CellError(f"{name}: {device.name} body is {device.body}, "
                            f"expected {BODY_NETS[device.kind]}")
        if abs(device.length - tech.GATE_LENGTH) > 1e-6:
            raise CellError(f"{name}: {device.name} length {device.length} is not drawn")


def build_logic(name, subckt, sites=None, tight=False):
    """The narrowest of the cell drawn with poly straps and drawn without them.

    A strap placement is chosen for width alone and can leave an input gate with no pin
    access, so the other contact choices of its runs are tried next, and the layout
    without straps stays as the fallback. With tight set, the gates of a strap run that
    share an uncontacted diffusion stand at the stack pitch."""
    _check_devices(name, subckt)
    drawings, errors = [], {}
    for straps in (True, False):
        # the next placement is drawn only where none before it built
        for placement in placer.placements(subckt.devices, rails=SUPPLIES, straps=straps,
                                           count=PLACEMENTS):
            runs = placement.strap_runs() if straps else []
            built = len(drawings)
            for ranks in contact_choices([len(run) for run in runs], STRAP_CHOICES):
                try:
                    drawings.append(_build_logic(name, subckt, sites, placement, runs, ranks,
                                                 tight))
                except (CellError, router.RoutingError) as error:
                    errors.setdefault(straps, error)
            if len(drawings) > built:
                break
        if drawings and not runs:
            break
    if not drawings:
        if len({str(error) for error in errors.values()}) == 1:
            raise errors[False]
        reasons = [str(errors[key]).removeprefix(f"{name}: ") for key in (True, False)]
        raise CellError(f"{name}: with poly straps, {reasons[0]}; without them, {reasons[1]}")
    return min(drawings, key=lambda drawing: (drawing.width, drawing.area(tech.METAL2)))


# CELLS FROM A FLOORPLAN

def build_floorplan(name, subckt, halves, sites=None, homes=None, align=()):
    """A cell whose chains the recipe gives, one half or two (lower half first).

    homes names the half (lower or upper) that carries the trunk of a net found in both;
    by default it is the half where the net spans further. align pairs a PMOS of the lower
    half with a PMOS of the upper half on the same gate net: their gate columns share x
    and one poly runs between them under the VDDV rail."""
    rows, pairs = floorplan_rows(name, subckt, halves, align)
    sides = {"lower": 0, "upper": 1}
    homes = homes or {}
    if any(side not in sides for side in homes.values()):
        raise CellError(f"{name}: a home is lower or upper")
    return _lay_out(name, subckt, rows, sites, {net: sides[side] for net, side in homes.items()},
                    pairs)


def floorplan_rows(name, subckt, halves, align=()):
    """The columns of each half as the recipe chains them, and the linked column pairs."""
    _check_devices(name, subckt)
    if not isinstance(halves, list) or len(halves) not in (1, 2):
        raise CellError(f"{name}: a floorplan recipe gives one or two [[half]] tables")
    devices_ = placer.split_fingers(subckt.devices)
    named = [token for half in halves for key in ("nmos", "pmos")
             for token in str(half.get(key, "")).split()
             if token not in (placer.BREAK, placer.SPLIT, placer.EMPTY)]
    twice = sorted({token for token in named if named.count(token) > 1})
    missing = sorted({device.name for device in devices_} - set(named))
    if twice:
        raise CellError(f"{name}: {', '.join(twice)} placed more than once")
    if missing:
        raise CellError(f"{name}: {', '.join(missing)} not placed by the recipe")

    rows = []
    for index, half in enumerate(halves):
        where = f"{name} {('lower', 'upper')[index]} half" if len(halves) == 2 else name
        if set(half) - {"nmos", "pmos"} or not {"nmos", "pmos"} <= set(half):
            raise CellError(f"{where}: a [[half]] table has exactly nmos and pmos")
        try:
            placement = placer.from_chains(devices_, half["nmos"], half["pmos"], where)
        except placer.PlacementError as error:
            raise CellError(str(error)) from None
        columns = _row_columns(placement)
        runs = placement.strap_runs()
        _assign_straps(columns, runs, (0,) * len(runs))
        rows.append(columns)
    return rows, _link_columns(name, rows, align or ())


def _link_columns(name, rows, align):
    """Gate column pairs (lower index, upper index) that share a poly under the rail.

    The column of the half with fewer other columns of the net loses its contact, since
    the poly serves it from the other half."""
    if align and len(rows) != 2:
        raise CellError(f"{name}: align needs two halves")
    pairs = []
    for pair in align:
        if len(pair) != 2:
            raise CellError(f"{name}: align takes pairs of PMOS device names")
        found = []
        for half, device in enumerate(pair):
            index = next((i for i, column in enumerate(rows[half]) if column.kind == "G" and
                          column.pmos is not None and column.pmos.device.name == device), None)
            if index is None:
                raise CellError(f"{name}: {device} is no PMOS gate of the "
                                f"{('lower', 'upper')[half]} half")
            found.append(index)
        lower, upper = (rows[half][index] for half, index in enumerate(found))
        net = lower.pmos.device.gate
        if upper.pmos.device.gate != net:
            raise CellError(f"{name}: {pair[0]} and {pair[1]} have different gate nets")
        if lower.strap is not None or upper.strap is not None:
            raise CellError(f"{name}: {pair[0]} or {pair[1]} is in a poly strap, which a "
                            "linked column may not join")
        counts = [sum(1 for column in columns if net in _nets(column)) for columns in rows]
        far = 1 if counts[0] >= counts[1] else 0
        column = rows[far][found[far]]
        column.fed = True
        if column.nmos is None or column.nmos.device.gate == net:
            column.contact = False
        for half, index in enumerate(found):
            rows[half][index].linked = True
        pairs.append(tuple(found))
    return pairs


def contact_choices(sizes, limit):
    """Which gate of each strap run takes the contact, as ranks into the run's own order
    of preference, fewest and smallest departures from the first choice first."""
    choices = []
    total = 0
    while len(choices) < limit and total <= sum(size - 1 for size in sizes):
        choices += _ranks_with_sum(sizes, total)
        total += 1
    return choices[:limit]


def _ranks_with_sum(sizes, total):
    if not sizes:
        return [()] if total == 0 else []
    found = []
    for rank in range(min(sizes[0] - 1, total), -1, -1):
        found += [(rank, *rest) for rest in _ranks_with_sum(sizes[1:], total - rank)]
    return found


def _build_logic(name, subckt, sites, placement, runs, ranks, tight=False):
    columns = _row_columns(placement)
    _assign_straps(columns, runs, ranks)
    if tight:
        _mark_tight(columns)
    drawing = _lay_out(name, subckt, [columns], sites)
    drawing.placement = placement
    drawing.straps = len(runs)
    return drawing


# LAYOUT OF ONE OR TWO ROWS

SNAP_PASSES = 6   # placements tried while Metal2 branches move onto vertical tracks


def _lay_out(name, subckt, halves, sites, homes=None, pairs=()):
    """The cell at the contacted gate pitch, or with wired columns moved out if that
    placement does not route."""
    _mark_lone(halves, set(subckt.ports))
    try:
        return _lay_out_at(name, subckt, halves, sites, wide=False, homes=homes, pairs=pairs)
    except CellError as tight:
        try:
            return _lay_out_at(name, subckt, halves, sites, wide=True, homes=homes, pairs=pairs)
        except CellError as wide:
            # a left-edge route can leave a pin without access where an exact one does not
            # jogs keep columns off the track grid, but the placement they leave can route
            # worse than the one with every Metal2 column moved, so both are tried
            found = []
            for outer in (False, True):
                for spread in (False, True):
                    for jogs in (True, False):
                        try:
                            return _lay_out_at(name, subckt, halves, sites, wide=spread,
                                               homes=homes, exact=True, pairs=pairs,
                                               outer=outer, jogs=jogs)
                        except CellError as error:
                            found.append(error)
            message = str(tight)
            if str(wide) != str(tight):
                message += f"; with wired columns moved out, {str(wide).removeprefix(name + ': ')}"
            message += f"; with tracks 2 and 7, {str(found[4]).removeprefix(name + ': ')}"
            raise CellError(message) from None


def _lay_out_at(name, subckt, halves, sites, wide, homes=None, exact=False, pairs=(),
                outer=False, jogs=True):
    """Places, draws and routes each half, then joins the halves across the VDDV rail.

    A diffusion branch that the router sends to Metal2 must stand on a vertical track.
    Where no Metal1 jog reaches one, its column moves near a track (NEAR) and the half is
    placed and routed again, and onto the track (ON) where the jog still fails."""
    snapped = [{} for _ in halves]
    widened = [set() for _ in halves]
    for _ in range(SNAP_PASSES):
        extents = _place_halves(name, halves, snapped, wide, pairs, widened)
        needed = sites_for(max(extents))
        if sites is not None and sites < needed:
            raise CellError(f"{name}: needs {needed} sites, recipe gives {sites}")
        width = round((sites or needed) * tp.SITE_WIDTH, 4)
        if pairs:
            # one shift for both halves keeps the linked columns above each other
            for columns in halves:
                _shift(columns, width, max(extents), any(snapped))
        else:
            for index, columns in enumerate(halves):
                _shift(columns, width, extents[index], bool(snapped[index]))
        crossings = _rail_crossings(name, halves, width, homes) if len(halves) == 2 else []

        parts, routes = [], []
        for half, columns in enumerate(halves):
            part = devices.Drawing(name, width, tp.ROW_HEIGHT)
            try:
                routes.append(_draw_half(part, columns, crossings, half, exact, outer, jogs))
            except router.RoutingError as error:
                raise CellError(f"{name}: {'upper half: ' if parts else ''}{error}") from None
            parts.append(part)

        fresh = [{index for index, column in enumerate(columns)
                  if column.kind == "D" and _on_metal2(route, column.x)
                  and column.x not in part.jogged and snapped[half].get(index) != ON}
                 for half, (columns, route, part) in enumerate(zip(halves, routes, parts))]
        # contact pitches the exact assignment gave up, which the placement now widens
        wider = [_widened(columns, route) - widened[half]
                 for half, (columns, route) in enumerate(zip(halves, routes))]
        if not any(fresh) and not any(wider):
            break
        for half, found in enumerate(fresh):
            for index in found:
                snapped[half][index] = NEAR if jogs and index not in snapped[half] else ON
        for half, found in enumerate(wider):
            widened[half] |= found
    else:
        raise CellError(f"{name}: Metal2 branches did not settle on vertical tracks "
                        f"after {SNAP_PASSES} placements")

    drawing = devices.Drawing(name, width, tp.ROW_HEIGHT * len(halves))
    drawing.subckt = subckt
    frame(drawing)
    psd_band(drawing)
    for index, part in enumerate(parts):
        _copy(part, drawing, mirror=index == 1)
    for crossing in crossings:
        _cross_rail(drawing, crossing, routes)
    _pin_access(drawing, subckt)
    _close_notches(drawing)
    _label_pins(drawing, subckt)
    drawing.route = routes[0]
    drawing.routes = routes
    drawing.jogs = [part.jogs for part in parts]
    drawing.crossings = crossings
    return drawing


ALIGN_PASSES = 50   # placements of both halves while linked columns line up


def _place_halves(name, halves, snapped, wide, pairs, widened=None):
    """Both halves placed, each linked column moved right until its partner stands at
    the same x."""
    floors = [{} for _ in halves]
    widened = widened or [set() for _ in halves]
    for _ in range(ALIGN_PASSES):
        try:
            extents = [_place_x(columns, snapped[index], wide, floors[index], widened[index])
                       for index, columns in enumerate(halves)]
        except StretchError as error:
            raise CellError(f"{name}: {error}") from None
        moved = False
        for lower, upper in pairs:
            xs = (halves[0][lower].x, halves[1][upper].x)
            if abs(xs[0] - xs[1]) < 1e-6:
                continue
            behind = 0 if xs[0] < xs[1] else 1
            floors[behind][(lower, upper)[behind]] = max(xs)
            moved = True
        if not moved:
            return extents
    raise CellError(f"{name}: linked columns did not line up after {ALIGN_PASSES} placements")


def _shift(columns, width, extent, snapped):
    """Centres a half, by whole vertical pitches once a column stands on a track."""
    offset = (width - extent) / 2
    if snapped:
        offset = math.floor(round(offset / tp.VERTICAL_PITCH, 6)) * tp.VERTICAL_PITCH
    for column in columns:
        column.x = snap(column.x + offset)


def _widened(columns, route):
    """Adjacent column pairs, as index pairs, whose contact pitch a route gave up."""
    position = {}
    for index, column in enumerate(columns):
        position[column.x] = index
    found = set()
    for gate, other in route.widened:
        first, second = sorted((position[gate], position[other]))
        found.add((first, second))
    return found


def _on_metal2(route, x):
    return any(branch.layer == "metal2" and abs(branch.x - x) < 1e-6 for branch in route.branches)


def _copy(part, drawing, mirror):
    height = drawing.height
    for shape in part.shapes:
        if mirror:
            drawing.rect(shape.layer, shape.x0, height - shape.y1, shape.x1, height - shape.y0,
                         shape.net)
        else:
            drawing.rect(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net)


# CROSSING THE VDDV RAIL

CLUSTER_GAP = 1.0   # um between a net's columns in its far half that starts a new crossing


@dataclass(frozen=True)
class Crossing:
    net: str
    x: float
    aliases: tuple    # the net's name in the lower and in the upper half's router
    members: tuple    # column indices of the far half that this crossing serves
    far: int = 1      # the half without the net's trunk


def visible(column):
    """The nets of a column that the router sees: a strap gate without a contact is served
    by its strap's contact, and a stack's middle node has no branch."""
    if column.kind == "G":
        if not column.contact:
            return set()
        if column.fed and column.pmos:
            return {column.nmos.device.gate} if column.nmos else set()
        return _nets(column)
    return _nets(column) - column.lone


def _rail_crossings(name, halves, width, homes=None):
    """Vertical tracks on which the nets of both halves cross the VDDV rail.

    A net's home half keeps one trunk. In the other half its columns are grouped where
    they stand close together, and each group gets its own trunk and its own crossing,
    so a net that the home half carries anyway takes no long trunk in the far half.
    Tracks under a diffusion column are left to the channels' own Metal2 branches."""
    nets = [{net for column in columns for net in visible(column)} for columns in halves]
    shared = sorted((nets[0] & nets[1]) - set(SUPPLIES))
    busy = {column.x for columns in halves for column in columns if column.kind == "D"}
    free = [x for x in tp.vertical_tracks(width)
            if all(abs(x - other) > 1e-6 for other in busy)]
    homes = homes or {}
    crossings, taken = [], set()
    for net in shared:
        places = [[(column.x, index) for index, column in enumerate(columns)
                   if net in visible(column)] for columns in halves]
        spans = [max(x for x, _ in found) - min(x for x, _ in found) for found in places]
        home = 0 if (spans[0], len(places[0])) >= (spans[1], len(places[1])) else 1
        if net in homes:
            home = homes[net]
        far = 1 - home
        groups = [[places[far][0]]]
        for place in places[far][1:]:
            if place[0] - groups[-1][-1][0] > CLUSTER_GAP:
                groups.append([])
            groups[-1].append(place)
        home_low = min(x for x, _ in places[home])
        home_high = max(x for x, _ in places[home])
        for number, group in enumerate(groups):
            low, high = group[0][0], group[-1][0]

            def cost(x):
                reach = max(0.0, low - x) + max(0.0, x - high)
                stretch = max(0.0, home_low - x) + max(0.0, x - home_high)
                return (round(reach + stretch, 6), abs(x - (low + high) / 2))
            options = [x for x in free if x not in taken]
            if not options:
                raise CellError(f"{name}: no vertical track left for net {net} across the "
                                "VDDV rail")
            x = min(options, key=cost)
            taken.add(x)
            alias = net if len(groups) == 1 else f"{net}~{number}"
            aliases = (net, alias) if home == 0 else (alias, net)
            crossings.append(Crossing(net, x, aliases, tuple(index for _, index in group), far))
    return crossings


def _cross_rail(drawing, crossing, routes):
    net, x = crossing.net, crossing.x
    ys = []
    for index, route in enumerate(routes):
        found = [trunk.y for trunk in route.trunks
                 if trunk.net == crossing.aliases[index] and trunk.left <= x <= trunk.right]
        if not found:
            raise CellError(f"{drawing.name}: net {net} has no trunk at x = {x} in the "
                            f"{'upper' if index else 'lower'} half")
        y = found[0]
        ys.append(drawing.height - y if index else y)
    for y in ys:
        devices.via1(drawing, x, y, net, vertical=False, metal2_vertical=True)
    half = tp.METAL2_WIDTH / 2
    drawing.rect(tech.METAL2, x - half, min(ys), x + half, max(ys), net)
