#!/usr/bin/env python3
import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

LAYERS = [  # bottom first; the plate layers of the capacitors are outlined so that the devices stay visible
    ("NWell", (31, 0), "#9e9e9e", True),
    ("Activ", (1, 0), "#2ca02c", True),
    ("GatPoly", (5, 0), "#d62728", True),
    ("Metal1", (8, 0), "#1f77b4", True),
    ("Metal2", (10, 0), "#ff7f0e", True),
    ("Metal3", (30, 0), "#9467bd", True),
    ("Metal4", (50, 0), "#8c564b", True),
    ("Metal5", (67, 0), "#e377c2", False),
    ("MIM", (36, 0), "#17becf", False),
    ("TopMetal1", (126, 0), "#bcbd22", False),
]
WIDTH = 9.0  # inches at 100 dpi


def read_top(path):
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except OSError as error:
        sys.exit(f"error: {path}: not a readable GDS ({error})")
    tops = library.top_level()
    if len(tops) != 1:
        sys.exit(f"error: {path}: needs exactly one top cell, has {len(tops)}")
    return tops[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    top = read_top(args.gds)
    flat = top.get_polygons()
    drawn = []
    for name, (layer, datatype), colour, filled in LAYERS:
        # Overlapping shapes are merged first so that they do not darken each other.
        shapes = gdstk.boolean([p for p in flat if p.layer == layer and p.datatype == datatype], [], "or")
        if shapes:
            drawn.append((name, colour, filled, [p.points for p in shapes]))
    if not drawn:
        sys.exit(f"error: {args.gds}: {top.name} has no shapes on the drawn layers")

    (x0, y0), (x1, y1) = top.bounding_box()
    margin = 0.03 * max(x1 - x0, y1 - y0)
    x0, y0, x1, y1 = x0 - margin, y0 - margin, x1 + margin, y1 + margin
    height = min(max(WIDTH * 0.8 * (y1 - y0) / (x1 - x0), 3.0), 9.0)
    figure, axes = plt.subplots(figsize=(WIDTH, height + 1.0), dpi=100)
    for name, colour, filled, outlines in drawn:
        if filled:
            axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none", alpha=0.45))
        else:
            axes.add_collection(PolyCollection(outlines, facecolors="none", edgecolors=colour, linewidths=1.2))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(top.name)
    handles = [Patch(facecolor=colour, alpha=0.45, label=name) if filled else
               Patch(facecolor="none", edgecolor=colour, linewidth=1.2, label=name)
               for name, colour, filled, _ in drawn]
    axes.legend(handles=handles,
                loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize="small")
    figure.subplots_adjust(left=0.08, right=0.82, bottom=0.1, top=0.92)
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
