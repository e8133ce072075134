import math
from dataclasses import dataclass, field

import gdstk

from . import technology as tech
from .technology import RULES, snap

CONTACT = RULES["Cnt.a"]
VIA = RULES["V1.a"]


@dataclass(frozen=True)
class Shape:
    layer: tuple
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    def grown(self, margin):
        return (self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


@dataclass
class Drawing:
    name: str
    width: float
    height: float
    kind: str = "logic"                          # logic, tap or fill
    subckt: object = None
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)   # (layer_name, text, x, y)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty rectangle on {layer}")
        shape = Shape(layer, x0, y0, x1, y1, net)
        self.shapes.append(shape)
        return shape

    def label(self, layer_name, text, x, y):
        self.labels.append((layer_name, text, snap(x), snap(y)))

    def on(self, layer, net=None):
        return [s for s in self.shapes if s.layer == layer and (net is None or s.net == net)]

    def area(self, layer):
        """Area of the union of the shapes on one layer, um2."""
        polygons = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in self.on(layer)]
        if not polygons:
            return 0.0
        merged = gdstk.boolean(polygons, [], "or")
        return round(sum(polygon.area() for polygon in merged), 6)

    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=shape.layer[0], datatype=shape.layer[1]))
        cell.add(gdstk.rectangle((0, 0), (self.width, self.height),
                                 layer=tech.PR_BOUNDARY[0], datatype=tech.PR_BOUNDARY[1]))
        for layer_name, text, x, y in self.labels:
            if layer_name == "NWell":
                text_layer = tech.NWELL_PIN
            else:
                text_layer = tech.PIN_LAYERS[layer_name][1]
            cell.add(gdstk.Label(text, (x, y), layer=text_layer[0], texttype=text_layer[1]))
        return cell


# CONTACTS AND VIAS

def contact(drawing, x, y, net):
    half = CONTACT / 2
    return drawing.rect(tech.CONT, x - half, y - half, x + half, y + half, net)


def via1(drawing, x, y, net, vertical=True, metal2_vertical=None):
    """Via1 with its end caps along the wire each metal continues in."""
    metal2_vertical = vertical if metal2_vertical is None else metal2_vertical
    half = VIA / 2
    drawing.rect(tech.VIA1, x - half, y - half, x + half, y + half, net)
    side, end = RULES["V1.c"], RULES["V1.c1"]
    metal1 = (half + side, half + end) if vertical else (half + end, half + side)
    drawing.rect(tech.METAL1, x - metal1[0], y - metal1[1], x + metal1[0], y + metal1[1], net)
    side, end = RULES["M2.c"], RULES["M2.c1"]
    metal2 = (max(half + side, tech_metal2_half()), half + end) if metal2_vertical \
        else (half + end, max(half + side, tech_metal2_half()))
    drawing.rect(tech.METAL2, x - metal2[0], y - metal2[1], x + metal2[0], y + metal2[1], net)


def via2(drawing, x, y, net, horizontal_metal3=True):
    half = VIA / 2
    drawing.rect(tech.VIA2, x - half, y - half, x + half, y + half, net)
    side, end = RULES["V2.c"], RULES["V2.c1"]
    drawing.rect(tech.METAL2, x - max(half + side, tech_metal2_half()), y - half - end,
                 x + max(half + side, tech_metal2_half()), y + half + end, net)
    side, end = RULES["M3.c"], RULES["M3.c1"]
    if horizontal_metal3:
        drawing.rect(tech.METAL3, x - half - end, y - half - side, x + half + end, y + half + side,
                     net)
    else:
        drawing.rect(tech.METAL3, x - half - side, y - half - end, x + half + side, y + half + end,
                     net)


def tech_metal2_half():
    return RULES["M2.a"] / 2


# DIFFUSION AND GATES

def diffusion_contacts(drawing, x, ys, net, reach=None, grow=None):
    """Contacts in a column on diffusion, with a Metal1 strap over them.

    reach stretches the strap to a rail or trunk y. grow is a y the strap may be
    lengthened towards when it would be short of M1.d."""
    for y in ys:
        contact(drawing, x, y, net)
    half = CONTACT / 2
    low = min(ys) - half - RULES["M1.c1"]
    high = max(ys) + half + RULES["M1.c1"]
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    length = math.ceil(RULES["M1.d"] / CONTACT / tech.GRID) * tech.GRID
    if grow is not None and high - low < length:
        if grow < low:
            low = max(grow, high - length)
        else:
            high = min(grow, low + length)
    return drawing.rect(tech.METAL1, x - half, low, x + half, high, net)


def gate(drawing, x, y0, y1, net):
    half = tech.GATE_LENGTH / 2
    return drawing.rect(tech.GATPOLY, x - half, y0, x + half, y1, net)


def poly_contact(drawing, x, y, net):
    half = CONTACT / 2
    pad = half + RULES["Cnt.d"]
    drawing.rect(tech.GATPOLY, x - pad, y - pad, x + pad, y + pad, net)
    contact(drawing, x, y, net)
    cover = half + RULES["M1.c1"]
    drawing.rect(tech.METAL1, x - cover, y - half, x + cover, y + half, net)


def tie(drawing, x0, y0, x1, y1, net, contact_x, contact_ys):
    drawing.rect(tech.ACTIV, x0, y0, x1, y1, net)
    return diffusion_contacts(drawing, contact_x, contact_ys, net)
