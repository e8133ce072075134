import argparse
import sys
import tomllib
from pathlib import Path

import gdstk

from . import cellgen, lef, netlist, technology

CELLS_DIR = Path("cells")


def recipe(name):
    path = CELLS_DIR / f"{name}.toml"
    if not path.is_file():
        raise cellgen.CellError(f"no recipe {path}")
    with path.open("rb") as handle:
        return tomllib.load(handle)


def cell_names():
    return sorted(p.stem for p in CELLS_DIR.glob("rg_*.toml"))


def draw(name):
    settings = recipe(name)
    subckt = netlist.read_subckt(CELLS_DIR / f"{name}.spice", name)
    kind = settings.get("kind")
    if kind == "logic":
        return cellgen.build_logic(name, subckt, settings.get("sites"))
    if kind == "tap":
        return cellgen.build_tap(name, settings["sites"])
    if kind == "fill":
        return cellgen.build_fill(name, settings["sites"])
    raise cellgen.CellError(f"{name}: unknown kind {kind!r}")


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
    args = parser.parse_args(argv)
    technology.pdk_root(args.kit)

    out = Path(args.out)
    names = args.cells or cell_names()
    drawings = []
    for name in names:
        drawing = draw(name)
        write_gds(drawing, out / "gds" / f"{name}.gds")
        lef.write_cell(drawing, out / "lef" / f"{name}.lef")
        drawings.append(drawing)
        metal2 = sum((s.x1 - s.x0) * (s.y1 - s.y0) for s in drawing.on(technology.METAL2))
        print(f"{name}: {drawing.width:.2f} x {drawing.height:.2f} um, "
              f"{round(drawing.width / 0.48)} sites, Metal2 {metal2:.3f} um2")
    lef.write_sites(out / "lef" / "raft_guard_sites.lef")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cellgen.CellError, netlist.SchematicError, technology.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
