import os
from pathlib import Path

KIT = "ihp-sg13g2"
GRID = 0.005  # manufacturing grid, um

# LAYERS (GDS number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
NWELL_PIN = (31, 2)
PR_BOUNDARY = (189, 4)

PIN_LAYERS = {"Metal1": (METAL1_PIN, METAL1_TEXT), "Metal2": (METAL2_PIN, METAL2_TEXT),
              "Metal3": (METAL3_PIN, METAL3_TEXT)}
METAL_LAYERS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3}

# DEVICES
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GATE_LENGTH = 0.13  # Gat.a1, Gat.a2

# RULES (SG13G2 layout rules, by rule name)
RULES = {
    "NW.a": 0.62, "NW.b": 0.62, "NW.c": 0.31, "NW.d": 0.31, "NW.e": 0.24,
    "Act.a": 0.15, "Act.b": 0.21, "Act.d": 0.122,
    "Gat.a": 0.13, "Gat.b": 0.18, "Gat.c": 0.18, "Gat.d": 0.07, "Gat.e": 0.09,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c": 0.18, "pSD.c1": 0.03, "pSD.d": 0.18,
    "pSD.d1": 0.03, "pSD.i": 0.30, "pSD.j": 0.30, "pSD.k": 0.25,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07, "Cnt.d": 0.07, "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09, "M1.e": 0.22,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c": 0.01, "V1.c1": 0.05,
    "M2.a": 0.20, "M2.b": 0.21, "M2.c": 0.005, "M2.c1": 0.05, "M2.d": 0.144,
    "V2.a": 0.19, "V2.b": 0.22, "V2.c": 0.005, "V2.c1": 0.05,
    "M3.a": 0.20, "M3.b": 0.21, "M3.c": 0.005, "M3.c1": 0.05, "M3.d": 0.144,
    "LU.a": 20.0, "LU.b": 20.0,
}


class KitError(RuntimeError):
    pass


def pdk_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit {kit!r}: raft-guard is drawn for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({root})")
    return path


def snap(value):
    return round(round(value / GRID) * GRID, 4)
