import argparse
import sys
import time
import tomllib
from pathlib import Path

import gdstk

from . import assembly, cellgen, lef, netlist, placer, router, technology, template

class BuildError(RuntimeError):
    pass


ERRORS = (cellgen.CellError, netlist.SchematicError, technology.KitError, router.RoutingError,
          placer.PlacementError)


def recipe(name, cells_dir=Path("cells")):
    path = Path(cells_dir) / f"{name}.toml"
    if not path.is_file():
        raise cellgen.CellError(f"no recipe {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def cell_names(cells_dir=Path("cells")):
    return sorted(p.stem for p in Path(cells_dir).glob("*.toml"))


# RECIPE CHECKS

KINDS = ("logic", "floorplan", "tap", "fill")
SIDES = ("lower", "upper")


def _shown(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value)


def check_recipe(name, settings):
    """Rejects a recipe value of the wrong type before the generator sees it.

    Only the keys the generator reads are checked. Others, such as function and
    settle_ns, belong to the characteriser and pass untouched."""
    def fail(subject, wanted, value):
        raise cellgen.CellError(f"{name}: {subject} must be {wanted}, not {_shown(value)}")

    if "kind" not in settings:
        raise cellgen.CellError(f"{name}: the recipe gives no kind ({', '.join(KINDS)})")
    kind = settings["kind"]
    if kind not in KINDS:
        fail("kind", f"one of {', '.join(KINDS)}", kind)

    # bool is a subclass of int, so true would pass as 1 site
    if "sites" in settings:
        sites = settings["sites"]
        if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
            fail("sites", "a whole number of sites, 1 or more", sites)
    elif kind in ("tap", "fill"):
        raise cellgen.CellError(f"{name}: a {kind} cell needs sites")

    if "tight_stacks" in settings and not isinstance(settings["tight_stacks"], bool):
        fail("tight_stacks", "true or false", settings["tight_stacks"])

    if "half" in settings:
        halves = settings["half"]
        if not isinstance(halves, list) or not all(isinstance(half, dict) for half in halves):
            fail("half", "a list of [[half]] tables", halves)
        for number, half in enumerate(halves, 1):
            for key in ("nmos", "pmos"):
                if key not in half:
                    raise cellgen.CellError(f"{name}: half {number} gives no {key}")
                if not isinstance(half[key], str):
                    fail(f"{key} of half {number}", "a string of device names", half[key])

    if "home" in settings:
        homes = settings["home"]
        if not isinstance(homes, dict):
            fail("home", "a table of nets, each lower or upper", homes)
        for net, side in homes.items():
            if not isinstance(side, str) or side not in SIDES:
                fail(f"home of {net}", '"lower" or "upper"', side)

    if "align" in settings:
        pairs = settings["align"]
        if not isinstance(pairs, list):
            fail("align", "a list of pairs of PMOS device names", pairs)
        for pair in pairs:
            if not isinstance(pair, list) or len(pair) != 2 \
                    or not all(isinstance(device, str) for device in pair):
                fail("each pair in align", "two PMOS device names", pair)


# DRAWING

def draw(name, cells_dir=Path("cells")):
    settings = recipe(name, cells_dir)
    check_recipe(name, settings)
    subckt = netlist.read_subckt(Path(cells_dir) / f"{name}.spice", name)
    kind = settings["kind"]
    if kind == "logic":
        drawing = assembly.build_logic(name, subckt, settings.get("sites"),
                                       settings.get("tight_stacks", False))
    elif kind == "floorplan":
        drawing = assembly.build_floorplan(name, subckt, settings.get("half"),
                                          settings.get("sites"), settings.get("home"),
                                          settings.get("align"))
    elif kind == "tap":
        drawing = cellgen.build_tap(name, settings["sites"])
    else:
        drawing = cellgen.build_fill(name, settings["sites"])
    drawing.subckt = subckt
    return drawing


def blocked_tracks(drawing):
    """Vertical tracks that the cell's Metal2 covers anywhere along its height."""
    shapes = drawing.on(technology.METAL2)
    return [x for x in template.vertical_tracks(drawing.width)
            if any(shape.x0 < x < shape.x1 for shape in shapes)]


def channel_report(drawing):
    """The trunks of each channel by track and the Metal2 of each half, as text lines.

    The upper half of a double-height cell is given in its own coordinates, with y from
    its outer VSS rail, as the router saw it."""
    lines = [f"{drawing.name}: {drawing.width:.2f} x {drawing.height:.2f} um, "
             f"{template.sites(drawing.width)} sites"]
    routes = getattr(drawing, "routes", [drawing.route])
    for half, route in enumerate(routes):
        if len(routes) == 2:
            lines.append(f"{('lower', 'upper')[half]} half")
        for y in sorted({trunk.y for trunk in route.trunks}):
            trunks = sorted((trunk for trunk in route.trunks if trunk.y == y),
                            key=lambda trunk: trunk.left)
            pieces = ", ".join(f"{trunk.net.split('~')[0]} {trunk.left:.3f} to {trunk.right:.3f}"
                               for trunk in trunks)
            lines.append(f"  track {round(y / template.TRACK_PITCH)} (y = {y:.2f}): {pieces}")
        jogs = drawing.jogs[half] if hasattr(drawing, "jogs") else {}
        metal2 = sorted((branch for branch in route.branches if branch.layer == "metal2"),
                        key=lambda branch: (branch.x, branch.low))
        pieces = ", ".join(f"{branch.net.split('~')[0]} at x = {jogs.get(branch, branch.x):.2f}"
                           + (f" jogged from {branch.x:.3f}" if branch in jogs else "")
                           + f" (y = {branch.low:.2f} to {branch.high:.2f})" for branch in metal2)
        lines.append(f"  Metal2 branches: {pieces or 'none'}")
    crossings = getattr(drawing, "crossings", [])
    if crossings:
        lines.append("rail crossings: " + ", ".join(f"{crossing.net} at x = {crossing.x:.2f}"
                                                    for crossing in crossings))
    return lines


def write_gds(drawing, path):
    library = gdstk.Library("raft_guard", unit=1e-6, precision=1e-9)
    library.add(drawing.gds_cell())
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raft_guard.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--kit", default=technology.KIT)
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--report", action="store_true",
                        help="print each cell's channel tracks and Metal2 branches")
    args = parser.parse_args(argv)
    technology.pdk_root(args.kit)

    out = Path(args.out)
    names = args.cells or cell_names(args.cells_dir)
    if not names:
        raise cellgen.CellError(f"no cell recipes in {args.cells_dir}")
    failed = []
    for name in names:
        start = time.process_time()
        try:
            drawing = draw(name, args.cells_dir)
        except ERRORS as error:
            if isinstance(error, technology.KitError):
                raise
            failed.append(str(error))
            continue
        except ValueError as error:
            # a generator fault on one cell is reported with the others, not a crash
            failed.append(f"{name}: generator fault: {error}")
            continue
        write_gds(drawing, out / "gds" / f"{name}.gds")
        lef.write_cell(drawing, out / "lef" / f"{name}.lef")
        metal2 = drawing.area(technology.METAL2)
        tracks = template.vertical_tracks(drawing.width)
        print(f"{name}: {drawing.width:.2f} x {drawing.height:.2f} um, "
              f"{template.sites(drawing.width)} sites, Metal2 {metal2:.3f} um2 on "
              f"{len(blocked_tracks(drawing))} of {len(tracks)} vertical tracks, "
              f"{time.process_time() - start:.2f} s")
        if args.report:
            print("\n".join(channel_report(drawing)))
    lef.write_sites(out / "lef" / "raft_guard_sites.lef")
    if failed:
        raise BuildError(f"{len(failed)} of {len(names)} cells failed:\n  " +
                         "\n  ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (*ERRORS, BuildError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
