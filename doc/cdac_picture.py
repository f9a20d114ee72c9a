#!/usr/bin/env python3
"""Picture of the DAC layout"""
import os
import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "dunmerge_cdac.gds")
PNG = os.path.join(ROOT, "doc", "cdac_layout.png")

# layers drawn, bottom first, with their colours
SHOWN = [((64, 20), "#d8d8a0", "nwell"), ((65, 20), "#40a040", "diffusion"),
         ((66, 20), "#d03030", "poly"), ((68, 20), "#3060d0", "met1"),
         ((69, 20), "#c060c0", "met2"), ((70, 20), "#40b0b0", "met3"),
         ((89, 44), "#e0a020", "MIM top plate"), ((71, 20), "#806040", "met4"),
         ((72, 20), "#606060", "met5")]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make gds first")
    print(f"reading {GDS}")
    top = gdstk.read_gds(GDS).top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(6.0, 7.5), dpi=110)
    for key, colour, name in SHOWN:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=0.55, label=name))
    (x1, y1), (x2, y2) = top.bounding_box()
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("dunmerge_cdac: unit array above, bottom-plate buses, eight drivers")
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(PNG)
    print(f"wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")


if __name__ == "__main__":
    main()
