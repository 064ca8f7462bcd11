# Writes the test layouts of the latch-up and wide-metal spacing check into a given folder, one GDS per case.
import math
import random
import sys
from pathlib import Path

import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}

# SPACINGS, um
WIDE = {"Metal1": 0.5, "Metal3": 0.6, "TopMetal2": 8.0}  # wider than the rule's threshold, below twice it
THRESHOLD = {"Metal1": 0.3, "Metal3": 0.39, "TopMetal2": 5.0}
NORMAL_SPACE = {"Metal1": 0.18, "Metal3": 0.21, "TopMetal2": 2.0}  # M1.b, Mn.b, TM2.b
NEAR_LIMIT = {"Metal1": (0.21, 0.23), "Metal3": (0.23, 0.25), "TopMetal2": (4.9, 5.1)}  # just below, just above
LONG_RUN = {"Metal1": 3.0, "Metal3": 3.0, "TopMetal2": 150.0}
RUN = {"Metal1": (1.2, 0.8), "Metal3": (1.2, 0.8), "TopMetal2": (60.0, 40.0)}  # above the rule's run, below it


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), *layer)


def write(folder, name, *shapes):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell(name).add(*shapes)
    path = Path(folder) / f"{name}.gds"
    library.write_gds(path)
    return path


# LATCH-UP TIE REACH
def tie():
    """A 1 um pSD tie at the origin."""
    return [box(ACTIV, 0, 0, 1, 1), box(PSD, -0.3, -0.3, 1.3, 1.3)]


def nplus(start, end, nwell=False):
    """An N+ Activ strip 1 um high, from start to end um right of the tie's edge."""
    shapes = [box(ACTIV, 1 + start, 0, 1 + end, 1)]
    if nwell:
        shapes.append(box(NWELL, start - 1, -2, end + 3, 3))  # 2 um around the strip
    return shapes


def lu_near(folder):
    return write(folder, "lu_near", *tie(), *nplus(15, 16))


def lu_far(folder):
    return write(folder, "lu_far", *tie(), *nplus(25, 26))


def lu_far_end(folder):
    return write(folder, "lu_far_end", *tie(), *nplus(5, 25))


def lu_in_nwell(folder):
    return write(folder, "lu_in_nwell", *tie(), *nplus(40, 41, nwell=True))


def lu_far_beside_pmos(folder):
    """P+ Activ 4 um from the far N+ strip, but in an NWell, so it is no tie."""
    pmos = [box(ACTIV, 31, 0, 32, 1), box(PSD, 30.7, -0.3, 32.3, 1.3), box(NWELL, 30, -1, 33, 2)]
    return write(folder, "lu_far_beside_pmos", *tie(), *nplus(25, 26), *pmos)


# WIDE-METAL SPACING
def wide_pair(folder, name, layer, wide, narrow, space, run):
    """Lines wide and narrow um wide, ending at x = 0 and starting at x = space, facing over run um from y = 0.

    The wide line overhangs both ends of the run by its width.
    """
    shapes = [box(METALS[layer], -wide, -wide, 0, run + wide), box(METALS[layer], space, 0, space + narrow, run)]
    return write(folder, name, *shapes)


def beside_wide(folder, name, layer, space, run):
    return wide_pair(folder, f"{name}_{layer}", layer, WIDE[layer], THRESHOLD[layer], space, run)


def space_clean(folder, layer):
    return beside_wide(folder, "space_clean", layer, NEAR_LIMIT[layer][1], LONG_RUN[layer])


def space_violation(folder, layer):
    return beside_wide(folder, "space_violation", layer, NEAR_LIMIT[layer][0], LONG_RUN[layer])


def run_violation(folder, layer):
    return beside_wide(folder, "run_violation", layer, NEAR_LIMIT[layer][0], RUN[layer][0])


def run_clean(folder, layer):
    return beside_wide(folder, "run_clean", layer, NEAR_LIMIT[layer][0], RUN[layer][1])


def narrow_pair(folder, layer):
    """Two lines exactly at the width threshold, so neither counts as wide, at the normal minimum space."""
    width = THRESHOLD[layer]
    return wide_pair(folder, f"narrow_pair_{layer}", layer, width, width, NORMAL_SPACE[layer], LONG_RUN[layer])


def very_wide(folder, layer, space):
    """A 12 um square line beside a 0.3 um line, facing it over 12 um."""
    return wide_pair(folder, f"very_wide_{layer}_{space:g}", layer, 12.0, 0.3, space, 12.0)


def notch(folder):
    """A Metal1 U whose 0.5 um left arm faces its 0.3 um right arm across a 0.21 um notch 3 um deep."""
    outline = [(-0.5, -0.5), (0.51, -0.5), (0.51, 3), (0.21, 3), (0.21, 0), (0, 0), (0, 3), (-0.5, 3)]
    return write(folder, "notch", gdstk.Polygon(outline, *METALS["Metal1"]))


def hook(folder):
    """A 0.5 um Metal1 strap below y = 0 and a 0.3 um branch from its left end that turns back 0.21 um above it."""
    outline = [(0, -0.5), (4, -0.5), (4, 0), (0.3, 0), (0.3, 0.21), (3, 0.21), (3, 0.51), (0, 0.51)]
    return write(folder, "hook", gdstk.Polygon(outline, *METALS["Metal1"]))


def ring(folder):
    """A 1 um wide Metal2 ring, 10 um square, with a 0.3 um line inside 0.22 um from its left side."""
    layer, datatype = METALS["Metal2"]
    outline = gdstk.boolean(box(METALS["Metal2"], 0, 0, 10, 10), box(METALS["Metal2"], 1, 1, 9, 9), "not",
                            layer=layer, datatype=datatype)
    return write(folder, "ring", *outline, box(METALS["Metal2"], 1.22, 2, 1.52, 8))


def diagonal(folder, space):
    """Two 45 degree Metal1 lines 0.5 um wide and 7.07 um long, space apart, the first one centred on y = x."""
    shift = (0.5 + space) / math.sqrt(2)
    layer, datatype = METALS["Metal1"]
    lines = [gdstk.FlexPath([(0, 0), (5, 5)], 0.5, layer=layer, datatype=datatype),
             gdstk.FlexPath([(shift, -shift), (5 + shift, 5 - shift)], 0.5, layer=layer, datatype=datatype)]
    return write(folder, f"diagonal_{space:g}", *lines)


# FILES THAT CANNOT BE CHECKED
def two_tops(folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("first").add(*tie())
    library.new_cell("second").add(*nplus(25, 26))
    path = Path(folder) / "two_tops.gds"
    library.write_gds(path)
    return path


def garbled(folder):
    path = Path(folder) / "garbled.gds"
    path.write_bytes(random.Random(2).randbytes(4096))
    return path


def write_all(folder):
    paths = [lu_near(folder), lu_far(folder), lu_far_end(folder), lu_in_nwell(folder), lu_far_beside_pmos(folder)]
    for layer in ("Metal1", "Metal3", "TopMetal2"):
        for case in (space_clean, space_violation, run_violation, run_clean, narrow_pair):
            paths.append(case(folder, layer))
    for layer in ("Metal1", "Metal3"):
        paths += [very_wide(folder, layer, 0.5), very_wide(folder, layer, 0.65)]
    paths += [notch(folder), hook(folder), ring(folder), diagonal(folder, 0.2), diagonal(folder, 0.25)]
    return paths + [two_tops(folder), garbled(folder)]


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for path in write_all(folder):
        print(path)
