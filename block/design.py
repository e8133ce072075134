import re
from dataclasses import dataclass, field
from pathlib import Path


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    layer: str
    net: str | None  # None for an obstruction, whose net is unknown
    x0: int
    y0: int
    x1: int
    y1: int

    def touches(self, other):
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)  # pin: [(layer, box)]
    obstructions: list = field(default_factory=list)  # (layer, box)


@dataclass
class Library:
    units: int = 1000
    layers: list = field(default_factory=list)  # in LEF order, bottom up
    widths: dict = field(default_factory=dict)  # routing layer: default width
    vias: dict = field(default_factory=dict)  # via: [(layer, box)]
    sites: dict = field(default_factory=dict)  # site: (width, height)
    macros: dict = field(default_factory=dict)

    def above(self, layer, other):
        """True when layer lies above other in the stack."""
        for name in (layer, other):
            if name not in self.layers:
                raise DesignError(f"no layer {name} in the technology LEF")
        return self.layers.index(layer) > self.layers.index(other)


@dataclass
class Row:
    name: str
    x: int
    y: int
    orient: str
    width: int
    height: int


@dataclass
class Component:
    name: str
    master: str
    x: int
    y: int
    orient: str


@dataclass
class Design:
    name: str
    units: int
    rows: list
    tracks: list  # (axis, start, count, step, layers)
    components: dict
    connections: dict  # (instance, pin): net
    shapes: list  # routed and special wiring, with via pads


# TOKENS

def _tokens(text, comment="#"):
    words = []
    for line in text.splitlines():
        words += line.split(comment, 1)[0].split()
    return words


def _number(word, where):
    try:
        return float(word)
    except ValueError:
        raise DesignError(f"{where}: '{word}' is not a number") from None


# LEF

def read_lef(paths, library=None):
    library = library or Library()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"no LEF {path}")
        _read_lef(path, _tokens(path.read_text()), library)
    return library


def _read_lef(path, words, library):
    scale = library.units
    index = 0

    def box(start):
        values = [_number(word, path) for word in words[start:start + 4]]
        if len(values) < 4 or words[start + 4] != ";":
            raise DesignError(f"{path}: a RECT is cut off near '{' '.join(words[start:start + 5])}'")
        x0, y0, x1, y1 = (round(value * scale) for value in values)
        return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def geometry(start, stop_words):
        """(layer, box) pairs from start up to the first END; returns them and the index after END."""
        found, layer, at = [], None, start
        while at < len(words):
            word = words[at]
            if word == "END":
                return found, at + 1
            if word == "LAYER":
                layer, at = words[at + 1], at + 3
                continue
            if word == "RECT":
                if layer is None:
                    raise DesignError(f"{path}: a RECT before any LAYER")
                at += 1
                if words[at] == "MASK":
                    at += 2
                found.append((layer, box(at)))
                at += 5
                continue
            if word in stop_words:
                raise DesignError(f"{path}: {word} inside a geometry block")
            at += 1
        raise DesignError(f"{path}: a geometry block has no END")

    while index < len(words):
        word = words[index]
        upper = word.upper()
        if upper in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
            end = index + 1
            while end < len(words) - 1 and not (words[end] == "END" and words[end + 1].upper() == upper):
                end += 1
            if end >= len(words) - 1:
                raise DesignError(f"{path}: {word} has no END")
            if upper == "UNITS" and "DATABASE" in words[index:end]:
                at = words.index("DATABASE", index)
                library.units = scale = round(_number(words[at + 2], path))
            index = end + 2
        elif upper in ("VIARULE", "NONDEFAULTRULE", "SITE") and index + 1 < len(words):
            name = words[index + 1]
            end = index + 2
            while end < len(words) - 1 and not (words[end] == "END" and words[end + 1] == name):
                end += 1
            if end >= len(words) - 1:
                raise DesignError(f"{path}: {word} {name} has no END")
            body = words[index + 2:end]
            if upper == "SITE":
                if "SIZE" not in body:
                    raise DesignError(f"{path}: SITE {name} has no SIZE")
                at = body.index("SIZE")
                library.sites[name] = (round(_number(body[at + 1], path) * scale), round(_number(body[at + 3], path) * scale))
            index = end + 2
        elif upper == "LAYER" and index + 1 < len(words):
            name = words[index + 1]
            end = index + 2
            while end < len(words) - 1 and not (words[end] == "END" and words[end + 1] == name):
                end += 1
            if end >= len(words) - 1:
                raise DesignError(f"{path}: LAYER {name} has no END")
            body = words[index + 2:end]
            if name not in library.layers:
                library.layers.append(name)
            if "ROUTING" in body and "WIDTH" in body:
                library.widths[name] = round(_number(body[body.index("WIDTH") + 1], path) * scale)
            index = end + 2
        elif upper == "VIA" and index + 1 < len(words):
            name = words[index + 1]
            at = index + 2
            while words[at] in ("DEFAULT", "GENERATED"):
                at += 1
            shapes = []
            while not (words[at] == "END" and words[at + 1] == name):
                if words[at] == "LAYER":
                    layer = words[at + 1]
                    at += 3
                    while words[at] == "RECT":
                        shapes.append((layer, box(at + 1)))
                        at += 6
                    continue
                at += 1
                if at >= len(words) - 1:
                    raise DesignError(f"{path}: VIA {name} has no END")
            library.vias[name] = shapes
            index = at + 2
        elif upper == "MACRO":
            macro = Macro(words[index + 1])
            at = index + 2
            while not (words[at] == "END" and words[at + 1] == macro.name):
                if words[at] == "SIZE":
                    macro.width = round(_number(words[at + 1], path) * scale)
                    macro.height = round(_number(words[at + 3], path) * scale)
                    at += 5
                elif words[at] == "PIN":
                    pin = words[at + 1]
                    at += 2
                    shapes = []
                    while not (words[at] == "END" and words[at + 1] == pin):
                        if words[at] == "PORT":
                            found, at = geometry(at + 1, ("PIN", "MACRO"))
                            shapes += found
                        else:
                            at += 1
                        if at >= len(words) - 1:
                            raise DesignError(f"{path}: PIN {pin} of {macro.name} has no END")
                    macro.pins[pin] = shapes
                    at += 2
                elif words[at] == "OBS":
                    found, at = geometry(at + 1, ("PIN", "MACRO"))
                    macro.obstructions += found
                else:
                    at += 1
                if at >= len(words) - 1:
                    raise DesignError(f"{path}: MACRO {macro.name} has no END")
            if not macro.width or not macro.height:
                raise DesignError(f"{path}: MACRO {macro.name} has no SIZE")
            library.macros[macro.name] = macro
            index = at + 2
        else:
            index += 1


# DEF

ORIENTS = ("N", "S", "FN", "FS")


def place(macro, orient, x, y, box):
    """A macro's box moved to an instance placed at (x, y), its lower-left corner, in orient."""
    if orient not in ORIENTS:
        raise DesignError(f"orientation {orient} is not handled")
    x0, y0, x1, y1 = box
    if orient in ("S", "FN"):
        x0, x1 = macro.width - x1, macro.width - x0
    if orient in ("S", "FS"):
        y0, y1 = macro.height - y1, macro.height - y0
    return (x + x0, y + y0, x + x1, y + y1)


def _sections(text, path):
    sections = {}
    for match in re.finditer(r"^\s*(COMPONENTS|PINS|SPECIALNETS|NETS|VIAS)\s+(\d+)\s*;(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        sections[match[1]] = match[3]
    for name in ("COMPONENTS", "NETS", "SPECIALNETS"):
        if re.search(rf"^\s*{name}\s+\d+\s*;", text, re.M) and name not in sections:
            raise DesignError(f"{path}: the {name} section has no END")
    return sections


def _statements(body):
    words, statement = [], []
    for word in body.split():
        if word == ";":
            if statement:
                words.append(statement)
            statement = []
        else:
            statement.append(word)
    if statement:
        raise DesignError(f"a statement is not closed: {' '.join(statement[:12])}")
    return words


def _point(words, at, last, path):
    """A point ( x y [ext] ) at words[at]; returns (x, y, ext or None, index after it)."""
    if words[at] != "(":
        raise DesignError(f"{path}: expected a point at '{' '.join(words[at:at + 4])}'")
    close = words.index(")", at)
    values = words[at + 1:close]
    if len(values) not in (2, 3):
        raise DesignError(f"{path}: bad point ( {' '.join(values)} )")
    x = last[0] if values[0] == "*" else round(_number(values[0], path))
    y = last[1] if values[1] == "*" else round(_number(values[1], path))
    ext = round(_number(values[2], path)) if len(values) == 3 else None
    return x, y, ext, close + 1


def _def_vias(body, library, path):
    vias = {}
    for words in _statements(body):
        if words[0] != "-":
            raise DesignError(f"{path}: bad VIAS entry {' '.join(words[:6])}")
        name, options = words[1], " ".join(words[2:])
        shapes = []
        for layer, *corners in re.findall(r"\+ RECT (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", options):
            x0, y0, x1, y1 = map(int, corners)
            shapes.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        if "+ VIARULE" in options:
            cut = re.search(r"\+ CUTSIZE (\d+) (\d+)", options)
            layers = re.search(r"\+ LAYERS (\S+) (\S+) (\S+)", options)
            spacing = re.search(r"\+ CUTSPACING (\d+) (\d+)", options)
            enclosure = re.search(r"\+ ENCLOSURE (\d+) (\d+) (\d+) (\d+)", options)
            if not (cut and layers and spacing and enclosure):
                raise DesignError(f"{path}: the via {name} lacks CUTSIZE, LAYERS, CUTSPACING or ENCLOSURE")
            rows = re.search(r"\+ ROWCOL (\d+) (\d+)", options)
            offset = re.search(r"\+ OFFSET (-?\d+) (-?\d+) (-?\d+) (-?\d+)", options)
            if re.search(r"\+ (ORIGIN|PATTERN)", options):
                raise DesignError(f"{path}: the via {name} has an ORIGIN or PATTERN, which is not handled")
            count_y, count_x = (int(rows[1]), int(rows[2])) if rows else (1, 1)
            width = count_x * int(cut[1]) + (count_x - 1) * int(spacing[1])
            height = count_y * int(cut[2]) + (count_y - 1) * int(spacing[2])
            shift = [int(value) for value in offset.groups()] if offset else [0, 0, 0, 0]
            bottom_x, bottom_y, top_x, top_y = map(int, enclosure.groups())
            shapes.append((layers[1], (-width // 2 - bottom_x + shift[0], -height // 2 - bottom_y + shift[1],
                                       width // 2 + bottom_x + shift[0], height // 2 + bottom_y + shift[1])))
            shapes.append((layers[3], (-width // 2 - top_x + shift[2], -height // 2 - top_y + shift[3],
                                       width // 2 + top_x + shift[2], height // 2 + top_y + shift[3])))
            shapes.append((layers[2], (-width // 2, -height // 2, width // 2, height // 2)))
        if not shapes:
            raise DesignError(f"{path}: the via {name} has no geometry")
        vias[name] = shapes
    return vias


def _wiring(words, start, net, special, library, vias, path):
    """Shapes of one ROUTED, FIXED or COVER block; returns them and the index after it."""
    shapes, at, layer, width, last = [], start, None, 0, (0, 0)

    def segment(a, b, ext_a, ext_b):
        half = width // 2
        default = 0 if special else half
        ea = default if ext_a is None else ext_a
        eb = default if ext_b is None else ext_b
        (xa, ya), (xb, yb) = a, b
        if xa != xb and ya != yb:
            raise DesignError(f"{path}: a diagonal wire on {net}")
        if ya == yb:
            low, high = (xa, ea), (xb, eb)
            if xa > xb:
                low, high = high, low
            shapes.append(Shape(layer, net, low[0] - low[1], ya - half, high[0] + high[1], ya + half))
        else:
            low, high = (ya, ea), (yb, eb)
            if ya > yb:
                low, high = high, low
            shapes.append(Shape(layer, net, xa - half, low[0] - low[1], xa + half, high[0] + high[1]))

    def via(name, x, y):
        if name in vias:
            geometry = vias[name]
        elif name in library.vias:
            geometry = library.vias[name]
        else:
            raise DesignError(f"{path}: the via {name} on {net} is defined nowhere")
        for via_layer, (x0, y0, x1, y1) in geometry:
            shapes.append(Shape(via_layer, net, x + x0, y + y0, x + x1, y + y1))

    def new_layer(at):
        nonlocal layer, width
        layer = words[at]
        at += 1
        if special:
            width = round(_number(words[at], path))
            at += 1
        else:
            if layer not in library.widths:
                raise DesignError(f"{path}: no default width for {layer} on {net}")
            width = library.widths[layer]
        return at

    at = new_layer(at)
    previous = None
    while at < len(words):
        word = words[at]
        if word == "NEW":
            at = new_layer(at + 1)
            previous = None
        elif word == "+" and words[at + 1] in ("SHAPE", "STYLE", "MASK"):
            at += 3
        elif word in ("TAPER", "VIRTUAL"):
            at += 1
        elif word in ("TAPERRULE", "STYLE", "MASK"):
            at += 2
        elif word == "(":
            x, y, ext, at = _point(words, at, last, path)
            if previous is not None:
                segment(previous[:2], (x, y), previous[2], ext)
            previous, last = (x, y, ext), (x, y)
        elif word == "RECT":
            if previous is None or words[at + 1] != "(" or words[at + 6] != ")":
                raise DesignError(f"{path}: a RECT on {net} with no point before it")
            dx0, dy0, dx1, dy1 = (round(_number(value, path)) for value in words[at + 2:at + 6])
            shapes.append(Shape(layer, net, last[0] + dx0, last[1] + dy0, last[0] + dx1, last[1] + dy1))
            at += 7
        elif word == "+":
            break
        elif word == "DO":
            raise DesignError(f"{path}: a via array on {net} is not handled")
        else:
            via(word, *last)
            at += 1
    return shapes, at


def _nets(body, special, library, vias, path):
    shapes, connections = [], {}
    for words in _statements(body):
        if words[0] != "-" or len(words) < 2:
            raise DesignError(f"{path}: bad net entry {' '.join(words[:6])}")
        net, at = words[1], 2
        while at < len(words) and words[at] == "(":
            close = words.index(")", at)
            if close - at != 3:
                raise DesignError(f"{path}: bad connection on {net}: {' '.join(words[at:close + 1])}")
            connections[(words[at + 1], words[at + 2])] = net
            at = close + 1
        while at < len(words):
            if words[at] == "+" and words[at + 1] in ("ROUTED", "FIXED", "COVER", "NOSHIELD", "SHIELD"):
                at += 2
                if words[at - 1] == "SHIELD":
                    at += 1
                found, at = _wiring(words, at, net, special, library, vias, path)
                shapes += found
            elif words[at] == "+" and words[at + 1] in ("RECT", "POLYGON"):
                if words[at + 1] == "POLYGON":
                    raise DesignError(f"{path}: a POLYGON on {net} is not handled")
                x0, y0, x1, y1 = (round(_number(value, path)) for value in (words[at + 4], words[at + 5], words[at + 8], words[at + 9]))
                shapes.append(Shape(words[at + 2], net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
                at += 11
            else:
                at += 1
    return shapes, connections


def read_def(path, library):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no DEF {path}")
    text = path.read_text(errors="replace")
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS DISTANCE MICRONS (\d+)\s*;", text, re.M)
    if not design or not units or not re.search(r"^\s*END DESIGN", text, re.M):
        raise DesignError(f"{path} is cut off or is not DEF")
    if int(units[1]) != library.units:
        raise DesignError(f"{path} has {units[1]} units a micron, the LEF {library.units}")
    sections = _sections(text, path)

    rows = []
    for name, site, x, y, orient, count_x, count_y, step_x in re.findall(
            r"^\s*ROW (\S+) (\S+) (-?\d+) (-?\d+) (\w+) DO (\d+) BY (\d+) STEP (\d+) \d+\s*;", text, re.M):
        if int(count_y) != 1:
            raise DesignError(f"{path}: row {name} is not one row high")
        if site not in library.sites:
            raise DesignError(f"{path}: row {name} is of site {site}, which no LEF defines")
        rows.append(Row(name, int(x), int(y), orient, int(count_x) * int(step_x), library.sites[site][1]))
    tracks = [(axis, int(start), int(count), int(step), layers.split())
              for axis, start, count, step, layers in re.findall(
                  r"^\s*TRACKS ([XY]) (-?\d+) DO (\d+) STEP (\d+) LAYER ([^;]+);", text, re.M)]

    components = {}
    for words in _statements(sections.get("COMPONENTS", "")):
        placed = next((at for at, word in enumerate(words) if word in ("PLACED", "FIXED", "COVER")), None)
        if words[0] != "-" or len(words) < 3:
            raise DesignError(f"{path}: bad component {' '.join(words[:6])}")
        if placed is None:
            raise DesignError(f"{path}: the component {words[1]} is not placed")
        x, y, _, at = _point(words, placed + 1, (0, 0), path)
        components[words[1]] = Component(words[1], words[2], x, y, words[at])

    vias = _def_vias(sections.get("VIAS", ""), library, path)
    special, connections = _nets(sections.get("SPECIALNETS", ""), True, library, vias, path)
    routed, signal = _nets(sections.get("NETS", ""), False, library, vias, path)
    connections.update(signal)
    return Design(design[1], int(units[1]), rows, tracks, components, connections, special + routed)


def cell_shapes(design, library, layers=None):
    """Pin and obstruction metal of every placed cell, with the net of each pin."""
    shapes = []
    for component in design.components.values():
        macro = library.macros.get(component.master)
        if macro is None:
            raise DesignError(f"no LEF macro {component.master} for {component.name}")
        for pin, geometry in macro.pins.items():
            net = design.connections.get((component.name, pin)) or design.connections.get(("*", pin))
            for layer, box in geometry:
                if layers is None or layer in layers:
                    shapes.append(Shape(layer, net or f"{component.name}/{pin}", *place(macro, component.orient, component.x, component.y, box)))
        for layer, box in macro.obstructions:
            if layers is None or layer in layers:
                shapes.append(Shape(layer, None, *place(macro, component.orient, component.x, component.y, box)))
    return shapes
