import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from raft_guard import technology, template

from .design import DesignError, Shape, place, read_def, read_lef, cell_shapes

TAP_LIMIT_UM = 15.0  # our keep-out against LU.a and LU.b (20 um)
SAMPLE_UM = 0.12  # step along a diffusion edge when looking for its farthest point


@dataclass
class Result:
    name: str
    problems: list = field(default_factory=list)
    summary: str = ""

    @property
    def passed(self):
        return not self.problems

    def lines(self, shown=8):
        head = f"check {self.name}: {'pass' if self.passed else 'FAIL'}, {self.summary}"
        extra = [f"  {problem}" for problem in self.problems[:shown]]
        if len(self.problems) > shown:
            extra.append(f"  ... {len(self.problems) - shown} more")
        return [head] + extra


def _um(value, units):
    return f"{value / units:.3f}"


# TRACKS

def track_grid(design, library, layers=("Metal2", "Metal4")):
    """The vertical tracks of each layer pass through the cells' access points, x = 0.24 + 0.48k."""
    result = Result("tracks")
    units = design.units
    pitch = round(template.VERTICAL_PITCH * units)
    offset = round(template.VERTICAL_OFFSET * units)
    if not design.components:
        result.problems.append("the DEF places no cell")
    for layer in layers:
        found = [entry for entry in design.tracks if entry[0] == "X" and layer in entry[4]]
        if not found:
            result.problems.append(f"no vertical {layer} tracks")
            continue
        for _, start, count, step, _ in found:
            if step != pitch:
                result.problems.append(f"{layer} tracks step {_um(step, units)} um, not {_um(pitch, units)} um")
                continue
            for component in design.components.values():
                macro = library.macros.get(component.master)
                if macro is None:
                    raise DesignError(f"no LEF macro {component.master}")
                if component.orient in ("FN", "S") and macro.width % pitch:
                    result.problems.append(f"{component.name} ({component.master}) is mirrored and "
                                           f"{_um(macro.width, units)} um wide, not a whole number of sites")
                miss = (start - component.x - offset) % pitch
                if miss:
                    result.problems.append(f"{layer} tracks miss the access points of {component.name} "
                                           f"({component.master} at x = {_um(component.x, units)} um) by "
                                           f"{_um(min(miss, pitch - miss), units)} um")
    result.summary = (f"{' and '.join(layers)} tracks at x = {template.VERTICAL_OFFSET} + "
                      f"{template.VERTICAL_PITCH}k um from {len(design.components)} cell origins")
    return result


# SUPPLIES

def vddv_edges(design):
    """y of the VDDV edge of every row, and the x span of the row there."""
    edges = []
    for row in design.rows:
        if row.orient == "N":
            edges.append((row.y + row.height, row.x, row.x + row.width))
        elif row.orient == "FS":
            edges.append((row.y, row.x, row.x + row.width))
        else:
            raise DesignError(f"row {row.name} is {row.orient}; rows are N or FS")
    return edges


def supplies(design, library):
    """No VDDV shape above Metal1 inside the rows, and no other net on the Metal3 VDD line."""
    result = Result("supplies")
    units = design.units
    if not design.rows:
        result.problems.append("the DEF has no rows")
        return result
    half = round(template.VDD_RAIL_WIDTH * units / 2)
    lines = [Shape("Metal3", "VDD", x0, y - half, x1, y + half) for y, x0, x1 in sorted(set(vddv_edges(design)))]
    rows = [Shape("", None, row.x, row.y, row.x + row.width, row.y + row.height) for row in design.rows]
    shapes = design.shapes + cell_shapes(design, library)

    vddv = [shape for shape in shapes if shape.net == "VDDV"]
    if not vddv:
        result.problems.append("no shape is on VDDV")
    for shape in vddv:
        if library.above(shape.layer, "Metal1") and any(shape.overlaps(row) for row in rows):
            result.problems.append(f"VDDV on {shape.layer} inside the rows at ({_um(shape.x0, units)}, {_um(shape.y0, units)}) "
                                   f"to ({_um(shape.x1, units)}, {_um(shape.y1, units)})")

    covered = {line: False for line in lines}
    for shape in shapes:
        if shape.layer != "Metal3":
            continue
        for line in lines:
            if not shape.touches(line):
                continue
            if shape.net == "VDD":
                covered[line] = covered[line] or shape.overlaps(line)
                continue
            result.problems.append(f"{shape.net or 'an obstruction'} on Metal3 touches the VDD line at y = "
                                   f"{_um((line.y0 + line.y1) / 2, units)} um, x = {_um(shape.x0, units)} to {_um(shape.x1, units)} um")
    for line, found in covered.items():
        if not found:
            result.problems.append(f"no VDD Metal3 lies on the VDD line at y = {_um((line.y0 + line.y1) / 2, units)} um")
    result.summary = (f"{len(vddv)} VDDV shapes, {len(lines)} VDD line segments over {len(design.rows)} rows, "
                      f"{len(shapes)} shapes read")
    return result


# TAPS

@dataclass
class CellDiffusion:
    pmos: list  # P+ in the NWell, boxes in um
    nmos: list  # N+ in the substrate
    well_ties: list  # N+ in the NWell
    substrate_ties: list  # P+ in the substrate
    wells: list


def _boxes(cell, layer):
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if not math.isclose(abs(polygon.area()), (x1 - x0) * (y1 - y0), rel_tol=1e-6):
            raise DesignError(f"{cell.name}: a shape on {layer[0]}/{layer[1]} is not a rectangle")
        boxes.append((x0, y0, x1, y1))
    return boxes


def _inside(point, boxes):
    return any(x0 <= point[0] <= x1 and y0 <= point[1] <= y1 for x0, y0, x1, y1 in boxes)


def cell_diffusion(path, name):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no layout {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise DesignError(f"{path} cannot be read: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise DesignError(f"{path} has no cell {name}")
    cell = cells[name]
    wells, implant = _boxes(cell, technology.NWELL), _boxes(cell, technology.PSD)
    found = CellDiffusion([], [], [], [], wells)
    for box in _boxes(cell, technology.ACTIV):
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        in_well, p_type = _inside(centre, wells), _inside(centre, implant)
        if in_well:
            (found.pmos if p_type else found.well_ties).append(box)
        else:
            (found.substrate_ties if p_type else found.nmos).append(box)
    return found


def _distance(point, box):
    dx = max(box[0] - point[0], 0.0, point[0] - box[2])
    dy = max(box[1] - point[1], 0.0, point[1] - box[3])
    return math.hypot(dx, dy)


def _samples(box):
    x0, y0, x1, y1 = box
    steps = max(1, math.ceil((x1 - x0) / SAMPLE_UM))
    xs = [x0 + (x1 - x0) * index / steps for index in range(steps + 1)]
    return [(x, y) for x in xs for y in (y0, y1)]


def _farthest(boxes, ties):
    """Largest distance from a point of any box to its nearest tie: (distance, box)."""
    worst = (0.0, None)
    for box in boxes:
        if not ties:
            return (math.inf, box)
        far = max(min(_distance(point, tie) for tie in ties) for point in _samples(box))
        if far > worst[0]:
            worst = (far, box)
    return worst


def _regions(boxes):
    """Index of the connected well region of each box (boxes that touch share a region)."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(boxes)), key=lambda index: boxes[index][0])
    for position, index in enumerate(order):
        for other in order[position + 1:]:
            if boxes[other][0] > boxes[index][2]:
                break
            a, b = boxes[index], boxes[other]
            if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                parent[root(index)] = root(other)
    return [root(index) for index in range(len(boxes))]


def tap_distance(design, library, gds_dir, limit=TAP_LIMIT_UM):
    """Largest distance from P+ in the NWell to a tie of that well, and from N+ to a substrate tie."""
    result = Result("taps")
    units = design.units
    kinds = {}
    placed = {"pmos": [], "nmos": [], "well_ties": [], "substrate_ties": [], "wells": []}
    for component in design.components.values():
        macro = library.macros.get(component.master)
        if macro is None:
            raise DesignError(f"no LEF macro {component.master}")
        if component.master not in kinds:
            kinds[component.master] = cell_diffusion(Path(gds_dir) / f"{component.master}.gds", component.master)
        found = kinds[component.master]
        for kind in placed:
            for box in getattr(found, kind):
                cell_box = tuple(round(value * units) for value in box)
                placed[kind].append(tuple(value / units for value in place(macro, component.orient, component.x, component.y, cell_box)))
    if not placed["pmos"] and not placed["nmos"]:
        result.problems.append("the block has no diffusion")
        return result

    region = _regions(placed["wells"])

    def well_of(box):
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        return {region[index] for index, well in enumerate(placed["wells"]) if _inside(centre, [well])}

    ties_by_well = {}
    for tie in placed["well_ties"]:
        for well in well_of(tie):
            ties_by_well.setdefault(well, []).append(tie)
    pmos_by_well = {}
    for box in placed["pmos"]:
        wells = well_of(box)
        if not wells:
            result.problems.append(f"P+ diffusion at ({box[0]:.3f}, {box[1]:.3f}) um lies in no NWell")
        for well in wells:
            pmos_by_well.setdefault(well, []).append(box)

    well_worst = (0.0, None)
    for well, boxes in pmos_by_well.items():
        worst = _farthest(boxes, ties_by_well.get(well, []))
        if worst[0] > well_worst[0]:
            well_worst = worst
    substrate_worst = _farthest(placed["nmos"], placed["substrate_ties"])
    for label, (distance, box) in (("P+ in the NWell to an NWell tie", well_worst),
                                   ("N+ in the substrate to a substrate tie", substrate_worst)):
        if distance > limit:
            where = f"({box[0]:.3f}, {box[1]:.3f}) um" if box else "nowhere"
            shown = "no tie" if math.isinf(distance) else f"{distance:.3f} um"
            result.problems.append(f"{label}: {shown} from the diffusion at {where}, over {limit} um")
    result.summary = (f"largest distance {well_worst[0]:.2f} um from P+ to an NWell tie and {substrate_worst[0]:.2f} um "
                      f"from N+ to a substrate tie, limit {limit} um, {len(placed['well_ties'])} taps")
    return result


# COMMAND

def run(def_path, lefs, gds_dir):
    library = read_lef(lefs)
    design = read_def(def_path, library)
    return [track_grid(design, library), supplies(design, library), tap_distance(design, library, gds_dir)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m block.checks")
    parser.add_argument("--def", dest="def_path", default="build/block/6_final.def")
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--sites-lef", default="lef/raft_guard_sites.lef")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--gds-dir", default="build/gds")
    args = parser.parse_args(argv)
    lef_dir = Path(args.lef_dir)
    lefs = [args.tech_lef, args.sites_lef, *sorted(lef_dir.glob("rg_*.lef"))]
    try:
        results = run(args.def_path, lefs, args.gds_dir)
    except DesignError as error:
        print(f"[ERROR RG] {error}")
        return 1
    for result in results:
        print("\n".join(result.lines()))
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
