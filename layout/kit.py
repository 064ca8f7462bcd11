import json
import os
import subprocess
import tempfile

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
HERE = os.path.dirname(os.path.abspath(__file__))

# LAYERS
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# RULES
# Widths and cut sizes in um from the SG13G2 layout rules, sections 5.14 to 5.22.
WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64}
CUT = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
CUT_SPACE = {"Cont": 0.18, "Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42}
PAD = 0.38  # square metal pad round a 0.19 um via, meets the 0.144 um2 minimum area of Metal2 to Metal5
TOP_PAD = 1.64


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def hwire(cell, layer, x0, x1, y, width=None):
    width = width or max(WIDTH[layer], 0.26 if layer == "Metal1" else 0.3)
    x0, x1 = sorted((x0, x1))
    rect(cell, layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def vwire(cell, layer, x, y0, y1, width=None):
    width = width or max(WIDTH[layer], 0.26 if layer == "Metal1" else 0.3)
    y0, y1 = sorted((y0, y1))
    rect(cell, layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2)


def via(cell, x, y, bottom="Metal1", top="Metal2", columns=1, rows=1):
    """A via stack from metal bottom to metal top, centred on (x, y)."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        cut = VIAS[level]
        size, space = CUT[cut], CUT_SPACE[cut]
        pitch = size + space
        span_x = columns * pitch - space
        span_y = rows * pitch - space
        for i in range(columns):
            for j in range(rows):
                cx = x - span_x / 2 + i * pitch
                cy = y - span_y / 2 + j * pitch
                rect(cell, cut, cx, cy, cx + size, cy + size)
        for metal in (METALS[level], METALS[level + 1]):
            margin = (TOP_PAD - size) / 2 if "Top" in cut or metal == "TopMetal1" else (PAD - size) / 2
            rect(cell, metal, x - span_x / 2 - margin, y - span_y / 2 - margin,
                 x + span_x / 2 + margin, y + span_y / 2 + margin)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[layer][0], texttype=25))


# TIES
def ptap(cell, x0, y0, x1, y1):
    """Substrate tie strip: P+ Activ outside NWell with a row of contacts under Metal1."""
    rect(cell, "Activ", x0, y0, x1, y1)
    rect(cell, "pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    _contacts(cell, x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1, well=None):
    """Well tie strip: N+ Activ in NWell; the well is drawn 0.31 um round it unless given."""
    rect(cell, "Activ", x0, y0, x1, y1)
    if well is None:
        rect(cell, "NWell", x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)
    _contacts(cell, x0, y0, x1, y1)


def _contacts(cell, x0, y0, x1, y1):
    size, space, edge = CUT["Cont"], CUT_SPACE["Cont"], 0.07
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 2 * edge + space) // (size + space)))
    span = count * (size + space) - space
    start = ((x0 + x1) if horizontal else (y0 + y1)) / 2 - span / 2
    for i in range(count):
        a = start + i * (size + space)
        if horizontal:
            yc = (y0 + y1) / 2
            rect(cell, "Cont", a, yc - size / 2, a + size, yc + size / 2)
        else:
            xc = (x0 + x1) / 2
            rect(cell, "Cont", xc - size / 2, a, xc + size / 2, a + size)
    if horizontal:
        rect(cell, "Metal1", x0 + 0.02, (y0 + y1) / 2 - 0.18, x1 - 0.02, (y0 + y1) / 2 + 0.18)
    else:
        rect(cell, "Metal1", (x0 + x1) / 2 - 0.18, y0 + 0.02, (x0 + x1) / 2 + 0.18, y1 - 0.02)


# DEVICES
def make_devices(specs, path):
    """Writes each kit PCell of specs [(name, pcell, {param: "value"})] to a GDS of its own
    cells through KLayout, which runs the kit's PCell code, and returns the masters by name."""
    with tempfile.TemporaryDirectory() as work:
        spec = os.path.join(work, "devices.json")
        with open(spec, "w") as handle:
            json.dump(specs, handle)
        env = dict(os.environ, KLAYOUT_PATH=KIT)
        subprocess.run(["klayout", "-zz", "-r", os.path.join(HERE, "pcells.py"),
                        "-rd", f"spec={spec}", "-rd", f"out={path}"], check=True, env=env)
    library = gdstk.read_gds(path)
    return {c.name: c for c in library.cells}
