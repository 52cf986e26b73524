"""Layers, device loading and the few drawing steps that every cell of the core repeats."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

BUILD = Path("build/gds")
DEVICES = BUILD / "devices"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
VMIM = (129, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
        METAL5: (67, 25), TOPMETAL1: (126, 25)}

# RULES USED BY THE HELPERS
VIA = 0.19          # Via1 to Via4 cut
PAD = 0.38          # metal pad around a cut, above the Metal2 to Metal5 area minimum
CONTACT = 0.16
POLY_PAD = 0.30     # GatPoly around a gate contact
WIDTH = {METAL1: 0.16, METAL2: 0.2, METAL3: 0.2, METAL4: 0.2, METAL5: 0.2}


def devices(table):
    """Kit devices by name, drawn by their PCells through $PYTHON_EXE.

    table maps a name to (pcell, parameters). Returns gdstk cells named as the keys.
    """
    python = os.environ.get("PYTHON_EXE")
    if not python:
        sys.exit("kit: PYTHON_EXE is not set, and the PCells need its klayout module")
    request = {name: [pcell, params] for name, (pcell, params) in table.items()}
    subprocess.run([python, str(Path(__file__).with_name("pcells.py")), str(DEVICES)],
                   input=json.dumps(request), text=True, check=True)
    cells = {}
    for name in table:
        library = gdstk.read_gds(str(DEVICES / f"{name}.gds"))
        found = [cell for cell in library.cells if cell.name == name]
        if len(found) != 1:
            sys.exit(f"kit: {DEVICES / name}.gds has no cell {name}")
        cells[name] = found[0]
    return cells


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def wire(cell, layer, points, width=None):
    """A Manhattan wire through points, with square ends half a width beyond them."""
    width = WIDTH[layer] if width is None else width
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 != x1 and y0 != y1:
            raise ValueError(f"wire segment {(x0, y0)} to {(x1, y1)} is not Manhattan")
        half = width / 2
        rect(cell, layer, min(x0, x1) - half, min(y0, y1) - half,
             max(x0, x1) + half, max(y0, y1) + half)


def via(cell, x, y, bottom, top, pad=PAD):
    """A via stack centred on (x, y) from metal bottom to metal top (1 to 5)."""
    for level in range(bottom, top):
        rect(cell, VIAS[level - 1], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for level in range(bottom, top + 1):
        rect(cell, METALS[level - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def poly_contact(cell, x, y):
    """GatPoly pad with one contact and its Metal1 pad, centred on (x, y)."""
    rect(cell, GATPOLY, x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
    rect(cell, CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    rect(cell, METAL1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def label(cell, text, x, y, layer=METAL1):
    """A port or probe name as text on the metal's text layer."""
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (x, y), layer=layer_number, texttype=texttype))


def place(cell, device, x, y, rotation=0, x_reflection=False):
    reference = gdstk.Reference(device, (x, y), rotation=rotation, x_reflection=x_reflection)
    cell.add(reference)
    return reference


def write(cell):
    """The cell and everything it references into build/gds/NAME.gds."""
    library = gdstk.Library(cell.name)
    library.add(cell, *cell.dependencies(True))
    BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(BUILD / f"{cell.name}.gds"))
