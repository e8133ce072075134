from pathlib import Path

from . import technology as tech
from . import template as tp

HEADER = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
SUPPLY_USE = {"VDD": "POWER", "VDDV": "POWER", "VSS": "GROUND"}
LAYER_NAMES = {tech.METAL1: "Metal1", tech.METAL2: "Metal2", tech.METAL3: "Metal3"}


def _number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if "." in f"{value:.3f}" else str(value)


def _rect(shape):
    return "RECT " + " ".join(_number(v) for v in (shape.x0, shape.y0, shape.x1, shape.y1)) + " ;"


def pin_shapes(drawing):
    """Metal of each pin: the shapes drawn on the pin purpose, mapped back to their metal."""
    pins = {}
    for purpose, metal in ((tech.METAL1_PIN, tech.METAL1), (tech.METAL2_PIN, tech.METAL2),
                           (tech.METAL3_PIN, tech.METAL3)):
        for shape in drawing.on(purpose):
            pins.setdefault(shape.net, []).append((metal, shape))
    return pins


def directions(drawing):
    subckt = getattr(drawing, "subckt", None)
    result = {}
    if subckt is None:
        return result
    for port in subckt.ports:
        if port in SUPPLY_USE:
            continue
        driven = any(port in (d.drain, d.source) for d in subckt.devices)
        result[port] = "OUTPUT" if driven else "INPUT"
    return result


def cell_text(drawing):
    pins = pin_shapes(drawing)
    kinds = directions(drawing)
    lines = [HEADER.rstrip("\n"), "", f"MACRO {drawing.name}",
             "  CLASS CORE ;" if not drawing.name.startswith(("rg_fill", "rg_tap")) else
             ("  CLASS CORE SPACER ;" if drawing.name.startswith("rg_fill") else
              "  CLASS CORE WELLTAP ;"),
             f"  ORIGIN 0 0 ;", f"  FOREIGN {drawing.name} 0 0 ;",
             f"  SIZE {_number(drawing.width)} BY {_number(drawing.height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {tp.SITE if drawing.height < tp.DOUBLE_HEIGHT else tp.SITE_DOUBLE} ;"]
    for net in sorted(pins, key=lambda n: (n in SUPPLY_USE, n)):
        lines.append(f"  PIN {net}")
        if net in SUPPLY_USE:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[net]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {kinds.get(net, 'INOUT')} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for metal in (tech.METAL1, tech.METAL2, tech.METAL3):
            shapes = [shape for layer, shape in pins[net] if layer == metal]
            if shapes:
                lines.append(f"      LAYER {LAYER_NAMES[metal]} ;")
                lines += [f"        {_rect(shape)}" for shape in _unique(shapes)]
        lines += ["    END", f"  END {net}"]

    obstructions = []
    for metal in (tech.METAL1, tech.METAL2, tech.METAL3):
        covered = {(s.x0, s.y0, s.x1, s.y1) for layer, group in
                   [(m, s) for n in pins for m, s in pins[n]] for s in [group] if layer == metal}
        shapes = [s for s in drawing.on(metal) if (s.x0, s.y0, s.x1, s.y1) not in covered]
        if shapes:
            obstructions.append(f"    LAYER {LAYER_NAMES[metal]} ;")
            obstructions += [f"      {_rect(shape)}" for shape in _unique(shapes)]
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]
    lines += [f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _unique(shapes):
    seen, result = set(), []
    for shape in shapes:
        key = (shape.x0, shape.y0, shape.x1, shape.y1)
        if key not in seen:
            seen.add(key)
            result.append(shape)
    return result


def write_cell(drawing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell_text(drawing))


def sites_text():
    lines = [HEADER.rstrip("\n"), ""]
    for name, height in ((tp.SITE, tp.ROW_HEIGHT), (tp.SITE_DOUBLE, tp.DOUBLE_HEIGHT)):
        lines += [f"SITE {name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                  f"  SIZE {_number(tp.SITE_WIDTH)} BY {_number(height)} ;", f"END {name}", ""]
    lines += ["END LIBRARY", ""]
    return "\n".join(lines)


def write_sites(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sites_text())
