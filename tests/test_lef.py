from pathlib import Path

import pytest

from raft_guard import build, lef
from raft_guard import technology as tech
from raft_guard import template as tp

METALS = {"Metal1": tech.METAL1, "Metal2": tech.METAL2, "Metal3": tech.METAL3}
CELLS = build.cell_names(Path(__file__).resolve().parent.parent / "cells")


def parse(text):
    macro = {"pins": {}, "obs": []}
    pin = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "SITE":
            macro["site"] = words[1]
        elif words[0] == "PIN":
            pin = {"rects": []}
            macro["pins"][words[1]] = pin
        elif words[0] == "DIRECTION" and pin is not None:
            pin["direction"] = words[1]
        elif words[0] == "USE" and pin is not None:
            pin["use"] = words[1]
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rect = (layer, box(*map(float, words[1:5])))
            (pin["rects"] if pin is not None else macro["obs"]).append(rect)
    return macro


def box(*values):
    return tuple(round(value, 4) for value in values)


def rects(shapes):
    names = {value: key for key, value in METALS.items()}
    return [(names[s.layer], box(s.x0, s.y0, s.x1, s.y1)) for s in shapes]


@pytest.fixture
def inverter(repo_root):
    return build.draw("rg_inv_1", "cells")


# MACRO HEADER

def test_size_and_site(inverter):
    macro = parse(lef.cell_text(inverter))

    assert macro["size"] == (inverter.width, inverter.height)
    assert macro["site"] == "rg_site"


# PINS

def test_signal_pins_carry_their_metal1(inverter):
    macro = parse(lef.cell_text(inverter))

    for net in ("A", "Y"):
        listed = macro["pins"][net]["rects"]
        assert len(listed) == len(set(listed))
        assert set(listed) == set(rects(inverter.on(tech.METAL1, net)))
    assert macro["pins"]["A"]["direction"] == "INPUT"
    assert macro["pins"]["Y"]["direction"] == "OUTPUT"


def test_supply_rails(inverter):
    pins = parse(lef.cell_text(inverter))["pins"]
    width, top = inverter.width, inverter.height
    rail, vdd = tp.RAIL_WIDTH / 2, tp.VDD_RAIL_WIDTH / 2

    assert ("Metal1", box(0, -rail, width, rail)) in pins["VSS"]["rects"]
    assert ("Metal1", box(0, top - rail, width, top + rail)) in pins["VDDV"]["rects"]
    assert pins["VDD"]["rects"] == [("Metal3", box(0, top - vdd, width, top + vdd))]
    assert {layer for layer, _ in pins["VSS"]["rects"] + pins["VDDV"]["rects"]} == {"Metal1"}
    assert pins["VSS"]["use"] == "GROUND"
    assert pins["VDDV"]["use"] == pins["VDD"]["use"] == "POWER"


# OBSTRUCTIONS

@pytest.mark.parametrize("name", CELLS)
def test_every_metal_shape_listed_once(repo_root, name):
    drawing = build.draw(name, "cells")
    macro = parse(lef.cell_text(drawing))
    listed = [rect for pin in macro["pins"].values() for rect in pin["rects"]] + macro["obs"]
    drawn = set(rects([s for layer in METALS.values() for s in drawing.on(layer)]))

    assert sorted(listed) == sorted(drawn)


def test_internal_net_is_obstruction(repo_root):
    drawing = build.draw("rg_buf_1", "cells")
    macro = parse(lef.cell_text(drawing))
    internal = set(rects(drawing.on(tech.METAL1, "net1")))

    assert internal
    assert "net1" not in macro["pins"]
    assert internal <= set(macro["obs"])


# SITES

def test_sites():
    text = lef.sites_text()

    for name, size in (("rg_site", "0.48 BY 3.78"), ("rg_site_dh", "0.48 BY 7.56")):
        block = text.split(f"SITE {name}\n")[1].split(f"END {name}")[0]
        assert f"SIZE {size} ;" in block
