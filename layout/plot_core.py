# Drawn core plot
#
# Draws every block of build/gds/ side by side into a small PNG for the documents.
# Usage: python3 layout/plot_core.py OUTPUT.png (after make layout)

import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

GDS_DIR = "build/gds"
BLOCKS = ["rect_switch", "gate_driver", "crossing_comparator", "headroom_comparator", "offset_trim"]
GAP = 10.0

# layer, datatype, colour, opacity: wells and diffusion first, metals on top
LAYERS = [
    ((64, 20), "#f2e6a0", 0.5),
    ((65, 20), "#5aa05a", 0.8),
    ((65, 44), "#3c7d3c", 0.8),
    ((66, 20), "#d04040", 0.8),
    ((67, 20), "#9a7fd0", 0.4),
    ((68, 20), "#4f7fd0", 0.4),
    ((69, 20), "#d07f2f", 0.35),
    ((70, 20), "#2fb0b0", 0.3),
    ((71, 20), "#b02fb0", 0.25),
    ((89, 44), "#404040", 0.3),
]


def block_polygons(name):
    """Flattened polygons of one block, grouped by layer and datatype."""
    library = gdstk.read_gds(os.path.join(GDS_DIR, name + ".gds"))
    top = [cell for cell in library.top_level() if cell.name == name]
    if len(top) != 1:
        raise SystemExit(f"{name}.gds has no top cell named {name}")
    cell = top[0].copy(name + "_flat").flatten()
    groups = {}
    for polygon in cell.polygons:
        groups.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return groups, cell.bounding_box()


def main(output):
    figure, axes = plt.subplots(figsize=(6.4, 2.4), dpi=100)
    x = 0.0
    for name in BLOCKS:
        groups, ((x0, y0), (x1, y1)) = block_polygons(name)
        for key, colour, alpha in LAYERS:
            shapes = [points - (x0 - x, y0) for points in groups.get(key, [])]
            if shapes:
                axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.text(x + (x1 - x0) / 2, -6, f"{name}\n{x1 - x0:.0f} x {y1 - y0:.0f} um",
                  ha="center", va="top", fontsize=8)
        print(f"drew {name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)
        x += (x1 - x0) + GAP
    axes.set_xlim(-GAP, x)
    axes.autoscale(axis="y")
    axes.set_ylim(-30, axes.get_ylim()[1])
    axes.set_aspect("equal")
    axes.axis("off")
    figure.subplots_adjust(left=0.01, right=0.99, bottom=0.01, top=0.99)
    figure.savefig(output)
    print("wrote", output)


if __name__ == "__main__":
    main(sys.argv[1])
