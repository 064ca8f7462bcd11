#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import gdstk
import numpy as np

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
TIE_REACH = 20.0  # LU.b, um from any part of N+ Activ in PWell to a pSD-PWell tie
WIDE_SPACING = [  # rule, layer, width above, parallel run above, min space, all um
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)),
    *((f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),  # the kit's deck spares inductors here, this check does not
]

# Polygon operations run on a 0.1 nm grid, ten times finer than the kit's database unit,
# so that a line one unit wider than a threshold still survives the opening.
PRECISION = 1e-4
SLACK = PRECISION / 2
PROBE = 1e-3  # one database unit in front of an edge
ARC_POINTS = 1440  # a 20 um arc then stays within 0.05 nm of the circle


class LayoutError(Exception):
    pass


# READING
def top_shapes(path):
    """The flattened polygons of the file's only top cell, merged per checked layer."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: empty file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: needs exactly one top cell, has {len(tops)} ({names})")

    top = tops[0]
    flat = top.get_polygons()
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        polygons = [p for p in flat if p.layer == layer and p.datatype == datatype]
        shapes[name] = gdstk.boolean(polygons, [], "or", precision=PRECISION)
    return top.name, shapes


def box_of(points):
    points = np.asarray(points)
    return (*points.min(axis=0), *points.max(axis=0))


# LU.b
def tie_reach(shapes):
    pwell_activ = gdstk.boolean(shapes["Activ"], shapes["NWell"], "not", precision=PRECISION)
    ties = gdstk.boolean(pwell_activ, shapes["pSD"], "and", precision=PRECISION)
    nplus = gdstk.boolean(pwell_activ, shapes["pSD"], "not", precision=PRECISION)
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=ARC_POINTS, precision=PRECISION, use_union=True)

    # The kit's deck passes an N+ area as soon as some part of it is in reach; the parts beyond are reported here.
    far = gdstk.boolean(nplus, reach, "not", precision=PRECISION)
    return [("LU.b", "Activ", box_of(p.points), f"N+ Activ in PWell more than {TIE_REACH:g} um from a pSD tie")
            for p in far if p.area() > SLACK**2]


# WIDE-METAL SPACING
def edges(polygon):
    """Start and end points of each edge, turned so that the metal lies on the left."""
    points = polygon.points
    if signed_area(points) < 0:
        points = points[::-1]
    return points, np.roll(points, -1, axis=0)


def signed_area(points):
    x, y = points[:, 0], points[:, 1]
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y))


def strip(start, along, outward, low_end, high_end, depth):
    """The rectangle in front of an edge, from low_end to high_end along it and depth out of the metal."""
    first, last = start + low_end * along, start + high_end * along
    return gdstk.Polygon([first, last, last + depth * outward, first + depth * outward])


def extents(pieces, start, along, outward):
    """Extent along the edge, nearest and farthest distance from it of each piece."""
    found = []
    for piece in pieces:
        if piece.area() > SLACK**2:
            relative = piece.points - start
            spread, depth = relative @ along, relative @ outward
            found.append([spread.min(), spread.max(), depth.min(), depth.max()])
    return found


def merged(found):
    """Extents joined where they overlap along the edge."""
    joined = []
    for extent in sorted(found):
        if joined and extent[0] <= joined[-1][1] + SLACK:
            last = joined[-1]
            joined[-1] = [last[0], max(last[1], extent[1]), min(last[2], extent[2]), max(last[3], extent[3])]
        else:
            joined.append(extent)
    return joined


def facing_gaps(start, end, space, metal, boxes):
    """Gaps narrower than space between an edge of the wide part and the metal in front of it, as (from, to, width)."""
    length = math.dist(start, end)
    along = (end - start) / length
    outward = np.array([along[1], -along[0]])
    band = strip(start, along, outward, 0, length, space)
    low, high = band.bounding_box()
    near = np.all((boxes[:, :2] <= np.add(high, SLACK)) & (boxes[:, 2:] >= np.subtract(low, SLACK)), axis=1)
    nearby = [metal[i] for i in np.flatnonzero(near)]
    if not nearby:
        return []

    # Where the wide part ends inside the metal, at a cut line of a polygon with a hole or where the
    # opening trimmed off a narrow branch, the edge faces its own metal and no space.
    # Slivers thinner than the probe come from rounding off-grid diagonal edges and are dropped.
    probe = gdstk.boolean(strip(start, along, outward, 0, length, PROBE), nearby, "and", precision=PRECISION)
    inside = merged(e for e in extents(probe, start, along, outward) if e[3] >= PROBE - SLACK)
    bounds = [0.0, *(t for a, b, _, _ in inside for t in (a, b)), length]
    stretches = [(a, b) for a, b in zip(bounds[::2], bounds[1::2]) if b - a > SLACK]

    gaps = []
    for a, b in stretches:
        pieces = gdstk.boolean(strip(start, along, outward, a, b, space), nearby, "and", precision=PRECISION)
        facing = merged(e for e in extents(pieces, start, along, outward) if PROBE - SLACK <= e[2] < space - SLACK)
        gaps += [(low_end, high_end, nearest) for low_end, high_end, nearest, _ in facing]
    return gaps


def wide_spacing(metal, rule, layer, width, run, space):
    """Gaps below space between the parts of the metal wider than width and any metal they face over more than run."""
    wide = gdstk.offset(metal, -width / 2, precision=PRECISION, use_union=True)
    wide = gdstk.offset(wide, width / 2, precision=PRECISION, use_union=True)
    boxes = np.array([[*p.bounding_box()[0], *p.bounding_box()[1]] for p in metal]).reshape(-1, 4)

    # A notch facing a wide part of its own shape is flagged too, which the kit's deck lets pass.
    found = {}
    for polygon in wide:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        near = np.all((boxes[:, :2] <= [x1 + space, y1 + space]) & (boxes[:, 2:] >= [x0 - space, y0 - space]), axis=1)
        close = np.flatnonzero(near)
        for start, end in zip(*edges(polygon)):
            for low_end, high_end, nearest in facing_gaps(start, end, space, [metal[i] for i in close], boxes[close]):
                if high_end - low_end <= run + SLACK:
                    continue
                along = (end - start) / math.dist(start, end)
                outward = np.array([along[1], -along[0]])
                box = box_of(strip(start, along, outward, low_end, high_end, nearest).points)
                note = (f"space {nearest:.3f} below {space:g} beside a line wider than {width:g}, "
                        f"parallel run {high_end - low_end:.3f} above {run:g}")
                found.setdefault(tuple(round(v, 3) for v in box), (rule, layer, box, note))
    return list(found.values())


# CHECK
def check(shapes):
    violations = tie_reach(shapes)
    for rule, layer, width, run, space in WIDE_SPACING:
        violations += wide_spacing(shapes[layer], rule, layer, width, run, space)
    return violations


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    try:
        layouts = [(path, *top_shapes(path)) for path in paths]
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    dirty = False
    for path, cell, shapes in layouts:
        violations = check(shapes)
        for rule, layer, (x0, y0, x1, y1), note in violations:
            print(f"{path}: {rule} {layer} at ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) um: {note}")
        count = len(violations)
        print(f"{path}: {cell} " + (f"{count} violation{'s' * (count > 1)}" if violations else "clean"))
        dirty |= bool(violations)
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
