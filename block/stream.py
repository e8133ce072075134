import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

LABEL_DATATYPE = 25  # the kit's text purpose, which its LVS reads for net names
PIN_DATATYPE = 2


class StreamError(Exception):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", *parts)
    if not path.is_file():
        raise StreamError(f"no {'/'.join(parts)} under $PDK_ROOT/ihp-sg13g2")
    return path


def metal_numbers(map_file):
    """GDS layer of each routing layer's drawing purpose, from the kit's map."""
    numbers = {}
    for line in Path(map_file).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith("#") and "NET" in words[1].split(",") and words[3] == "0":
            numbers[words[0]] = int(words[2])
    if "Metal1" not in numbers:
        raise StreamError(f"{map_file} maps no Metal1")
    return numbers


def read_def(def_path, lef_files, map_file):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.dbu = 0.001
    config.lef_files = [str(Path(path).resolve()) for path in lef_files]
    config.map_file = str(Path(map_file).resolve())
    config.read_lef_with_def = False
    config.produce_labels = True
    layout = db.Layout()
    layout.read(str(def_path), options)
    return layout


def merge_cells(layout, top, gds_dir):
    """Replace each macro's LEF abstract with the cell as drawn."""
    used = {layout.cell(index).name for index in layout.cell(top).called_cells()}
    macros = sorted(name for name in used if not name.startswith("VIA") and not re.match(r"via\d", name, re.I))
    for name in macros:
        path = Path(gds_dir) / f"{name}.gds"
        if not path.is_file():
            raise StreamError(f"no layout {path} for the placed cell {name}")
        layout.cell(name).clear()
        layout.read(str(path))
        if layout.cell(name).is_empty():
            raise StreamError(f"{path} has no cell {name}")
    return macros


def block_pins(def_path):
    """(net, layer, box in database units) of every block pin in the DEF."""
    text = Path(def_path).read_text()
    body = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)
    if not body:
        raise StreamError(f"{def_path} has no PINS section")
    pins = []
    for entry in body[1].split(";"):
        if not entry.strip():
            continue
        net = re.search(r"\+ NET (\S+)", entry)
        for port in re.split(r"\+ PORT", entry):
            place = re.search(r"\+ (?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\w+)", port)
            if not place:
                continue
            for layer, *corners in re.findall(r"\+ LAYER (\S+)[^(]*\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", port):
                if place[3] != "N":
                    raise StreamError(f"the pin of {net[1]} is placed {place[3]}, which the stream does not turn")
                x0, y0, x1, y1 = map(int, corners)
                dx, dy = int(place[1]), int(place[2])
                pins.append((net[1], layer, db.Box(x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
    if not pins:
        raise StreamError(f"{def_path} has no placed pin")
    return pins


def label_pins(layout, top, pins, numbers):
    """Pin metal and a label at its centre for every block pin, unless the reader drew them."""
    cell = layout.cell(top)
    added = 0
    for net, layer, box in pins:
        if layer not in numbers:
            raise StreamError(f"the pin {net} is on {layer}, which the map does not know")
        drawing = layout.layer(numbers[layer], 0)
        pin = layout.layer(numbers[layer], PIN_DATATYPE)
        text = layout.layer(numbers[layer], LABEL_DATATYPE)
        cell.shapes(drawing).insert(box)
        cell.shapes(pin).insert(box)
        named = [shape for shape in cell.shapes(text).each_overlapping(box) if shape.is_text() and shape.text_string == net]
        if not named:
            cell.shapes(text).insert(db.Text(net, box.center().x, box.center().y))
            added += 1
    return added


def check_labels(layout, top, pins, numbers):
    cell = layout.cell(top)
    missing = []
    for net, layer, box in pins:
        text = layout.find_layer(numbers[layer], LABEL_DATATYPE)
        if text is None or not any(shape.is_text() and shape.text_string == net
                                   for shape in cell.shapes(text).each_overlapping(box)):
            missing.append(net)
    if missing:
        raise StreamError(f"ports with no label on their pin: {', '.join(sorted(set(missing)))}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stream.py")
    parser.add_argument("--def", dest="def_path", default="build/block/6_final.def")
    parser.add_argument("--top", default="rg_block")
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--sites-lef", default="lef/raft_guard_sites.lef")
    parser.add_argument("--lef-dir", default="build/lef")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--out", default="build/block/6_final.gds")
    args = parser.parse_args(argv)

    map_file = kit_file("libs.tech", "klayout", "tech", "sg13g2.map")
    lef_dir = Path(args.lef_dir)
    lefs = [Path(args.tech_lef), Path(args.sites_lef), *sorted(lef_dir.glob("rg_*.lef"))]
    for path in [Path(args.def_path), *lefs]:
        if not path.is_file():
            raise StreamError(f"no {path}")

    layout = read_def(args.def_path, lefs, map_file)
    if not layout.has_cell(args.top):
        raise StreamError(f"{args.def_path} has no design {args.top}")
    top = layout.cell(args.top).cell_index()
    macros = merge_cells(layout, top, args.gds_dir)
    numbers = metal_numbers(map_file)
    pins = block_pins(args.def_path)
    added = label_pins(layout, top, pins, numbers)
    check_labels(layout, top, pins, numbers)

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(args.top).copy_tree(layout.cell(top))
    empty = sorted(cell.name for cell in result.each_cell() if cell.is_empty())
    if empty:
        raise StreamError(f"empty cells in the stream: {', '.join(empty)}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    result.write(str(out))
    print(f"{out}: {len(macros)} cell layouts merged, {len(pins)} pin shapes, {added} labels added")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StreamError as error:
        print(f"[ERROR RG] {error}", file=sys.stderr)
        sys.exit(1)
